Readout model
=============

The readout model (seacap/model.py) predicts the held output of Seacap from a handful of parameters that block simulations measure at the same corner.
It gives the sensitivity that the model_agreement row compares with the transistors, and the noise estimate that the noise row judges, because ngspice has no periodic noise analysis and its devices are silent in transient.
Every figure it prints is a model estimate, and the noise says so in its row.

Terms
-----

The output of one conversion follows the CDS charge balance of the readout paper ("A High Resolution and Large Dynamic Range Capacitive Readout Circuit for Micro-Electromechanical System Accelerometer", section II.B, Eq. (3) to (10)), with the corrections below.

.. list-table::
   :header-rows: 1

   * - Term
     - Physics
     - Where its parameter comes from
   * - charge transfer
     - OUT = VCM + (VP − VN)·ΔC/CF, readout paper Eq. (10)
     - CF, from an AC run of the core that drives CTR and reads the current into F
   * - finite loop gain
     - 1/(1 + 1/(A·β)) with β = CF/Csum, and the OTA input error ∫dV/A(V) over the swing for the nonlinearity
     - A(V) at eight output levels from 0.27 to 0.83 V, Csum from the same AC run as CF
   * - S/H gain
     - flip-around S/H, 1/(1 + 1/(A\ :sub:`SH`·Ch/(Ch + Cp)))
     - A\ :sub:`SH` at VCM, Ch and Cp from an AC run of the S/H summing node
   * - S1 injection
     - offset −q/CF, where q is the charge that S1 and its dummy leave on the summing node
     - a 60 ns transient of the core as PH1E falls, with q summed over every capacitor of CTR
   * - capacitor mismatch
     - σ(ΔC/C) = 1 %·µm/√(area) for each cap_cmim, from the kit's capacitors_mod_mismatch.lib, which gives the gain spread of the four CF units and the spread of each trim code
     - the drawn sizes (14.48 µm CF units, 1.14 × 1.15 µm trim units)
   * - kT/C
     - S1 opening onto Csum (√(kT·Csum)/CF at OUT), S2 onto CF (√(kT/CF)), the S/H reset switch onto Ch
     - the capacitances above; printed for comparison only, since the switches are transistors in the .noise decks and their noise is already inside the phase terms
   * - PH1 reset
     - the charge on CTR frozen when S1 opens (t1), over CF: Csum·v(CTR) − CF·v(F) − CT·v(TOP) − CB·v(BOT)
     - .noise of the core in PH1, with the reset capacitor joined
   * - PH2
     - the charge on the S/H summing node frozen at the end of PH2 (t2), over Ch, less the summing node's own charge in PH2
     - .noise of the core and the S/H in PH2
   * - PH2 summing-node charge
     - the charge on CTR over CF in PH2, which a current into the floating node gathers only between t1 and t2
     - the same PH2 run
   * - S/H hold
     - OUT during the hold, read at the end of PH1 (t3), less the S/H summing node's own charge in hold
     - .noise of the S/H in hold
   * - S/H hold charge
     - the charge on the S/H summing node over Ch in hold, which gathers only between t2 and t3
     - the same PH1 run

