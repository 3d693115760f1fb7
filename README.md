# Seacap

Seacap is a switched-capacitor readout macro for the differential MEMS capacitor of a seismic geophone node, on IHP SG13G2 with sg13_lv devices.
It converts the sensor imbalance ΔC = CT − CB into a held voltage of 0.71 mV/fF at 128 kHz, from one 1.08 to 1.32 V supply over −20 to 85 °C.
Correlated double sampling happens in the feedback capacitor itself: in PH1 the feedback capacitor CF stores the OTA offset and its 1/f noise, and in PH2 the same CF integrates the sensor charge, so there is no separate CDS capacitor.
The two sensor plates take opposite 0.9 V steps between VP = 1.0 V and VN = 0.1 V, so CF is 1.268 pF.
A flip-around sample-and-hold holds each conversion at OUT through the next PH1.
A constant-gm bias, a non-overlapping clock generator, a sign-magnitude trim array and a wake-up sequencer complete the macro.
About 1 µs into PH1 an 8.1 pF reset capacitor joins the charge amplifier's Miller loop, so the OTA noise that the end of the reset freezes on the summing node sees a slow loop, while the plates' step at the start of PH1 is settled by the fast one.
The charge-amplifier core is drawn and is simulated from its extraction in every whole-circuit bench.

```
                 VP  VN                    VCM
                  |   |                     |
   TOP <----[plate switches]          S2 ---+--- F ---S3---+
   BOT <----[plate switches]                |   CF         |
   CTR ----------------+--------------------(-)            |
   trim array ---------+     S1 + dummy      | OTA >--------+--> S/H (1 pF, OTA) --> OUT (2 pF)
   (sign + 7 bits)             keeper   VCM-(+)
   CLK --> clock generator --> PH1, PH2, PH1E, PH2E and inverses
   PD  --> bias power-down, switches parked open, VDDL header off, sequencer reset
   COUNT --> sequencer on VDDL --> HOLD (forces PH1), READY (clamped low in PD)
```

## Results

