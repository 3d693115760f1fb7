* tiny cell library, SPICE view
.subckt tiny_nand2 Y A B VDD VSS
XN0 Y A n0 VSS sg13_lv_nmos w=1u l=130n
XN1 n0 B VSS VSS sg13_lv_nmos w=1u l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1u l=130n
.ends

.subckt tiny_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
XP0 Y A VDD VDD sg13_lv_pmos
+ w=1u l=130n
.ends

.subckt tiny_fill VDD VSS
.ends