Every .noise run keeps the spectrum of each device (ngspice prints them when a summary is asked for), and the model folds each device on its own into the held sample sequence at 128 kHz.
What a device gives both the reset and the transfer (the charge amplifier's OTA), up to the smaller of its two spectra, is one process seen at t1 and at t2, half a period apart, so it takes |H|² = 4·sin²(πf·Ts/2) at every alias f + k·fs, as in Eq. (12) of the readout paper.
What it gives both the transfer and the hold (the S/H's own OTA, which the flip-around cancels the same way) is one process at t2 and t3.
A current into a floating summing node gathers only between the instant that resets the node and the one that samples it, so each summing-node charge takes the same factor.
Everything else is sampled once and counts with weight 1 at every alias.
A shared part is split evenly between its two phases, so the squares of the three printed terms add up to the density, 2·(PH1² + PH2² + S/H²)/fs.
White samples of rms σ give a one-sided density of 2σ²/fs, so −106 dBV/√Hz is 1.27 mV rms of white sample noise, and the terms below are quoted in that form.

Folding by device matters here.
Taken as sampled once, the gate current of S1's dummy, which integrates on CTR in PH2, would read 814 µV at tt instead of 31 µV, and the S/H OTA's own 1/f noise 788 µV instead of 184 µV shared, and the estimate would fail its row.
The tests (tests/test_model.py) check the folding against a known answer that does not come from the model: continuous noise synthesised on a fine time grid, sampled at the two instants, differenced and measured with Welch's method, for a white source seen in one phase, a white source and a 1/f source seen in both phases, and a current integrating between two instants.
Each of those tests fails when the model's answer is off by a factor of 2 (shown once on a copy of the model with each factor changed).

The noise decks take the drawn core from its extraction, with the bias block, the trim array at code 0, the S/H and the sensor on their schematics, the estimated wire loads, the references through 1 kΩ with 20 pF, and 1 pF of bond pad on CTR, the most that the ports allow.
In PH2 the summing node and, in hold, the S/H summing node hold only capacitors, so each gets a 1 TH inductor as a noiseless DC path.
A resistor did not serve, because about 16 pA of gate current of S1's dummy at tt moved OUTCA by 0.16 V through 10 GΩ, and leakage railed it through 1 TΩ at ss_cold.
Each noise run checks that both OTAs sit at VCM and that the bias runs before it trusts a spectrum.
Each bench also runs an rppd resistor alone in .noise and fails unless it gives 4kTR within 10 %.
The kit's rppd gave 1.000 of 4kTR at every corner (45.8 kΩ at tt, 50.1 kΩ at ss_cold and 41.7 kΩ at ff_hot).

Benches
-------

Two command benches in signoff/seacap.toml run the block decks at every corner.
Each writes its decks into the run's folder, includes the corner's header and the bench's netlist, and fails when a run or a figure fails.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Runs
   * - noise
     - density_dbv at 100 Hz, and the terms ph1_reset_uv, ph2_uv, sh_uv, ktc_s1_uv, ktc_s2_uv, ktc_sh_uv; the five largest devices of each phase, with their shares, on its log
     - rppd check, capacitances, five .noise runs in PH1 and PH2, each writing the spectra of every device into a rawfile
   * - model
     - sensitivity_error_pct and dynamic_range_db, with sensitivity_mv_per_ff, transistor_sensitivity_mv_per_ff, noise_density_dbv, injection_offset_mv and gain_spread_pct
     - the noise runs, the OTA gains, the S1 injection, and a transistor transfer of the core, the S/H, the clock generator and the bias with HOLD low, the sensor, the trim array at code 0 and 2 pF on OUT, at ΔC = −350 (held for two conversions and read in the second), 0 and +350 fF, read 20 ns before CLK falls

Results
-------

The figures below come from the noise and model benches of ``signoff run`` in the clean-clone CI run of commit 8c3e537, on an 8-core AMD EPYC host, with the core extracted and the other blocks on their schematics.
CPU is the figure cpu_s that each bench prints, the CPU time of the script and of its ngspice runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - noise (dBV/√Hz at 100 Hz)
     - at most −106, stretch −110
     - −112.79
     - −114.36
     - −111.17
   * - PH1 reset, PH2, S/H hold (µV rms)
     -
     - 461, 306, 173
     - 378, 256, 161
     - 565, 366, 189
   * - kT/C of S1, S2, S/H reset (µV rms at OUT)
     -
     - 163, 57, 64
     - 137, 50, 56
     - 196, 66, 75
   * - model sensitivity (mV/fF)
     -
     - 0.70583
     - 0.64258
     - 0.78276
   * - transistor sensitivity (mV/fF), three levels
     -
     - 0.70486
     - 0.63893
     - 0.78233
   * - model_agreement (%)
     - at most 2
     - 0.138
     - 0.571
     - 0.055
   * - dynamic_range (dB), stretch
     - at least 94
     - 97.64
     - 98.39
     - 96.92
   * - S1 injection offset at OUT (mV)
     -
     - 0.37
     - 0.06
     - 1.05
   * - CPU of the noise bench (s)
     -
     - 7.9
     - 7.4
     - 10.4
   * - CPU of the model bench (s)
     -
     - 116
     - 129
     - 108

The noise row is met at every corner with 5.2 dB of margin at ff_hot, and both stretch rows are met at every corner.
At ff_hot the PH1 term is 65 % of the power, the PH2 term 27 % and the S/H 7 %.
The bias block's output PMOS (xbias.xpb) is the largest single device of the PH1 term (11.3 % at ff_hot) and of the S/H term (16.5 %); the mirror load of the charge amplifier's OTA, drawn as four units, gives 28 % of the PH1 term and 38 % of the PH2 term, and the largest input unit 6.9 % of the PH2 term.
The same circuit before the reset capacitor gave 896, 334 and 172 µV at tt and 1119, 402 and 189 µV at ff_hot with the corrected model (hand runs, extracted core), so the reset capacitor halves the PH1 term.
The three-level transistor transfer at ss_cold gives 0.6389 mV/fF, 0.15 % below the 0.6399 mV/fF of the nine-level transfer bench, which the model meets within 0.42 %.
The charge amplifier's open-loop gain in the gain deck falls to 79.9 dB within 0.27 to 0.83 V at ff_hot (79.6 dB before the reset capacitor), and stays above 85.7 dB at tt and 87.6 dB at ss_cold.

Long records
------------

``make model-transfer`` runs the block decks at tt by ngspice alone, with the kit's corner lines and every block on its schematic, and passes 141 levels of ΔC from −350 to +350 fF through the model into build/model/transfer_tt.csv.
``make model-spectrum`` passes a full-scale sine of 245.6 Hz through the model's transfer for 2.05 s at 128 kHz and adds noise drawn from the raw .noise spectra of every device: each device's spectrum is synthesised on a grid of 16 points a period, the part that two instants share as one process, and sampled at t1, t2 and t3 in the time domain, so the record does not reuse the model's folded density.
It writes doc/plots/noise_spectrum.png.

.. list-table::
   :header-rows: 1

   * - Record
     - Result at tt, schematic blocks, hand run of commit ecf8fed (the circuit of commit 8c3e537)
   * - make model-transfer
     - 0.70993 mV/fF, nonlinearity 0.0014 % of full scale, S1 offset 0.81 mV, gain spread 0.035 % (1σ), trim LSB spread 0.019 fF (1σ)
   * - make model-spectrum
     - −112.74 dBV/√Hz at 100 Hz by the model, −112.88 dBV/√Hz in the record from 50 to 200 Hz with the sine fitted out, dynamic range 97.64 dB

.. image:: plots/noise_spectrum.png

The plot comes from ``make model-spectrum`` at tt.
The dashed curve is the PH2 spectrum before sampling, whose 1/f noise the CDS removes, and the flat line is the model's folded density.
The same record folded with the old weights (everything sampled once at half power) would read 2 dB below the model, so the record now catches a folding error of that kind.

Planted fault
-------------

The fault that made the charge amplifier's input pair four times narrower no longer fails the noise row: on a patched copy with the reset capacitor the noise bench gave −111.71 dBV/√Hz at tt and −109.93 at ff_hot (schematic blocks, hand runs).
The model's planted fault is now sh_miller_half_side (tests/faults/sh_miller_half_side.patch), the S/H OTA's Miller capacitor drawn at half its side.
It raises the model's S/H term at ff_hot from 189 to 267 µV (−110.54 against −111.17 dBV/√Hz), and the stability bench catches it, because the hold loop keeps only 55.5, 59.0 and 51.9 degrees at tt, ss_cold and ff_hot (hand runs on a patched copy).
