* ----------------------------------------------------------------------------
* threshold_garbled.spice : a transistor length that is no number
* ----------------------------------------------------------------------------

.subckt bad_inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1u l=abc
.ends
