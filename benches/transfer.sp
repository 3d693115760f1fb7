* Seacap transfer bench: held output over dC = -350 to +350 fF
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

* ready count of 8 clocks, which a reversed bus would read as 1 and so as 6
VCOUNT3 count3 0 {vdd}
VCOUNT2 count2 0 0
VCOUNT1 count1 0 0
VCOUNT0 count0 0 0

* dC levels of one conversion each, changed 100 ns after CLK rises
* The first level also covers the two conversions after HOLD falls.
VDC dcff 0 PWL(0 -350 31.8500u -350 31.9000u -262.5 39.6625u -262.5 39.7125u -175 47.4750u -175 47.5250u -87.5
+ 55.2875u -87.5 55.3375u 0 63.1000u 0 63.1500u 87.5 70.9125u 87.5 70.9625u 175 78.7250u 175 78.7750u 262.5
+ 86.5375u 262.5 86.5875u 350)

* trim code 0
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
save v(clk) v(out) v(dcff) v(pd) v(ready)
tran 10n 98.275u 0 10n
wrdata transfer.txt v(clk) v(out) v(dcff) v(pd) v(ready)
.endc
.end
