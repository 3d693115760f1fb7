* Seacap supply bench: mean VDD current while converting
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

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
tran 20n 86.5u

* average over periods 9 and 10, after READY
meas tran supply avg i(vdd) from=70.8125u to=86.4375u
let active_ua = -1e6 * supply
echo "active_ua = $&active_ua"
.endc
.end
