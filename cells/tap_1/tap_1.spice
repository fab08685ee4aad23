* tap_1: well and substrate tie, no devices
.subckt tap_1 VDD VSS
.ends tap_1
