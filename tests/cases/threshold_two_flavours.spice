* ----------------------------------------------------------------------------
* threshold_two_flavours.spice : two transistor flavours in two scales
* ----------------------------------------------------------------------------

.subckt pair_inv A Y VDD VSS
* sky130 style, a value in micrometres of the model scale
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=650000u l=180000u
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u
* ihp-sg13g2 style, plain metres, one card continued
X2 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
X3 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X4 Y A VDD VDD sg13_lv_pmos
+ w=2u l=0.2u
Xload Y VDD VSS load
.ends

.subckt load A VDD VSS
C1 A VSS 1f
.ends
