short transient: an RC low-pass driven by one pulse
v1 in 0 pulse(0 1.8 1n 100p 100p 5n 20n)
r1 in out 1k
c1 out 0 1p

.control
tran 10p 10n
meas tran settled find v(out) at=5.9n
.endc
.end
