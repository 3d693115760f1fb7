Seacap power-down pulses: sequencer reset and READY's return after PD pulses of 20 and 50 ns, in PH1 and PH2
.include ../circuits/seacap_bias.sp
.include ../circuits/seacap_clkgen.sp
.param period=7.8125u tpd=1u tclk=2.001u
.param narrow=20n wide=50n

* clock start
* Start CLK 1.001 us after the release, off the round times, because ngspice stopped at ff_hot with
* 'timestep too small' at a CLK rise with tclk = 2 us (17.625 us) and with tclk = 0.5 us (102.06 us,
* or 117.69 us with every pulse 0.5 us later). This start ran through at ff_hot.

* pulse starts, each 1 us into the PH1 or PH2 of the period in which READY came back
* CLK rises at tclk+k*period, and READY is due at k = 5, the 6th rise after the release, and at the
* 6th rise after each pulse, the last time at k = 29 (228.5635 us).
.param tpulse1={tclk+5*period+1u} tpulse2={tclk+11.5*period+1u}
.param tpulse3={tclk+17*period+1u} tpulse4={tclk+23.5*period+1u}

* node capacitance floor
* Give every node 0.01 fF to ground, because at ss_cold ngspice otherwise stops at the sequencer's
* release after the third pulse with 'timestep too small'. It is far below any wire's capacitance.
.option cshunt=1e-17 klu

* supply
VDD vdd 0 {vdd}

* clock with 2 ns edges through 1 kohm
VCLK clksource 0 PULSE(0 {vdd} {tclk} 2n 2n {period/2-2n} {period})
RCLK clksource clk 1k

* power-down through 1 kohm: release, then 20 ns in PH1 and PH2, then 50 ns in PH1 and PH2
* Each width is taken at half swing.
VPD pdsource 0 PWL(0 {vdd} {tpd} {vdd} {tpd+2n} 0
+ {tpulse1} 0 {tpulse1+2n} {vdd} {tpulse1+narrow} {vdd} {tpulse1+narrow+2n} 0
+ {tpulse2} 0 {tpulse2+2n} {vdd} {tpulse2+narrow} {vdd} {tpulse2+narrow+2n} 0
+ {tpulse3} 0 {tpulse3+2n} {vdd} {tpulse3+wide} {vdd} {tpulse3+wide+2n} 0
+ {tpulse4} 0 {tpulse4+2n} {vdd} {tpulse4+wide} {vdd} {tpulse4+wide+2n} 0)
RPD pdsource pd 1k

* ready count of 6
VCOUNT3 count3 0 0
VCOUNT2 count2 0 {vdd}
VCOUNT1 count1 0 {vdd}
VCOUNT0 count0 0 0

* bias, clock generator and sequencer as in the top level
Xbias vdd 0 pd pdb ibca ibsh seacap_bias
Xclkgen vdd 0 clk pd hold pdb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkseq vddl rstseq readyseq ready
+ seacap_clkgen
Xseq clkseq count0 count1 count2 count3 hold rstseq readyseq vddl 0 seacap_seq

* OTA bias mirrors
XMCA ibca ibca 0 0 sg13_lv_nmos w=0.75u l=8u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMSH ibsh ibsh 0 0 sg13_lv_nmos w=0.75u l=8u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* switch and pin loads
Cph1 ph1 0 100f
Cph1b ph1b 0 100f
Cph1e ph1e 0 100f
Cph1eb ph1eb 0 100f
Cph2 ph2 0 100f
Cph2b ph2b 0 100f
Cph2e ph2e 0 100f
Cph2eb ph2eb 0 100f
Cpdb pdb 0 50f
Cready ready 0 50f

.control
set num_threads=1
save v(clk) v(pd) v(ready) v(hold)
* stop 0.5 us after READY is due after the last pulse
tran 10n 229.0635u 0 10n
wrdata pdpulse.txt v(clk) v(pd) v(ready) v(hold)
.endc
.end
