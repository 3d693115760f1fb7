* Seacap trim bench: held output at each magnitude bit alone and at full scale, both signs
.include ../circuits/seacap_top.sp
.include macro_fixture.sp
.param tpd=1u

* ready count of 8 clocks
VCOUNT3 count3 0 {vdd}
VCOUNT2 count2 0 0
VCOUNT1 count1 0 0
VCOUNT0 count0 0 0

* dC and trim codes, one conversion each
* dC = 0 and +175 fF at code 0 give the sensitivity of the same run.
.include trim_sources.sp

.control
set num_threads=1
save v(clk) v(out) v(dcff) v(trim_sign) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 10n 168.675u 0 5n
wrdata trim.txt v(clk) v(out) v(dcff) v(trim_sign) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end
