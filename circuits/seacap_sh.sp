* Seacap sample and hold

* two-stage Miller OTA
.subckt seacap_sh_ota VDD VSS INP INN OUT IBIAS PD PDB

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; gm/ID 13, L 8u, 0.25 uA from the bias block
XM5 TAILD IBIAS VSS VSS sg13_lv_nmos w=1.5u l=8u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u ; gm/ID 13, L 8u, 0.5 uA tail
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=5.25u l=8u ng=7 as=1.11p ad=1.11p ps=8.96u pd=8.96u ; gm/ID 13, L 8u, 1.85 uA sink

* input pair and cascodes
* The cascode gates sit on the load diode, as in the charge-amplifier OTA.
XM1 X1 INN TAIL VSS sg13_lv_nmos w=0.75u l=1.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; gm/ID 22, L 1.5u, 0.25 uA of the tail
XM2 X2 INP TAIL VSS sg13_lv_nmos w=0.75u l=1.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; gm/ID 22, L 1.5u, 0.25 uA of the tail
XM1C D D X1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 26, L 2u, 0.25 uA of the tail
XM2C V1 D X2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 26, L 2u, 0.25 uA of the tail

* mirror load
XM3 D D VDD VDD sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gm/ID 19, L 3u, 0.25 uA of the tail
XM4 V1 D VDD VDD sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gm/ID 19, L 3u, 0.25 uA of the tail

* output stage and compensation
XM6 OUT V1 VDD VDD sg13_lv_pmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; gm/ID 22, L 1u, 1.85 uA of the sink
XRZ V1 NZ VSS rppd w=0.5u l=90u b=0 ; 46 kOhm at tt
XCC NZ OUT cap_cmim w=34.2u l=34.2u ; 1.75 pF, GBW 0.5 MHz at tt

* power-down clamps
XMPB IBIAS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.13u, off when active
XMPD D PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.13u, off when active
XMPV V1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.13u, off when active

* tail switch, the second off device of each input branch in power-down
XMPT TAIL PDB TAILD VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L 0.13u, 1 mV drop at 0.5 uA, off in power-down
.ends seacap_sh_ota

* signal switch
.subckt seacap_sh_switch A B G GB VDD VSS
XMN A G B VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 15 kOhm with XMP at ss_cold, 0.27 to 0.83 V
XMP A GB B VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 15 kOhm with XMN at ss_cold, 0.27 to 0.83 V
.ends seacap_sh_switch

.subckt seacap_sh VDD VSS VCM IN OUT IBIAS PD PDB PH1 PH1B PH2 PH2B PH2E PH2EB
XOTA VDD VSS VCM SUM OUT IBIAS PD PDB seacap_sh_ota
XCH SUM BP cap_cmim w=25.8u l=25.8u ; 1 pF hold capacitor
XTRACK BP IN PH2 PH2B VDD VSS seacap_sh_switch
XHOLD BP OUT PH1 PH1B VDD VSS seacap_sh_switch
XRESET SUM OUT PH2E PH2EB VDD VSS seacap_sh_switch
.ends seacap_sh
