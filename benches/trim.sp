* Seacap trim bench: held output over trim codes 0, +1, +127 and -127
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

* levels of one conversion each, changed 100 ns after CLK rises
* A change in PH1 leaves the next conversion clean. dC = 0 and +175 fF at code 0 give the
* sensitivity of the same run.
VDC dcff 0 PWL(0 0 47.4750u 0 47.5250u 175 55.2875u 175 55.3375u 0)

* code +1, then +127, then -127
VTRIM0 trim0 0 PWL(0 0 55.2875u 0 55.3375u {vdd})
VTRIM1 trim1 0 PWL(0 0 63.1000u 0 63.1500u {vdd})
VTRIM2 trim2 0 PWL(0 0 63.1000u 0 63.1500u {vdd})
VTRIM3 trim3 0 PWL(0 0 63.1000u 0 63.1500u {vdd})
VTRIM4 trim4 0 PWL(0 0 63.1000u 0 63.1500u {vdd})
VTRIM5 trim5 0 PWL(0 0 63.1000u 0 63.1500u {vdd})
VTRIM6 trim6 0 PWL(0 0 63.1000u 0 63.1500u {vdd})
VTRIMSIGN trim_sign 0 PWL(0 0 70.9125u 0 70.9625u {vdd})

.control
set num_threads=1
save v(clk) v(out) v(dcff) v(trim_sign) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 10n 82.7u 0 5n
wrdata trim.txt v(clk) v(out) v(dcff) v(trim_sign) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end
