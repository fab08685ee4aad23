* R5: ring of sg13g2_nand2_1, eight bare transmission gates and a divider, at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

.subckt tg A X VDD VSS
xn X VDD A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xp X VSS A VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends tg

vdd vdd 0 1.2
ven en 0 pwl(0 0 0.2n 0 0.25n 1.2)

xnand i1 en i0 vdd 0 sg13g2_nand2_1
xt1 i1 i2 vdd 0 tg
xt2 i2 i3 vdd 0 tg
xt3 i3 i4 vdd 0 tg
xt4 i4 i5 vdd 0 tg
xt5 i5 i6 vdd 0 tg
xt6 i6 i7 vdd 0 tg
xt7 i7 i8 vdd 0 tg
xt8 i8 i0 vdd 0 tg
xdiv q qn i0 qn en vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 1p 20n

foreach k 0 1 2 3 4 5 6 7 8
  meas tran final_i$k find v(i$k) at=20n
  meas tran swing_i$k pp v(i$k) from=15n to=20n
end
meas tran swing_i0_early pp v(i0) from=1n to=5n

* divider toggles, counted as changes of Q across mid-rail after reset. The first
* decaying swing can still clock the divider once, so toggles after 5 ns are counted apart.
let high = v(q) gt 0.6
let steps = length(high)
let change = abs(high[1,steps-1] - high[0,steps-2])
let late = time[1,steps-1] gt 5n
let divider_toggles = mean(change) * (steps - 1)
let divider_toggles_after_5ns = mean(change * late) * (steps - 1)
meas tran first_toggle when v(q)=0.6 cross=1
print divider_toggles divider_toggles_after_5ns
.endc
.end
