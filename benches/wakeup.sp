* Seacap wake-up bench: power-down release to a settled held output and READY at dC = +350 fF
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

* ready count of 6 clocks, the least that the sequencer takes, so READY rises earliest
VCOUNT3 count3 0 0
VCOUNT2 count2 0 {vdd}
VCOUNT1 count1 0 {vdd}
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
save v(clk) v(out) v(pd) v(ready) v(xdut.hold)
tran 10n 67.1u 0 10n
wrdata wakeup.txt v(clk) v(out) v(pd) v(ready) v(xdut.hold)
.endc
.end
