* Seacap core bench: charge-amplifier output at the end of PH2 over dC = -350 to +350 fF, and the reset's memory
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

* dC levels changed 100 ns after CLK rises, the first held for three conversions and the others for one
* The first conversions after the release are not settled at ss_cold (0.6 mV off in the second), so
* the first level is read in the third.
* The sweep ends with -350 fF held for two conversions after +350 fF, so the first of them shows what
* the reset leaves of the sample before (post: reset_memory_mv).
VDC dcff 0 PWL(0 -350 24.0125u -350 24.0625u -262.5 31.8250u -262.5 31.8750u -175 39.6375u -175 39.6875u -87.5
+ 47.4500u -87.5 47.5000u 0 55.2625u 0 55.3125u 87.5 63.0750u 87.5 63.1250u 175 70.8875u 175 70.9375u 262.5
+ 78.7000u 262.5 78.7500u 350 86.5125u 350 86.5625u -350)

.control
set num_threads=1
save v(clk) v(outca) v(dcff)
tran 10n 102.1625u 0 10n
wrdata core.txt v(clk) v(outca) v(dcff)
.endc
.end
