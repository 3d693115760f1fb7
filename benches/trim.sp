* Seacap trim bench: held output at each magnitude bit alone and at full scale, both signs
.include signal_fixture.sp
.param tpd=1u

* dC and trim codes, one conversion each
* dC = 0 and +175 fF at code 0 give the sensitivity of the same run.
.include trim_sources.sp

.control
set num_threads=1
save v(clk) v(out) v(dcff) v(trim_sign) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 10n 160.86u 0 10n
wrdata trim.txt v(clk) v(out) v(dcff) v(trim_sign) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end
