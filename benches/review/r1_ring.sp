* R1: ring of sg13g2_nand2_1, eight sg13g2_buf_1 and a divider, against two predictions from single stages
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param rise0=50p rise1=50p rise2=50p rise3=50p rise4=50p rise5=50p rise6=50p rise7=50p rise8=50p
.param fall0=50p fall1=50p fall2=50p fall3=50p fall4=50p fall5=50p fall6=50p fall7=50p fall8=50p
.temp 27

vdd vdd 0 1.2
ven en 0 pwl(0 0 0.2n 0 0.25n 1.2)

* ring, where stage k drives node i(k+1) and the last stage drives i0
xnand i1 en i0 vdd 0 sg13g2_nand2_1
xb1 i2 i1 vdd 0 sg13g2_buf_1
xb2 i3 i2 vdd 0 sg13g2_buf_1
xb3 i4 i3 vdd 0 sg13g2_buf_1
xb4 i5 i4 vdd 0 sg13g2_buf_1
xb5 i6 i5 vdd 0 sg13g2_buf_1
xb6 i7 i6 vdd 0 sg13g2_buf_1
xb7 i8 i7 vdd 0 sg13g2_buf_1
xb8 i0 i8 vdd 0 sg13g2_buf_1
xdiv q qn i0 qn en vdd 0 sg13g2_dfrbp_1

* ideal ramps, each with the ring's 20-80 % slew at the input of stage k
vr0 r0 0 pulse(0 1.2 1n {rise0} {fall0} 1.5n 6n)
vr1 r1 0 pulse(0 1.2 1n {rise1} {fall1} 1.5n 6n)
vr2 r2 0 pulse(0 1.2 1n {rise2} {fall2} 1.5n 6n)
vr3 r3 0 pulse(0 1.2 1n {rise3} {fall3} 1.5n 6n)
vr4 r4 0 pulse(0 1.2 1n {rise4} {fall4} 1.5n 6n)
vr5 r5 0 pulse(0 1.2 1n {rise5} {fall5} 1.5n 6n)
vr6 r6 0 pulse(0 1.2 1n {rise6} {fall6} 1.5n 6n)
vr7 r7 0 pulse(0 1.2 1n {rise7} {fall7} 1.5n 6n)
vr8 r8 0 pulse(0 1.2 1n {rise8} {fall8} 1.5n 6n)

* ramp-driven stages, each loaded by the next stage's input only
xr0 ro0 vdd r0 vdd 0 sg13g2_nand2_1
xr0l rl0 ro0 vdd 0 sg13g2_buf_1
xr1 ro1 r1 vdd 0 sg13g2_buf_1
xr1l rl1 ro1 vdd 0 sg13g2_buf_1
xr2 ro2 r2 vdd 0 sg13g2_buf_1
xr2l rl2 ro2 vdd 0 sg13g2_buf_1
xr3 ro3 r3 vdd 0 sg13g2_buf_1
xr3l rl3 ro3 vdd 0 sg13g2_buf_1
xr4 ro4 r4 vdd 0 sg13g2_buf_1
xr4l rl4 ro4 vdd 0 sg13g2_buf_1
xr5 ro5 r5 vdd 0 sg13g2_buf_1
xr5l rl5 ro5 vdd 0 sg13g2_buf_1
xr6 ro6 r6 vdd 0 sg13g2_buf_1
xr6l rl6 ro6 vdd 0 sg13g2_buf_1
xr7 ro7 r7 vdd 0 sg13g2_buf_1
xr7l rl7 ro7 vdd 0 sg13g2_buf_1
xr8 ro8 r8 vdd 0 sg13g2_buf_1
xr8l rl8 vdd ro8 vdd 0 sg13g2_nand2_1

* last stage again with the divider's clock pin added to its load
xrd rod r8 vdd 0 sg13g2_buf_1
xrdl rld vdd rod vdd 0 sg13g2_nand2_1
xrdd rdq rdqn rod rdqn en vdd 0 sg13g2_dfrbp_1

