* ----------------------------------------------------------------------------
* threshold_p_only.spice : p-channel transistors alone
* ----------------------------------------------------------------------------

.subckt pullup A B Y VDD
X0 Y A net1 VDD sg13_lv_pmos w=1.12u l=0.13u
X1 net1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
