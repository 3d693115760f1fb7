* noise case, a 1k and 3k divider with 1n across the 3k
V1 in 0 dc 0 ac 1
R1 in out 1k
X1 out 0 load
.subckt load a b
R1 a b 3k
C1 a b 1n
.ends
.control
set filetype=binary
noise v(out) v1 dec 5 1k 1meg 1
setplot noise1
write noise_devices.raw
destroy all
noise v(out) v1 dec 5 1k 1meg
setplot noise1
write noise_total.raw
.endc
.end
