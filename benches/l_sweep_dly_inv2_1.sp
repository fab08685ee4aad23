* dly_inv2_1 schematic: delay against the L of the output stage, beside sg13g2_buf_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param lout=0.13u
.temp 27

.subckt element A X VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1
xp1 mid A VDD VDD sg13_lv_pmos w=0.49u l=0.13u ng=1 m=1
xn2 X mid VSS VSS sg13_lv_nmos w=0.77u l={lout} ng=2 m=1
xp2 X mid VDD VDD sg13_lv_pmos w=2.48u l={lout} ng=2 m=1
.ends element

vdd vdd 0 1.2
vin in 0 pulse(1.2 0 0.2n 20p 20p 2n 4n)

* paper's set-up: a kit inverter drives the element and another loads it
xdrive a in vdd 0 sg13g2_inv_1
xdut a x vdd 0 element
xload y x vdd 0 sg13g2_inv_1
xdriveb ab in vdd 0 sg13g2_inv_1
xbuf xb ab vdd 0 sg13g2_buf_1
xloadb yb xb vdd 0 sg13g2_inv_1

.control
set num_threads=1
foreach l 0.13u 0.26u 0.39u 0.52u
  alterparam lout=$l
  reset
  tran 1p 4n
  meas tran rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
  meas tran buf_rise trig v(ab) val=0.6 rise=1 targ v(xb) val=0.6 rise=1
  meas tran buf_fall trig v(ab) val=0.6 fall=1 targ v(xb) val=0.6 fall=1
  echo "lout = $l"
end
.endc
.end
