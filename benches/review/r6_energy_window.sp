* R6: supply charge over the 10-90 % output edge against the whole event, 5 fF, tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

* one supply per cell, so that each current is the cell's own
vbuf vbuf 0 1.2
vdly vdly 0 1.2
va a 0 pulse(0 1.2 1n 33p 33p 3n 10n)

xbuf xbuf a vbuf 0 sg13g2_buf_1
cbuf xbuf 0 5f
xdly xdly a vdly 0 sg13g2_dlygate4sd3_1
cdly xdly 0 5f

.control
set num_threads=1
tran 0.5p 8n

* the event runs from the start of the input edge until the supply current last
* falls through 1 % of its peak
let ibuf = abs(i(vbuf))
let idly = abs(i(vdly))

foreach cell buf dly
  meas tran low when v(x$cell)=0.12 rise=1
  meas tran high when v(x$cell)=1.08 rise=1
  meas tran peak max i$cell from=1n to=4n
  let floor = peak / 100
  meas tran settled when i$cell=$&floor cross=last from=1n to=4n
  meas tran edge integ i(v$cell) from=$&low to=$&high
  meas tran event integ i(v$cell) from=1n to=$&settled
  let rise_edge_fc = -edge * 1e15
  let rise_event_fc = -event * 1e15
  let rise_ratio = event / edge

  meas tran high when v(x$cell)=1.08 fall=1
  meas tran low when v(x$cell)=0.12 fall=1
  meas tran peak max i$cell from=4.033n to=8n
  let floor = peak / 100
  meas tran settled when i$cell=$&floor cross=last from=4.033n to=8n
  meas tran edge integ i(v$cell) from=$&high to=$&low
  meas tran event integ i(v$cell) from=4.033n to=$&settled
  let fall_edge_fc = -edge * 1e15
  let fall_event_fc = -event * 1e15
  let fall_ratio = event / edge

  echo "cell = $cell"
  print rise_edge_fc rise_event_fc rise_ratio fall_edge_fc fall_event_fc fall_ratio
end
.endc
.end
