* dly_cs_1 schematic: delay, skew, energy and VN response against the L of its input and of its control devices
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param l=0.13u lc=0.13u vn=1.2
.temp 27

.subckt element A X VN VDD VSS
xpc1 t1 s1 VDD VDD sg13_lv_pmos w=1.5u l={l} ng=1 m=1
xp1 mid A t1 VDD sg13_lv_pmos w=0.75u l={l} ng=1 m=1
xnc1 mid VN s1 VSS sg13_lv_nmos w=0.325u l={lc} ng=1 m=1
xn1 s1 A VSS VSS sg13_lv_nmos w=0.55u l={l} ng=1 m=1
xpc2 t2 s1 VDD VDD sg13_lv_pmos w=1.0u l={l} ng=1 m=1
xp2 X mid t2 VDD sg13_lv_pmos w=0.5u l={l} ng=1 m=1
xnc2 X VN s2 VSS sg13_lv_nmos w=0.2u l={lc} ng=1 m=1
xn2 s2 mid VSS VSS sg13_lv_nmos w=0.6u l={l} ng=1 m=1
.ends element

* the element has a supply of its own, so that its energy is measured alone
vdd vdd 0 1.2
velement velement 0 1.2
vvn vn 0 {vn}
vin in 0 pulse(1.2 0 0.2n 20p 20p 5n 10n)

* paper's set-up: a kit inverter drives the element and another loads it
xdrive a in vdd 0 sg13g2_inv_1
xdut a x vn velement 0 element
vload x xl 0
xload y xl vdd 0 sg13g2_inv_1
xdriveb ab in vdd 0 sg13g2_inv_1
xbuf xb ab vdd 0 sg13g2_buf_1
xloadb yb xb vdd 0 sg13g2_inv_1

.control
set num_threads=1
* the input devices' L with the control devices at 0.13 um, then the control devices' L
foreach which l lc
  foreach length 0.13u 0.26u 0.39u 0.52u 0.65u
    alterparam l=0.13u
    alterparam lc=0.13u
    alterparam $which=$length
    echo "$which = $length"
    alterparam vn=1.2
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
    * VN from VDD down to 0.65 V in 25 mV steps: a reversal is a step down at which the mean delay does not
    * rise. Each tran starts a plot of its own, so the running figures are kept in shell variables.
    let mean = (rise + fall) / 2
    set previous = "$&mean"
    set fastest = "$&mean"
    set slowest = "$&mean"
    set reversals = 0
    foreach level 1.175 1.15 1.125 1.1 1.075 1.05 1.025 1.0 0.975 0.95 0.925 0.9 0.875 0.85 0.825 0.8 0.775 0.75 0.725 0.7 0.675 0.65
      alterparam vn=$level
      reset
      tran 1p 10.2n
      meas tran vrise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
      meas tran vfall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
      let mean = (vrise + vfall) / 2
      if mean le $previous
        let count = $reversals + 1
        set reversals = "$&count"
      end
      if mean gt $slowest
        set slowest = "$&mean"
      end
      if mean lt $fastest
        set fastest = "$&mean"
      end
      set previous = "$&mean"
    end
    let vn_range = $slowest / $fastest
    echo "reversals = $reversals"
    print vn_range
  end
end
.endc
.end
