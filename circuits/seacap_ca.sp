* Seacap charge amplifier

* two-stage Miller OTA
.subckt seacap_ca_ota VDD VSS INP INN OUT IBIAS PD PDB V1

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; gm/ID 10, L 8u, 0.5 uA from the bias block
XM5 TAILD IBIAS VSS VSS sg13_lv_nmos w=4.5u l=8u ng=6 as=1.19p ad=0.86p ps=9.93u pd=6.78u ; gm/ID 10, L 8u, 3 uA tail
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=14.25u l=8u ng=19 as=2.82p ad=2.82p ps=22.52u pd=22.52u ; gm/ID 10, L 8u, 9.8 uA sink

* bias filter
* The 20-fold sink mirror carries the bias block's noise to OUT, where the slow reset loop no longer
* rejects it, so the mirror gate is filtered at about 200 kHz by 1/gm of XM8. A series resistor
* filtered more but held the gate's charge from one sample to the next.
XCB IBIAS VSS cap_cmim w=46u l=46u ; 3.2 pF, bias noise

* input pair and cascodes
* The cascode gates sit on the load diode, so no extra bias branch is needed. This leaves
* the input pair only about 0.1 V of VDS at ss_cold, so keep the load PMOS wide.
XM1 X1 INN TAIL VSS sg13_lv_nmos w=7.5u l=1.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u ; gm/ID 25, L 1.5u, 1.5 uA of the tail, PH2 noise
XM2 X2 INP TAIL VSS sg13_lv_nmos w=7.5u l=1.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u ; gm/ID 25, L 1.5u, 1.5 uA of the tail, PH2 noise
XM1C D D X1 VSS sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; gm/ID 26, L 2u, 1.5 uA of the tail
XM2C V1 D X2 VSS sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; gm/ID 26, L 2u, 1.5 uA of the tail

* mirror load
XM3 D D VDD VDD sg13_lv_pmos w=18u l=3u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u ; gm/ID 19, L 3u, 1.5 uA of the tail
XM4 V1 D VDD VDD sg13_lv_pmos w=18u l=3u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u ; gm/ID 19, L 3u, 1.5 uA of the tail

* output stage and compensation
XM6 OUT V1 VDD VDD sg13_lv_pmos w=70u l=1u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u ; gm/ID 22, L 1u, 9.8 uA of the sink
XRZ V1 NZ VSS rppd w=0.5u l=21.95u b=3 ; 46 kOhm at tt in 4 folded segments, zero near the crossover before the reset capacitor joins
XCC NZ OUT cap_cmim w=40u l=40u ; 2.4 pF, GBW 2.4 MHz at tt, PH2 noise

* power-down clamps
XMPB IBIAS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.13u, off when active
XMPD D PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.13u, off when active
XMPV V1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 0.13u, off when active

* tail switch
* Power-down pulls D and V1 to VDD, which turns the cascodes on, so the tail needs a second
* off device in each input branch.
XMPT TAIL PDB TAILD VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.13u, 3 mV drop at 3 uA, off in power-down
.ends seacap_ca_ota

* reset compensation, joined to the Miller node in PH1 after a delay
* The capacitor is joined about 1 us into PH1, once the plate step has settled on the fast loop,
* so the reset settles fast and the frozen noise still sees about 10 pF. Its bottom plate floats
* in PH2 and keeps the reset's own V1 - OUT, so joining it again moves neither node. Tying it to
* VCM in PH2 loaded V1 and left 0.2 to 0.4 mV of the sample before in the next one.
.subckt seacap_ca_rcomp V1 OUT PH1 PDB VDD VSS

* delayed PH1, falling with PH1
XRD PH1 DL VSS rhigh w=0.5u l=21.84u b=39 ; 2.9 MOhm at tt in 40 folded segments, about 1 us with XCD
XCD DL VSS cap_cmim w=18u l=18u ; 0.5 pF, 77 nA of CV f
XNA DB PH1 DM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic, L min
XNB DM DL VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L 2u, crowbar on the slow edge
XPA DB PH1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; logic, L min
XPB DB DL VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L 2u, crowbar on the slow edge
XIN PH1D DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; logic, L min
XIP PH1D DB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, L min

