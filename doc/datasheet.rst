Seacap datasheet
================

Seacap reads the differential MEMS capacitor of a seismic geophone node.
It converts the sensor imbalance ΔC = CT − CB into a held voltage at OUT of 0.71 mV/fF around VCM, one sample every period of a 128 kHz clock.
It is built on IHP SG13G2 with sg13_lv devices and runs from one supply of 1.08 to 1.32 V over −20 to 85 °C.

How it works
------------

The sensor's centre electrode CTR is the summing node of a charge amplifier.
The two outer plates are driven in opposite directions between VP and VN, so each conversion moves a charge of 0.9 V × ΔC onto CTR.
The feedback capacitor CF (1.268 pF) does the correlated double sampling itself.
In PH1 (CLK high) the amplifier is reset through CF, which stores the OTA's offset and 1/f noise.
About 1 µs into PH1 an 8.1 pF reset capacitor joins the amplifier's Miller loop, so that the noise frozen when the reset ends sees a slow loop, while the step of the plates at the start of PH1 is settled by the fast one.
In PH2 the same CF integrates the sensor charge, so the stored error cancels and no separate CDS capacitor is needed.
A flip-around sample-and-hold takes the amplifier's output at the end of PH2 and holds it at OUT through the next PH1.

A sign-magnitude trim array of seven binary bits on CTR cancels the sensor's own imbalance.
A constant-gm bias block feeds both amplifiers, and a non-overlapping clock generator makes the two phases and their early copies from CLK.
A wake-up sequencer, placed and routed in the kit's standard cells, runs on a switched supply (VDDL) that is off in power-down.
After power-down it keeps PH1 for two clocks (HOLD) and then raises READY once the programmed count of clocks has passed.

.. code-block:: text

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 54

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - analog and logic supply
   * - VP, VN
     - input
     - 1.0 V, 0.1 V
     - plate references
   * - VCM
     - input
     - 0.55 V
     - common-mode reference of the amplifiers and of OUT
   * - TOP, BOT
     - output
     - VN to VP
     - sensor plate drives
   * - CTR
     - input
     - VCM
     - sensor centre electrode, the summing node
   * - CLK
     - input
     - CMOS, 128 kHz, 50 %
     - sampling clock, high in PH1
   * - PD
     - input
     - CMOS, high for power-down
     - asynchronous power-down
   * - TRIM_SIGN, TRIM6 to TRIM0
     - input
     - CMOS, static
     - sign-magnitude trim code, TRIM_SIGN = 1 adds to the BOT side
   * - COUNT3 to COUNT0
     - input
     - CMOS, static
     - clocks from PD release to READY (values below 6 act as 6)
   * - OUT
     - output
     - 0.27 to 0.83 V
     - held sample
   * - READY
     - output
     - CMOS
     - high once COUNT clocks have passed since PD release

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Requirement
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - −20 to 85 °C
   * - VP, VN and VCM sources
     - each from at most 1 kΩ, with at least 20 pF of decoupling at the pin
   * - Load on CTR
     - at most 1 pF to ground besides the sensor (bond pad and ESD)
   * - Sensor
     - two plates of 2.63 pF with 1.32 pF of back capacitance each, ΔC within ±350 fF
   * - Load on OUT
     - 2 pF
   * - PD pulse
     - at least 20 ns wide
   * - Reading OUT
     - in the last 0.3 µs of PH1

The reference pins carry the plate charge.
The plates take about 3.5 pC from VP and VN at each phase change, and S2 returns up to 0.32 pC into VCM at the start of each PH1.
With the source above, each pin sags by up to 0.15 V and recovers within a small part of the phase.
Note that an error of VCM at the end of PH1 reaches OUT about 6.5 times larger, so VCM must be clean at that moment.

Using the readout
-----------------

Hold PD high while VDD ramps, because the sequencer has no power-on reset of its own.
When you release PD, the bias starts, VDDL comes up and the sequencer leaves reset.
HOLD then keeps PH1 for the first two clocks, so the amplifier starts from a clean reset.
At ss_cold the first two conversions after a release are not settled yet (the second read 0.6 mV off in the core bench without HOLD), which a COUNT of 6 or more masks.
READY rises at the CLK rise that completes the programmed count and stays high until PD is asserted again.
If you lower COUNT while the sequencer counts, READY rises at the next CLK rise once the count has reached the new value.
Program COUNT to cover the wake-up time at your clock, because READY marks every later sample valid.
With COUNT = 6 and a 128 kHz clock, READY rises about 46 µs after the release, after OUT has settled.

