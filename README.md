# Seacap

Seacap is a switched-capacitor readout macro for the differential MEMS capacitor of a seismic geophone node, on IHP SG13G2 with sg13_lv devices.
It converts the sensor imbalance ΔC = CT − CB into a held voltage of 0.71 mV/fF at 128 kHz, from one 1.08 to 1.32 V supply over −20 to 85 °C.
Correlated double sampling happens in the feedback capacitor itself: in PH1 the feedback capacitor CF stores the OTA offset and its 1/f noise, and in PH2 the same CF integrates the sensor charge, so there is no separate CDS capacitor.
The two sensor plates take opposite 0.9 V steps between VP = 1.0 V and VN = 0.1 V, so CF is 1.268 pF.
A flip-around sample-and-hold holds each conversion at OUT through the next PH1.
A constant-gm bias, a non-overlapping clock generator, a sign-magnitude trim array and a wake-up sequencer complete the macro.

```
                 VP  VN                    VCM
                  |   |                     |
   TOP <----[plate switches]          S2 ---+--- F ---S3---+
   BOT <----[plate switches]                |   CF         |
   CTR ----------------+--------------------(-)            |
   trim array ---------+     S1 + dummy      | OTA >--------+--> S/H (1 pF, OTA) --> OUT (2 pF)
   (sign + 7 bits)             keeper   VCM-(+)
   CLK --> clock generator --> PH1, PH2, PH1E, PH2E and inverses
   PD  --> bias power-down, switches parked open, VDDL header off
   COUNT --> sequencer on VDDL --> HOLD (forces PH1), READY (clamped low in PD)
```

## Results

