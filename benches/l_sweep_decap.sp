* decap schematic: capacitance per area, gate leakage and channel response against the finger L of decap_4 and decap_8
.lib cornerMOSlv.lib mos_tt
.param fingers=1 lfinger=1.03u
.temp 27

.subckt decap VDD VSS
xn VSS VDD VSS VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger} ng={fingers} m=1
xp VDD VSS VDD VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger} ng={fingers} m=1
.ends decap

* each finger's channel as eight devices in series with only the outer ends on the rail. The inner nodes are
* channel rather than diffusion, so every junction area is set to a token 1e-30 (the kit computes its own for
* zero). Below lfinger = 1.04u the devices are shorter than the cards' 0.13 um minimum, so the split figures
* there are only indicative and the NQS card's stand.
.subckt decap_split VDD VSS
xn1 VSS VDD n1 VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xn2 n1 VDD n2 VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xn3 n2 VDD n3 VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xn4 n3 VDD n4 VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xn5 n4 VDD n5 VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xn6 n5 VDD n6 VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xn7 n6 VDD n7 VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xn8 n7 VDD VSS VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp1 VDD VSS p1 VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp2 p1 VSS p2 VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp3 p2 VSS p3 VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp4 p3 VSS p4 VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp5 p4 VSS p5 VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp6 p5 VSS p6 VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp7 p6 VSS p7 VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
xp8 p7 VSS VDD VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger/8} ng={fingers} m=1 as=1e-30 ad=1e-30 ps=0 pd=0
.ends decap_split

* the default cards are quasi-static. rfmode=1 selects the kit's NQS card (swnqs=5), which also widens the
* C-V width and adds gate resistance, so only its roll-off against its own 1 MHz value is compared.
.subckt decap_nqs VDD VSS
xn VSS VDD VSS VSS sg13_lv_nmos w={fingers*0.85u} l={lfinger} ng={fingers} m=1 rfmode=1
xp VDD VSS VDD VDD sg13_lv_pmos w={fingers*1.24u} l={lfinger} ng={fingers} m=1 rfmode=1
.ends decap_nqs

* one supply per model of the cell
vplain vplain 0 dc 1.2 ac 1
xplain vplain 0 decap
vsplit vsplit 0 dc 1.2 ac 1
xsplit vsplit 0 decap_split
vnqs vnqs 0 dc 1.2 ac 1
xnqs vnqs 0 decap_nqs

.control
set num_threads=1

* decap_4 at one finger, then decap_8 at one, two and three fingers
compose cell_widths values 1.92u 1.92u 1.92u 3.84u 3.84u 3.84u 3.84u 3.84u
compose finger_counts values 1 1 1 1 1 2 2 3
compose finger_lengths values 0.7u 0.85u 1.03u 2u 2.95u 1u 1.285u 0.73u

let point = 0
while point < length(finger_lengths)
  let l = finger_lengths[point]
  let fingers = finger_counts[point]
  alterparam fingers=$&fingers
  alterparam lfinger=$&l
  reset
  print l fingers

  * each analysis starts a plot of its own, so every figure is printed in the plot that holds it
  op
  let leak_27_na = -i(vplain) * 1e9
  print leak_27_na

  * option temp stays set until the next reset, so it is put back before the AC analysis
  option temp=150
  op
  let leak_150_na = -i(vplain) * 1e9
  print leak_150_na
  option temp=27

  ac dec 50 1meg 1t
  let cplain = imag(-i(vplain)) / (2 * pi * real(frequency))
  let csplit = imag(-i(vsplit)) / (2 * pi * real(frequency))
  let cnqs = imag(-i(vnqs)) / (2 * pi * real(frequency))
  let area_um2 = cell_widths[point] * 3.78u * 1e12
  let c_ff = cplain[0] * 1e15
  let c_ff_um2 = c_ff / area_um2
  let split_c_ff = csplit[0] * 1e15
  let split_pct = 100 * (split_c_ff - c_ff) / c_ff
  print area_um2 c_ff c_ff_um2 split_c_ff split_pct

  * response of the split cell, then of the NQS card
  let target = 0.9 * csplit[0]
  meas ac f90 when csplit=$&target fall=1
  meas ac c1g find csplit at=1g
  let f90_ghz = f90 / 1e9
  let c1g_pct = 100 * c1g / csplit[0]
  let target = 0.9 * cnqs[0]
  meas ac f90 when cnqs=$&target fall=1
  meas ac c1g find cnqs at=1g
  let nqs_f90_ghz = f90 / 1e9
  let nqs_c1g_pct = 100 * c1g / cnqs[0]
  print f90_ghz c1g_pct nqs_f90_ghz nqs_c1g_pct

  let point = point + 1
end
.endc
.end
