* ----------------------------------------------------------------------------
* threshold_no_transistor.spice : a cell without a transistor
* ----------------------------------------------------------------------------

.subckt filter A Y VSS
R1 A Y 1k
C1 Y VSS 10f
.ends
