* fill_1: filler with rails and ties, no devices
.subckt fill_1 VDD VSS
.ends fill_1