* capacitor and its nulling resistor
XRZR V1 NR VSS rppd w=0.5u l=10u b=0 ; 5.2 kOhm at tt, with the switch zero above the 0.35 MHz reset crossover
XCR1 NR NS cap_cmim w=52u l=52u ; 4.06 pF, reset noise
XCR2 NR NS cap_cmim w=52u l=52u ; 4.06 pF, reset noise

* switch to OUT, CMOS over 0.27 to 0.83 V
XSN NS PH1D OUT VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.5u, at most 6.2 kOhm with XSP at ss_cold
XSP NS DB OUT VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; L 0.5u, at most 6.2 kOhm with XSN at ss_cold

* bottom plate tie in power-down
* Tie the bottom plate to VDD, where V1 sits in power-down, so the capacitor wakes up empty
* and the operating point has no floating node.
XKP NS PDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; L 0.5u, off when active
.ends seacap_ca_rcomp

* reset switch S1 with its half-size dummy
.subckt seacap_ca_s1 OUTCA CTR PH1E PH1EB VDD VSS
XMN OUTCA PH1E CTR VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3.7 kOhm with XMP at ss_cold, 0.55 V
XMP OUTCA PH1EB CTR VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3.7 kOhm with XMN at ss_cold, 0.55 V
XMND CTR PH1EB CTR VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy, half of XMN
XMPD CTR PH1E CTR VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dummy, half of XMP
.ends seacap_ca_s1

* CF reset switch S2
.subckt seacap_ca_s2 F VCM PH1 PH1B VDD VSS
XMN F PH1 VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 14 kOhm with XMP at ss_cold, 0.55 V
XMP F PH1B VCM VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 14 kOhm with XMN at ss_cold, 0.55 V
.ends seacap_ca_s2

* CF transfer switch S3
.subckt seacap_ca_s3 F OUTCA PH2 PH2B VDD VSS
XMN F PH2 OUTCA VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 15 kOhm with XMP at ss_cold, 0.27 to 0.83 V
XMP F PH2B OUTCA VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 15 kOhm with XMN at ss_cold, 0.27 to 0.83 V
.ends seacap_ca_s3

* sensor plate drivers
.subckt seacap_ca_plates TOP BOT VP VN PH1 PH1B PH2 PH2B VDD VSS
XMTP TOP PH1B VP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.5 kOhm at ss_cold, L 0.13u, 3.95 pF plate
XMTN TOP PH2 VN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.2 kOhm at ss_cold, L 0.13u, 3.95 pF plate
XMBN BOT PH1 VN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.2 kOhm at ss_cold, L 0.13u, 3.95 pF plate
XMBP BOT PH2B VP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.5 kOhm at ss_cold, L 0.13u, 3.95 pF plate
.ends seacap_ca_plates

* feedback capacitor CF, four units
.subckt seacap_ca_cf CTR F
XC1 CTR F cap_cmim w=14.48u l=14.48u ; 317 fF
XC2 CTR F cap_cmim w=14.48u l=14.48u ; 317 fF
XC3 CTR F cap_cmim w=14.48u l=14.48u ; 317 fF
XC4 CTR F cap_cmim w=14.48u l=14.48u ; 317 fF
.ends seacap_ca_cf

.subckt seacap_ca VDD VSS VP VN VCM CTR TOP BOT OUTCA IBIAS PD PDB PH1 PH1B PH1E PH1EB PH2 PH2B
XOTA VDD VSS VCM CTR OUTCA IBIAS PD PDB V1 seacap_ca_ota
XRC V1 OUTCA PH1 PDB VDD VSS seacap_ca_rcomp
XS1 OUTCA CTR PH1E PH1EB VDD VSS seacap_ca_s1
XS2 F VCM PH1 PH1B VDD VSS seacap_ca_s2
XS3 F OUTCA PH2 PH2B VDD VSS seacap_ca_s3
XCF CTR F seacap_ca_cf
XPL TOP BOT VP VN PH1 PH1B PH2 PH2B VDD VSS seacap_ca_plates

* summing-node keeper
* Hold CTR at VCM in power-down, because a floating summing node with the trim units on it
* left the operating point at ss_cold singular. It is off whenever the amplifier runs.
XKEEP CTR PD VCM VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; L 0.5u, conducts at VCM at ss_cold
.ends seacap_ca
