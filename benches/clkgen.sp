Seacap clock generator timing, HOLD and power-down
.include ../circuits/seacap_clkgen.sp

* supply, split to read the block and its header apart
Vdd vdd 0 {vdd}
Vclkgen vdd vdd_clkgen 0
Vseq vddl vddl_seq 0

* clock and power-down through 1 kOhm with 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 3.90425u 7.8125u)
Rclk clk_source clk 1k
Vpd pd_source 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 70u 0 70.002u {vdd})
Rpd pd_source pd 1k

Xclkgen vdd_clkgen 0 clk pd hold pdb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkseq vddl rstseq readyseq ready seacap_clkgen

* switch loads
Cph1 ph1 0 100f
Cph1b ph1b 0 100f
Cph1e ph1e 0 100f
Cph1eb ph1eb 0 100f
Cph2 ph2 0 100f
Cph2b ph2b 0 100f
Cph2e ph2e 0 100f
Cph2eb ph2eb 0 100f
Cpdb pdb 0 50f
Cready ready 0 20f

* sequencer stand-in on VDDL: HOLD and READY from timed sources through VDDL gates,
* so that both collapse with VDDL in power-down, and pin loads on CLKSEQ and RSTSEQ.
* Kit gates switching on VDDL at reset release stop ngspice with a time step too small
* at VDDL, so the sequencer's own switching is left to the whole-circuit benches.
Vholdsource hold_source 0 pwl(0 {vdd} 40.1u {vdd} 40.102u 0)
Vreadysource ready_source 0 pwl(0 0 50u 0 50.002u {vdd})
Xholdb holdb hold_source vddl_seq 0 sg13g2_inv_1
Xhold hold holdb vddl_seq 0 sg13g2_inv_1
Xreadyb readyb ready_source vddl_seq 0 sg13g2_inv_1
Xready readyseq readyb vddl_seq 0 sg13g2_inv_1
Cseq vddl_seq 0 100f
Cclkseq clkseq 0 20f
Crstseq rstseq 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pd) v(hold) v(pdb) v(vddl) v(rstseq) v(clkseq) v(ready) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) i(vclkgen) i(vseq)
tran 10n 78u

* set thresholds from the supply
meas tran vsupply avg v(vdd) from=1u to=2u
let v10 = 0.1 * vsupply
let v50 = 0.5 * vsupply
let v90 = 0.9 * vsupply
let vhigh = vsupply - 0.1

* measure gaps between phases in normal conversion
meas tran gap12_1 trig v(ph1) val=$&v50 td=41u fall=1 targ v(ph2) val=$&v50 td=41u rise=1
meas tran gap21_1 trig v(ph2) val=$&v50 td=41u fall=1 targ v(ph1) val=$&v50 td=41u rise=1
meas tran gapb12_1 trig v(ph1b) val=$&v50 td=41u rise=1 targ v(ph2b) val=$&v50 td=41u fall=1
meas tran gapb21_1 trig v(ph2b) val=$&v50 td=41u rise=1 targ v(ph1b) val=$&v50 td=41u fall=1
meas tran gap12_2 trig v(ph1) val=$&v50 td=41u fall=2 targ v(ph2) val=$&v50 td=41u rise=2
meas tran gap21_2 trig v(ph2) val=$&v50 td=41u fall=2 targ v(ph1) val=$&v50 td=41u rise=2
meas tran gapb12_2 trig v(ph1b) val=$&v50 td=41u rise=2 targ v(ph2b) val=$&v50 td=41u fall=2
meas tran gapb21_2 trig v(ph2b) val=$&v50 td=41u rise=2 targ v(ph1b) val=$&v50 td=41u fall=2
meas tran gap12_3 trig v(ph1) val=$&v50 td=41u fall=3 targ v(ph2) val=$&v50 td=41u rise=3
meas tran gap21_3 trig v(ph2) val=$&v50 td=41u fall=3 targ v(ph1) val=$&v50 td=41u rise=3
meas tran gapb12_3 trig v(ph1b) val=$&v50 td=41u rise=3 targ v(ph2b) val=$&v50 td=41u fall=3
meas tran gapb21_3 trig v(ph2b) val=$&v50 td=41u rise=3 targ v(ph1b) val=$&v50 td=41u fall=3

