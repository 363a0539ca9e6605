* RC step, measured on the second rising edge
vin in 0 pulse(0 1 1n 50p 50p 1n 4n)
r1 in out 1k
c1 out 0 100f
.tran 5p 10n
.meas tran t_delay trig v(in) val=0.5 rise=2 targ v(out) val=0.5 rise=2
.end
