* Seacap core bench: charge-amplifier output at the end of PH2 over dC = -350 to +350 fF
.include ../circuits/seacap_bias.sp
.include ../circuits/seacap_clkgen.sp
.include ../circuits/seacap_ca.sp
.include ../circuits/seacap_trim.sp
.include ../circuits/seacap_sh.sp
.include ../circuits/seacap_wires.sp
.param period=7.8125u tclk=0.5u tpd=1u
.param vcm={(vp+vn)/2}
.include sources_fixture.sp
.include sensor_fixture.sp

* bias and clocks, HOLD low and the sequencer left out
Xbias vdd 0 pd pdb ibca ibsh seacap_bias
Xclkgen vdd 0 clk pd 0 pdb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkseq vddl rstseq 0 ready seacap_clkgen
CREADY ready 0 50f

* core, trim array at code 0 and S/H load
Xca vdd 0 vp vn vcm ctr top bot outca ibca pd pdb ph1 ph1b ph1e ph1eb ph2 ph2b seacap_ca
Xtrim vdd 0 vp vn vcm ctr ph1 ph1b ph2 ph2b 0 0 0 0 0 0 0 0 seacap_trim
Xsh vdd 0 vcm outca out ibsh pd pdb ph1 ph1b ph2 ph2b ph2e ph2eb seacap_sh
COUT out 0 2p
Xwires 0 ctr outca out top bot ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb seacap_wires

* dC levels of one conversion each, changed 100 ns after CLK rises
* The first conversion after the release is already settled, so it holds the first level.
VDC dcff 0 PWL(0 -350 8.3875u -350 8.4375u -262.5 16.2000u -262.5 16.2500u -175 24.0125u -175 24.0625u -87.5
+ 31.8250u -87.5 31.8750u 0 39.6375u 0 39.6875u 87.5 47.4500u 87.5 47.5000u 175 55.2625u 175 55.3125u 262.5
+ 63.0750u 262.5 63.1250u 350)

.control
set num_threads=1
save v(clk) v(outca) v(dcff)
tran 10n 70.9u 0 5n
wrdata core.txt v(clk) v(outca) v(dcff)
.endc
.end
