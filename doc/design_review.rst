Design review
=============

The plan was reviewed before any circuit existed, by reading and hand arithmetic only.
The table keeps each fault found then (F1 to F7), each fault that building the circuit found in the plan (F8 to F11), the cases of a second review of the plan that held (F12 and F13), the findings of a review of the landed circuit (R1 to R7), the findings of a review of the signed-off macro (R8 to R21), the faults found in the plan's changes after the first sign-off (P1 to P4), the findings of a review of the routed sequencer (R22 to R25), a finding in the results tables (R26), and a latch-up finding in the drawn core (R27), with the fix now in the circuit and the run that covers it.
A finding whose fix is not built yet says so, with its reason.
Figures of F1 to F13 come from the schematic with estimated wire loads, from ``signoff run signoff/seacap.toml`` inside ``.ci/run`` on a clean clone of commit 8b0d4c4, unless the entry names a hand run.
Figures of R1 to R27 and P1 to P4 come from the runs that each entry names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it, and the figure measured here
   * - F1
     - high
     - PH1 loop at ss, 1.08 V, -20 C: the 9.6 pF summing node sits behind S1, so S1 at 20 kohm puts a pole at 0.83 MHz inside the 2.2 MHz loop and the phase margin falls to about 50 degrees.
     - S1 is a CMOS pair at L = 0.5 um (NMOS 4 um, PMOS 2 um) of 3.7 kohm at ss_cold and 0.55 V, with a half-size dummy. The nulling resistor (46 kohm rppd) places its zero near the PH1 crossover.
     - stability bench, PH1 with S1 as transistors (stability_reset): 72.98, 76.77 and 66.22 degrees at tt, ss_cold and ff_hot
   * - F2
     - high
     - Switch conduction at ss_cold: minimum-length NMOS and PMOS thresholds leave both off at VCM on a 1.08 V supply, so the top of the transfer curve is lost.
     - Every switch at VCM or on the signal (S1, S2, S3, the S/H switches, the trim bit-0 switch to VCM) is a CMOS pair at L = 0.5 um, at most 15 kohm over 0.27 to 0.83 V at ss_cold (S/H and S3). The OTA gain is at least 80 dB over 0.27 to 0.83 V at every corner (hand run).
     - transfer bench at ss_cold over dC = -350 to +350 fF (sensitivity_all_corners, nonlinearity): 0.6438 mV/fF and 0.0239 % of full scale at ss_cold
   * - F3
     - high
     - Power-down at ff, 1.32 V, 85 C: the kit's flip-flops leak about 22 nA each, so a sequencer on the always-on supply takes the whole 300 nA row (the synthesised sequencer draws 249 nA in reset at ff_hot, hand run).
     - The sequencer runs on VDDL behind a minimum-length PMOS header that PD turns off. RSTSEQ is held for an RC delay after PD release, READY is clamped low by an always-on gate, the clock generator parks every switch open, and always-on logic uses minimum-length devices.
     - powerdown bench at every corner, at -20 and 85 C (powerdown_current): 74.6 nA at ff_hot and 85 C, the worst of six points; wakeup bench for the release (wakeup)
   * - F4
     - medium
     - Power-down leakage of the OTAs: with only the long-channel tail or sink off, 25 to 30 squares leak 75 to 150 nA at ff_hot.
     - Power-down pulls every IBIAS diode to VSS and every Miller node and PMOS load gate to VDD, and the bias has a series switch at every PMOS source, so each branch holds two off devices.
     - powerdown bench (powerdown_current), as F3. The two OTAs drew 18.8 and 6.3 nA at ff_hot in a hand run.
   * - F5
     - medium
     - S/H hold transition: stage 1 slews at 0.2 to 0.29 V/us, so a full-scale sample read at mid-PH1 is 3 to 10 mV short.
     - OUT is valid in the last 0.3 us of PH1. Every bench reads the held output 20 ns before CLK falls.
     - transfer bench at every corner (nonlinearity): 0.0030, 0.0239 and 0.0103 % at tt, ss_cold and ff_hot; wakeup bench: 42.45 us at every corner
   * - F6
     - medium
     - Trim bit 0 as two cap_cmim units in series leaves a node that only capacitors touch, so the operating point fails.
     - Bit 0 is one unit whose bottom plate swings between VCM and VN. A bit that is off holds its plate on VN.
     - trim bench (trim_unit, trim_range): largest carry step 1.076, 1.176 and 0.979 fF and range 136.5, 148.9 and 124.0 fF at tt, ss_cold and ff_hot
   * - F7
     - medium
     - PH1 reset noise: the OTA's noise frozen on CTR reaches OUT about 7.5 times larger, about 0.5 mV, so the stretch row keeps only about 2 dB.
     - The noise budget and the model carry the PH1 term of both phases' .noise. Extra compensation switched in during PH1 alone is the lever if the stretch row needs margin.
     - noise bench at every corner (noise, noise_stretch), clean-clone run of commit 788b2ab: -108.39, -110.33 and -106.52 dBV/rtHz at tt, ss_cold and ff_hot, with the PH1 reset term the largest at every corner. The model's folding and its tests were later found faulty (R8, R9), so this figure stands until the corrected model gives its own.
   * - F8
     - high
     - Power-down at ss_cold: every switch on CTR is open, so the summing node with the 64 trim units floats on junction leakage alone, and the operating point of every whole-circuit bench failed (found while building).
     - A weak NMOS keeper (L = 0.5 um) holds CTR at VCM while PD is high. It is off whenever the amplifier runs and draws nothing from VCM.
     - every whole-circuit bench reaching its operating point at ss_cold: 0.6438 mV/fF and 0.0239 % of full scale at ss_cold
   * - F9
     - medium
     - VDDL floats on leakage while the header is off, so the sequencer's supply and state are undefined in power-down (NaN on VDDL in the operating point at ss_cold, found while building).
     - A minimum-length NMOS discharges VDDL while PD is high. It adds nothing to the header's budgeted off current.
     - powerdown bench (powerdown_current) and wakeup bench (wakeup), as F3
   * - F10
     - medium
     - CLKSEQ and RSTSEQ were driven from VDD into the sequencer's cells, whose supply and n-well is VDDL, so their inputs rose above their own supply at every clock edge and while VDDL ramped. ngspice stopped at random clock edges in 2 of 30 offset samples and at the reset release of the trim bench at ss_cold (found while building).
     - The last stage of CLKSEQ and of RSTSEQ runs on VDDL, and VDDL has about 1 pF of decoupling. Every whole-circuit bench prints at 10 ns and steps at most 5 ns.
     - whole-circuit runs of the sign-off: all 30 offset samples and the transfer bench at every corner completed in the run of f8e8133, but the wake-up bench at ss_cold still stopped at the reset release, whose cause was F11; every whole-circuit run completes since; clock generator bench (reset released 25 to 33 ns after VDDL is up, deepest VDDL dip 19 mV at ff_hot)
   * - F11
     - high
     - PD release at ss_cold: the start-up pull-up of the bias was two PMOS of L = 100 um in series, both gated by PD, and the node between them touches no junction to VSS. The channel charge of their gates pulled it to -17 V in the kit's quasi-static model, and ngspice stopped 115 ns later in every wake-up run at ss_cold (found while building).
     - The pull-up is one PMOS of L = 200 um to X, whose NMOS junctions clamp it at -0.61 V. Its path to VSS holds one off device of 0.00075 squares, an exception to the two off devices of the plan that leaks far less than one square would.
     - wakeup bench at ss_cold, which stopped at 1.115 us before the change and now runs through (42.45 us at ss_cold); startup bench (bias_startup): 0.39, 0.56 and 0.31 us at tt, ss_cold and ff_hot
   * - F12
     - high
     - READY on transistors: the wake-up row times only OUT, and no transistor row reads READY. A slow tail at ss_cold that settles at 85 us passes the row, while READY with COUNT = 6 rises at 47 us and marks wrong samples valid; a READY clamp of the wrong polarity holds the pin low for ever (second review of the plan).
     - The wake-up bench programs COUNT = 6, the earliest READY, and reads READY. The project's rows wakeup_ready_count (CLK rises from PD release to READY, exactly 6), wakeup_ready_falls (none) and wakeup_ready_settled (no held sample after READY outside 2 mV) judge it, and READY high at the release or never rising voids the run.
     - wakeup bench at every corner: 6 clocks, no fall and no unsettled sample at tt, ss_cold and ff_hot; tests/test_post.py plants READY one clock early and late, a fall, a slow tail and a clamp of the wrong polarity on synthetic records
   * - F13
     - high
     - Trim rows with a dead or swapped bit: the unit row read only the step from code 0 to 1 and the range row only full scale, so a dead bit 4 (range 119 fF at tt), swapped bits 4 and 5, or a dead bit 0 (0 fF) all passed (second review of the plan).
     - The trim bench holds each magnitude bit alone and full scale, for both signs. Each carry step (0 to 1, 1 to 2, 3 to 4, up to 63 to 64) is the bit's weight less the weights below it, which a bench over both codes of every carry matched within 0.008 fF. trim_unit takes the largest absolute carry step, and the project's row trim_monotonic counts carry steps that do not move with the code (none allowed).
     - trim bench at every corner: largest carry step 1.076, 1.176 and 0.979 fF and no step of the wrong sign at tt, ss_cold and ff_hot; tests/test_post.py plants a dead bit 4, a dead bit 0, swapped bits 4 and 5 and a swapped sign on synthetic records, and each makes a figure fail
   * - R1
     - high
     - A PD pulse shorter than the RC delays of the sequencer reset (about 52 ns) and of the VDDL header (about 26 ns) left HOLD and READY unreset: after 20 ns READY was high again 1 ns after PD fell, and after 50 ns VDDL collapsed and the flip-flops came back in an unknown state with HOLD never re-asserted.
     - PDB now sets the capacitor of the reset release delay through a PMOS of its own, so RSTSEQ is asserted within a few nanoseconds of PD rising, and after every pulse the release waits out the whole delay. An NMOS ties RSTSEQ to VDDL in power-down. READY falls with PD through its clamp. PD pulses must be at least 20 ns wide, the shortest simulated.
     - pdpulse bench (clock generator, sequencer and bias on transistors, COUNT = 6, pulses of 20 and 50 ns in PH1 and in PH2 after READY) and the project's row pd_pulse_reset: 0 wrong outcomes at tt and ff_hot in hand runs with ``signoff sim`` and the first version of the restartable delay; in the clean-clone run of commit 4d5b5df, with the final delay, tt and ff_hot gave 0 wrong outcomes, and the ss_cold run got past two pulses and stopped at 142.29 us. With 0.01 fF from every node to ground in the pdpulse deck, the clean-clone run of commit 788b2ab gave 0 wrong outcomes at tt, ss_cold and ff_hot.
   * - R2
     - high
     - The stability bench fed both OTAs from ideal 0.5 and 0.25 uA at every corner, while the bias gives 0.70 uA at ff_hot and 0.35 uA at ss_cold, and no bench put a bond pad's capacitance on CTR.
     - Each loop of the stability bench now runs its own bias block, and CTR carries 1 pF to ground, the pad and ESD load that the ports table allows. No compensation change was needed.
     - stability bench at every corner, clean-clone run of commit 4d5b5df: reset, transfer and hold margins of 70.46, 93.09 and 84.84 degrees at tt, 71.76, 92.53 and 85.62 at ss_cold, and 65.90, 92.76 and 83.70 at ff_hot, with 0.50, 0.35 and 0.70 uA from the bias
   * - R3
     - medium
     - The wake-up bench programs COUNT = 6 (0110), which reads the same with the bus reversed, so a reversed COUNT bus passed every row.
     - The transfer bench, which programs COUNT = 8 (a reversed bus reads 1, which acts as 6), counts the CLK rises to READY, and the project's row transfer_ready_count asks for exactly 8.
     - transfer bench at every corner, clean-clone run of commit 4d5b5df: 8 clocks at tt, ss_cold and ff_hot; tests/test_post.py plants READY at the sixth rise
   * - R4
     - low
     - In power-down D is pulled to VDD, which turns the cascodes on, so each OTA input branch held only its tail as an off device.
     - Each OTA has a minimum-length NMOS tail switch between the input pair and the tail mirror, gated by PDB (2 um in the charge amplifier, 1 um in the S/H, 2 mV and 1 mV of drop), so each input branch holds two off devices.
     - powerdown bench at every corner and at -20 and 85 C, clean-clone run of commit 4d5b5df: 65.0 nA at ff_hot and 85 C, the worst of six points (74.6 nA before the tail switch and the new reset delay)
   * - R5
     - low
     - At PD release the charge amplifier's first-stage output V1 rises 0.4 V above VDD for about 120 ns at ff_hot, and the node between RZ and CC reaches 2.13 V.
     - Not changed, because it is harmless. The first PH1 drives the floating TOP plate up by 1 V, which lifts CTR and, through S1, OUTCA by 0.84 V, and CC carries the step onto V1 while the bias is still starting. The drain junctions of the load and output PMOS take 0.105 pC into a well tied to VDD (69 uA peak), no gate oxide sees more than the supply, and the amplifier is back in range within 1 us while HOLD forces PH1 (doc/design_notes.rst).
     - hand run of the core bench's deck at ff_hot with the n-well current of those PMOS measured through a 0 V source
   * - R6
     - low
     - The bias resistor's comment said 160 kohm, while its 1,220 squares of rppd give about 317 kohm at the kit's sheet value.
     - The comment now gives 310 kohm at tt and 279 to 341 kohm over the resistor corners, from an operating point of the kit's rppd model at 0.5 by 610 um (its effective width is 6 nm wider).
     - reading, and the operating point named
   * - R7
     - medium
     - The ports table gave VP, VN and VCM no source impedance, while the plates draw about 3.5 pC from VP and VN at each phase change and S2 returns up to 0.32 pC into VCM, and the fixture's 100 ohm from a noiseless source hid it.
     - The ports table asks for at most 1 kohm with at least 20 pF of decoupling on each reference pin, which a chip's reference buffer can give, and every whole-circuit fixture and the core bench feed the pins that way. Each pin then sags by up to 0.15 V and recovers with about 24 ns, well inside each phase; an end-of-phase error under 0.05 mV at OUT allows an R C of about 0.4 us.
     - every whole-circuit row and the core row with that source, clean-clone run of commit 4d5b5df: 0.7049 mV/fF and 0.0031 % at tt, 0.0250 % at ss_cold, offset 0.324 mV, core nonlinearity 0.0760 % at ss_cold; the source alone moved the transfer by less than 0.0001 mV/fF and 0.0005 % and the offset by 6 uV (hand runs with the schematic core)
   * - R8
     - high
     - The model's noise tests could not fail: ``pytest.approx`` with a relative tolerance keeps its default absolute tolerance of 1e-12, while the densities under test are 1e-17 to 1e-13 V²/Hz, so a white-noise answer of half its value and a 1/f answer ten times off both passed.
     - Every density is compared in dB or with no absolute tolerance. A known answer that does not come from the model is built in the tests: continuous noise synthesised on a fine time grid, sampled at two instants half a period apart, differenced and measured by Welch's method, for a white source in one phase, a white source and a 1/f source in both phases, and a current integrating between two instants.
     - tests/test_model.py (46 tests) in every CI run. On a copy of the model, every change by a factor of 2 that was tried (the weight of what is sampled once, the CDS factor, the shared part, the record's density, the white-density and rms conversions) failed at least one of the tests, and the unchanged model passed all of them.
   * - R9
     - high
     - The model weights noise that is sampled once by min(4·sin²(πf·Ts/2), 1), which averages 0.5 over the aliases, so every term independent from sample to sample enters at half its power. The printed PH1 term of 633 uV is about 895 uV at tt.
     - Noise sampled once is weighted 1 at every alias. The CDS factor is kept for what two consecutive instants share, found device by device from the .noise spectra of every device, and for charge that integrates on a floating summing node between its reset and its sample (doc/model.rst). Weight 1 on everything would have read S1's dummy current and the S/H OTA's own 1/f noise as sampled once and failed the row (-104.6 dBV/rtHz at tt).
     - noise bench at every corner in the clean-clone CI run of commit 8c3e537. On the old circuit the corrected terms were 896, 334 and 172 uV at tt, the old ones times about 1.41, with the density within 0.1 dB of the old one (hand runs, extracted core)
   * - R10
     - medium
     - The long spectrum record (``make model-spectrum``) synthesises its noise from the model's own folded density, so its agreement with the model cannot catch R9.
     - The record now draws its noise from the raw spectra of every device, synthesised on a grid of 16 points a period and sampled at the three instants in the time domain.
     - ``make model-spectrum`` at tt, hand run of commit ecf8fed: -112.88 dBV/rtHz in the record against -112.74 by the model. The old weights on the same spectra would read 2 dB off, and a test compares a short record with the model.
   * - R11
     - high
     - The noise row kept 0.5 dB at ff_hot and both stretch rows missed at tt and ff_hot. The PH1 term is about 87 % of the power, and the 46 kohm nulling resistor is as large as a third of it.
     - An 8.1 pF reset capacitor joins the Miller loop about 1 us into PH1, through a delayed phase made in the core, after the fast loop has settled the plate step; its 5.2 kohm resistor and switch put the zero above the 0.35 to 0.64 MHz reset crossover. The OTA's tail rose from 2 to 3 uA with a 2.4 pF PH2 Miller capacitor for the PH2 term, and 3.2 pF on the bias mirror filters the bias block's noise. The noise bench prints the five largest devices of each phase.
     - noise, noise_stretch and dynamic_range at every corner and the stability rows in both PH1 states, in the clean-clone CI run of commit 8c3e537: -112.79, -114.36 and -111.17 dBV/rtHz at tt, ss_cold and ff_hot, dynamic range 97.64 to 96.92 dB, active current 16.86 uA at tt, within the 17 uA that the force-feedback mode leaves. The aim of -112 at ff_hot is missed by 0.8 dB and stays in signoff/pending.
   * - R12
     - medium
     - CTR's only pin was on Metal3, 15 um inside the core's left edge, behind 13 Metal4 spines and 6 um from the early-phase pins, and the wire estimates gave CTR no wire.
     - CTR leaves the redrawn core on TopMetal2 over the CF array at the top edge, with every phase and plate pin on the bottom edge. The wire estimates give the parent's CTR route 30 fF, the assembly's budget, in every bench that places the core.
     - extraction of the drawn core in the clean-clone CI run of commit 8c3e537: CTR has 0.154 fF to PH1E and 0.179 fF to PH1EB (S1's own gates) and none to PH1, PH1B, PH2 or PH2B (hand extraction of the same layout)
   * - R13
     - medium
     - The core script's spine-and-track router stretched each track to a spine on the cell edge (OUTCA 87 fF, V1 54 fF, D 51 fF), and the stability rows simulated the schematic OTA with no wire load.
     - The core is redrawn with no router: the input row sits over the cascodes, the output stage with its Miller capacitor and resistor, and each net is drawn by hand in named tracks. The stability rows run on the extraction: PH1 broken outside the core at OUTCA with S1 placed again outside it (Middlebrook), in both PH1 states (the reset capacitor's delayed phase held low, then high); PH2 closed, from its response to VP divided by its value at 100 Hz.
     - stability rows at every corner in the clean-clone CI run of commit 8c3e537: PH1 72.96, 78.18 and 67.86 degrees (the early state is the smaller at every corner in hand runs), PH2 96.33, 96.87 and 95.62 degrees at tt, ss_cold and ff_hot. V1 now carries 34.5 fF, D 30.0 fF and D to V1 5.34 fF; OUTCA carries 93.5 fF, about 57 fF of it to VSS, part of which is the larger Miller capacitor's plate.
   * - R14
     - low
     - The common-centroid input pair was wired asymmetrically: X1 to TAIL 2.70 fF against X2 to TAIL 6.99 fF, and totals of 17.5 and 19.9 fF.
     - The tracks run in the order X1, TAIL, X2 with equal lengths, the B units are mirrored, and TAIL's line lies on the pair's axis.
     - extraction of the drawn core: X1 to TAIL 2.28 fF and X2 to TAIL 2.45 fF, CTR to X1 0.262 fF and VCM to X2 0.297 fF, totals 5.42 and 5.15 fF (hand extraction of the layout of commit ecf8fed)
   * - R15
     - low
     - The input pair had two substrate ties at its row ends and no ring, the cascode and load rows had no dummies, and S1's n-well sat 6.2 um from one half of the pair and 12 um from the other.
     - A substrate tie ring surrounds the pair and its dummies, the cascode and load rows have tied dummies at both ends, and S1's n-well is centred on the pair's axis, 3.03 um across and 4.41 um up from each A unit.
     - DRC and LVS of the redrawn core (48 devices, 18 ports) in the clean-clone CI run of commit 8c3e537, with the layout fault cf_unit_flipped caught
   * - R16
     - medium
     - The routed sequencer was not the one simulated: the transistor benches and the gate-level Icarus view used the 28-cell synthesis netlist, while the flow routed another netlist, and no check linked the two.
     - The build takes the sequencer through the kit's stock OpenROAD flow and writes the routed design's transistor netlist with OpenROAD's write_cdl and the kit's CDL file (seacap/seq_netlist.py). The top level's instance line follows its alphabetical port order. The routed Verilog is a third view of both Icarus benches.
     - sequencer bench, clean-clone run of commit d99f40d: 0 failures and 0 unknown outputs on the RTL, the Yosys gates and the routed Verilog; every whole-circuit bench and the PD pulse bench simulate the routed netlist of 43 cells and 354 MOSFETs, with every row met at every corner in that run (active current 15.71 uA at tt); tests/test_seq_netlist.py
   * - R17
     - medium
     - 0.25 ns of clock uncertainty also applied to hold, on a propagated clock with a 5 % derate, so the clock tree step inserted 15 hold-delay cells, some on the static COUNT inputs and on READY.
     - The uncertainty applies to setup only. COUNT and READY carry false paths for hold, each with its reason in the SDC: COUNT is static configuration, and READY feeds only the asynchronous clamp.
     - flow rows, clean-clone run of commit d99f40d: worst setup slack 3905.253 ns and worst hold slack 0.216 ns over the slow and fast corners; the routed netlist fell from 53 to 38 cells with the old RTL and no hold-delay cell, and holds 43 cells with the new compare after area mapping without port buffers (hand runs of the flow)
   * - R18
     - medium
     - READY waited for the count to equal the limit, so a COUNT lowered while counting made the counter run past 15 and wrap, re-assert HOLD, and raise READY 22 clocks after the release.
     - READY rises once the count reaches or passes the limit.
     - the self-checking bench lowers COUNT from 12 to 6 after the eighth CLK rise: 0 failures on the RTL, the gates and the routed Verilog in the clean-clone run of commit d99f40d; the RTL with the equality compare failed that step 39 times (hand run on a copy)
   * - R19
     - low
     - The flow's violation figure came from the router's report, before fill, and the platform's KLayout DRC deck never ran.
     - The flow script runs the flow's own KLayout DRC target and adds its count to the router's. A missing or unreadable report fails the bench.
     - flow_routing, clean-clone run of commit d99f40d: 0 router violations and 0 markers of the platform's deck without its global density rules; tests/test_flow.py reads a known report with markers and fails on a garbled report and a missing one. With the global density rules the deck gives 15 markers, every one a density rule, which the chip's fill must meet; signoff/pending lists that check as left out
   * - R20
     - low
     - PD is a false path, so recovery and removal go unchecked, and the SDC gave no reason.
     - The SDC gives it beside the false path: at the first CLK rise after the release only the first count bit's input differs from its reset value, which holds while HOLD lasts two clocks or more.
     - reading
   * - R21
     - high
     - CI took 50 to 63 minutes and 345 to 416 CPU-minutes on 8 cores, so a 2-core machine could not land within CI's 120 minutes. The sequencer's cells held half the CPU of every whole-circuit run.
     - The offset and trim benches run the signal path with the sequencer left out and HOLD held low. The offset bench releases PD before the first CLK rise and reads the first conversion, and the trim bench reads its reference in the second. The PD pulse bench runs each width on its own and stops 1 us after its PH2 pulse. Every whole-circuit, signal-path and core deck and the PD pulse deck steps at most 10 ns, and KLU is kept where the operating point converges at every corner. The sequencer's flow maps for area and leaves its ports unbuffered (43 cells).
     - the clean-clone ``.ci/run`` of commit d99f40d: 2112 s of wall time and 229.7 CPU-minutes on 8 cores, and of commit 3573f0d, which changes only a test file: 1931 s and 210.2 CPU-minutes, against 3782 s and 416 before. Still over the aim of 30 minutes and 200 CPU-minutes after three recorded attempts on that host. With the reset capacitor, the clean-clone CI runs of commits 8c3e537 and 6d7b460 took 1862 s and 167.0 CPU-minutes, then 1765 s and 158.5 CPU-minutes, on an 8-core AMD EPYC host (README, CI time)
   * - P1
     - high
     - PH1 settling was judged on CTR, but a residual there reaches OUT multiplied by Csum/CF (about 8.2) and depends on the sample before, so a larger PH1 capacitor could break the nonlinearity row.
     - The reset capacitor joins after the fast loop has settled the plate step, and its bottom plate floats in PH2 so that it joins again without a step. A first version that joined at the start of PH1 with its plate tied to VCM in PH2 left 0.21 to 0.43 mV of the sample before (doc/design_notes.rst). The core bench's project row reset_memory judges the residual at OUTCA, which the S/H passes to OUT with a gain of one: -350 fF read after +350 fF less the same level after itself, within 0.1 mV.
     - reset_memory at every corner in the clean-clone CI run of commit 8c3e537: 0.026, 0.085 and 0.018 mV at tt, ss_cold and ff_hot, with core nonlinearity 0.0048, 0.0172 and 0.0086 % and whole-circuit nonlinearity 0.0046, 0.0277 and 0.0102 %. On the schematic the same step left 7 to 32 uV at ss_cold; the extraction's larger figure is not explained and is listed in signoff/pending.
   * - P2
     - high
     - The plan's noise table gave the printed terms times √2 while its text folded each with weight 1, and the choice halves or doubles the PH1 capacitor.
     - The corrected model (R8, R9) gave the old circuit's terms as 896, 334 and 172 uV at tt, the plan's √2 figures, before the capacitor was sized, and the capacitor was then chosen from its contributors.
     - noise bench, hand runs on the old and new circuit (doc/design_notes.rst, Noise with margin)
   * - P3
     - medium
     - The PH1 term has a floor in S1's own kT/Csum (about 0.18 mV at OUT at ff_hot), a zero kept at the crossover keeps the nulling resistor's noise, and a six-fold capacitor of about 10 pF needs more than one MIM device.
     - The reset capacitor is two 52 um cap_cmim units (8.1 pF, with the 2.4 pF Miller capacitor 10.5 pF in PH1), and its nulling resistor is 5.2 kohm with its zero above the new crossover. The core grew from 11,359 to about 21,800 um².
     - contributors printed by the noise bench: at ff_hot the reset branch's resistor is not among the five largest devices of the PH1 term, where the old nulling resistor was 11.8 %; S1's kT/Csum is 196 uV at ff_hot (printed ktc_s1_uv). Layout area in the clean-clone CI run of commit 8c3e537
   * - P4
     - medium
     - The plan's CI table summed to 220 CPU-minutes, left out the drawn-block configurations, and at the 6.6 to 6.8 busy cores of earlier runs 224 CPU-minutes is about 33 minutes.
     - The plan names KLU and the step cap as the lever to reach 200 CPU-minutes. The 10 ns cap is in every whole-circuit deck, and KLU in those whose operating point converges with it at every corner.
     - as R21
   * - R22
     - medium
     - No step of the self-checking sequencer bench raised COUNT, mid-count or after READY, and the check made right after a COUNT change ran in the same time step, so a counter that stops at 15 with a READY that does not hold itself passed all 2,592 checks.
     - The bench raises COUNT from 6 to 15 at rise 3 and again after READY at rise 8, and waits 2 ns before each check after a COUNT change. That RTL is planted as ready_not_held.
     - sequencer_bench in the clean-clone CI run of commit 8c3e537, with both faults caught; on a copy, ready_not_held gave 18 failures and ready_one_clock_early 166, against 0 on the RTL (2,786 checks)
   * - R23
     - medium
     - The PD pulse bench never judged READY's return after its PH2 pulses, while the row's text and the README said that it did.
     - One run of 229.06 us holds four pulses (20 ns in PH1 and PH2, 50 ns in PH1 and PH2), each after READY's rise and each followed by its whole count of 6, and judges READY's return within 0.3 us of the 6th rise after every pulse. A record no longer than before cannot hold that, because each pulse needs a count before and after it, so the one run is 14 % longer than the two of 100.2 us. The row's text and the README say exactly what is judged. CLK first rises at 2.001 us, because with round start times ngspice stopped at CLK rises at ff_hot.
     - pd_pulse_reset at every corner in the clean-clone CI run of commit 8c3e537: 0 wrong outcomes at each corner, with READY back 1 to 2 ns after the 6th rise after each pulse in hand runs
   * - R24
     - low
     - The core bench read its -350 fF level in the first conversion after the release, which lay 0.17 mV off the line at ss_cold.
     - The first level is held and read in a later conversion, and the bench prints every level's residual. With the reset capacitor the second conversion after a release still read 0.6 mV off at ss_cold, so the core and trim benches now read their first level in the third.
     - core_nonlinearity at every corner in the clean-clone CI run of commit 8c3e537, with residuals printed: 0.0172 % at ss_cold, against 0.0764 % before
   * - R25
     - low
     - The CPU time of CI depends on the host by a factor of 2, and the README's table named no host.
     - .ci/run prints the processor and core count at its start and above the CPU table, whose heading names the host, and the README gives every CI time with its host's processor. The hosts of older runs were not recorded, and the README says so.
     - the CPU tables of the clean-clone CI runs of commits 8c3e537 and 6d7b460, on an 8-core AMD EPYC host: 1862 s and 167.0 CPU-minutes, then 1765 s and 158.5 CPU-minutes, within the aim of 200 CPU-minutes and, in the second run, of 30 minutes (README, CI time)
   * - R26
     - low
     - Both results tables called each power-down cell its corner's worst, but the bench ties every trim input low.
     - Both tables name trim code 0.
     - powerdown_current, clean-clone CI run of c8df65f: 74.90 nA at ff_hot, 85 C
   * - R27
     - high
     - Each of the five bias mirror rows of the drawn core had substrate ties at its ends alone, which left its middle about 22 um from a tie, over the 20 um that the kit's latch-up rule LU.b allows each part of N+ Activ outside an n-well. The kit's deck, which flags only an Activ with no part within 20 um of a tie, passed it.
     - Each row has a third tie over its middle finger, in the channel above it on that channel's VSS track. ``make layout`` measures the reach of the ties over each part of N+ Activ (seacap/tiereach.py) and fails above 20 um.
     - ``make layout`` in the clean-clone CI run of commit 089d2cc (seacap.tiereach on the drawn layout): 11.02 um at most, against 22.35 um with the end ties alone (hand run of seacap.tiereach on the layout of commit 936554f), with the kit's DRC deck, the LVS match and every row passed in that run; tests/test_tiereach.py