Every figure below comes from `signoff run` of signoff/seacap.toml and signoff/seacap_ca.toml inside `.ci/run` on a clean clone of commit 089d2cc with an empty HOME, on an 8-core AMD EPYC host; the run of commit 2a6c44d gave every figure again unchanged.
Both configurations ended SIGNOFF PASS, and every planted fault was caught.
The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) holds the same figures, generated from that run's folders.
In the Source column, extracted means that the charge-amplifier core was simulated from its C-only extraction, with the other blocks on the schematic with estimated wire loads; schematic means every block on the schematic.
The whole-circuit rows simulate every analog block as transistors together with the routed sequencer as the kit's cell netlists.
The offset and trim rows simulate the signal path, every analog block as transistors with the sequencer left out and HOLD held low, which it is once the wake-up is over.
The stability rows simulate the charge amplifier's loops on the extracted core and the S/H's on its schematic, each with its own bias block, the start-up row the bias alone, and the PD pulse row the clock generator, the sequencer and the bias.
The noise figure is an estimate from transistor .noise spectra folded by the readout model, because ngspice has no periodic noise analysis (doc/model.rst).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| sensitivity (mV/fF) | 0.6745 to 0.7455 at tt | 0.7049 | | | extracted | met |
| sensitivity_all_corners (mV/fF) | 0.61 to 0.83 | 0.7049 | 0.6399 | 0.7824 | extracted | met |
| nonlinearity (% of full scale) | at most 0.2 | 0.0045 | 0.0277 | 0.0102 | extracted | met |
| offset (mV, mean plus 3 sigma of 30 samples) | at most 20 at tt | 0.222 | | | signal path, extracted | met |
| active_current (uA) | at most 20 at tt | 16.86 | | | extracted | met |
| powerdown_current (nA), at -20 / 85 C, trim code 0 | at most 300 | 0.49 / 13.6 | 0.16 / 2.83 | 1.87 / 74.9 | extracted | met |
| wakeup (us) | at most 100 | 26.82 | 26.82 | 26.82 | extracted | met |
| trim_unit (fF), largest carry step | at most 2 | 1.084 | 1.193 | 0.985 | signal path, extracted | met |
| trim_range (fF) | at least 100 | 136.5 | 148.9 | 124.0 | signal path, extracted | met |
| stability_reset (deg), smaller of the two PH1 states | at least 60 | 72.96 | 78.18 | 67.86 | extracted | met |
| stability_transfer (deg) | at least 60 | 96.33 | 96.87 | 95.62 | extracted | met |
| stability_hold (deg) | at least 60 | 84.84 | 85.62 | 83.70 | schematic | met |
| bias_startup (us) | at most 20 | 0.39 | 0.56 | 0.31 | schematic | met |
| core_nonlinearity (%), the core alone | at most 0.2 | 0.0048 | 0.0174 | 0.0086 | extracted | met |
| noise (dBV/rtHz at 100 Hz) | at most -106 | -112.79 | -114.36 | -111.17 | model, from .noise of the extracted core | met |
| noise_stretch (dBV/rtHz), stretch | at most -110 | -112.79 | -114.36 | -111.17 | model | met |
| model_agreement (%) | at most 2 | 0.138 | 0.571 | 0.055 | model against a three-level transistor transfer, extracted | met |
| dynamic_range (dB), stretch | at least 94 | 97.64 | 98.39 | 96.92 | model | met |
| sequencer_bench (failures) | 0 | 0 | | | RTL, gates and routed Verilog in Icarus | met |
| sequencer_reset (unknown outputs) | 0 | 0 | | | RTL, gates and routed Verilog in Icarus | met |
| flow_routing (violations), router and KLayout DRC | 0 | 0 | | | OpenROAD flow | met |
| flow_setup (ns), worst of slow and fast with 5 % derate | at least 0 | 3905.253 | | | OpenROAD flow | met |
| flow_hold (ns), worst of slow and fast with 5 % derate | at least 0 | 0.216 | | | OpenROAD flow | met |