* stages driven through the stage before it, which takes the ramp of its own input
xp0a pi0 r8 vdd 0 sg13g2_buf_1
xp0d pdq pdqn pi0 pdqn en vdd 0 sg13g2_dfrbp_1
xp0 po0 vdd pi0 vdd 0 sg13g2_nand2_1
xp0l pl0 po0 vdd 0 sg13g2_buf_1
xp1a pi1 vdd r0 vdd 0 sg13g2_nand2_1
xp1 po1 pi1 vdd 0 sg13g2_buf_1
xp1l pl1 po1 vdd 0 sg13g2_buf_1
xp2a pi2 r1 vdd 0 sg13g2_buf_1
xp2 po2 pi2 vdd 0 sg13g2_buf_1
xp2l pl2 po2 vdd 0 sg13g2_buf_1
xp3a pi3 r2 vdd 0 sg13g2_buf_1
xp3 po3 pi3 vdd 0 sg13g2_buf_1
xp3l pl3 po3 vdd 0 sg13g2_buf_1
xp4a pi4 r3 vdd 0 sg13g2_buf_1
xp4 po4 pi4 vdd 0 sg13g2_buf_1
xp4l pl4 po4 vdd 0 sg13g2_buf_1
xp5a pi5 r4 vdd 0 sg13g2_buf_1
xp5 po5 pi5 vdd 0 sg13g2_buf_1
xp5l pl5 po5 vdd 0 sg13g2_buf_1
xp6a pi6 r5 vdd 0 sg13g2_buf_1
xp6 po6 pi6 vdd 0 sg13g2_buf_1
xp6l pl6 po6 vdd 0 sg13g2_buf_1
xp7a pi7 r6 vdd 0 sg13g2_buf_1
xp7 po7 pi7 vdd 0 sg13g2_buf_1
xp7l pl7 po7 vdd 0 sg13g2_buf_1
xp8a pi8 r7 vdd 0 sg13g2_buf_1
xp8 po8 pi8 vdd 0 sg13g2_buf_1
xp8l pl8 vdd po8 vdd 0 sg13g2_nand2_1
xp8d pq pqn po8 pqn en vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* slews in the ring, on its fourth cycle
tran 1p 5.5n
foreach k 0 1 2 3 4 5 6 7 8
  meas tran slew_rise$k trig v(i$k) val=0.24 rise=4 targ v(i$k) val=0.96 rise=4
  meas tran slew_fall$k trig v(i$k) val=0.96 fall=4 targ v(i$k) val=0.24 fall=4
  let ramp = slew_rise$k / 0.6
  alterparam rise$k = $&ramp
  let ramp = slew_fall$k / 0.6
  alterparam fall$k = $&ramp
end
reset

* ring and its middle stage
tran 1p 5.5n
meas tran ring_period trig v(i0) val=0.6 rise=4 targ v(i0) val=0.6 rise=5
meas tran ring_rise4 trig v(i4) val=0.6 rise=4 targ v(i5) val=0.6 rise=4
meas tran ring_fall4 trig v(i4) val=0.6 fall=4 targ v(i5) val=0.6 fall=4

* single stages, summed over both edges
meas tran ramp_rise0 trig v(r0) val=0.6 fall=1 targ v(ro0) val=0.6 rise=1
meas tran ramp_fall0 trig v(r0) val=0.6 rise=1 targ v(ro0) val=0.6 fall=1
meas tran chain_rise0 trig v(pi0) val=0.6 fall=1 targ v(po0) val=0.6 rise=1
meas tran chain_fall0 trig v(pi0) val=0.6 rise=1 targ v(po0) val=0.6 fall=1
let ramp_sum = ramp_rise0 + ramp_fall0
let chain_sum = chain_rise0 + chain_fall0
foreach k 1 2 3 4 5 6 7 8
  meas tran ramp_rise$k trig v(r$k) val=0.6 rise=1 targ v(ro$k) val=0.6 rise=1
  meas tran ramp_fall$k trig v(r$k) val=0.6 fall=1 targ v(ro$k) val=0.6 fall=1
  meas tran chain_rise$k trig v(pi$k) val=0.6 rise=1 targ v(po$k) val=0.6 rise=1
  meas tran chain_fall$k trig v(pi$k) val=0.6 fall=1 targ v(po$k) val=0.6 fall=1
  let ramp_sum = ramp_sum + ramp_rise$k + ramp_fall$k
  let chain_sum = chain_sum + chain_rise$k + chain_fall$k
end
meas tran divider_rise trig v(r8) val=0.6 rise=1 targ v(rod) val=0.6 rise=1
meas tran divider_fall trig v(r8) val=0.6 fall=1 targ v(rod) val=0.6 fall=1

* results in ps and per cent
let ring_stage4_ps = (ring_rise4 + ring_fall4) * 1e12
let ramp_stage4_ps = (ramp_rise4 + ramp_fall4) * 1e12
let chain_stage4_ps = (chain_rise4 + chain_fall4) * 1e12
let ring_ps = ring_period * 1e12
let ramp_ps = ramp_sum * 1e12
let chain_ps = chain_sum * 1e12
let ramp_error_pct = 100 * (ramp_sum - ring_period) / ring_period
let chain_error_pct = 100 * (chain_sum - ring_period) / ring_period
let clock_pin_ps = (divider_rise + divider_fall - ramp_rise8 - ramp_fall8) * 1e12
print ring_ps ramp_ps ramp_error_pct chain_ps chain_error_pct clock_pin_ps
print ring_stage4_ps ramp_stage4_ps chain_stage4_ps
.endc
.end
