* ----------------------------------------------------------------------------
* threshold_n_only.spice : n-channel transistors alone
* ----------------------------------------------------------------------------

.subckt pulldown A B Y VSS
X0 Y A net1 VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 net1 B VSS VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
