* ----------------------------------------------------------------------------
* threshold_unplaced.spice : both channels beside two models of no polarity
* ----------------------------------------------------------------------------

.subckt guarded_inv A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1000000u l=150000u
X2 Y A VSS VSS sky130_fd_pr__esd_01v8 w=650000u l=150000u
M3 Y A VDD VDD lowvt w=1000000u l=150000u
X4 Y A VSS VSS sky130_fd_pr__esd_01v8 w=650000u l=150000u
X5 A Y VDD VSS keeper
.ends

.subckt keeper A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
