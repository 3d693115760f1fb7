* Small cell library for the netlist writer tests
.subckt tiny_inv Y A VDD VSS
MP Y A VDD VDD pmos w=1u l=1u
MN Y A VSS VSS nmos w=1u l=1u
.ends
.subckt tiny_nand2 Y A B VDD VSS
.ends
.subckt tiny_dff Q CLK D RESET_B
+ VDD VSS
.ends
.subckt tiny_buf X A VDD VSS
.ends
.subckt tiny_tiehi L_HI VDD VSS
.ends
.subckt tiny_tielo L_LO VDD VSS
.ends
