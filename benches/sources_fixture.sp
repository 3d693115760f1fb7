* Seacap source fixture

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
