* ----------------------------------------------------------------------------
* threshold_renamed_p.spice : p-channel model under a name of no polarity
* ----------------------------------------------------------------------------

.subckt renamed_inv A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VDD VDD sky130_fd_pr__hvtp_01v8 w=1000000u l=150000u
.ends
