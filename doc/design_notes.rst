Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix that is now in the circuit.
Figures come from the schematic unless an entry says otherwise, and name the deck or bench that made them.
Hand runs are plain ngspice decks outside the sign-off, run once while the block was designed.

Charge amplifier and S/H OTAs
-----------------------------

**DC gain near 60 dB with a plain two-stage OTA.**
The sg13_lv NMOS reaches a gm/gds of only 20 to 55 even at L = 1 to 4 um (gm/ID tables, ``make gmid``).
The input pair is now cascoded, with the cascode gates on the load diode so that no bias branch is added.
The input pair keeps about 0.1 V of VDS at ss_cold, so the load PMOS is kept wide.

**73 dB at ff_hot with OUT at 0.27 V.**
The output sink's gds dominated the second stage.
The sink now runs at L = 8 um and gm/ID 10, the load at L = 3 um, and the output PMOS at 70 um.
The gain is at least 81.0 dB over 0.27 to 0.83 V at every corner (hand run of a DC gain deck).
The model's gain deck, which holds the output of the extracted core's OTA at eight levels with a DC-only servo, later read 79.6 dB at ff_hot within the same range (85 dB at tt, 87 dB at ss_cold), so the two decks differ by about 1.4 dB there.
The circuit is not changed for the 0.4 dB below the plan's 80 dB, because the gain error acts on the sensitivity, which the model and the transistors both meet, and the nonlinearity at ff_hot stays below a twentieth of its row.

**Active current of 12.27 uA in the charge amplifier against 12 uA.**
The sink runs at a higher VDS than its mirror diode, so it carried more than its ratio.
The sink has 19 units in place of 20 (7 in place of 8 in the S/H).

**PH2 settling of 0.18 % at tt against about 0.1 %.**
The input pair was widened from 3 to 5 um (gm/ID 22 to 25), which raised the GBW from 2.1 to 2.4 MHz.
The PH1 phase margin at ff_hot fell from 68 to 66 degrees, which still meets the 60 degree row.

**The stability bench read 2 degrees of margin.**
The two copies of the loop that Middlebrook's method needs shared the 100 ohm reference resistors, so the current injection leaked into the voltage-injection copy.
Each copy now has its own resistors.
The PH1 margin then agreed with a break at the OTA input (79.1 degrees from both, hand run).

**No PH2 margin at ss_cold under the sign-off's solver options.**
The summing node of the PH2 loop has no DC path, and its operating point only converged through ngspice's transient fallback, which left it unsettled.
A 1 TH inductor in the bench closes the loop at DC only.

**The first-stage output rises 0.4 V above VDD at PD release.**
At ff_hot the first-stage output V1 of the charge-amplifier OTA reaches 1.72 V, and the node NZ between the nulling resistor and the Miller capacitor 2.13 V, about 30 ns after PD falls.
In power-down the plates float and OUTCA drifts to 42 mV, while V1 and NZ are held at VDD.
The first PH1 drives TOP from near VSS to VP, which lifts CTR by 0.35 V through the 3.95 pF plate, and S1 joins OUTCA to CTR, so OUTCA jumps by 0.84 V.
The Miller capacitor carries that step onto NZ and V1 while the bias current is still below 0.02 uA, so nothing holds V1 but the drain junctions of the load and output PMOS.
A hand run of the core bench's deck at ff_hot with the n-well of those PMOS fed through a 0 V source measured the forward current: 69 uA at its peak, 0.105 pC in all, over about 0.35 us.
This is harmless, so the circuit is not changed.
The charge is a thirtieth of what one plate moves each phase, and it flows from the drains straight into a well that is tied to VDD inside the core, far below the milliamperes that latch-up needs.
No gate oxide sees more than the supply (M6 sees 0.4 V of reverse gate drive), and NZ lies between a MIM capacitor and a poly resistor on field oxide.
The amplifier is back in its operating range 1 us after the release, while HOLD still forces PH1, so no conversion sees it (the first conversion of the core bench, taken without HOLD, already equals the second).

Bias
----

**A single off device in the bias output path in power-down.**
The OTAs pull their IBIAS diodes to VSS in power-down, so the output PMOS of the bias was the only off device between VDD and VSS.
Every PMOS source of the bias now has a minimum-length series switch that PD opens.

Clock generator and sequencer supply
------------------------------------

