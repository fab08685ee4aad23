* dly_npvc_st_1 schematic: delay, skew, energy, VN and VP response against the L of its control devices and of its trigger
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param lc=0.13u ls=0.13u vn=1.2 vp=0
.temp 27

.subckt element A X VN VP VDD VSS
xpc1 t1 VP VDD VDD sg13_lv_pmos w=0.55u l={lc} ng=1 m=1
xp1 mid A t1 VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
xn1 mid A u1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xnc1 u1 VN VSS VSS sg13_lv_nmos w=0.30u l={lc} ng=1 m=1
xpc2 t2 VP VDD VDD sg13_lv_pmos w=0.55u l={lc} ng=1 m=1
xp2 trig mid t2 VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
xn2 trig mid u2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xnc2 u2 VN VSS VSS sg13_lv_nmos w=0.30u l={lc} ng=1 m=1
xsp1 sxp trig VDD VDD sg13_lv_pmos w=0.60u l={ls} ng=1 m=1
xsp2 sto trig sxp VDD sg13_lv_pmos w=0.60u l={ls} ng=1 m=1
xsp3 sxp sto VSS VDD sg13_lv_pmos w=0.40u l={ls} ng=1 m=1
xsn1 sxn trig VSS VSS sg13_lv_nmos w=0.36u l={ls} ng=1 m=1
xsn2 sto trig sxn VSS sg13_lv_nmos w=0.36u l={ls} ng=1 m=1
xsn3 sxn sto VDD VSS sg13_lv_nmos w=0.30u l={ls} ng=1 m=1
xon X sto VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xop X sto VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends element

* the element has a supply of its own, so that its energy is measured alone
vdd vdd 0 1.2
velement velement 0 1.2
vvn vn 0 {vn}
vvp vp 0 {vp}
vin in 0 pulse(1.2 0 0.2n 20p 20p 10n 20n)

* paper's set-up: a kit inverter drives the element and another loads it
xdrive a in vdd 0 sg13g2_inv_1
xdut a x vn vp velement 0 element
vload x xl 0
xload y xl vdd 0 sg13g2_inv_1
xdriveb ab in vdd 0 sg13g2_inv_1
xbuf xb ab vdd 0 sg13g2_buf_1
xloadb yb xb vdd 0 sg13g2_inv_1

.control
set num_threads=1
* the control devices' L with the trigger at 0.13 um, then the trigger's L
foreach which lc ls
  foreach length 0.13u 0.26u 0.39u 0.52u 0.65u
    alterparam lc=0.13u
    alterparam ls=0.13u
    alterparam $which=$length
    echo "$which = $length"
    alterparam vn=1.2
    alterparam vp=0
    reset
    tran 1p 20.2n
    meas tran rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
    meas tran fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
    meas tran buf_rise trig v(ab) val=0.6 rise=1 targ v(xb) val=0.6 rise=1
    meas tran buf_fall trig v(ab) val=0.6 fall=1 targ v(xb) val=0.6 fall=1
    * energy over each fixed 10 ns half, less the leakage at its end and, where X rose, the load's charge
    meas tran qrise integ i(velement) from=0.2n to=10.2n
    meas tran qfall integ i(velement) from=10.2n to=20.2n
    meas tran ihigh avg i(velement) from=9.7n to=10.2n
    meas tran ilow avg i(velement) from=19.7n to=20.2n
    meas tran qload integ i(vload) from=0.2n to=10.2n
    let skew_pct = 200 * abs(rise - fall) / (rise + fall)
    let erise_fj = 1e15 * 1.2 * (ihigh * 10e-9 - qrise - qload)
    let efall_fj = 1e15 * 1.2 * (ilow * 10e-9 - qfall)
    let mean_over_buf = (rise + fall) / (buf_rise + buf_fall)
    print skew_pct erise_fj efall_fj mean_over_buf
    * each plot is a run of its own, so the mean at VDD is kept in a shell variable
    let mean = (rise + fall) / 2
    set fastest = "$&mean"
    * VN at the bottom of its sweep, then VP at the top of its own
    alterparam vn=0.65
    reset
    tran 1p 20.2n
    meas tran nrise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
    meas tran nfall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
    let vn_pct = 100 * ((nrise + nfall) / 2 / $fastest - 1)
    print vn_pct
    alterparam vn=1.2
    alterparam vp=0.55
    reset
    tran 1p 20.2n
    meas tran prise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
    meas tran pfall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
    let vp_pct = 100 * ((prise + pfall) / 2 / $fastest - 1)
    print vp_pct
  end
end
.endc
.end
