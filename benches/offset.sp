* Seacap offset bench: held output minus VCM at dC = 0, trim code 0
.include signal_fixture.sp
.option klu

* power-down released before the first CLK rise
* The bias is then up within 0.6 us, so the first PH1 resets the amplifier for 3.3 us or more and
* the first conversion reads within 2 uV of the third at tt.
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
tran 10n 12.35u 0 10n

* read 20 ns before CLK falls in period 1, which holds the first conversion after the release
meas tran held find v(out) at=12.19875u
meas tran reference find v(vcm) at=12.19875u
let output_mv = 1000 * (held - reference)
echo "output_mv = $&output_mv"
.endc
.end
