* Seacap power-down bench: mean VDD current with PD high and CLK running
.include ../circuits/seacap_top.sp
.include macro_fixture.sp

* ready count of 8 clocks
VCOUNT3 count3 0 {vdd}
VCOUNT2 count2 0 0
VCOUNT1 count1 0 0
VCOUNT0 count0 0 0

* power-down is never released
.param tpd=1
.option klu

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
save i(vdd)
tran 10n 24u 0 10n

* average over periods 1 and 2
meas tran supply avg i(vdd) from=8.3125u to=23.9375u
let current_na = -1e9 * supply
echo "current_na = $&current_na"
.endc
.end