* measure how early the early phases fall and how late they rise
meas tran lead1_1 trig v(ph1e) val=$&v50 td=41u fall=1 targ v(ph1) val=$&v50 td=41u fall=1
meas tran leadb1_1 trig v(ph1eb) val=$&v50 td=41u rise=1 targ v(ph1b) val=$&v50 td=41u rise=1
meas tran late1_1 trig v(ph1) val=$&v50 td=41u rise=1 targ v(ph1e) val=$&v50 td=41u rise=1
meas tran lateb1_1 trig v(ph1b) val=$&v50 td=41u fall=1 targ v(ph1eb) val=$&v50 td=41u fall=1
meas tran lead1_2 trig v(ph1e) val=$&v50 td=41u fall=2 targ v(ph1) val=$&v50 td=41u fall=2
meas tran leadb1_2 trig v(ph1eb) val=$&v50 td=41u rise=2 targ v(ph1b) val=$&v50 td=41u rise=2
meas tran late1_2 trig v(ph1) val=$&v50 td=41u rise=2 targ v(ph1e) val=$&v50 td=41u rise=2
meas tran lateb1_2 trig v(ph1b) val=$&v50 td=41u fall=2 targ v(ph1eb) val=$&v50 td=41u fall=2
meas tran lead2_1 trig v(ph2e) val=$&v50 td=41u fall=1 targ v(ph2) val=$&v50 td=41u fall=1
meas tran leadb2_1 trig v(ph2eb) val=$&v50 td=41u rise=1 targ v(ph2b) val=$&v50 td=41u rise=1
meas tran late2_1 trig v(ph2) val=$&v50 td=41u rise=1 targ v(ph2e) val=$&v50 td=41u rise=1
meas tran lateb2_1 trig v(ph2b) val=$&v50 td=41u fall=1 targ v(ph2eb) val=$&v50 td=41u fall=1
meas tran lead2_2 trig v(ph2e) val=$&v50 td=41u fall=2 targ v(ph2) val=$&v50 td=41u fall=2
meas tran leadb2_2 trig v(ph2eb) val=$&v50 td=41u rise=2 targ v(ph2b) val=$&v50 td=41u rise=2
meas tran late2_2 trig v(ph2) val=$&v50 td=41u rise=2 targ v(ph2e) val=$&v50 td=41u rise=2
meas tran lateb2_2 trig v(ph2b) val=$&v50 td=41u fall=2 targ v(ph2eb) val=$&v50 td=41u fall=2

* measure 10 to 90% edges of every phase output
meas tran rise_ph1 trig v(ph1) val=$&v10 td=41u rise=1 targ v(ph1) val=$&v90 td=41u rise=1
meas tran fall_ph1 trig v(ph1) val=$&v90 td=41u fall=1 targ v(ph1) val=$&v10 td=41u fall=1
meas tran rise_ph1b trig v(ph1b) val=$&v10 td=41u rise=1 targ v(ph1b) val=$&v90 td=41u rise=1
meas tran fall_ph1b trig v(ph1b) val=$&v90 td=41u fall=1 targ v(ph1b) val=$&v10 td=41u fall=1
meas tran rise_ph1e trig v(ph1e) val=$&v10 td=41u rise=1 targ v(ph1e) val=$&v90 td=41u rise=1
meas tran fall_ph1e trig v(ph1e) val=$&v90 td=41u fall=1 targ v(ph1e) val=$&v10 td=41u fall=1
meas tran rise_ph1eb trig v(ph1eb) val=$&v10 td=41u rise=1 targ v(ph1eb) val=$&v90 td=41u rise=1
meas tran fall_ph1eb trig v(ph1eb) val=$&v90 td=41u fall=1 targ v(ph1eb) val=$&v10 td=41u fall=1
meas tran rise_ph2 trig v(ph2) val=$&v10 td=41u rise=1 targ v(ph2) val=$&v90 td=41u rise=1
meas tran fall_ph2 trig v(ph2) val=$&v90 td=41u fall=1 targ v(ph2) val=$&v10 td=41u fall=1
meas tran rise_ph2b trig v(ph2b) val=$&v10 td=41u rise=1 targ v(ph2b) val=$&v90 td=41u rise=1
meas tran fall_ph2b trig v(ph2b) val=$&v90 td=41u fall=1 targ v(ph2b) val=$&v10 td=41u fall=1
meas tran rise_ph2e trig v(ph2e) val=$&v10 td=41u rise=1 targ v(ph2e) val=$&v90 td=41u rise=1
meas tran fall_ph2e trig v(ph2e) val=$&v90 td=41u fall=1 targ v(ph2e) val=$&v10 td=41u fall=1
meas tran rise_ph2eb trig v(ph2eb) val=$&v10 td=41u rise=1 targ v(ph2eb) val=$&v90 td=41u rise=1
meas tran fall_ph2eb trig v(ph2eb) val=$&v90 td=41u fall=1 targ v(ph2eb) val=$&v10 td=41u fall=1

