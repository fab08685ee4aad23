* tie cells: output levels with 1 uA drawn from tie_hi and fed into tie_lo
vdd VDD 0 {vdd}
vss VSS 0 0
xhi HI VDD VSS tie_hi
xlo LO VDD VSS tie_lo
ihi HI 0 1u
ilo 0 LO 1u
.control
set num_threads=1
op
let tie_hi_drop_mv = (v(vdd) - v(hi)) * 1000
let tie_lo_rise_mv = v(lo) * 1000
print tie_hi_drop_mv tie_lo_rise_mv
.endc
.end
