* Cells for the pull-down device search of the hand estimate, in the ihp-sg13g2 form

.subckt two_pull_downs A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 VSS B Y VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt pull_up_only A Y VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt no_length A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n ng=1 m=1
.ends

.subckt garbled_width A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=abc l=130.00n ng=1 m=1
.ends

.subckt doubled A Y VDD VSS
XN0 VSS A Y VSS sg13_lv_nmos
+ w = 500.00n l = 130.00n ng=1 m=2
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
