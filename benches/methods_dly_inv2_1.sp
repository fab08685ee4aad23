* extracted dly_inv2_1: delays under gear and under the default trapezoidal rule, tt
.lib cornerMOSlv.lib mos_tt
.include cell.spice
.temp 27
.option reltol=1e-4 abstol=1e-15

vVDD VDD 0 1.2
vVSS VSS 0 0
* a 0.1 ns ramp from 20 % to 80 %, into 15 fF
vA A 0 pwl(0 0 0.1n 0 0.2667n 1.2 3n 1.2 3.1667n 0)
cX X 0 15f
xdut A X VDD VSS dly_inv2_1

.control
set num_threads=1
option method=gear
tran 1p 6n
meas tran gear_rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
meas tran gear_fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
reset
option method=trap
tran 1p 6n
meas tran trap_rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
meas tran trap_fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
.endc
.end
