* R4: stand-in n-voltage-controlled inverter pair at ss, VN from threshold to VDD
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.param hold=60n
.temp 27

* the stand-in's inverters are n 0.42/0.13 and p 0.84/0.13, and each pull-down is
* footed by a 0.30/0.13 n-device whose gate is VN
.subckt nvc A X VN VDD VSS
xn1 mid A foot1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
xf1 foot1 VN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xp1 mid A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
xn2 X mid foot2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
xf2 foot2 VN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xp2 X mid VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends nvc

vdd vdd 0 1.2
vvn vn 0 1.2
* A starts high, so the uncontrolled edge comes first from a settled state, and the
* 33 ps ramp is the 20 ps slew of the smallest table point
va a 0 pulse(1.2 0 0.5n 33p 33p {hold} {3*hold})
xdut a x vn vdd 0 nvc
xload y x vdd 0 sg13g2_inv_1

.control
set num_threads=1

* at 0.5 V the controlled edge takes tens of nanoseconds at -40 C, so the hold and
* the stop time are stretched there
foreach t 27 -40
  foreach v 0.5 1.2
    if $v < 1
      alterparam hold=60n
    else
      alterparam hold=2n
    end
    reset
    option temp=$t
    alter vvn dc=$v
    if $v < 1
      tran 10p 130n 0 10p
    else
      tran 0.5p 5n
    end
    meas tran controlled trig v(a) val=0.6 rise=1 targ v(xdut.mid) val=0.6 fall=1
    meas tran uncontrolled trig v(a) val=0.6 fall=1 targ v(xdut.mid) val=0.6 rise=1
    meas tran element_rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
    meas tran element_fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
    echo "corner = ss temp = $t vn = $v"
  end
end

* uncontrolled edge near the bottom of the sweep, at a finer step
alterparam hold=60n
reset
option temp=-40
alter vvn dc=0.55
tran 0.1p 1.5n
meas tran uncontrolled_low trig v(a) val=0.6 fall=1 targ v(xdut.mid) val=0.6 rise=1
set low = $&uncontrolled_low

reset
option temp=-40
alter vvn dc=0.70
tran 0.1p 1.5n
meas tran uncontrolled_high trig v(a) val=0.6 fall=1 targ v(xdut.mid) val=0.6 rise=1
let uncontrolled_change_ps = (uncontrolled_high - $low) * 1e12
print uncontrolled_change_ps
.endc
.end
