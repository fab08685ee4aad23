* a node that can never settle, so ngspice cuts its step until it gives up
.option itl4=2
v1 a 0 pulse(0 1 0 1p 1p 1n 2n)
b1 b 0 v = v(a) > 0.5 ? (v(b) > 0.5 ? 0 : 1) : 0
r1 b 0 1k
c1 b 0 1f
.control
set num_threads=1
tran 1p 4n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(b)
quit
.endc
.end
