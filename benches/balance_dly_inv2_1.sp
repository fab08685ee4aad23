* dly_inv2_1 schematic: rise against fall for p-widths around the chosen ones, at tt
.lib cornerMOSlv.lib mos_tt
.param pin=0.49u pout=2.48u slew=20p load=1f
.temp 27

.subckt element A X VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1
xp1 mid A VDD VDD sg13_lv_pmos w={pin} l=0.13u ng=1 m=1
xn2 X mid VSS VSS sg13_lv_nmos w=0.77u l=0.26u ng=2 m=1
xp2 X mid VDD VDD sg13_lv_pmos w={pout} l=0.26u ng=2 m=1
.ends element

vdd vdd 0 1.2
* the 20-80 % time is the table slew, so the whole ramp is slew / 0.6
va a 0 pulse(0 1.2 0.2n {slew/0.6} {slew/0.6} 6n 12n)
xdut a x vdd 0 element
cx x 0 {load}

.control
set num_threads=1
* the input stage's p-width sets the switching point, seen with a slow input
foreach w 0.41u 0.45u 0.49u 0.53u 0.57u
  echo "pin = $w slew = 1.2n load = 1f"
  alterparam pin=$w
  alterparam slew=1.2n
  reset
  tran 2p 14n
  meas tran rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
end
* the output stage's p-width sets its drive, seen into 100 fF
alterparam pin=0.49u
foreach w 2.08u 2.28u 2.48u
  echo "pout = $w slew = 20p load = 100f"
  alterparam pout=$w
  alterparam slew=20p
  alterparam load=100f
  reset
  tran 2p 14n
  meas tran rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
end
.endc
.end
