* Seacap signal-path fixture
.include ../circuits/seacap_bias.sp
.include ../circuits/seacap_clkgen.sp
.include ../circuits/seacap_ca.sp
.include ../circuits/seacap_trim.sp
.include ../circuits/seacap_sh.sp
.include ../circuits/seacap_wires.sp
.param period=7.8125u tclk=0.5u
.param vcm={(vp+vn)/2}

.include sources_fixture.sp
.include sensor_fixture.sp

* The bench that includes this fixture drives the trim pins trim_sign and trim6 to trim0.

* bias and clocks, with the sequencer left out and HOLD held low
* The sequencer acts only until HOLD falls, so a bench that judges the signal path alone leaves its
* standard cells out, which halves the run time.
Xbias vdd 0 pd pdb ibca ibsh seacap_bias
Xclkgen vdd 0 clk pd 0 pdb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkseq vddl rstseq 0 ready seacap_clkgen

* signal path
Xca vdd 0 vp vn vcm ctr top bot outca ibca pd pdb ph1 ph1b ph1e ph1eb ph2 ph2b seacap_ca
Xtrim vdd 0 vp vn vcm ctr ph1 ph1b ph2 ph2b trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 seacap_trim
Xsh vdd 0 vcm outca out ibsh pd pdb ph1 ph1b ph2 ph2b ph2e ph2eb seacap_sh

* estimated wiring
Xwires 0 ctr outca out top bot ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb seacap_wires

* output and ready loads
COUT out 0 2p
CREADY ready 0 50f
