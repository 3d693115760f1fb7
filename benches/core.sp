* Seacap core bench: charge-amplifier output at the end of PH2 over dC = -350 to +350 fF
.include signal_fixture.sp
.param tpd=1u

* trim code 0
VTRIMSIGN trim_sign 0 0
VTRIM6 trim6 0 0
VTRIM5 trim5 0 0
VTRIM4 trim4 0 0
VTRIM3 trim3 0 0
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0

* dC levels of one conversion each, changed 100 ns after CLK rises
* The first conversion after the release is already settled, so it holds the first level.
VDC dcff 0 PWL(0 -350 8.3875u -350 8.4375u -262.5 16.2000u -262.5 16.2500u -175 24.0125u -175 24.0625u -87.5
+ 31.8250u -87.5 31.8750u 0 39.6375u 0 39.6875u 87.5 47.4500u 87.5 47.5000u 175 55.2625u 175 55.3125u 262.5
+ 63.0750u 262.5 63.1250u 350)

.control
set num_threads=1
save v(clk) v(outca) v(dcff)
tran 10n 70.9u 0 10n
wrdata core.txt v(clk) v(outca) v(dcff)
.endc
.end
