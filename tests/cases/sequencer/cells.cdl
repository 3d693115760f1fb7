* tiny cell library, CDL view
.SUBCKT tiny_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos m=1 w=1u l=130n
MN1 n0 B VSS VSS sg13_lv_nmos m=1 w=1u l=130n
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1u l=130n
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1u l=130n
.ENDS

.SUBCKT tiny_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=130n
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1u l=130n
.ENDS

.SUBCKT tiny_fill VDD VSS
.ENDS
