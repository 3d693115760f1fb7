* Seacap offset bench: held output minus VCM at dC = 0, trim code 0
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

* ready count of 8 clocks
VCOUNT3 count3 0 {vdd}
VCOUNT2 count2 0 0
VCOUNT1 count1 0 0
VCOUNT0 count0 0 0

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
tran 10n 27.975u 0 5n
* read 20 ns before CLK falls in period 3, which holds the first conversion after HOLD
meas tran held find v(out) at=27.8238u
meas tran reference find v(vcm) at=27.8238u
let output_mv = 1000 * (held - reference)
echo "output_mv = $&output_mv"
.endc
.end