The project adds rows of its own in signoff/seacap.toml and signoff/seacap_ca.toml, from the reviews of the plan and of the landed circuit:

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| wakeup_ready_count (CLK rises from PD release to READY, COUNT = 6) | exactly 6 | 6 | 6 | 6 | extracted | met |
| transfer_ready_count (CLK rises from PD release to READY, COUNT = 8, which a reversed bus reads as 6) | exactly 8 | 8 | 8 | 8 | extracted | met |
| wakeup_ready_falls (falls of READY after it rose) | 0 | 0 | 0 | 0 | extracted | met |
| wakeup_ready_settled (held samples after READY more than 2 mV from the settled value) | 0 | 0 | 0 | 0 | extracted | met |
| trim_monotonic (carry steps that do not move with the code, both signs) | 0 | 0 | 0 | 0 | signal path, extracted | met |
| pd_pulse_reset (wrong outcomes after four PD pulses in one run, 20 and 50 ns each in PH1 and in PH2, READY's return judged after every pulse) | 0 | 0 | 0 | 0 | schematic, routed sequencer | met |
| reset_memory (mV), the core alone: OUTCA at -350 fF after +350 fF less the same level after itself | -0.1 to 0.1 | 0.026 | 0.085 | 0.018 | extracted | met |

The core_nonlinearity and reset_memory rows come from signoff/seacap_ca.toml, whose run also passed the kit's DRC deck and the LVS match of the drawn core (48 devices, 18 ports) and caught its planted layout fault.
The noise rows now keep 5.2 dB on the specification's -106 dBV/rtHz at ff_hot, where the OTA's noise frozen on the summing node is largest, and both stretch rows are met at every corner.
The reset capacitor lowers the noise that the end of the reset freezes from 1119 to 565 uV at ff_hot (the model's PH1 term, hand runs of the old and new core, extracted), and the new model folds each device's spectrum by what its sampling instants share (doc/model.rst).
The active current rose from 15.71 to 16.86 uA with the 3 uA tail that the PH2 term needs and the reset capacitor's delay, within the 17 uA that leaves room for the force-feedback mode's 3 uA.
The wake-up figure is the same at every corner because the first held sample after the two clocks of HOLD is already within 2 mV of the settled output, so the figure is set by HOLD and the read moment.
READY rises 46.4 µs after PD release with COUNT = 6, so every sample that it marks valid is settled.
The offset is small because CDS removes the OTA offset in the charge amplifier, the flip-around S/H removes its own, and the S1 dummy takes most of the injected charge.
The PD pulse bench puts 0.01 fF from every node to ground, without which ngspice stopped at ss_cold (doc/design_notes.rst).

No row of the specification is open. [signoff/pending](signoff/pending), which CI prints, holds a key for each block whose limits file waits for its layout (seacap_sh, seacap_trim, seacap_bias and seacap_clkgen) and for the macro (seacap_top), which no run judges yet.
It also lists the aims of the noise work that were not reached (-112 dBV/rtHz at ff_hot, and a PD pulse record no longer than before), the global density rules left out of the sequencer's DRC, and two observations that no row judges.
Each run's own record is build/signoff/NAME/spec/table.md, with one value for each corner in values.csv beside it.

![Transfer curve at each corner](doc/plots/transfer.png)

The plot comes from `make plots` on the folders of the clean-clone CI run of commit 089d2cc (the transfer bench at each corner, whole circuit with the core extracted): 0.7049, 0.6399 and 0.7824 mV/fF and at most 0.028 % of full scale off the line.

## Charge-amplifier core layout

![Charge-amplifier core layout](doc/plots/seacap_ca_layout.png)

`make layout` draws the core (layout/seacap_ca.py) from the kit's PCells into build/gds/seacap_ca.gds, and `make layout-plot` draws the picture above.
The script places each row of devices and draws every net by hand, in named tracks, with no router.
The input pair is common-centroid (A B B A) inside a substrate tie ring with a dummy at each end, and sits directly over its cascodes, so each input drain runs straight to the cascode source that it feeds.
Its tracks run in the order X1, TAIL, X2 with equal lengths, which leaves X1 and X2 with 2.28 and 2.45 fF to TAIL and 0.26 and 0.30 fF to CTR and VCM (hand extraction of the layout that the CI run of commit 8c3e537 drew).
The cascode and load rows are interdigitated (A B B A) with tied dummies at both ends, and S1's n-well is centred on the pair's axis.
Each of the five bias mirror rows (L = 8 µm fingers, 42 to 51 µm of N+ Activ) has a substrate tie at each end and a third over its middle finger, in the channel above it on that channel's VSS track.
The kit's latch-up rule LU.b allows each part of N+ Activ outside an n-well at most 20 µm from a substrate tie, and the kit's deck flags only an Activ with no part that near, so `make layout` measures the reach of the ties over each part of the drawn core (seacap/tiereach.py) and fails above 20 µm: no part lies more than 11.02 µm from a tie (seacap.tiereach on the drawn layout, in the clean-clone CI run of commit 089d2cc).
The output stage, its 2.4 pF Miller capacitor and the 46 kΩ nulling resistor sit together at the end of the load row. The two 4.06 pF reset capacitor units, their nulling resistor and switch sit beside them, and the delay that makes the reset capacitor's phase (a folded 2.9 MΩ rhigh resistor, 0.5 pF and its gate) lies on the bottom edge.
The four CF units form a symmetric 2 × 2 array: every top plate joins a central TopMetal1 bar on CTR and every bottom plate an outer Metal5 frame on F.
CTR leaves the core on TopMetal2 over the CF array at the top edge, while every other pin, the phase and plate pins among them, lies on the bottom edge.
The CTR drop crosses no phase track: the same extraction gives CTR 0.154 fF to PH1E and 0.179 fF to PH1EB, both at S1's own gates, and none to PH1, PH1B, PH2 or PH2B.
The core holds 48 devices in 176.9 × 123.1 µm (21,778 µm²), and passes the kit's DRC deck and the LVS match (48 devices and 18 ports) in the clean-clone CI run of commit 089d2cc.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog and logic supply |
| VP, VN | input | 1.0 V, 0.1 V | plate references, each from at most 1 kΩ with at least 20 pF of decoupling |
| VCM | input | 0.55 V | common-mode reference, from at most 1 kΩ with at least 20 pF of decoupling |
| TOP, BOT | output | VN to VP | sensor plate drives |
| CTR | input | VCM | sensor centre electrode, the summing node; at most 1 pF to ground besides the sensor (bond pad and ESD) |
| CLK | input | CMOS, 128 kHz, 50 % | sampling clock, high in PH1 |
| PD | input | CMOS, high = power-down | asynchronous power-down; a pulse must be at least 20 ns wide |
| TRIM_SIGN, TRIM6 to TRIM0 | input | CMOS, static | sign-magnitude trim; sign 1 adds to the BOT side |
| COUNT3 to COUNT0 | input | CMOS, static | clocks from PD release to READY (values below 6 act as 6) |
| OUT | output | 0.27 to 0.83 V | held sample, valid in the last 0.3 µs of PH1 |
| READY | output | CMOS | high once COUNT clocks have passed since PD release |

The reference source follows from the charge that the macro draws: the plates take about 3.5 pC from VP and VN at each phase change and S2 returns up to 0.32 pC into VCM at each PH1 start, while an error of VCM at the end of PH1 reaches OUT about 6.5 times larger.
With 1 kΩ and 20 pF each pin sags by up to 0.15 V and recovers with a time constant of about 24 ns, well inside each phase.
PD must be high while VDD ramps, because the sequencer has no power-on reset of its own.
Any PD pulse resets the sequencer at once, and READY falls with PD; 20 ns is the shortest pulse simulated.
Read OUT just before CLK falls. OUT starts each hold from VCM and returns to VCM in PH2.

## Blocks

| Cell | File | Content |
|---|---|---|
| seacap_ca | circuits/seacap_ca.sp, layout/seacap_ca.py | cascoded two-stage Miller OTA with a power-down tail switch and a filtered bias mirror, an 8.1 pF reset capacitor that joins its Miller loop about 1 µs into PH1 through a delayed phase made in the core, CF as four 317 fF cap_cmim units, S1 with dummy, S2, S3, plate switches, summing-node keeper; drawn |
| seacap_trim | circuits/seacap_trim.sp | 64 cap_cmim units of 2.15 fF, plate drivers between VP and VN (bit 0 between VCM and VN), sign select |
| seacap_sh | circuits/seacap_sh.sp | flip-around S/H with a 1 pF hold capacitor and a two-stage Miller OTA driving 2 pF |
| seacap_clkgen | circuits/seacap_clkgen.sp | non-overlap generator with RC delays and early phases, PD parking, VDDL header and discharge, sequencer reset restarted by PD, READY clamp |
| seacap_bias | circuits/seacap_bias.sp | constant-gm beta multiplier with an rppd resistor, start-up and power-down switches |
| seacap_seq | rtl/seacap_seq.sv | wake-up sequencer, placed and routed by the kit's stock OpenROAD flow (43 cells, 6 flip-flops, 354 MOSFETs) and simulated from its routed netlist; HOLD keeps PH1 for two clocks |
| seacap_top | circuits/seacap_top.sp | top level, included by the benches; estimated wire loads of the nets outside the core, CTR's route among them at the assembly's 30 fF, are in circuits/seacap_wires.sp |

Every device carries its gm/ID, L and the budget it serves in a comment beside it.
The gm/ID tables that these sizes come from are built by `make gmid` (build/gmid/gmid_CORNER.csv).
The design notes in [doc/design_notes.rst](doc/design_notes.rst) keep each design failure met while building, [doc/design_review.rst](doc/design_review.rst) keeps the reviews of the plan and of the landed circuit, and [doc/crossings.rst](doc/crossings.rst) the one-off run at the crossings of the specification's ranges.

## Getting started

You need a Debian machine with ngspice, Yosys (with read_slang built in), KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command.
Only a verdict of SIGNOFF PASS, the last line that `signoff` prints, is signed off.
Every Python package that the specification names (numpy, scipy, matplotlib, gdstk) is served by PyPI, so none is replaced.

Run the main job, the ΔC-to-output transfer curve of the whole circuit at tt.
It runs `signoff sim signoff/seacap.toml transfer --corner tt`, so the charge-amplifier core is simulated from its extraction, and it builds the layout first if build/gds/seacap_ca.gds is missing.
The transient takes about 10 minutes on the 8-core AMD EPYC host of the CI time section (10.2 CPU-minutes of ngspice at tt in the clean-clone run of commit 8c3e537, while other runs shared the machine), and about twice that on a slower host.
ngspice prints nothing while it runs under signoff, so every 30 s the job prints the elapsed minutes, the CPU-minutes of ngspice against the expected total, and the simulated time that this suggests.
At the end it prints signoff's rows, a table of OUT at each ΔC level with its fit and residual, the sensitivity and the nonlinearity, and draws doc/plots/transfer_tt.png from the run folder build/signoff/seacap.sim.transfer/spec/transfer/tt:

    bash scripts/setup.sh && make curve

Run the tests of the product code:

    bash scripts/setup.sh && make test

Run the whole sign-off of both configurations, signoff/seacap.toml (the whole circuit) and signoff/seacap_ca.toml (the drawn core):

    make signoff

One bench at one corner, while you design:

    signoff sim signoff/seacap.toml transfer --corner tt

Run the crossings of the specification's ranges once, outside CI (about 20 minutes on 4 cores), which rewrites doc/crossings.rst:

    make crossings

Run the long records of the readout model at tt (under a minute each), the full transfer over 141 ΔC levels and a 2 s output spectrum of a full-scale sine, which draws doc/plots/noise_spectrum.png (results in doc/model.rst):

    make model-transfer model-spectrum

Build the sequencer: `make seq` takes the RTL through the kit's stock OpenROAD flow into build/seq/orfs (about 2 minutes on 2 cores) and writes build/seq/seacap_seq.sp, the routed design's transistor netlist that every transistor bench simulates, from the flow's write_cdl output (seacap/seq_netlist.py).
`make all` runs it with the rest of the build.
Run the sequencer's Icarus benches (seconds) on the RTL, the Yosys gates and the routed Verilog, and the flow again as its sign-off bench does:

    make sequencer flow

Draw the datasheet's curves and regenerate its results table from a whole sign-off's folders, naming the run that made them:

    make plots datasheet SIGNOFF=build/signoff/seacap SIGNOFF_CA=build/signoff/seacap_ca RUN="the run"

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## CI time

Every CI time below names the processor of the host that ran it, which `.ci/run` prints at its start and above its CPU table, because the same tree takes about twice the CPU on one host as on another.
The budget of 200 CPU-minutes and 30 minutes on 8 cores is judged on the host that ran each run.

The clean-clone `.ci/run` of commit 2a6c44d, the last one, ran on an 8-core AMD EPYC host with an empty HOME and took 1466 s of wall time (24.4 minutes) and 128.0 CPU-minutes of user time in all its processes, with 1.2 minutes of system time besides, within the aim of 30 minutes and 200 CPU-minutes.
Both configurations ended SIGNOFF PASS with every figure equal to the run of 089d2cc (the datasheet's table generated again from its folders), since 2a6c44d changes only how the ties' reach measurement takes a bounding box.
signoff/seacap.toml took 1303 s and 116.1 CPU-minutes, signoff/seacap_ca.toml 273 s and 9.4 CPU-minutes, and the build and the tests took about 3 minutes of wall time before them.
The run of 089d2cc, with the same circuit, took 1597 s and 141.5 CPU-minutes; the runs of c8df65f, 6d7b460 and 8c3e537, whose circuit differs only in the five substrate ties over the middle of the core's bias mirror rows, took 1361, 1765 and 1862 s and 119.1, 158.5 and 167.0 CPU-minutes, all on hosts whose processor prints the same name, so runs of nearly the same tree differ by two fifths in CPU on hosts of one processor name.
At the slowest of these five runs, a 2-core machine of the same speed would need about 80 minutes, and a host half as fast about 160, over CI's 120 minutes.
The clean-clone run of commit ecf8fed, with the same circuit and the short bias resistor as a planted fault, took 2011 s and 158.6 CPU-minutes on an 8-core AMD EPYC host; that fault reran the whole-circuit supply bench at the end of the sign-off for about 4 minutes.

Earlier runs, before the reset capacitor:

| Commit | Host | Wall time | CPU-minutes (user) |
|---|---|---|---|
| 6be324c | 8-core AMD EPYC | 1007 s | 107 |
| 3573f0d | not recorded | 1931 s | 210.2 |
| d99f40d | not recorded, with hand runs sharing the machine | 2112 s | 229.7 |
| 788b2ab | not recorded | 3782 s | 416 |

The tree of 6be324c equals that of 3573f0d apart from the README, so the two rows show the factor of 2 between hosts.
The new circuit costs more CPU on the same host: the offset bench reads the second conversion without KLU, because with the reset capacitor's delayed phase KLU made the supply deck more than ten times slower (8 µs took 37 s of CPU without it and had not finished after 10 minutes with it, hand runs), and the decks that hold the core run slower (the core bench at ss_cold took 2.0 CPU-minutes for 78.7 µs of the old core in a hand run, and 5.0 for 102.2 µs in this run, while other runs shared the machine).

`.ci/run` measures the CPU time of every ngspice run from /proc while the sign-offs run (`python3 -m seacap.cpuuse watch`) and prints the table below (`python3 -m seacap.cpuuse table`), here from the run of 2a6c44d with its rows in order of cost.
Runs of a swept row (the power-down temperatures) and the mismatch samples add into their corner, and the model and noise benches count only their ngspice runs.
Each figure can be up to 1 s short a run, because the watcher reads /proc once a second.

| Configuration | Bench | tt | ss_cold | ff_hot | all corners |
|---|---|---|---|---|---|
| seacap | pdpulse | 10.1 | 10.1 | 9.6 | 29.8 |
| seacap | transfer | 7.2 | 7.9 | 6.7 | 21.8 |
| seacap | offset | 21.2 (30 runs) | | | 21.2 |
| seacap | trim | 4.6 | 5.5 | 4.3 | 14.4 |
| seacap | wakeup | 4.8 | 5.2 | 4.4 | 14.4 |
| seacap | powerdown | 2.0 (2 runs) | 1.5 (2 runs) | 0.9 (2 runs) | 4.4 |
| seacap | model | 1.4 (6 runs) | 1.5 (5 runs) | 1.3 (5 runs) | 4.2 |
| seacap | supply | 2.9 | | | 2.9 |
| seacap | stability | 0.1 | 0.1 | 0.1 | 0.3 |
| seacap | noise | 0.1 (3 runs) | 0.1 (3 runs) | 0.1 (3 runs) | 0.2 |
| seacap | startup | 0.0 | 0.0 | 0.0 | 0.1 |
| seacap | all benches | 54.3 | 32.0 | 27.5 | 113.7 |
| seacap_ca | core | 2.9 | 3.3 | 2.8 | 9.1 |
| other ngspice | | | | | 0.7 |
| all | | 57.3 | 35.3 | 30.3 | 123.5 |

The "other ngspice" row holds the planted faults' reruns, whose folders (build/signoff/seacap/faults/) lie outside the spec folders that the table sorts.
The rest of the CPU time went to the flow and Icarus benches, the extraction, DRC and LVS of the core, the post scripts, the build and the tests.

signoff starts the PD pulse bench after the benches of the locked rows, so its one run of 229.06 µs (four pulses, READY's return judged after each) runs alone for the last 11 minutes of the sign-off.
Two runs of 135.31 µs would end the sign-off about 5 minutes earlier for 18 % more CPU, but one of them stopped at a CLK rise at ff_hot (doc/design_notes.rst, Sign-off run time).
A step cap above 10 ns would cut every run, but ngspice stops at CLK edges with longer caps, each time asking for a step near 1e-20 s.
`make bench-times` still gives the wall minutes of each run from the modification times of its files (seacap/benchtime.py).

## Benches

Every bench is a plain ngspice deck in benches/, except the four command benches (noise, model, sequencer, flow), which write and run their own decks or tools.
The whole-circuit benches (transfer, wakeup, supply, powerdown) include benches/macro_fixture.sp, which holds the macro with its sequencer, the sources (benches/sources_fixture.sp) and the sensor (benches/sensor_fixture.sp).
The offset, trim and core benches judge the signal path and include benches/signal_fixture.sp, which holds every analog block on transistors with the same sources and sensor, but leaves the sequencer out and holds HOLD low.
The sequencer acts only until HOLD falls, and its standard cells cost as much CPU as all the analog blocks together.
The sources are CLK with 2 ns edges through 1 kΩ, PD through 1 kΩ, and VP, VN and VCM each through 1 kΩ with 20 pF of decoupling.
The sensor is two 2.63 pF plates with 1.32 pF of back capacitance each, with ΔC stepped by a charge-conserving element, and OUT is loaded with 2 pF.
Each whole-circuit bench sets COUNT: 8, or 6 in the wake-up bench.
PD is released 1 µs into each run, or 0.1 µs in the offset bench. With the sequencer, HOLD keeps PH1 for the first two clocks.
Every whole-circuit, signal-path and core deck and the PD pulse deck steps at most 10 ns.
The power-down and PD pulse decks also use ngspice's KLU solver. With KLU the operating point of the transfer, trim, wake-up and core decks failed at ss_cold, and with the reset capacitor KLU made the supply deck more than ten times slower, so the other decks use the default solver (doc/design_notes.rst, Sign-off run time).

| Bench | What it measures |
|---|---|
| trim | signal path with the sequencer left out and HOLD held low: held OUT at each magnitude bit alone and at ±127, for both signs, with the sensitivity of the same run and the reference (ΔC = 0, code 0) read in the third conversion after the release; each carry step (0 to 1, 1 to 2, 3 to 4, up to 63 to 64) is the bit's weight less the weights below it; the stimulus is benches/trim_sources.sp, written by `python3 -m seacap.trimdeck` (`make benches`) |
| pdpulse | clock generator, sequencer and bias on transistors with COUNT = 6: one run of 229.06 µs with four PD pulses (20 ns in PH1, 20 ns in PH2, 50 ns in PH1, 50 ns in PH2), each 1 µs into the phase of the period in which READY came back, so each follows READY's rise and is followed by its whole count; a pulse counts a wrong outcome for READY still high at its end, HOLD not low before it or not high after it, and READY not back within 0.3 µs after the 6th CLK rise after it or not high until the next pulse; CLK first rises 1.001 µs after the release (benches/pdpulse.sp gives the reason) |
| transfer | held OUT over nine ΔC levels from −350 to +350 fF, one conversion each; slope and nonlinearity by seacap.post, and the CLK rises to READY with COUNT = 8 |
| wakeup | time from PD release until the held OUT stays within 2 mV of its last value, at ΔC = +350 fF; with COUNT = 6, the CLK rises until READY rises, READY's later falls, and the held samples after READY outside 2 mV |
| offset | signal path with the sequencer left out and HOLD held low: held OUT minus VCM at ΔC = 0 and trim code 0, in the second conversion after a release at 0.1 µs, before the first CLK rise |
| supply | mean VDD current over two periods of conversion |
| powerdown | mean VDD current over two periods with PD high and CLK running |
| stability | loop phase margin of each OTA in its phase configuration, each biased by its own bias block and with the sensor, 1 pF of pad and the parent's CTR route on CTR; the charge amplifier is the drawn core from its extraction: in PH1 broken outside the core at OUTCA with S1 placed again outside it (Middlebrook's method), both before the reset capacitor joins (its delayed phase held low) and after, the row taking the smaller margin; in PH2 closed, from the response to VP divided by its value at 100 Hz; the S/H in hold from its schematic, broken at its OTA output |
| startup | bias output current from PD release until it stays within 5 % |
| clkgen | non-overlap, early lead, edges, reset release and power-down current of the clock generator alone (no row) |
| noise | command bench (seacap/readout.py): .noise of the extracted core in PH1 and PH2 and of the S/H in hold, each with its switches as transistors, the bias block and 1 pF on CTR, folded by the CDS transfer and by sampling in seacap/model.py into the density at OUT at 100 Hz; an estimate, because ngspice has no periodic noise analysis (doc/model.rst) |
| model | command bench: the model's sensitivity from block runs at the same corner (CF and Csum from an AC run of the extracted core, the OTA gains over the output range, the charge that S1 injects), against a transistor transfer of the core, the S/H, the clock generator and the bias at ΔC = −350 (held for two conversions and read in the second), 0 and +350 fF; and the dynamic range over the model's noise |
| sequencer | command bench (seacap/sequencer.py): the self-checking Icarus testbench against a reference model over every COUNT with PD asserted and released at seeded points, and the reset test that counts unknown outputs after PD, each on the RTL, on the Yosys gates and on the routed Verilog with the kit's cell models; the self-checking bench also lowers COUNT from 12 to 6 while counting, raises it from 6 to 15 while counting and after READY, and checks 2 ns after each change |
| flow | command bench (flow/run.sh): the sequencer through the kit's stock OpenROAD flow with slow and fast corners, then timed at each corner with a 5 % derate on the final layout; route violations (the router's plus the markers of the platform's KLayout DRC deck on the final GDS, run without its global density rules) and the worst setup and hold slack |
| core | the drawn core alone (signoff/seacap_ca.toml), clocked by the clock generator and biased by the bias block with HOLD low, with the sensor, the trim array and the S/H as its load: OUTCA at the end of each PH2 over nine ΔC levels, the first (−350 fF) held for three conversions and read in the third, its nonlinearity and each level's residual from the fitted line in mV; then −350 fF for two conversions after +350 fF, whose difference is the reset's memory of the sample before |

The held output is read 20 ns before CLK falls. The sample read there was taken in the PH2 before it, so the scripts pair each read with the ΔC of that PH2.
The core's output is read 20 ns before CLK rises, at the end of the PH2 that integrated it.

Five planted faults check that the sign-off catches a designer's slip, each a patch in tests/faults/ that signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| cf_unit_flipped (signoff/seacap_ca.toml) | a CF unit drawn the other way round, so that its bottom plate lands on CTR | LVS |
| nulling_resistor_bypassed | the Miller capacitor wired past the nulling resistor, in the schematic and the layout | the PH1 phase margin before the reset capacitor joins (stability_reset) |
| sh_miller_half_side | the S/H OTA's Miller capacitor drawn at half its side, a quarter of its capacitance, which raises the model's S/H noise term | the S/H hold loop's phase margin (stability_hold) |
| ready_one_clock_early | READY raised once the count reaches one less than the clamped COUNT | the self-checking Icarus bench (sequencer_bench) |
| ready_not_held | the edge count runs on after READY and READY does not hold itself, so a COUNT raised after READY drops READY until the count reaches it | the self-checking Icarus bench (sequencer_bench) |
