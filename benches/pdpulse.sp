Seacap power-down pulses: sequencer reset and READY after PD pulses of one width, in PH1 and PH2
.include ../circuits/seacap_bias.sp
.include ../circuits/seacap_clkgen.sp
.param period=7.8125u tclk=0.5u tpd=1u

* pulse width in ns, one run for each width
.param pulse_ns=20

* pulse starts, 1 us into PH1 and PH2, the second 6 clock rises after the first
* READY is due at the 6th rise after the first pulse, so it has 1 us to show before the second.
* The run stops 1 us after the second pulse, before the next clock rise, so that pulse is judged
* for READY falling and HOLD rising and not for READY's return.
.param tpulse1={tclk+6*period+1u} tpulse2={tclk+12.5*period+1u}

* node capacitance floor
* Give every node 0.01 fF to ground, because at ss_cold ngspice otherwise stops at the sequencer's
* release after the third pulse with 'timestep too small'. It is far below any wire's capacitance.
.option cshunt=1e-17 klu

* supply
VDD vdd 0 {vdd}

* clock with 2 ns edges through 1 kohm
VCLK clksource 0 PULSE(0 {vdd} {tclk} 2n 2n {period/2-2n} {period})
RCLK clksource clk 1k

* power-down through 1 kohm: release, then one pulse in PH1 and one in PH2
* Each width is taken at half swing.
VPD pdsource 0 PWL(0 {vdd} {tpd} {vdd} {tpd+2n} 0
+ {tpulse1} 0 {tpulse1+2n} {vdd} {tpulse1+pulse_ns*1n} {vdd} {tpulse1+pulse_ns*1n+2n} 0
+ {tpulse2} 0 {tpulse2+2n} {vdd} {tpulse2+pulse_ns*1n} {vdd} {tpulse2+pulse_ns*1n+2n} 0)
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
tran 10n 100.2u 0 10n
wrdata pdpulse.txt v(clk) v(pd) v(ready) v(hold)
.endc
.end
