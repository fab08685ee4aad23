* dly_inv2_1 schematic: delay, skew and energy against the L of the output stage, beside sg13g2_buf_1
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

* the element has a supply of its own, so that its energy is measured alone
vdd vdd 0 1.2
velement velement 0 1.2
vin in 0 pulse(1.2 0 0.2n 20p 20p 5n 10n)

* paper's set-up: a kit inverter drives the element and another loads it
xdrive a in vdd 0 sg13g2_inv_1
xdut a x velement 0 element
vload x xl 0
xload y xl vdd 0 sg13g2_inv_1
xdriveb ab in vdd 0 sg13g2_inv_1
xbuf xb ab vdd 0 sg13g2_buf_1
xloadb yb xb vdd 0 sg13g2_inv_1

.control
set num_threads=1
foreach l 0.13u 0.26u 0.39u 0.52u 0.65u
  echo "lout = $l"
  alterparam lout=$l
  reset
  tran 1p 10.2n
  meas tran rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
  meas tran buf_rise trig v(ab) val=0.6 rise=1 targ v(xb) val=0.6 rise=1
  meas tran buf_fall trig v(ab) val=0.6 fall=1 targ v(xb) val=0.6 fall=1
  * energy over each fixed 5 ns half, less the leakage at its end and, where X rose, the load's charge
  meas tran qrise integ i(velement) from=0.2n to=5.2n
  meas tran qfall integ i(velement) from=5.2n to=10.2n
  meas tran ihigh avg i(velement) from=4.7n to=5.2n
  meas tran ilow avg i(velement) from=9.7n to=10.2n
  meas tran qload integ i(vload) from=0.2n to=5.2n
  let skew_pct = 200 * abs(rise - fall) / (rise + fall)
  let erise_fj = 1e15 * 1.2 * (ihigh * 5e-9 - qrise - qload)
  let efall_fj = 1e15 * 1.2 * (ilow * 5e-9 - qfall)
  let mean_over_buf = (rise + fall) / (buf_rise + buf_fall)
  print skew_pct erise_fj efall_fj mean_over_buf
end
.endc
.end
