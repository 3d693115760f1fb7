* Seacap OTA loop stability
.include ../circuits/seacap_ca.sp
.include ../circuits/seacap_sh.sp
.include ../circuits/seacap_bias.sp
.include ../circuits/seacap_wires.sp

* The charge-amplifier loops run on the drawn core from its extraction (seacap_ca), whose sub-circuits
* this file also takes from the schematic for S1 placed outside the core.
* Each loop has its own running bias block, with the spare output tied to VSS. CTR carries the
* sensor, the trim array's top plates, a bond pad with its ESD protection (CPAD) and the parent's
* CTR route from the wire estimates.

* sensor and pad on the summing node
.subckt summing_load CTR TOP BOT
CTOP TOP CTR 2.63p
CTOPBACK TOP CTR 1.32p
CBOT BOT CTR 2.63p
CBOTBACK BOT CTR 1.32p
CTRIM CTR 0 0.14p
CPAD CTR 0 1p
Xwires 0 CTR 0 0 0 0 0 0 0 0 0 0 0 0 seacap_wires
.ends summing_load

* PH1 loops, drawn core
* The loop is broken outside the core at its OUTCA pin, A on the core's side and B on the network
* side. The core's own S1 is held open and S1 is placed again outside the core, from the core's
* schematic, between B and CTR. Middlebrook's voltage and current injections are both used, so the
* network still loads the OTA output. With EARLY = 1 the delayed phase inside the core is held low,
* which keeps the reset capacitor out as in the first microsecond of PH1. The core makes that phase
* from PH1, so its delay node is driven by its schematic name, which signoff gives the extraction's
* name (xrc_dl) when the core is drawn.
.subckt reset_loop A B VDD VCMREF VPREF VNREF early=0
RCM VCMREF VCM 100
RVP VPREF VP 100
RVN VNREF VN 100
XBIAS VDD 0 0 VDD IBOUT 0 seacap_bias
VSENSE IBOUT IB 0
XCA VDD 0 VP VN VCM CTR TOP BOT A IB 0 VDD VDD 0 0 VDD 0 VDD seacap_ca
XS1 B CTR VDD 0 VDD 0 seacap_ca_s1
XLOAD CTR TOP BOT summing_load
XTRACK SHBP B 0 VDD VDD 0 seacap_sh_switch
CSHBP SHBP 0 1p
RSHBP SHBP VCM 1Meg
BDL XCA.xrc.dl 0 V = early > 0.5 ? 0 : V(VDD)
.ends reset_loop

* PH2, drawn core, closed loop
* Nothing outside the core lies in this loop, so it is measured closed: a small signal on VP
* reaches CTR through the bottom plate, and OUTCA answers with -(CB/CF) T/(1+T). Divided by its
* value at 100 Hz, where T is about 80 dB, it gives G = T/(1+T), so T = G/(1-G).
* The summing node has no other DC path in PH2, so the loop is closed at DC through 1 TH.
.subckt transfer_loop OUTCA VDD VCMREF VPREF VNREF
RCM VCMREF VCM 100
RVP VPREF VP 100
RVN VNREF VN 100
XBIAS VDD 0 0 VDD IBOUT 0 seacap_bias
VSENSE IBOUT IB 0
XCA VDD 0 VP VN VCM CTR TOP BOT OUTCA IB 0 VDD 0 VDD 0 VDD VDD 0 seacap_ca
XLOAD CTR TOP BOT summing_load
XTRACK SHBP OUTCA VDD 0 VDD 0 seacap_sh_switch
XCH VCM SHBP cap_cmim w=25.8u l=25.8u
LDC OUTCA CTR 1T
.ends transfer_loop

* S/H hold loop, broken at its OTA output
.subckt hold_loop A B VDD VCMREF
RCM VCMREF VCM 100
XBIAS VDD 0 0 VDD 0 IBOUT seacap_bias
VSENSE IBOUT IB 0
XOTA VDD 0 VCM SUM A IB 0 VDD seacap_sh_ota
XCH SUM BP cap_cmim w=25.8u l=25.8u
XHOLD BP B VDD 0 VDD 0 seacap_sh_switch
XTRACK BP VCM 0 VDD VDD 0 seacap_sh_switch
XRESET SUM B 0 VDD VDD 0 seacap_sh_switch
CLOAD B 0 2p
LDC B SUM 1T
.ends hold_loop

* supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 0.55
VVP vp 0 dc {vp} ac 1
VVN vn 0 {vn}
VVPQ vpq 0 {vp}

* inject voltage
XRV ra1 rb1 vdd vcm vpq vn reset_loop early=0
VRZ rb1 ra1 dc 0 ac 1
XEV ea1 eb1 vdd vcm vpq vn reset_loop early=1
VEZ eb1 ea1 dc 0 ac 1
XHV ha1 hb1 vdd vcm hold_loop
VHZ hb1 ha1 dc 0 ac 1

* inject current
XRI ra2 rb2 vdd vcm vpq vn reset_loop early=0
VRA rn ra2 0
VRB rn rb2 0
IRZ 0 rn dc 0 ac 1
XEI ea2 eb2 vdd vcm vpq vn reset_loop early=1
VEA en ea2 0
VEB en eb2 0
IEZ 0 en dc 0 ac 1
XHI ha2 hb2 vdd vcm hold_loop
VHA hn ha2 0
VHB hn hb2 0
IHZ 0 hn dc 0 ac 1

* closed PH2 loop, driven from VP
XT touta vdd vcm vp vn transfer_loop

.control
set num_threads=1

* read the bias currents, to show that every bias block started
op
let ibias_reset_ua = 1e6 * v.xrv.vsense#branch
let ibias_transfer_ua = 1e6 * v.xt.vsense#branch
let ibias_hold_ua = 1e6 * v.xhv.vsense#branch
echo "ibias_reset_ua = $&ibias_reset_ua"
echo "ibias_transfer_ua = $&ibias_transfer_ua"
echo "ibias_hold_ua = $&ibias_hold_ua"

save ra1 rb1 ea1 eb1 ha1 hb1 touta vra#branch vrb#branch vea#branch veb#branch vha#branch vhb#branch
ac dec 40 100 1G

* combine both injections
let tv = -v(ra1)/v(rb1)
let ti = i(vra)/i(vrb)
let tlate = (tv*ti-1)/(tv+ti+2)
let tv = -v(ea1)/v(eb1)
let ti = i(vea)/i(veb)
let tearly = (tv*ti-1)/(tv+ti+2)
let tv = -v(ha1)/v(hb1)
let ti = i(vha)/i(vhb)
let thold = (tv*ti-1)/(tv+ti+2)

* loop gain of the closed PH2 loop from its response, normalised at 100 Hz
let closed = v(touta)/v(touta)[0]
* The first point is the reference itself, so keep its division finite.
let ttransfer = closed/(1-closed+1e-12)

* read the margins at the first unity crossing
let gain_late = db(tlate)
let margin_late = 180+cph(tlate)*180/pi
let gain_early = db(tearly)
let margin_early = 180+cph(tearly)*180/pi
let gain_transfer = db(ttransfer)
let margin_transfer = 180+cph(ttransfer)*180/pi
let gain_hold = db(thold)
let margin_hold = 180+cph(thold)*180/pi
meas ac pm_reset_late_deg find margin_late when gain_late=0 cross=1
meas ac pm_reset_early_deg find margin_early when gain_early=0 cross=1
meas ac pm_transfer_deg find margin_transfer when gain_transfer=0 cross=1
meas ac pm_hold_deg find margin_hold when gain_hold=0 cross=1
meas ac ugf_reset_late_hz when gain_late=0 cross=1
meas ac ugf_reset_early_hz when gain_early=0 cross=1
meas ac ugf_transfer_hz when gain_transfer=0 cross=1

* the PH1 row takes the smaller margin of its two states
let pm_reset_deg = (pm_reset_late_deg + pm_reset_early_deg - abs(pm_reset_late_deg - pm_reset_early_deg)) / 2

* fail the row when the early state did not take
* Without the reset capacitor the loop crosses over about three times higher. A delay node that the
* core does not name would leave both loops alike, so the row is then printed as 0.
if ugf_reset_early_hz < 2 * ugf_reset_late_hz
  echo "stability: the early PH1 state did not take (crossover $&ugf_reset_early_hz Hz against $&ugf_reset_late_hz Hz)"
  let pm_reset_deg = 0
end
echo "pm_reset_deg = $&pm_reset_deg"
.endc
.end
