* Seacap whole-circuit fixture
.param period=7.8125u tclk=0.5u
.param vcm={(vp+vn)/2}

* supply
VDD vdd 0 {vdd}

* references as the chip's buffer gives them: its output resistance and the on-chip decoupling
* The plates draw about 3.5 pC from VP and VN at each phase change and S2 returns up to 0.32 pC into VCM,
* so each pin sags and recovers with a time constant of about 24 ns, well inside each phase.
.param rref=1k cref=20p
VVP vpsource 0 {vp}
RVP vpsource vp {rref}
CVP vp 0 {cref}
VVN vnsource 0 {vn}
RVN vnsource vn {rref}
CVN vn 0 {cref}
VVCM vcmsource 0 {vcm}
RVCM vcmsource vcm {rref}
CVCM vcm 0 {cref}

* clock with 2 ns edges through 1 kohm
VCLK clksource 0 PULSE(0 {vdd} {tclk} 2n 2n {period/2-2n} {period})
RCLK clksource clk 1k

* power-down, released at tpd
VPD pdsource 0 PWL(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
RPD pdsource pd 1k

* The bench that includes this fixture drives the ready count on count3 to count0.

* sensor plates and back capacitance
CTOP top ctr 2.63p
CBOT bot ctr 2.63p
CTOPBACK top ctr 1.32p
CBOTBACK bot ctr 1.32p

* imbalance dC = CT - CB, set by v(dcff) in fF
* Each half is a charge source q = C(t) * v, differentiated by a linear capacitor, so a step of dC during
* a phase moves exactly the charge that a real plate would.
BQTOP qtop 0 V = 0.5e-3 * v(dcff) * v(top,ctr)
CQTOP qtop qtopsense 1p
VQTOP qtopsense 0 0
FTOP top ctr VQTOP 1
BQBOT qbot 0 V = -0.5e-3 * v(dcff) * v(bot,ctr)
CQBOT qbot qbotsense 1p
VQBOT qbotsense 0 0
FBOT bot ctr VQBOT 1

* output and ready loads
COUT out 0 2p
CREADY ready 0 50f

* macro
XDUT vdd 0 vp vn vcm top bot ctr clk pd trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ count3 count2 count1 count0 out ready seacap_top
