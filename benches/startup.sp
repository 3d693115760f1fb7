Seacap bias start-up from the zero-current state
.include ../circuits/seacap_bias.sp

* supply and power-down control
Vdd vdd 0 {vdd}
Vpd pd_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rpd pd_source pd 1k
Vpdb pdb_source 0 pwl(0 0 5u 0 5.002u {vdd})
Rpdb pdb_source pdb 1k

* bias with its diode loads
Xbias vdd 0 pd pdb ibca ibsh seacap_bias
Vca ibca ibca_load 0
Vsh ibsh ibsh_load 0
XLCA ibca_load ibca_load 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLSH ibsh_load ibsh_load 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save time i(vdd) i(vca) i(vsh)
tran 5n 45u

* measure power-down and settled currents
meas tran idd_off avg i(vdd) from=2u to=4.9u
meas tran idd_on avg i(vdd) from=40u to=45u
meas tran ica_on avg i(vca) from=40u to=45u
meas tran ish_on avg i(vsh) from=40u to=45u

* find the last time IBCA lies outside 5% of its final value
let outside = abs(i(vca) - ica_on) gt 0.05 * ica_on
let last_outside = vecmax(time * outside)
let time_us = (last_outside - 5u) * 1e6

* print figures
let pd_na = -1e9 * idd_off
let supply_ua = -1e6 * idd_on
let ibca_ua = 1e6 * ica_on
let ibsh_ua = 1e6 * ish_on
echo "time_us = $&time_us"
echo "ibca_ua = $&ibca_ua"
echo "ibsh_ua = $&ibsh_ua"
echo "supply_ua = $&supply_ua"
echo "pd_na = $&pd_na"
.endc
.end