* collect the worst cases
let gaps = vector(12)
let gaps[0] = gap12_1
let gaps[1] = gap21_1
let gaps[2] = gapb12_1
let gaps[3] = gapb21_1
let gaps[4] = gap12_2
let gaps[5] = gap21_2
let gaps[6] = gapb12_2
let gaps[7] = gapb21_2
let gaps[8] = gap12_3
let gaps[9] = gap21_3
let gaps[10] = gapb12_3
let gaps[11] = gapb21_3
let leads = vector(8)
let leads[0] = lead1_1
let leads[1] = leadb1_1
let leads[2] = lead1_2
let leads[3] = leadb1_2
let leads[4] = lead2_1
let leads[5] = leadb2_1
let leads[6] = lead2_2
let leads[7] = leadb2_2
let lates = vector(8)
let lates[0] = late1_1
let lates[1] = lateb1_1
let lates[2] = late1_2
let lates[3] = lateb1_2
let lates[4] = late2_1
let lates[5] = lateb2_1
let lates[6] = late2_2
let lates[7] = lateb2_2
let edges = vector(16)
let edges[0] = rise_ph1
let edges[1] = fall_ph1
let edges[2] = rise_ph1b
let edges[3] = fall_ph1b
let edges[4] = rise_ph1e
let edges[5] = fall_ph1e
let edges[6] = rise_ph1eb
let edges[7] = fall_ph1eb
let edges[8] = rise_ph2
let edges[9] = fall_ph2
let edges[10] = rise_ph2b
let edges[11] = fall_ph2b
let edges[12] = rise_ph2e
let edges[13] = fall_ph2e
let edges[14] = rise_ph2eb
let edges[15] = fall_ph2eb
let nonoverlap_min_ns = 1e9 * vecmin(gaps)
let nonoverlap_max_ns = 1e9 * vecmax(gaps)
let early_lead_ns = 1e9 * vecmin(leads)
let early_late_ns = 1e9 * vecmin(lates)
let edge_max_ns = 1e9 * vecmax(edges)

* check HOLD: PH1 stays on across the low clock phases after release
meas tran hold_ph1_min min v(ph1) from=11u to=39u
meas tran hold_ph1e_min min v(ph1e) from=11u to=39u
meas tran hold_ph2_max max v(ph2) from=11u to=39u
meas tran hold_ph2e_max max v(ph2e) from=11u to=39u
let hold_forced = (hold_ph1_min gt vhigh) & (hold_ph1e_min gt vhigh) & (hold_ph2_max lt 0.1) & (hold_ph2e_max lt 0.1)

* check parking in power-down, before release and after the second entry
let park_window = ((time gt 1u) & (time lt 9.9u)) | (time gt 71u)
let phases_high = vecmax(park_window * (v(ph1) + v(ph1e) + v(ph2) + v(ph2e) + v(clkseq) + v(ready) + v(pdb)))
let inverses_low = vecmax(park_window * (4 * v(vdd) - v(ph1b) - v(ph1eb) - v(ph2b) - v(ph2eb)))
* RSTSEQ runs on VDDL, so it is asserted when it sits at VDDL
let reset_low = vecmax(park_window * abs(v(vddl) - v(rstseq)))
let pd_parked = (phases_high lt 0.1) & (inverses_low lt 0.1) & (reset_low lt 0.1)

* measure the sequencer reset release against VDDL
* VDDL is discharged in power-down, so it rises once after the release at 10 us
let vddl_target = vsupply - 0.02
meas tran vddl_up_at when v(vddl)=$&vddl_target td=10u rise=1
meas tran reset_off_at when v(rstseq)=$&v50 td=10u fall=1
let reset_margin_ns = 1e9 * (reset_off_at - vddl_up_at)
let reset_release_ns = 1e9 * (reset_off_at - 10u)
meas tran vddl_mean avg v(vddl) from=48u to=63.625u
meas tran vddl_min min v(vddl) from=48u to=63.625u
let vddl_drop_mv = 1e3 * (vsupply - vddl_mean)
let vddl_droop_mv = 1e3 * (vsupply - vddl_min)

* measure currents over whole clock periods
meas tran i_pd avg i(vclkgen) from=1.5u to=9.3125u
meas tran i_pd_seq avg i(vseq) from=1.5u to=9.3125u
meas tran i_on avg i(vclkgen) from=48u to=63.625u
meas tran i_on_seq avg i(vseq) from=48u to=63.625u
let pd_current_na = 1e9 * i_pd
let pd_header_na = 1e9 * i_pd_seq
let active_ua = 1e6 * i_on
let active_sequencer_ua = 1e6 * i_on_seq

* print figures
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "early_late_ns = $&early_late_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "hold_forced = $&hold_forced"
echo "pd_parked = $&pd_parked"
echo "reset_release_ns = $&reset_release_ns"
echo "reset_margin_ns = $&reset_margin_ns"
echo "vddl_drop_mv = $&vddl_drop_mv"
echo "vddl_droop_mv = $&vddl_droop_mv"
echo "pd_current_na = $&pd_current_na"
echo "pd_header_na = $&pd_header_na"
echo "active_ua = $&active_ua"
echo "active_sequencer_ua = $&active_sequencer_ua"
.endc
.end
