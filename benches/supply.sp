* Seacap supply bench: mean VDD current while converting
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

* ready count of 8 clocks
VCOUNT3 count3 0 {vdd}
VCOUNT2 count2 0 0
VCOUNT1 count1 0 0
VCOUNT0 count0 0 0

VDC dcff 0 350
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
save i(vdd)
tran 10n 39.675u 0 10n

* average over periods 3 and 4, the first conversions after HOLD
meas tran supply avg i(vdd) from=23.9375u to=39.5625u
let active_ua = -1e6 * supply
echo "active_ua = $&active_ua"
.endc
.end
