rc pulse written by wrdata for the measurement tests
v1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.25n 12n
wrdata rc_pulse.txt v(a) v(b) i(v1)
.endc
.end
