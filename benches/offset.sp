* Seacap offset bench: held output minus VCM at dC = 0, trim code 0
.include signal_fixture.sp

* power-down released before the first CLK rise
* The first conversion after the release is not read: the bias gates take several microseconds to
* reach their level at ss_cold, and the reset capacitor joins the first PH1 before the amplifier has
* settled, which left 2.9 mV in that conversion. The second conversion is read, as the sequencer's
* HOLD would give it a settled reset in the whole circuit.
.param tpd=0.1u

VDC dcff 0 0
VTRIMSIGN trim_sign 0 0
VTRIM6 trim6 0 0
VTRIM5 trim5 0 0
VTRIM4 trim4 0 0
VTRIM3 trim3 0 0
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0

.control
set num_threads=1
save v(out) v(vcm)
tran 10n 20.1625u 0 10n

* read 20 ns before CLK falls in period 2, which holds the second conversion after the release
meas tran held find v(out) at=20.01125u
meas tran reference find v(vcm) at=20.01125u
let output_mv = 1000 * (held - reference)
echo "output_mv = $&output_mv"
.endc
.end