Read OUT in the last 0.3 µs of PH1, just before CLK falls.
The sample held then was taken in the PH2 before it.
OUT starts each hold from VCM, slews to the sample early in PH1 and returns to VCM in PH2, so only the end of PH1 holds the full sample.

OUT is about VCM plus the sensitivity times ΔC, and rises with ΔC.
The trim array moves OUT as a fixed ΔC would.
A code with TRIM_SIGN = 0 acts as a positive ΔC and one with TRIM_SIGN = 1 as a negative ΔC, so to cancel a sensor whose CT exceeds CB, you set TRIM_SIGN = 1 and a magnitude of that excess over the trim unit.

Any PD pulse of 20 ns or more resets the sequencer at once, READY falls with PD, and the whole wake-up sequence repeats after the release.
In power-down every switch is parked open, the bias and both amplifiers are off, VDDL is discharged and a keeper holds CTR at VCM.

Curves
------

.. figure:: plots/transfer.png

   Held OUT against ΔC at each corner, and its deviation from the least-squares line in % of full scale (the fitted output change from 0 to 350 fF).
   The title names the run.

.. figure:: plots/wakeup_tt.png

   OUT, PD, READY and HOLD after the power-down release at tt, with ΔC = +350 fF and COUNT = 6.
   The dashed line marks the moment from which every held sample stays within 2 mV of the settled output.
   A run whose wake-up record holds no HOLD says so in its HOLD panel.

.. figure:: plots/trim.png

   Imbalance cancelled by each single-bit code and by full scale, for both signs, and each binary carry step (0 to 1, 1 to 2, 3 to 4, up to 63 to 64), at each corner.
   A carry step is the bit's weight less the weights below it, taken in the direction of the code, so a step of the wrong sign would fall below zero.

.. figure:: plots/noise_spectrum.png

   Output noise density from the model, which folds the transistor .noise spectra of every device of both amplifiers by the CDS and sampling transfer, against a long record whose noise is drawn from the same spectra in the time domain (``make model-spectrum`` at tt, schematic blocks).

.. figure:: plots/seacap_ca_layout.png

   Layout of the charge-amplifier core (176.9 × 123.1 µm), with the common-centroid input pair in its tie ring, the 2 × 2 array of CF units under the CTR pin on TopMetal2 at the top edge, the two reset capacitor units on the right, and every other pin on the bottom edge.

Results
-------

Every row of the specification and every row of the project is listed with its figure at each corner.
A cell holds the worst value at that corner against the row's limit, or every value where the row is taken at several temperatures.
An empty cell is a corner at which the limit is not stated, or a row of a configuration that the run did not include.
The Source column says what was simulated.
The power-down figures are taken with trim code 0 (TRIM_SIGN and TRIM6 to TRIM0 low); the power-down bench simulates no other code.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Simulated
   * - extracted core
     - the whole circuit on transistors, with the charge-amplifier core from its extraction, the other blocks on their schematics with estimated wire loads, and the sequencer from its routed netlist
   * - signal path, extracted core
     - as extracted core, with the sequencer left out and HOLD held low, which it is once the wake-up is over
   * - extracted core, S/H on its schematic
     - the stability bench: the charge amplifier's loops on the core's extraction, the S/H's hold loop on its schematic
   * - schematic
     - the blocks of that bench on their schematics
   * - model
     - the Python model of the readout, whose parameters come from block simulations at the same corner
   * - RTL, flow
     - the sequencer's RTL benches, and its run through the kit's OpenROAD flow

The noise rows are an estimate and not a simulation of the clocked circuit, because ngspice has no periodic noise analysis.
Their figure comes from the transistor .noise spectra of both amplifiers, folded by the model.

The Run column names the sign-off configuration whose run made the figure, and the first table gives that run.
A row whose status is not met is printed with its reason from the project's list of open items.
A configuration that the run did not include is shown as not in this run, and none of its rows counts as met.

.. include:: datasheet_results.rst
