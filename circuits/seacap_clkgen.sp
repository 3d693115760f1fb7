* Seacap clock generator

* inverter
.subckt clkgen_inv A Y VDD VSS wn=0.15u wp=0.15u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ logic, L min
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ logic, L min
.ends clkgen_inv

* two-input NAND, B next to VSS
.subckt clkgen_nand2 A B Y VDD VSS
XNA Y A M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ logic, L min
XNB M B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
XPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
XPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
.ends clkgen_nand2

* two-input NOR, B next to VDD
.subckt clkgen_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
XPA Y A M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ logic, L min
XPB M B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ logic, L min
.ends clkgen_nor2

* three-input NOR, C next to VDD
.subckt clkgen_nor3 A B C Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
XNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, L min
XPA Y A M1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ logic, L min
XPB M1 B M2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ logic, L min
XPC M2 C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ logic, L min
.ends clkgen_nor3

* RC delay, non-inverting
* The receiver is a two-high stack to limit its crowbar current on the slow RC edge.
.subckt clkgen_delay A Y VDD VSS rl=100u
XNI D A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ logic, L min, drives R
XPI D A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ logic, L min, drives R
XR D C VSS rhigh w=0.5u l={rl} b=0                                                          $ delay resistor
XC C VSS cap_cmim w=5u l=5u                                                                  $ delay capacitor, about 40 fF
XN1 Y C N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ receiver, L min, crowbar
XN2 N C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ receiver, L min, crowbar
XP1 Y C P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ receiver, L min, crowbar
XP2 P C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ receiver, L min, crowbar
.ends clkgen_delay

* reset release delay, restarted by PD
* PDB low sets the delay capacitor at once through its own PMOS, not through the resistor, so a
* power-down pulse of any width asserts the reset at once and the release always waits out the whole delay.
.subckt clkgen_release A PDB Y VDD VSS rl=500u
XNI D A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ logic, L min, drives R
XPI D A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ logic, L min, drives R
XR D C VSS rhigh w=0.5u l={rl} b=0                                                          $ delay resistor
XC C VSS cap_cmim w=5u l=5u                                                                  $ delay capacitor, about 40 fF
XSET C PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u      $ set, L min, off when active
XN1 Y C N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ receiver, L min, crowbar
XN2 N C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ receiver, L min, crowbar
XP1 Y C P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ receiver, L min, crowbar
XP2 P C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ receiver, L min, crowbar
.ends clkgen_release

.subckt seacap_clkgen VDD VSS CLK PD HOLD PDB PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKSEQ VDDL RSTSEQ READYSEQ READY

* power-down buffer
XPDB PD PDB VDD VSS clkgen_inv wn=0.15u wp=0.3u

* phase request, HOLD forces PH1
* PD sits next to VDD in the NOR stack, so a floating HOLD draws nothing in power-down.
XREQ2 CLK HOLD PD REQ2 VDD VSS clkgen_nor3
XREQ1 REQ2 REQ1 VDD VSS clkgen_inv

* cross-coupled non-overlap latch, fed back from the phase outputs
XSET1 REQ2 PH2 PD SET1 VDD VSS clkgen_nor3
XSET2 REQ1 PH1 PD SET2 VDD VSS clkgen_nor3

* gap and lead delays
XGAP1 SET1 GAP1 VDD VSS clkgen_delay rl=250u
XGAP2 SET2 GAP2 VDD VSS clkgen_delay rl=250u
XLEAD1 GAP1 LEAD1 VDD VSS clkgen_delay rl=130u
XLEAD2 GAP2 LEAD2 VDD VSS clkgen_delay rl=130u

* main phases rise on GAP and fall on LEAD
XMAIN1 GAP1 LEAD1 MAIN1B VDD VSS clkgen_nor2
XMAIN2 GAP2 LEAD2 MAIN2B VDD VSS clkgen_nor2
XMAIN1I MAIN1B MAIN1 VDD VSS clkgen_inv
XMAIN2I MAIN2B MAIN2 VDD VSS clkgen_inv

* early phases rise on LEAD and fall on GAP
XEARLY1 GAP1 LEAD1 EARLY1B VDD VSS clkgen_nand2
XEARLY2 GAP2 LEAD2 EARLY2B VDD VSS clkgen_nand2
XEARLY1I EARLY1B EARLY1 VDD VSS clkgen_inv
XEARLY2I EARLY2B EARLY2 VDD VSS clkgen_inv

* phase drivers, under 5 ns into 100 fF at ss_cold
XDPH1 MAIN1B PH1 VDD VSS clkgen_inv wn=0.3u wp=0.5u
XDPH1B MAIN1 PH1B VDD VSS clkgen_inv wn=0.3u wp=0.5u
XDPH1E EARLY1B PH1E VDD VSS clkgen_inv wn=0.3u wp=0.5u
XDPH1EB EARLY1 PH1EB VDD VSS clkgen_inv wn=0.3u wp=0.5u
XDPH2 MAIN2B PH2 VDD VSS clkgen_inv wn=0.3u wp=0.5u
XDPH2B MAIN2 PH2B VDD VSS clkgen_inv wn=0.3u wp=0.5u
XDPH2E EARLY2B PH2E VDD VSS clkgen_inv wn=0.3u wp=0.5u
XDPH2EB EARLY2 PH2EB VDD VSS clkgen_inv wn=0.3u wp=0.5u

* sequencer clock, held low in power-down
* The last stage of CLKSEQ and of RSTSEQ runs on VDDL, so no input of the sequencer rises
* above its own supply. Driven from VDD while VDDL moved, the kit's cells stopped ngspice at
* random clock edges and at reset release.
XSEQCLK CLK PDB CLKSEQB VDD VSS clkgen_nand2
XSEQCLKI CLKSEQB CLKSEQ VDDL VSS clkgen_inv wn=0.3u wp=0.5u

* sequencer supply header
* The header gate follows PD through an RC, so VDDL and its decoupling charge over tens
* of nanoseconds instead of drawing a current spike from VDD at release.
XHEADR PD HEADGATE VSS rhigh w=0.5u l=250u b=0                                            $ soft start, about 0.7 MOhm
XHEADC HEADGATE VSS cap_cmim w=5u l=5u                                                    $ soft start, about 40 fF
XHEAD VDDL HEADGATE VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ header, L min, 13 nA leak at ff_hot
XDECAP VDDL VSS cap_cmim w=26u l=26u                                                      $ VDDL decoupling, about 1 pF, CLKSEQ and RSTSEQ load

* VDDL discharge in power-down
* VDDL must not float while the header is off, because a floating sequencer supply has no
* defined state (the operating point at ss_cold gave NaN on VDDL). The clamp costs only the
* header's own off current.
XDISCHARGE VDDL PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ clamp, L min, off when active

* sequencer reset, asserted by PD and held for a delay from PD release that outlasts the VDDL ramp
XRELEASE PDB PDB RELEASE VDD VSS clkgen_release rl=500u
XRESET RELEASE RSTSEQ VDDL VSS clkgen_inv

* reset tie in power-down
* The reset is high when VDDL starts to fall, and its PMOS stops conducting below its threshold,
* so RSTSEQ would be left above the discharged VDDL. Tie it to VDDL while PD is high.
XTIE RSTSEQ PD VDDL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ tie, L min, off when active

* READY clamp
XREADY READYSEQ PDB READYB VDD VSS clkgen_nand2
XREADYI READYB READY VDD VSS clkgen_inv
.ends seacap_clkgen