**ngspice stopped with "timestep too small" whenever the kit's cells switched on VDDL.**
One sg13g2_dfrbpq_1 on a 2 kohm supply was enough to stop gear integration at reltol = 1e-4 at the first clock edge.
The n-well of the kit's cells is their supply pin, so the wells move with VDDL.
Trapezoidal integration, rshunt, gmin and more decoupling did not fix the whole circuit.
A charge tolerance of 1e-16 (``chgtol``) in the sign-off's solver options made the clock generator with the sequencer on VDDL run through (80 us at tt, hand run).
At ss_cold the trim bench still stopped 116 ns after PD release, while VDDL ramps.
Lowering gmin from 1e-12 to 1e-15 S, which at -20 C is still far above the real junction leakage, let the same deck run through 24 us, where a tighter ``abstol`` broke the operating point instead (hand runs of the trim bench at ss_cold).
The sign-off's solver options are now ``method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15`` for every simulation.
A print step of 50 ns, or a charge tolerance of 1e-15, stopped the supply bench at tt.
With a 20 ns step, the transfer and trim benches at ss_cold still stopped at the CLK edge 78.6 us into the run, and 2 of 30 offset samples at tt stopped at a CLK edge too (first whole sign-off run).
A pad capacitance of 50 fF on CLK made the failing offset sample stop earlier, and a charge tolerance of 1e-17 did not help.
A 10 ns step carried the failing transfer run at ss_cold and the failing offset sample through, at about 40 % more CPU time (hand runs of the sign-off's decks), so every whole-circuit bench now steps at 10 ns.
Even at 10 ns, 2 of 30 offset samples at tt stopped at a CLK edge, and the trim bench at ss_cold stopped at the sequencer's reset release (second whole sign-off run, on a clean clone).
Every failure fell on an edge of CLKSEQ or RSTSEQ, which were driven from VDD into cells whose supply and n-well is VDDL.
The last stage of both signals now runs on VDDL, so no input of the sequencer rises above its own supply.
The three failing decks then ran through (hand runs of the sign-off's decks with the new clock generator).
After that change, the transfer bench at ff_hot still stopped at the tenth CLK edge (78.6 us) in every repeat, and stopped 10 ns later when CLK was moved 10 ns later, so the failure follows the circuit state and not a rounding of the breakpoints.
A minimum breakpoint spacing (``minbreak``) did not help, and a PWL clock stopped at its first repeated edge.
A largest internal step of 5 ns, with the print step left at 10 ns, ran the same deck through at the same CPU time, so every whole-circuit bench now runs ``tran 10n T 0 5n`` (hand runs of the sign-off's deck at ff_hot).
In the clean-clone CI run with that step (commit f8e8133), every transfer run and all 30 offset samples completed, but the wake-up bench at ss_cold stopped 115 ns after PD release, as the trim bench had in an earlier run; the sequencer's reset was being released then, with VDDL already up.
The cause was in the bias, not in the sequencer: see the next entry.

**The start-up pull-up's mid node swung to -17 V at PD release.**
The start-up pull-up was two PMOS of L = 100 um in series, both gated by PD.
When PD fell, the channel charge of their large gates was drawn from the node between them, which touches no junction to VSS, so in the kit's quasi-static model it fell to -4.8 V within 5 ns and to -17 V at worst (hand run of the sign-off's wake-up deck at ss_cold to 1.115 us, every node saved).
The stop 115 ns after PD release followed this state: itl4 = 30 or 100 and gmin = 1e-12 stopped at the same moment, and only rshunt = 1e12, which ties every node to ground, carried the deck past it.
The pull-up is now one PMOS of L = 200 um from VDD to X, whose NMOS junctions clamp it at -0.61 V.
Its path to VSS through the PD clamp of X has only one off device, of 0.00075 squares, against the plan's two off devices in every path; its leakage is far below the long-channel figure of tens of nanoamperes a square.
The same wake-up deck at ss_cold then ran through all 74.9 us, and the start-up time fell to 0.39, 0.56 and 0.31 us at tt, ss_cold and ff_hot (hand runs with ``signoff sim``, startup bench).
In the first 1.5 us of that deck, no node then leaves the rails by more than a junction drop (X at -0.61 V is the lowest, the OTA Miller node at 0.36 V above VDD the highest).
The same search over the first 10 us of the wake-up deck at tt and ff_hot found one more excursion, at the charge amplifier's first-stage output, which has an entry of its own under the charge amplifier.

**VDDL dipped by more than 20 mV at clock edges.**
With the CLKSEQ driver on VDDL, the sequencer clock's load is charged from VDDL, and the 0.5 pF decoupling let VDDL dip by more than 20 mV at ff_hot.
The clock generator bench also read this dip as a late VDDL ramp, because it took the last moment VDDL sat below its target.
The decoupling is now about 1 pF, and the bench takes the first rise of VDDL after PD release.
The deepest dip is then 19 mV at ff_hot, and RSTSEQ is released 25 to 33 ns after VDDL is up (clock generator bench at tt, ss_cold and ff_hot).

**VDDL had no defined level in power-down.**
With the header off, VDDL was held only by leakage, and the operating point at ss_cold gave NaN on it.
A minimum-length NMOS now discharges VDDL while PD is high.
It adds nothing to the header's own off current, which was already budgeted.

**The sequencer reset was first released by a detector on VDDL.**
The NAND that sensed VDDL switched on the slowly ramping supply and stopped ngspice in the same way.
RSTSEQ is now an RC delay of PD release, which outlasts the VDDL ramp by at least 33 ns at every corner (clock generator bench).

**A short PD pulse did not reset the sequencer.**
The sequencer reset was asserted only once the capacitor of its release delay had charged through the delay resistor, about 52 ns after PD rose.
A 20 ns pulse therefore never reset the sequencer, and a 50 ns pulse collapsed VDDL while the reset was still low, so the flip-flops came back in an unknown state.
A PMOS gated by PDB now sets the delay capacitor directly, so the reset is asserted at once and the whole delay restarts after every pulse.

**RSTSEQ was left above a discharged VDDL.**
Once the reset was asserted before VDDL fell, the PMOS of its driver stopped conducting below its threshold, and RSTSEQ stayed 0.19 V above VDDL, which the clock generator bench read as an unparked output.
An NMOS gated by PD now ties RSTSEQ to VDDL in power-down.

**The first restartable delay stopped ngspice at ss_cold.**
The first version of the restartable delay drove its resistor straight from PDB, emptied the capacitor with an NMOS gated by PD, and added an inverter after the receiver, with a 560 um resistor to keep the release as late as before.
In the first whole sign-off with it, the transfer bench at ss_cold stopped with "timestep too small" 127 ns after PD release, as the receiver switched while the start-up node X of the bias passed 0.34 V; the wake-up bench at the same corner ran through.
A 1000 um resistor moved the stop to the release 285 ns after PD in the trim and PD pulse decks at ss_cold, and 800 um to 206 ns in the transfer deck (hand runs of the sign-off's decks to 3 us).
The delay now keeps the topology that every earlier sign-off ran through (an input inverter, the 500 um resistor and the receiver), and only adds the PMOS that sets its capacitor in power-down.
The transfer and trim decks at tt, ss_cold and ff_hot, the wake-up deck at ss_cold and one offset sample at tt then ran through the release (hand runs to 3 us), and the PD pulse deck at ss_cold ran through its first pulse (to 50 us), where the first version had stopped.

**ngspice stops in the PD pulse bench at ss_cold.**
With a 10 ns step cap the run stopped with "timestep too small" at ss_cold 48.52 us into the record, as the reset is released after the first pulse, and at ff_hot at the CLK rise 78.6 us into the record.
The ff_hot stop is the one that the whole-circuit benches met at the same clock edge, and the 5 ns cap of those benches carries the PD pulse bench through it too (0 wrong outcomes at ff_hot, hand run with ``signoff sim``), so the bench now steps at 5 ns.
At ss_cold, gear and trapezoidal integration, steps of 5 to 40 ns, gmin of 1e-12, rshunt, reltol of 1e-3, abstol and chgtol of 1e-14 all still stopped (hand runs of the bench's deck).
A 2.6 us deck with one pulse reproduces the stop at ss_cold in about a minute, and the stop goes away with the bias block removed or with its rppd resistor replaced by an ideal one, and moves with the release delay.
In a run with every node saved, the stop falls where the release receiver switches while the bias start-up node X passes 0.375 V, the moment the start-up devices turn on, in both stops examined, so two steep events coincide.
With the final reset delay, the PD pulse bench at ss_cold runs past the first two pulses and stops 142.29 us into the record, at the release after the third pulse (50 ns in PH1), in the clean-clone run of commit 4d5b5df.
A node capacitance floor carries the bench through.
With ``.option cshunt=1e-17``, which puts 0.01 fF from every node to ground, a hand run of that run's deck at ss_cold ran to the end of its 235.9 us record with 0 wrong outcomes (1731 s of CPU).
Backward Euler integration (maxord = 1) was tried first and reached only 24 us in 12 minutes.
The PD pulse deck now sets the floor itself, because it is far below any wire's capacitance and only this deck needed it.
Hand runs of the bench with ``signoff sim`` then gave 0 wrong outcomes at tt and ff_hot, and the clean-clone run of commit 788b2ab gave 0 at every corner.

Summing node
------------

**The operating point of every whole-circuit bench failed at ss_cold.**
In power-down every switch on CTR is open, so the summing node, with the 64 trim units and their 55 mohm series resistors, floated on junction leakage alone, which at -20 C left the matrix singular.
Removing the trim array from the deck let it converge, which located the cause.
A weak NMOS keeper (L = 0.5 um) now holds CTR at VCM while PD is high.
It is off whenever the amplifier runs, and draws nothing from VCM.

Trim array
----------

**A minimum-length PMOS did not pass VCM at ss_cold.**
It measured 4 Mohm at 0.55 V, 1.08 V and -20 C.
The bit-0 switch to VCM is a CMOS pair at L = 0.5 um (1.0 Mohm PMOS and 130 kohm NMOS at ss_cold), enough for a 2 fF plate.

**Trim charge read 3 to 7 % low.**
The first check integrated the current of the CTR source with ``meas integ``, which samples too coarsely around the edges.
The check now copies the CTR current into 1 pF with a current-controlled source, and a 10 fF reference capacitor reads exactly 10.000 fF.

**A trim bench over every binary carry made the sign-off take 71 minutes.**
The first bench for the carry steps held dC = 0 at both codes of every carry (0 and 1, 1 and 2, 3 and 4, up to 63 and 64) and at full scale, for both signs: 28 conversions, 262 us of the whole circuit.
It took 2071 s at tt alone and 2633 s inside the sign-off, which schedules it late, so the whole sign-off took 4257 s (clean-clone CI run of commit 781f6ed).
The charges of the units add at the summing node, so the step from 2^k - 1 to 2^k equals bit k's weight less the weights below it.
On the records of that bench, the steps computed from the single-bit codes agreed with the measured ones within 0.004 fF at tt and 0.008 fF at ss_cold, and full scale agreed with the sum of the bits within 0.03 fF (hand runs with ``signoff sim`` at tt and ss_cold, read again with ``python3 -m seacap.post trim``).
The bench now holds each magnitude bit alone and full scale, for both signs: 18 conversions, 184 us.
It prints full scale beside the sum of the bits, so a code-dependent error would show.

Sequencer
---------

**36 cells for the first RTL.**
A saturating counter with a magnitude compare took 36 cells.
The counter now stops when READY rises and compares for equality, and ``opt_merge`` before ``abc`` shares one reset inverter among the flip-flops.
The netlist had 27 cells, six of them flip-flops, and has 28 since HOLD was cut to two clocks.

**The routed sequencer was not the one simulated.**
The transistor benches simulated the 28-cell Yosys netlist, while the flow routed a netlist of its own with 53 cells, and nothing linked the two.
The build now takes the sequencer through the stock flow and turns its write_cdl netlist into the SPICE netlist that every transistor bench simulates (``make seq``, seacap/seq_netlist.py), and the routed Verilog is a third view of both Icarus benches.
The instance line of the top level follows write_cdl's alphabetical port order.

**The counter wrapped when COUNT was lowered while counting.**
READY waited for the count to equal the limit, so COUNT lowered from 12 to 6 at the eighth rise let the count pass 15 and wrap, which asserted HOLD again and raised READY 22 clocks after the release.
READY now rises once the count reaches or passes the limit.
The self-checking bench lowers COUNT from 12 to 6 after the eighth rise, which the old RTL failed 39 times.

Sign-off run time
-----------------

**Four HOLD clocks cost little CPU.**
The clocks of HOLD are PH1 alone, which costs about 3.7 s of CPU a microsecond against 8 to 10 s while converting.
HOLD now keeps PH1 for two clocks, which cut an offset sample from 303 to 245 s with the offset moving from 0.1546 to 0.1543 mV at tt, and shortened the wake-up by 15.6 us, but left the trim and transfer benches within their run-to-run spread of about 5 % (hand runs with ``signoff sim`` at each corner).

**The 5 ns step cap only bounds the least step.**
ngspice takes its least time step as 1e-11 of the largest, so a 5 ns cap lets the step fall to 5e-20 s, and some clock edges need steps near 1e-19 s.
A 50 ns cap ran the offset bench at tt 28 % faster with 100 ohm references, but stopped at 12.2 us once the references had their decoupling.
A 200 ns cap, chgtol of 1e-14 and reltol of 3e-4 each stopped at tt, every time naming node vp.
Without the sequencer the core bench ran 52 % faster at tt with the default chgtol and the 10 ns print step as its only cap, within 0.02 mV of the same reads (hand runs of its deck), but the whole circuit with the default chgtol stopped 77 ns after PD release, as the sequencer's cells start on VDDL.
With the 0.01 fF node capacitance floor that the PD pulse bench now carries, a 20 ns cap ran one offset sample at tt in 193 s against 280 s, within 0.6 uV of the same read, and the wake-up deck at ss_cold ran through, but the transfer, trim and PD pulse decks at ss_cold all stopped at the CLK rise 78.625 us into the record, naming node vp (hand runs of the clean-clone run's decks).
The cap and the solver options were therefore left unchanged at the time.

**The sequencer held half the CPU of every whole-circuit run.**
One offset sample took 239 s of CPU with the sequencer and 112 s without it, because its standard cells hold half the circuit equations.
The offset and trim benches judge the signal path, so they now run every analog block on transistors with the sequencer left out and HOLD held low (benches/signal_fixture.sp).
Without HOLD the first PH1 after the release is cut short, and at ss_cold, with the release at 1 us, the first conversion read 0.91 to 2.90 mV against -0.14 to -0.27 mV for the second and third, because the bias starts late in that PH1.
The second conversion was within 0.2 uV of the third at ss_cold and within 0.5 uV at tt (three mismatch samples at each corner, ``signoff sim`` with a three-conversion copy of the offset deck).
The trim bench, which runs at every corner, therefore makes its first change on the third CLK rise, so that its reference level is read in the second conversion.
The offset row is judged at tt alone, so the offset bench releases PD at 0.1 us, before the first CLK rise, and reads the first conversion, which came within 0.4 to 1.4 uV of the third in three samples with the final deck.

**Trials of KLU and the 10 ns step cap, by corner.**
Each entry is a run with the routed sequencer of 43 cells, and gives whether the transient ran through and how ngspice reached the operating point (gmin or source stepping, or its transient fallback).
Trial A is a whole ``.ci/run`` in the working tree before commit d99f40d, with KLU and a 10 ns cap in every deck; trial B is ``signoff sim`` at ss_cold without KLU; the PD pulse trials are ``signoff sim`` of that bench alone.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 20 18

   * - Deck
     - Setting
     - tt
     - ss_cold
     - ff_hot
   * - transfer
     - KLU, 10 ns (A)
     - ran, gmin
     - ran, transient fallback
     - ran, gmin
   * - transfer
     - 10 ns (B)
     -
     - ran, gmin
     -
   * - wakeup
     - KLU, 10 ns (A)
     - ran, gmin
     - ran, transient fallback
     - ran, source
   * - wakeup
     - 10 ns (B)
     -
     - ran, gmin
     -
   * - trim
     - KLU, 10 ns (A)
     - ran, gmin
     - ran, transient fallback
     - ran, gmin
   * - trim
     - 10 ns (B)
     -
     - ran, gmin
     -
   * - core
     - KLU, 10 ns (A)
     - ran, gmin
     - ran, transient fallback
     - ran, gmin
   * - core
     - 10 ns (B)
     -
     - ran, gmin
     -
   * - offset, 30 samples
     - KLU, 10 ns (A)
     - ran, gmin
     -
     -
   * - supply
     - KLU, 10 ns (A)
     - ran, gmin
     -
     -
   * - powerdown, -20 and 85 C
     - KLU, 10 ns (A)
     - ran, gmin and source
     - ran, gmin
     - ran, gmin
   * - pdpulse, four pulses
     - 5 ns, no KLU (A)
     - stopped by hand at 11 CPU-minutes
     - stopped at 48.5 us
     - stopped by hand at 11 CPU-minutes
   * - pdpulse, one width a run
     - KLU, 10 ns
     - ran, both widths
     - ran, both widths
     - stopped at 102.06 us, both widths
   * - pdpulse, one width a run
     - KLU, 20 ns
     - stopped at 78.625 us
     - stopped at 78.625 us
     - stopped at 78.625 us

**KLU made the operating point fail at ss_cold.**
With ``.option klu`` the transfer, trim, wake-up and core decks at ss_cold failed gmin and source stepping and fell back to ngspice's transient operating point, which signoff notes as a hazard, although every figure matched the runs without KLU.
The operating point of the trim deck at ss_cold converged by gmin stepping without KLU and failed with it (two hand runs of the same deck with ``op``).
KLU is therefore kept only in decks whose operating point converges at every corner that they run.

**The 10 ns step cap.**
Every whole-circuit, signal-path and core deck and the PD pulse deck now steps at most 10 ns, against 5 ns before.
At tt three offset samples read within 0.7 uV of the 5 ns runs and took 22 % less CPU a simulated microsecond.
The trim deck at ss_cold gave 1.17506 fF for the unit and 148.928 fF for the range, the figures of the 5 ns run.
With the first routed sequencer (59 cells) the supply deck at tt stopped at 8.313 us on node vp with a 10 ns cap, and ran past that point with 5 ns.
With the routed sequencer of 43 cells every whole-circuit deck ran through at every corner with a 10 ns cap.
The PD pulse deck with that sequencer, a 5 ns cap and no KLU stopped at ss_cold 48.5 us into the record, on node clk, at the first pulse.
With KLU and a 10 ns cap the same deck ran through at ss_cold, and its runs of one pulse width each ran through at tt and ss_cold, but both runs at ff_hot stopped at the CLK rise 102.06 us into the record, on node clk, after both pulses.
The record now stops 1 us after its second pulse, before that CLK rise, because the second pulse is judged only for READY falling and HOLD rising.
A 20 ns cap stopped all six PD pulse runs at the CLK rise 78.625 us into the record, on node clk, where the 20 ns cap had also stopped the transfer, trim and PD pulse decks before, and ``.option delmin=1e-22`` did not carry it past that point (hand run at tt).
Each of these stops asks for a step near 1e-20 s exactly at a CLK edge, which is the spacing of double-precision times near 100 us, so they appear to come from ngspice's breakpoint arithmetic rather than from the circuit.

**The sign-off still exceeds its time budget.**
The clean-clone ``.ci/run`` of commit d99f40d took 2112 s and 229.7 CPU-minutes on 8 cores while hand runs shared the machine, and that of commit 3573f0d, which changes only a test file, took 1931 s and 210.2 CPU-minutes alone, against 3782 s and 416 CPU-minutes before, and the aim of 30 minutes and 200 CPU-minutes.
The PD pulse bench took 57.8 of them in the first run (51.5 in the second), 5.9 s of CPU a simulated microsecond with only the bias, the clock generator and the routed sequencer, whose 354 MOSFETs cost about as much as all the analog blocks.
The offset samples took 64 s each for 12.35 us, because the release and the first reset cost more than a later period, so reading the first conversion saved less than its length suggests.
Without KLU the transfer, trim, wake-up and core decks took 4 to 17 % more CPU than with it in attempt 1.
The three attempts are in the README's CI time section.

**KLU slowed the supply deck more than tenfold with the reset capacitor.**
With the new core the supply deck at tt had run 18 CPU-minutes of its 40 us without finishing, against 4.4 for the whole deck before.
The same deck cut to 8 us took 37 s of CPU without KLU and had not finished after 10 minutes with it (hand runs of the sign-off's deck).
The supply and offset decks now use the default solver; the power-down deck, whose PD is never released, keeps KLU, and took 1.0 to 2.7 CPU-minutes a corner for its two temperatures in the clean-clone CI run of commit 8c3e537.

**The PD pulse bench as one run held the sign-off at its end.**
signoff starts the PD pulse bench after the benches of the locked rows, and as one run of 229.06 us (four pulses, READY's return judged after each) it took 12.3 to 13.3 CPU-minutes a corner and kept the clean-clone run of commit ecf8fed waiting for about 13 minutes at its end (2011 s in all, on an 8-core AMD EPYC host).
Two runs of 135.31 us, 20 ns in PH1 and 50 ns in PH2 and then the other way round, gave no wrong outcome at tt and ss_cold, but the second stopped at ff_hot at the CLK rise 103.56 us into the record ('timestep too small' on node clk, hand run), so the bench stays one run.
The planted fault bias_resistor_short reran the whole-circuit supply bench after the spec checks, for about 4 minutes, so it was replaced by one that the stability bench catches in seconds (Noise with margin).

Bench fixture
-------------

**dC step through a behavioural derivative gave the wrong charge.**
A first bench sensor stepped dC with a B-source current ``ddt(C(t) * v)``.
A pulse of 0.9 V on 2.63 pF plus 175 fF moved 0.194 pC more than on 2.63 pF alone, against the 0.1575 pC expected, because ngspice differentiates the expression numerically (hand run of a two-element deck, tt).
The fixture now builds each half of the imbalance as a charge source ``q = C(t) * v`` on a node, differentiated by a linear 1 pF capacitor whose current is mirrored across the plate.
The same pulse then moved 0.1595 pC, within the error of the ``integ`` measure on a 1 ns grid.

Readout model and noise benches
-------------------------------

**A resistor as the DC path of the PH2 summing node moved the operating point.**
In PH2 the summing node holds only capacitors, so the .noise decks need a DC path that adds no noise.
About 16 pA of gate current of the S1 dummy at tt pulled OUTCA 0.16 V off VCM through a noiseless 10 Gohm resistor, and 1 Tohm let leakage rail it at ss_cold, where the estimate read -104.95 dBV/rtHz from a wrong operating point.
The decks now use a 1 TH inductor, as the stability bench does, and each noise run checks that both OTAs sit at VCM and that the bias runs before it uses a spectrum.

**The S/H gain could not be servoed at 0.27 V at ss_cold.**
The S/H gain is therefore measured at VCM only, and the model takes it as flat over the output range.

Noise with margin
-----------------

The figures of this section come from hand runs with every block on its schematic (``signoff sim ... --schematic`` or decks made by ``seacap.blocks.by_hand``), unless an entry names the extracted core.

**Weight 1 on every alias for everything sampled once gave -104.6 dBV/rtHz at tt.**
Folded by device, three sources turned out not to be sampled once.
In PH2 the gate current of S1's dummy flows onto the floating summing node, whose only DC path in the deck is 1 TH, so its spectrum rises as 1/f^2 and reads 814 uV at 100 Hz if sampled once.
The reset clears that charge every period, so only what gathers between the two sampling instants counts, which is the node's spectrum times the CDS factor (31 uV at tt).
The S/H reset switch's leakage integrates in the same way on the S/H summing node in hold.
The S/H OTA's own 1/f noise lies in both its sample at the end of PH2 and the read at the end of PH1, and the flip-around cancels it (184 uV shared, 788 uV if taken apart).
The model now folds each device's spectrum on its own, gives what consecutive instants share the CDS factor and the rest weight 1, and takes the integrating charges out of the phase views (doc/model.rst).
Its terms of the old circuit are the old printed terms times the square root of 2, with the density within 0.1 dB of the old one (-108.31, -110.23 and -106.45 dBV/rtHz at tt, ss_cold and ff_hot, extracted core).

**A PH1 Miller capacitor switched in at the start of PH1 left the sample before in the next.**
A first reset capacitor of 8.1 pF joined V1 and OUTCA through a switch closed by PH1, with its bottom plate tied to VCM in PH2 so that it would join at the right voltage.
At ss_cold a conversion at +350 fF read 0.43 mV lower after another +350 fF than after -350 fF, and -350 fF 0.21 mV lower, against 6 and 13 uV in the old circuit (eight-conversion transient of the core, S/H, clock generator and bias).
CTR at the end of PH1 differed by only 3 uV between the two cases.
The larger part came from PH2, where the capacitor held V1 to VCM through 8 pF, slowed the first stage's recovery from the S/H's charge at the start of PH2, and left 40 uV on CTR at the end of PH2.
The capacitor now joins about 1 us into PH1, after the fast loop has settled the plate step of about 30 mV on CTR, through a delayed phase made in the core (2.9 Mohm of rhigh and 0.5 pF), and its bottom plate floats in PH2, so that it keeps V1 - OUTCA of the last reset and joins again without a step.
The same record then read 4, 21 and 8 uV between repeated levels.

**A floating node stopped the stability deck's operating point.**
The first reset capacitor had its switch on the V1 side, which left its top plate floating in PH2, and the stability deck's operating point failed at tt.
With the switch on the OUTCA side the bottom plate floats in PH2 instead, and every static deck that holds PH2 (stability, capacitance, gain and noise) converged at every corner.
Power-down ties the bottom plate to VDD, where V1 sits, so every transient starts from a defined node and the capacitor wakes up empty.

**The slower reset let the bias block's noise through the sink mirror.**
With the reset capacitor in, the noise estimate at ff_hot read -108.1 dBV/rtHz, and the bias block's output PMOS (xbias.xpb) gave 28 % of it, peaking near 1 MHz in PH1 only.
The 20-fold mirror to the output sink carries the bias block's current noise to OUTCA, and the reset loop at 0.35 MHz no longer rejects it there.
A filter of 583 kohm of rhigh and 2.65 pF on the sink's gate gave -111.0 dBV/rtHz, but it held the gate's charge from one sample to the next (up to 0.05 mV at ss_cold) and slowed the bias by its 1.5 us.
A plain 3.2 pF on IBIAS, filtered by 1/gm of the mirror diode at about 250 kHz, gives -111.12 dBV/rtHz at ff_hot with 7 uV or less between repeated levels.

**The first conversion after a release without HOLD is not settled.**
The OTA's bias gates take several microseconds to reach their level at ss_cold, and the reset capacitor joins the first PH1 before the amplifier has settled, so the first conversion read 2.9 mV off at ss_cold when the release fell inside the first PH1.
In the whole circuit HOLD forces PH1 for two clocks after the release, so no conversion that the product gives sees this.
The offset bench, which leaves the sequencer out, now reads the second conversion, and the model bench's transistor transfer holds its first level for two conversions and reads the second.

**The narrow input pair no longer fails the noise row.**
The planted fault that made the charge amplifier's input pair four times narrower (1.88 um) gave -109.93 dBV/rtHz at ff_hot and -111.71 at tt with the new compensation, within the row's -106.
It was taken out of the sign-off and replaced by another slip that moves the model's figures and that a row catches.
The first replacement, the bias resistor drawn at half its length (bias_resistor_short), doubled every OTA current and took the active current at tt to 34.3 uA, and the clean-clone CI run of commit ecf8fed caught it, but its rerun of the whole-circuit supply bench held that run for about 4 minutes at its end.
It is now the S/H's Miller capacitor drawn at half its side (sh_miller_half_side, a quarter of 1.75 pF), which leaves the hold loop 55.5, 59.0 and 51.9 degrees at tt, ss_cold and ff_hot and raises the model's S/H term at ff_hot from 189 to 267 uV (-110.54 against -111.17 dBV/rtHz), in the stability bench of a few seconds (hand runs on a patched copy).

**-112 dBV/rtHz at ff_hot was not reached.**
The design reaches -111.12 dBV/rtHz at ff_hot, -112.74 at tt and -114.32 at ss_cold (noise bench on the schematic), and -111.17, -112.79 and -114.36 on the extracted core in the clean-clone CI run of commit 8c3e537.
Each of four further steps bought 0.2 to 0.3 dB at ff_hot: 5.4 pF on IBIAS (-111.43), two 6.1 pF reset units (-111.30), a 3.2 pF PH2 Miller capacitor (-111.31), while a 2.1 kohm reset resistor gave nothing (-111.03).
None was taken, because each adds area or slows a settling that is already close to its phase at ss_cold, and the tail current of 3 uA (from 2 uA) that the PH2 term needed already costs 1 uA of the force-feedback mode's margin.
At ff_hot the PH1 term is 570 uV, the PH2 term 367 uV and the S/H 189 uV, and the mirror load (XM3, XM4) gives about a quarter of the PH1 term and 40 % of the PH2 term.
A lower load gm/ID is the next lever, but the load diode also biases the cascodes, and at ss_cold the input pair keeps only about 0.1 V of VDS.

Charge-amplifier core layout
----------------------------

**Ties at the ends of a bias mirror row leave its middle beyond the latch-up rule.**
The five bias mirror rows hold 42 to 51 um of N+ Activ each, in fingers of L = 8 um, and ties at their ends alone leave the middle of each row about 22 um from a tie (22.35 um at worst, hand run of seacap.tiereach on the layout of commit 936554f), over the 20 um that the kit's latch-up rule LU.b allows each part of N+ Activ outside an n-well.
The kit's deck flags only an Activ with no part within 20 um of a tie, so the sign-off's DRC passes such a row.
Each row now has a third tie over its middle finger, in the channel above the row, on that channel's VSS track, which brings every part of N+ Activ in the core within 11.02 um of a tie (seacap.tiereach on the drawn layout, clean-clone CI run of commit 089d2cc).
``make layout`` measures that reach on the drawn GDS (seacap/tiereach.py) and fails above 20 um.

Sequencer flow
--------------

**The platform's power grid did not fit the default core.**
The stock grid needs a core over 54 um wide, so the flow runs at a core utilisation of 10 %.

**Hold cells from the clock uncertainty.**
The 0.25 ns clock uncertainty also applied to hold, on a propagated clock that the 5 % derate already covers, so the clock tree step inserted 15 delay cells, some on the static COUNT inputs and on READY.
The uncertainty now applies to setup only, and no hold path from COUNT or to READY is timed, each with its reason in the SDC.
The routed netlist fell from 53 to 38 cells with the old RTL.

**The routed netlist had twice the cells of the synthesis.**
With READY's compare widened to "reaches or passes", the routed sequencer held 59 cells and 496 MOSFETs against 346, nine of them port buffers.
The flow now maps for area and leaves the ports unbuffered, which gives 43 cells and 354 MOSFETs, with 3905 ns of setup slack and 0.216 ns of hold slack.
Every path has about 3.9 us of slack, and the sequencer's pins reach the clock generator and the READY clamp over a few micrometres.

**The platform's DRC deck reports the global density rules on the block.**
Run as the flow's drc target runs it, the deck gave 15 markers on the routed sequencer, each a global density rule (Activ, GatPoly, Metal1 to Metal5 and TopMetal density, and their fill rules).
These rules hold over a whole chip after its fill, and the flow's own metal fill cleared only the two TopMetal rules, because it does not fill Activ or GatPoly.
The flow script therefore runs the deck with its own switch for the density rules off, and counts every other marker with the router's violations.
The density rules are left to the chip's fill and are not checked on the block.

**The router spent about 2.5 minutes on one spacing error.**
With the default core margin of 17.5 um, CLK ran beside the power ring's vias, and detailed routing iterated on that one error.
A margin of 22 um removes it.

Main job
--------

**ngspice tells nothing while it runs under signoff.**
signoff starts ngspice with ``set norefvalue``, which turns off the progress lines of a batch transient, and the deck writes its record only at the end.
``make curve`` therefore reads the CPU time of its ngspice process every 30 s and prints it against the expected total, with the simulated time that the measured rate of about 10 CPU-s a simulated microsecond suggests. With the 10 ns step cap the clean-clone run of commit d99f40d took 8.4 CPU-s a simulated microsecond at tt, so its estimate of the simulated time now runs about 16 % low.
