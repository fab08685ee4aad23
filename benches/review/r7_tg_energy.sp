* R7: supply charge of a bare transmission gate against the energy from its driver, tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

.subckt tg A X VDD VSS
xn X VDD A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xp X VSS A VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends tg

* the gate and its driver each have a supply of their own
vtg vtg 0 1.2
vdrv vdrv 0 1.2
vin in 0 pulse(1.2 0 1n 33p 33p 3n 10n)

xdrv a in vdrv 0 sg13g2_inv_1
xtg a x vtg 0 tg
cx x 0 5f

.control
set num_threads=1
tran 0.5p 8n

* each window holds one edge and its settling, and leakage over it is below 1 aC
meas tran tg_rise integ i(vtg) from=1n to=4n
meas tran tg_fall integ i(vtg) from=4n to=8n
meas tran driver_rise integ i(vdrv) from=1n to=4n
meas tran driver_fall integ i(vdrv) from=4n to=8n

let tg_rise_fc = -tg_rise * 1e15
let tg_fall_fc = -tg_fall * 1e15
let tg_rise_fj = tg_rise_fc * 1.2
let tg_fall_fj = tg_fall_fc * 1.2
let driver_rise_fj = -driver_rise * 1.2e15
let driver_fall_fj = -driver_fall * 1.2e15
let driver_fj = driver_rise_fj + driver_fall_fj
print tg_rise_fc tg_fall_fc tg_rise_fj tg_fall_fj
print driver_rise_fj driver_fall_fj driver_fj
.endc
.end
