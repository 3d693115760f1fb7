* Seacap constant-gm bias
.subckt seacap_bias VDD VSS PD PDB IBCA IBSH

* beta multiplier, 0.25 uA a branch
XPA NG PG SA VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ gm/ID 19, L 2u, core 0.25 uA
XPB PG PG SB VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ gm/ID 19, L 2u, core 0.25 uA
XNA NG NG VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ gm/ID 25, L 2u, core 0.25 uA
XNB PG NG RS VSS sg13_lv_nmos w=16u l=2u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u      $ gm/ID 31, L 2u, K = 8, core 0.25 uA
XR RS RB VSS rppd w=0.5u l=610u b=0                                                     $ 310 kOhm at tt (279 to 341 kOhm over res corners), sets I = n UT ln(K) / R

* output mirrors
XOCA IBCA PG CA VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u    $ gm/ID 19, L 2u, IBCA 0.5 uA
XOSH IBSH PG SH VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ gm/ID 19, L 2u, IBSH 0.25 uA

* power-down series switches
XSA SA PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ switch, 2 kOhm at tt, 0.5 mV drop
XSB SB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ switch, matches XSA
XSCA CA PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, 1 mV drop at 0.5 uA
XSSH SH PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, 0.5 mV drop
XSR RB PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ switch, under 1 kOhm, 0.1% of R

* power-down gate clamps
XCP PG PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ clamp, PMOS gates to VDD
XCN NG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ clamp, NMOS gates to VSS

* start-up
* The pull-up stays on while running and costs 20 to 36 nA, so it is 200 um long.
* It is one device: the mid node of two long devices in series had no junction to VSS, and
* the channel charge of their gates pulled it to -17 V at PD release, which stopped ngspice.
* Its path to VSS through XCX has one off device, of 0.00075 squares.
* XD sinks a mirrored 0.25 uA and holds X near VSS, which shuts XT1 and XT2.
XU X PD VDD VDD sg13_lv_pmos w=0.15u l=200u ng=1 as=0.05p ad=0.05p ps=1u pd=1u          $ weak pull-up, L 200u, 28 nA at tt
XD X NG VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ current detector, gm/ID 22, L 2u
XCX X PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    $ clamp, start-up off in power-down
XT1 PG X T1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2u pd=2u           $ start-up injection, L 0.5u
XT2 T1 X NG VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2u pd=2u           $ second off device in power-down

.ends seacap_bias
