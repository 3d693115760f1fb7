* Seacap trim array
.subckt seacap_trim VDD VSS VP VN VCM CTR PH1 PH1B PH2 PH2B TRIM_SIGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* sign select
* HIGH is the phase that takes an enabled plate to VP and LOWB the inverse of the phase that
* takes it to VN. Sign 0 follows TOP and sign 1 follows BOT.
XSIGN TRIM_SIGN SIGNB VDD VSS seacap_trim_inv
XHIGH1 PH1 HIGH SIGNB TRIM_SIGN VDD VSS seacap_trim_tgate
XHIGH2 PH2 HIGH TRIM_SIGN SIGNB VDD VSS seacap_trim_tgate
XLOW1 PH2B LOWB SIGNB TRIM_SIGN VDD VSS seacap_trim_tgate
XLOW2 PH1B LOWB TRIM_SIGN SIGNB VDD VSS seacap_trim_tgate

* plate drivers
* An enabled plate floats while PH1 and PH2 are both low, in the gaps and in power-down.
* A plate that is off stays on VN.
XD0 TRIM0 HIGH LOWB B0 VDD VSS VCM VN seacap_trim_driver_half
XD1 TRIM1 HIGH LOWB B1 VDD VSS VP VN seacap_trim_driver
XD2 TRIM2 HIGH LOWB B2 VDD VSS VP VN seacap_trim_driver
XD3 TRIM3 HIGH LOWB B3 VDD VSS VP VN seacap_trim_driver
XD4 TRIM4 HIGH LOWB B4 VDD VSS VP VN seacap_trim_driver
XD5 TRIM5 HIGH LOWB B5 VDD VSS VP VN seacap_trim_driver
XD6 TRIM6 HIGH LOWB B6 VDD VSS VP VN seacap_trim_driver

* unit capacitors, top plates on CTR
* Every unit is its own instance so that each draws its own mismatch.
* bit 0, half step, 1.07 fF of charge
XC0_0 CTR B0 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
* bit 1, 1 unit
XC1_0 CTR B1 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
* bit 2, 2 units
XC2_0 CTR B2 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC2_1 CTR B2 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
* bit 3, 4 units
XC3_0 CTR B3 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC3_1 CTR B3 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC3_2 CTR B3 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC3_3 CTR B3 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
* bit 4, 8 units
XC4_0 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC4_1 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC4_2 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC4_3 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC4_4 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC4_5 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC4_6 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC4_7 CTR B4 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
* bit 5, 16 units
XC5_0 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_1 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_2 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_3 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_4 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_5 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_6 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_7 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_8 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_9 CTR B5 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC5_10 CTR B5 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC5_11 CTR B5 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC5_12 CTR B5 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC5_13 CTR B5 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC5_14 CTR B5 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC5_15 CTR B5 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
* bit 6, 32 units
XC6_0 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_1 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_2 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_3 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_4 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_5 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_6 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_7 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_8 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_9 CTR B6 cap_cmim w=1.14u l=1.15u           $ unit, 2.15 fF at cap_typ
XC6_10 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_11 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_12 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_13 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_14 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_15 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_16 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_17 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_18 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_19 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_20 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_21 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_22 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_23 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_24 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_25 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_26 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_27 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_28 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_29 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_30 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ
XC6_31 CTR B6 cap_cmim w=1.14u l=1.15u          $ unit, 2.15 fF at cap_typ

.ends seacap_trim

* plate driver between VP and VN
.subckt seacap_trim_driver BIT HIGH LOWB PLATE VDD VSS VP VN
XUP BIT HIGH UPB VDD VSS seacap_trim_nand
XDN BIT LOWB DOWN VDD VSS seacap_trim_nand
XP PLATE UPB VP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u         $ switch to VP, 11 kOhm at ss_cold, L min
XN PLATE DOWN VN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ switch to VN, 5 kOhm at ss_cold, L min
.ends seacap_trim_driver

* plate driver between VCM and VN
* VCM passes through a long-channel CMOS pair, because minimum-length devices barely
* conduct at mid-rail on a 1.08 V supply in the cold.
.subckt seacap_trim_driver_half BIT HIGH LOWB PLATE VDD VSS VCM VN
XUP BIT HIGH UPB VDD VSS seacap_trim_nand
XUPN UPB UP VDD VSS seacap_trim_inv
XDN BIT LOWB DOWN VDD VSS seacap_trim_nand
XP PLATE UPB VCM VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u         $ switch to VCM, 1.0 MOhm at ss_cold, L 0.5u
XPN PLATE UP VCM VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u         $ switch to VCM, 130 kOhm at ss_cold, L 0.5u
XN PLATE DOWN VN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ switch to VN, 5 kOhm at ss_cold, L min
.ends seacap_trim_driver_half

* gates
.subckt seacap_trim_nand A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u             $ logic, L min, 0.3 uA shared dynamic budget
XPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u             $ logic, L min, 0.3 uA shared dynamic budget
XNA Y A S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u               $ logic, L min, 0.3 uA shared dynamic budget
XNB S B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u             $ logic, L min, 0.3 uA shared dynamic budget
.ends seacap_trim_nand

.subckt seacap_trim_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u              $ logic, L min, 0.3 uA shared dynamic budget
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u              $ logic, L min, 0.3 uA shared dynamic budget
.ends seacap_trim_inv

.subckt seacap_trim_tgate A Y ON ONB VDD VSS
XP Y ONB A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u              $ pass gate, rail to rail, L min
XN Y ON A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u               $ pass gate, rail to rail, L min
.ends seacap_trim_tgate
