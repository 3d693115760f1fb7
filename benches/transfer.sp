* Seacap transfer bench: held output over dC = -350 to +350 fF
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

* dC levels, each held for two periods, changed 100 ns after CLK rises
VDC dcff 0 PWL(0 -350 63.1000u -350 63.1500u -262.5 78.7250u -262.5 78.7750u -175 94.3500u -175 94.4000u -87.5
+ 109.9750u -87.5 110.0250u 0 125.6000u 0 125.6500u 87.5 141.2250u 87.5 141.2750u 175 156.8500u 175 156.9000u 262.5
+ 172.4750u 262.5 172.5250u 350)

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
save v(clk) v(out) v(dcff)
tran 20n 192.2u
wrdata transfer.txt v(clk) v(out) v(dcff)
.endc
.end
