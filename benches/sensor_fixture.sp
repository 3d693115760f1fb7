* Seacap sensor fixture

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
