* fill_2: filler with rails and ties, no devices
.subckt fill_2 VDD VSS
.ends fill_2
