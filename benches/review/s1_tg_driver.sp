* S1: bare transmission gate behind sg13g2_inv_1 into 100 fF, against the two arcs a timer would add
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param ramp=50p
.temp 27

.subckt tg A X VDD VSS
xn X VDD A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xp X VSS A VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends tg

vdd vdd 0 1.2
vin in 0 pulse(1.2 0 0.2n 50p 50p 3n 6n)

* real chain
xd1 a1 in vdd 0 sg13g2_inv_1
xt1 a1 x1 vdd 0 tg
c1 x1 0 100f

* first arc: the driver into the gate's pin capacitance alone
xd2 a2 in vdd 0 sg13g2_inv_1
c2 a2 0 3f

* second arc: the gate from an ideal ramp of the first arc's slew, into 100 fF
vr a3 0 pulse(0 1.2 0.3n {ramp} {ramp} 3n 6n)
xt3 a3 x3 vdd 0 tg
c3 x3 0 100f

.control
set num_threads=1
tran 1p 6n
meas tran driver_slew trig v(a2) val=0.24 rise=1 targ v(a2) val=0.96 rise=1
let full = driver_slew / 0.6
alterparam ramp = $&full
reset

tran 1p 6n
meas tran real_rise trig v(in) val=0.6 fall=1 targ v(x1) val=0.6 rise=1
meas tran driver_rise trig v(in) val=0.6 fall=1 targ v(a2) val=0.6 rise=1
meas tran tg_rise trig v(a3) val=0.6 rise=1 targ v(x3) val=0.6 rise=1
let real_ps = real_rise * 1e12
let arcs_ps = (driver_rise + tg_rise) * 1e12
let short_pct = 100 * (real_rise - driver_rise - tg_rise) / real_rise
print real_ps arcs_ps short_pct
.endc
.end
