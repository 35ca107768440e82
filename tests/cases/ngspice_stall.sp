transient that cannot advance: its largest time step is 1e-18 s over 1 us
v1 in 0 pulse(0 1.8 0 100p 100p 5n 10n)
r1 in out 1k
c1 out 0 10f

.control
tran 1e-18 1u 0 1e-18
.endc
.end
