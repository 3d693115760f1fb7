* Seacap OTA loop stability
.include ../circuits/seacap_ca.sp
.include ../circuits/seacap_sh.sp
.include ../circuits/seacap_bias.sp

* Each loop is broken at its OTA output, between A on the OTA side and B on the
* network side. It is built twice, for the voltage and the current injection of
* Middlebrook's method, so the network still loads the OTA output.
* Each loop has its own running bias block, because the block has one output for
* each OTA. The spare output is tied to VSS. CTR carries a bond pad with its ESD
* protection (CPAD).

* break the PH1 reset loop
.subckt reset_loop A B VDD VCMREF VPREF VNREF
RCM VCMREF VCM 100
RVP VPREF VP 100
RVN VNREF VN 100
XBIAS VDD 0 0 VDD IBOUT 0 seacap_bias
VSENSE IBOUT IB 0
XOTA VDD 0 VCM CTR A IB 0 VDD seacap_ca_ota
XS1 B CTR VDD 0 VDD 0 seacap_ca_s1
XS2 F VCM VDD 0 VDD 0 seacap_ca_s2
XS3 F B 0 VDD VDD 0 seacap_ca_s3
XCF CTR F seacap_ca_cf
XPL TOP BOT VP VN VDD 0 0 VDD VDD 0 seacap_ca_plates
CTOP TOP CTR 2.63p
CTOPBACK TOP CTR 1.32p
CBOT BOT CTR 2.63p
CBOTBACK BOT CTR 1.32p
CTRIM CTR 0 0.14p
CWIRE CTR 0 0.10p
CPAD CTR 0 1p
XTRACK SHBP B 0 VDD VDD 0 seacap_sh_switch
CSHBP SHBP 0 1p
RSHBP SHBP VCM 1Meg
.ends reset_loop

* break the PH2 transfer loop
.subckt transfer_loop A B VDD VCMREF VPREF VNREF
RCM VCMREF VCM 100
RVP VPREF VP 100
RVN VNREF VN 100
XBIAS VDD 0 0 VDD IBOUT 0 seacap_bias
VSENSE IBOUT IB 0
XOTA VDD 0 VCM CTR A IB 0 VDD seacap_ca_ota
XS1 B CTR 0 VDD VDD 0 seacap_ca_s1
XS2 F VCM 0 VDD VDD 0 seacap_ca_s2
XS3 F B VDD 0 VDD 0 seacap_ca_s3
XCF CTR F seacap_ca_cf
XPL TOP BOT VP VN 0 VDD VDD 0 VDD 0 seacap_ca_plates
CTOP TOP CTR 2.63p
CTOPBACK TOP CTR 1.32p
CBOT BOT CTR 2.63p
CBOTBACK BOT CTR 1.32p
CTRIM CTR 0 0.14p
CWIRE CTR 0 0.10p
CPAD CTR 0 1p
XTRACK SHBP B VDD 0 VDD 0 seacap_sh_switch
XCH VCM SHBP cap_cmim w=25.8u l=25.8u
* Close the loop at DC only, because the summing node has no other DC path.
LDC B CTR 1T
.ends transfer_loop

* break the S/H hold loop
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

* feed supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 0.55
VVP vp 0 {vp}
VVN vn 0 {vn}

* inject voltage
XRV ra1 rb1 vdd vcm vp vn reset_loop
VRZ rb1 ra1 dc 0 ac 1
XTV ta1 tb1 vdd vcm vp vn transfer_loop
VTZ tb1 ta1 dc 0 ac 1
XHV ha1 hb1 vdd vcm hold_loop
VHZ hb1 ha1 dc 0 ac 1

* inject current
XRI ra2 rb2 vdd vcm vp vn reset_loop
VRA rn ra2 0
VRB rn rb2 0
IRZ 0 rn dc 0 ac 1
XTI ta2 tb2 vdd vcm vp vn transfer_loop
VTA tn ta2 0
VTB tn tb2 0
ITZ 0 tn dc 0 ac 1
XHI ha2 hb2 vdd vcm hold_loop
VHA hn ha2 0
VHB hn hb2 0
IHZ 0 hn dc 0 ac 1

.control
set num_threads=1

* read the bias currents, to show that every bias block started
op
let ibias_reset_ua = 1e6 * v.xrv.vsense#branch
let ibias_hold_ua = 1e6 * v.xhv.vsense#branch
echo "ibias_reset_ua = $&ibias_reset_ua"
echo "ibias_hold_ua = $&ibias_hold_ua"

save ra1 rb1 ta1 tb1 ha1 hb1 vra#branch vrb#branch vta#branch vtb#branch vha#branch vhb#branch
ac dec 40 10 1G

* combine both injections
let tv = -v(ra1)/v(rb1)
let ti = i(vra)/i(vrb)
let treset = (tv*ti-1)/(tv+ti+2)
let tv = -v(ta1)/v(tb1)
let ti = i(vta)/i(vtb)
let ttransfer = (tv*ti-1)/(tv+ti+2)
let tv = -v(ha1)/v(hb1)
let ti = i(vha)/i(vhb)
let thold = (tv*ti-1)/(tv+ti+2)

* read the margins at the first unity crossing
let gain_reset = db(treset)
let margin_reset = 180+cph(treset)*180/pi
let gain_transfer = db(ttransfer)
let margin_transfer = 180+cph(ttransfer)*180/pi
let gain_hold = db(thold)
let margin_hold = 180+cph(thold)*180/pi
meas ac pm_reset_deg find margin_reset when gain_reset=0 cross=1
meas ac pm_transfer_deg find margin_transfer when gain_transfer=0 cross=1
meas ac pm_hold_deg find margin_hold when gain_hold=0 cross=1
.endc
.end