Every figure below comes from the schematic with estimated wire loads, simulated by `signoff run signoff/seacap.toml` inside `.ci/run` on a clean clone of commit 8b0d4c4.
No block is drawn yet, so nothing here is extracted.
The whole-circuit rows (sensitivity to trim, and the project's READY and trim-step rows) simulate every analog block as transistors together with the synthesised sequencer as the kit's cell netlists.
The stability rows simulate each OTA with its switches as transistors, and the start-up row the bias alone.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| sensitivity (mV/fF) | 0.6745 to 0.7455 at tt | 0.7092 | | | met |
| sensitivity_all_corners (mV/fF) | 0.61 to 0.83 | 0.7092 | 0.6438 | 0.7875 | met |
| nonlinearity (% of full scale) | at most 0.2 | 0.0030 | 0.0239 | 0.0103 | met on the schematic; the row asks for the extracted core |
| offset (mV, mean plus 3 sigma of 30 samples) | at most 20 at tt | 0.395 (mean 0.157, sigma 0.079) | | | met |
| active_current (uA) | at most 20 at tt | 15.70 | | | met |
| powerdown_current (nA), at -20 / 85 C | at most 300 | 0.29 / 14.8 | 0.052 / 3.66 | 1.86 / 74.6 | met |
| wakeup (us) | at most 100 | 42.45 | 42.45 | 42.45 | met |
| trim_unit (fF), largest carry step | at most 2 | 1.076 | 1.176 | 0.979 | met |
| trim_range (fF) | at least 100 | 136.5 | 148.9 | 124.0 | met |
| stability_reset (deg) | at least 60 | 72.98 | 76.77 | 66.22 | met |
| stability_transfer (deg) | at least 60 | 93.52 | 94.71 | 91.73 | met |
| stability_hold (deg) | at least 60 | 84.78 | 88.72 | 81.02 | met |
| bias_startup (us) | at most 20 | 0.39 | 0.56 | 0.31 | met |
| noise, noise_stretch (dBV/rtHz) | at most -106, -110 | not built | | | open |
| model_agreement (%), dynamic_range (dB) | at most 2, at least 94 | not built | | | open |
| sequencer_bench, sequencer_reset, flow_routing, flow_setup, flow_hold | | not built | | | open |

The project adds four rows of its own in signoff/seacap.toml, from a second review of the plan:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| wakeup_ready_count (CLK rises from PD release to READY, COUNT = 6) | exactly 6 | 6 | 6 | 6 | met |
| wakeup_ready_falls (falls of READY after it rose) | 0 | 0 | 0 | 0 | met |
| wakeup_ready_settled (held samples after READY more than 2 mV from the settled value) | 0 | 0 | 0 | 0 | met |
| trim_monotonic (carry steps that do not move with the code, both signs) | 0 | 0 | 0 | 0 | met |

The wake-up figure is the same at every corner because the first held sample after the four clocks of HOLD is already within 2 mV of the settled output, so the figure is set by HOLD and the read moment.
READY rises 46.4 us after PD release with COUNT = 6, so every sample that it marks valid is settled.
Every whole-circuit run completed at every corner; the sign-off took 3559 s on 8 cores.
The stops of ngspice at ss_cold in earlier runs came from a node of the bias start-up that fell to -17 V at PD release; the start-up pull-up is now one device (doc/design_notes.rst).
The offset is small because CDS removes the OTA offset in the charge amplifier, the flip-around S/H removes its own, and the S1 dummy takes most of the injected charge.

The rows not met or not built yet stand in [signoff/pending](signoff/pending), which CI prints, so the sign-off ends SIGNOFF OPEN.
The nonlinearity row asks for the extracted charge-amplifier core, and is measured here on the schematic until the core is drawn.
The run's own record is build/signoff/seacap/spec/table.md, with one value for each corner in values.csv beside it.

![Transfer curve at tt](doc/plots/transfer_tt.png)

The plot comes from `make curve` on commit 8b0d4c4 (the transfer bench at tt run by ngspice alone, schematic): 0.7092 mV/fF and 0.0030 % of full scale.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog and logic supply |
| VP, VN | input | 1.0 V, 0.1 V | plate references |
| VCM | input | 0.55 V | common-mode reference |
| TOP, BOT | output | VN to VP | sensor plate drives |
| CTR | input | VCM | sensor centre electrode, the summing node |
| CLK | input | CMOS, 128 kHz, 50 % | sampling clock, high in PH1 |
| PD | input | CMOS, high = power-down | asynchronous power-down |
| TRIM_SIGN, TRIM6 to TRIM0 | input | CMOS, static | sign-magnitude trim; sign 1 adds to the BOT side |
| COUNT3 to COUNT0 | input | CMOS, static | clocks from PD release to READY (values below 6 act as 6) |
| OUT | output | 0.27 to 0.83 V | held sample, valid in the last 0.3 us of PH1 |
| READY | output | CMOS | high once COUNT clocks have passed since PD release |

PD must be high while VDD ramps, because the sequencer has no power-on reset of its own.
Read OUT just before CLK falls. OUT starts each hold from VCM and returns to VCM in PH2.

## Blocks

| Cell | File | Content |
|---|---|---|
| seacap_ca | circuits/seacap_ca.sp | cascoded two-stage Miller OTA, CF as four 317 fF cap_cmim units, S1 with dummy, S2, S3, plate switches, summing-node keeper |
| seacap_trim | circuits/seacap_trim.sp | 64 cap_cmim units of 2.15 fF, plate drivers between VP and VN (bit 0 between VCM and VN), sign select |
| seacap_sh | circuits/seacap_sh.sp | flip-around S/H with a 1 pF hold capacitor and a two-stage Miller OTA driving 2 pF |
| seacap_clkgen | circuits/seacap_clkgen.sp | non-overlap generator with RC delays and early phases, PD parking, VDDL header and discharge, reset hold, READY clamp |
| seacap_bias | circuits/seacap_bias.sp | constant-gm beta multiplier with an rppd resistor, start-up and power-down switches |
| seacap_seq | rtl/seacap_seq.sv | wake-up sequencer, synthesised to the kit's cells (27 cells, 6 flip-flops) |
| seacap_top | circuits/seacap_top.sp | top level, included by the benches; estimated wire loads are in circuits/seacap_wires.sp |

Every device carries its gm/ID, L and the budget it serves in a comment beside it.
The gm/ID tables that these sizes come from are built by `make gmid` (build/gmid/gmid_CORNER.csv).
The design notes in [doc/design_notes.rst](doc/design_notes.rst) keep each design failure met while building, and [doc/design_review.rst](doc/design_review.rst) keeps the review of the plan.

## Getting started

You need a Debian machine with ngspice, Yosys (with read_slang built in), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command.
Only a verdict of SIGNOFF PASS, the last line that `signoff` prints, is signed off.
Every Python package that the specification names (numpy, scipy, matplotlib, gdstk) is served by PyPI, so none is replaced.

Run the main job, the ΔC-to-output transfer curve of the whole circuit at tt, printed as a table and saved as doc/plots/transfer_tt.png:

    bash scripts/setup.sh && make curve

Run the tests of the product code:

    bash scripts/setup.sh && make test

Run the whole sign-off (it takes about an hour on 8 cores):

    make signoff

One bench at one corner, while you design:

    signoff sim signoff/seacap.toml transfer --corner tt

## Benches

Every bench is a plain ngspice deck in benches/. The whole-circuit benches include benches/macro_fixture.sp: the sensor (2.63 pF plates with 1.32 pF of back capacitance each, ΔC stepped by a charge-conserving element), CLK with 2 ns edges through 1 kohm, VP, VN and VCM through 100 ohm, PD through 1 kohm, and OUT loaded with 2 pF. Each bench sets COUNT: 8, or 6 in the wake-up bench.
PD is released 1 us into each run, and HOLD keeps PH1 for the first four clocks.

| Bench | What it measures |
|---|---|
| transfer | held OUT over nine ΔC levels from −350 to +350 fF, one conversion each; slope and nonlinearity by seacap.post |
| offset | held OUT minus VCM at ΔC = 0 and trim code 0, the first conversion after HOLD |
| supply | mean VDD current over two periods of conversion |
| powerdown | mean VDD current over two periods with PD high and CLK running |
| wakeup | time from PD release until the held OUT stays within 2 mV of its last value, at ΔC = +350 fF; with COUNT = 6, the CLK rises until READY rises, READY's later falls, and the held samples after READY outside 2 mV |
| trim | held OUT at each magnitude bit alone and at ±127, for both signs, with the sensitivity of the same run; each carry step (0 to 1, 1 to 2, 3 to 4, up to 63 to 64) is the bit's weight less the weights below it; the stimulus is benches/trim_sources.sp, written by `python3 -m seacap.trimdeck` (`make benches`) |
| stability | loop phase margin of each OTA in its phase configuration, by Middlebrook's method |
| startup | bias output current from PD release until it stays within 5 % |
| clkgen | non-overlap, early lead, edges and power-down current of the clock generator alone (no row) |

The held output is read 20 ns before CLK falls. The sample read there was taken in the PH2 before it, so the scripts pair each read with the ΔC of that PH2.
