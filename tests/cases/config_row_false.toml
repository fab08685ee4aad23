include = "signoff/yoring.limits.toml"

[library]
cells = ["dly_a_1", "ring_a", "tap_a"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"
lef = ["lef/{cell}.lef"]
verilog = "verilog/{cell}.v"
parasitics = "c"

[[cell]]
name = "dly_a_1"
ports = "A X VDD VSS"
bias = "VN"

[[cell]]
name = "ring_a"
row = false
ports = "EN OUT VDD VSS"
