yoring reference manual
=======================

yoring cells share the row frame of sg13g2_stdcell, so that they can be placed in
any row beside the kit's cells. Each layout is drawn by its generator in
``cells/CELL/CELL.py`` from the device primitives of ``yoring/layout/devices.py`` and the
rule values of ``yoring/layout/rules.py``. Each rule value is keyed by the kit's rule name
and cites its section of *SG13G2 Layout Rules*, and a test compares every value
with the one that the kit's KLayout decks read. Most come from the decks' value
table. M2.c1 is written into the maximal deck's own rule and is read from there.

Row frame
---------

Coordinates are in µm from the lower left corner of the cell.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height
     - 3.78, nine Metal1 tracks of 0.42
   * - site
     - CoreSite, 0.48 by 3.78
   * - VSS rail
     - Metal1, y from −0.22 to 0.22
   * - VDD rail
     - Metal1, y from 3.56 to 4.00
   * - substrate tie
     - Activ, y from −0.15 to 0.15, under pSD from −0.18 to 0.18 that reaches
       0.07 past both sides
   * - well tie
     - Activ, y from 3.63 to 3.93, in NWell, no pSD
   * - tie contacts
     - 0.16 square, centred on x = 0.24 + 0.48 k
   * - NWell
     - y from 1.75 to 4.17, 0.24 past both sides
   * - pSD over the p-devices
     - y from 1.76 to 3.60, 0.07 past both sides
   * - VN and VP tracks
     - Metal2, 0.20 wide, centred on y = 0.84 (VN) and y = 2.94 (VP), ending
       0.105 inside each side
   * - pin access points
     - x = 0.48 k inside the cell, y = 1.26, 1.68, 2.10 or 2.52

Every row cell carries its own ties under both rails, as the kit's cells do, so a
row needs no tap cells. A signal pin is a Metal1 shape on which a Via1 lands with
its enclosure at two access points at least. Rails carry the labels VDD and VSS.

The bias tracks stop half a Metal2 space inside each side, so that two
voltage-controlled cells on different control voltages can sit side by side
without a short. Cells of one control voltage are joined by Metal2 straps, which
the ring generator draws and the router adds in a block.

Some kit cells (sg13g2_dfrbpq_1 and sg13g2_fill_1 among those that sign-off's
abutment check places by default) draw n+ Activ about 0.1 µm from their sides. The
pSD over a kit cell's p-devices reaches 0.07 µm into its neighbour in 73 of the 84
row cells, and further in the others, up to 0.16 µm in sg13g2_buf_2, sg13g2_buf_8,
sg13g2_decap_4 and sg13g2_slgcp_1 (``KIT_PSD_REACH`` in ``yoring/layout/frame.py``). A
yoring cell that draws tie Activ or pSD beyond the frame's keeps it clear of both,
as tap_1 does.

Sign-off's abutment check places only three kit cells beside a library's own.
``python3 -m yoring.layout.abutment`` reads the kit's LEF and writes
``signoff/abut_CELL.toml`` for every row cell listed in ``signoff/yoring.toml``.
Each names that one cell and all 84 row cells of sg13g2_stdcell on CoreSite in
``library.abuts``, the CORE SPACER and CORE ANTENNACELL macros among them, so that
``signoff run signoff/abut_CELL.toml --only abutment`` lays all 339 junctions of
the cell in every flip. The file's name is the run's name, so each run has its own
report folder under ``build/signoff/``. A test fails when the committed files
differ from what the generator writes.

Stages
------

A logic stage is drawn by ``yoring/layout/stage.py`` from its device sizes alone, so
that a cell can be re-sized or given more fingers without moving a shape by
hand. Each stage is an n-device under a p-device with a common gate. The
n-devices hang from y = 1.415 and the p-devices stand on y = 2.06, which leaves
the same gap in every stage.

.. list-table::
   :header-rows: 1

   * - item
     - placement
     - rule that sets it
   * - n-device Activ top
     - y = 1.415
     - its contact strap keeps M1.b from a pin on the gap track
   * - n-device Activ bottom
     - y ≥ 0.48, so at most 0.935 µm a finger
     - pSD.j from the substrate tie's pSD
   * - p-device Activ
     - y from 2.06 to at most 3.30, so at most 1.24 µm a finger
     - NW.c below, pSD.i under the frame's pSD band above
   * - gap track
     - Metal1 at y = 1.68, a Via1 and its enclosure high (0.21 µm) for a pin
     - access points
   * - gate contact
     - on the source side of the first gate, centred on it when the gate is
       long enough
     - its Metal1 keeps M1.b from the drain strap
   * - drain strap
     - 0.21 µm of Metal1 from the n-drain to the p-drain across the gap
     - access points
   * - sources
     - straight down to VSS and up to VDD, never into the gap
     -

The sizes are those of the schematic. w is the total width of a device's fingers
(the kit's convention), and a stage's n- and p-devices share l and the number of
fingers. With more than one finger, a poly bar in the gap joins the gates.

A chain of stages is packed from the left. The first stage's gate contact is
stretched into the input pin over the two nearest access columns on the gap
track, each stage's drain strap reaches the next gate contact along the gap
track, and the last stage's drain strap, placed on an access column, is the
output pin. Stages keep Act.b between their Activ and Gat.b between their poly.
The width is rounded up to whole sites.

A current-starved stage (``current_starved_inverter``) is given as an input NMOS,
a control NMOS, an input PMOS and an added PMOS of two fingers. Each row is a
contacted stack (``stack`` in ``yoring/layout/devices.py``), in which every device keeps
its own width and every node has a contact column as tall as its widest
neighbour. A gate narrower than a column beside it keeps Gat.d from that column's
Activ. The gap of such a stage holds two rows: the gap track, and above it the
added gates' contact with its Via1, so the p-row stands on y = 2.33 or higher.
That contact's Metal2 keeps Mn.b from the Metal2 of a Via1 on the input pin at the
access column x = 0.48, because without that room a router finds no access point
on A (the routed block first stopped on DRT-0073 for dly_cs_1's A).

.. list-table::
   :header-rows: 1

   * - limit of a current-starved stage
     - value
     - rule that sets it
   * - input NMOS
     - at most 0.935 µm
     - pSD.j from the substrate tie's pSD
   * - control NMOS
     - at most 0.325 µm
     - its VN contact under the output column keeps M1.b from the output strap
   * - p-row, with 0.75 µm added fingers
     - at most 0.955 µm
     - pSD.i under the frame's pSD band
   * - added PMOS
     - exactly two fingers
     -

An np-starved stage (``NpStage``) and the Schmitt trigger with its output inverter
(``Schmitt`` in ``yoring/layout/schmitt.py``) are placed by the same chain, and
are described with dly_npvc_st_1, the cell that uses them.

Cells
-----

dly_inv2_1
~~~~~~~~~~

The cascaded inverter pair of section 3.1 of *Comparison and Analysis of Delay
Elements*. A minimum-length input stage drives a long-channel output stage of two
fingers, which sets the delay and drives X.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - w (µm)
     - l (µm)
     - ng
   * - xn1
     - mid
     - A
     - VSS
     - 0.21
     - 0.13
     - 1
   * - xp1
     - mid
     - A
     - VDD
     - 0.49
     - 0.13
     - 1
   * - xn2
     - X
     - mid
     - VSS
     - 0.77
     - 0.26
     - 2
   * - xp2
     - X
     - mid
     - VDD
     - 2.48
     - 0.26
     - 2

Rise and fall are balanced over the whole table at tt and at ss. The first
version had its long channel in the input stage, as most delay cells do, and
searches over the widths of that arrangement found no size that held rise and
fall within 10 % at every point of both corners (worst 16 % to 19 % over six
table points at each of tt and ss, on a screening deck of the schematic). With the long channel in
the output stage, the same search found sizes within 5 %.

The widths were found by a search over a screening deck at six table points at
each of tt and ss, whose script was not kept. ``make sweep`` runs the two schematic
benches that show the result at tt, 27 °C. ``benches/l_sweep_dly_inv2_1.sp``
sweeps the output stage's L in the paper's set-up, with a kit inverter driving
the element and another loading it. The chosen L is the shortest on a 0.13 µm
step at which the mean of the rising and falling delay is at least twice that of
sg13g2_buf_1.

.. list-table:: L sweep of the output stage, schematic, tt, 27 °C (make sweep at 9ab18ed)
   :header-rows: 1

   * - L (µm)
     - rise (ps)
     - fall (ps)
     - skew (%)
     - rise energy (fJ)
     - fall energy (fJ)
     - mean over sg13g2_buf_1
   * - 0.13
     - 76.0
     - 83.7
     - 9.7
     - 6.67
     - 7.00
     - 1.47
   * - 0.26
     - 123.8
     - 124.7
     - 0.7
     - 11.06
     - 9.36
     - 2.29
   * - 0.39
     - 171.4
     - 171.0
     - 0.2
     - 15.27
     - 11.67
     - 3.16
   * - 0.52
     - 221.6
     - 220.4
     - 0.6
     - 19.37
     - 13.93
     - 4.07
   * - 0.65
     - 274.7
     - 272.2
     - 0.9
     - 23.41
     - 16.20
     - 5.04

The energy of each edge is the element's own supply charge over a fixed 5 ns
half, less the leakage at its end, times VDD, and less the charge into the load
where X rises.

sg13g2_buf_1 takes 54.2 ps rising and 54.3 ps falling in the same run.

``benches/balance_dly_inv2_1.sp`` moves each p-width around its chosen value. The
input stage's p-width moves the crossing of rise and fall with a 1.2 ns input edge
into 1 fF, and the output stage's p-width moves it with a 20 ps edge into 100 fF.

.. list-table:: Balance, schematic, tt, 27 °C (make sweep at 42939ac)
   :header-rows: 1

   * - p-width varied
     - w (µm)
     - input, load
     - rise (ps)
     - fall (ps)
   * - xp1
     - 0.41
     - 1.2 ns, 1 fF
     - 443.9
     - 486.0
   * - xp1
     - 0.49
     - 1.2 ns, 1 fF
     - 449.3
     - 438.8
   * - xp1
     - 0.57
     - 1.2 ns, 1 fF
     - 454.3
     - 401.1
   * - xp2
     - 2.08
     - 20 ps, 100 fF
     - 426.9
     - 378.6
   * - xp2
     - 2.48
     - 20 ps, 100 fF
     - 391.7
     - 393.6

The cell is eight sites (3.84 µm) wide. A is a horizontal Metal1 pin on the gap
track over the input stage's gate contact and covers the access points at
x = 0.48 and 0.96. X is the output stage's middle drain strap, 0.21 µm wide at
x = 2.88, and covers the four access points of that column. The input stage's
n-device is narrower than its contacts, so each of its contacts sits in an ear of
Activ that hangs from the channel's gap-side edge, and its gates keep Gat.d from
the ears. The input pin over two access columns and the output strap on an access
column set the width.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - LEF
   * - A
     - input
     - Metal1, ANTENNAGATEAREA 0.091 µm²
   * - X
     - output
     - Metal1, ANTENNADIFFAREA 0.6175 µm²
   * - VDD, VSS
     - supply
     - Metal1 rails, SHAPE ABUTMENT

ANTENNAGATEAREA is w × l summed over the gates on the pin, read from the
schematic with w as the total over the fingers. ANTENNADIFFAREA is the area of
the Activ outside GatPoly under the contacts that the pin's Metal1 reaches,
measured on the drawn layout.

dly_m2_1
~~~~~~~~

The m-transistor cascaded inverters of section 3.2 of *Comparison and Analysis
of Delay Elements*, with m = 2: a pair of inverters, each with two NMOS in series
in its pull-down and two PMOS in series in its pull-up, every gate of a stage on
its input. The stacks double the resistance of each path, so the element gives
more delay per area than two minimum inverters.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - w (µm)
     - l (µm)
   * - xp1b
     - p1
     - A
     - VDD
     - 0.59
     - 0.13
   * - xp1a
     - mid
     - A
     - p1
     - 0.59
     - 0.13
   * - xn1a
     - mid
     - A
     - n1
     - 0.30
     - 0.13
   * - xn1b
     - n1
     - A
     - VSS
     - 0.30
     - 0.13
   * - xp2b
     - p2
     - mid
     - VDD
     - 1.24
     - 0.13
   * - xp2a
     - X
     - mid
     - p2
     - 1.24
     - 0.13
   * - xn2a
     - X
     - mid
     - n2
     - 0.61
     - 0.13
   * - xn2b
     - n2
     - mid
     - VSS
     - 0.61
     - 0.13

``benches/l_sweep_dly_m2_1.sp`` sweeps the L of all eight devices together at
these widths in the paper's set-up, with a kit inverter driving the element and
another loading it, and takes the energy as that of dly_inv2_1. The chosen L is,
as for dly_inv2_1, the
shortest on the 0.13 µm step at which the mean delay is at least twice that of
sg13g2_buf_1. That is 0.13 µm. The widths were set for balance at that length,
so every longer L leaves the rising and falling delays further apart.

.. list-table:: L sweep of every device, schematic, tt, 27 °C (make sweep at 9ab18ed)
   :header-rows: 1

   * - L (µm)
     - rise (ps)
     - fall (ps)
     - skew (%)
     - rise energy (fJ)
     - fall energy (fJ)
     - mean over sg13g2_buf_1
   * - 0.13
     - 175.8
     - 179.4
     - 2.0
     - 6.29
     - 9.46
     - 3.27
   * - 0.26
     - 345.5
     - 445.8
     - 25.3
     - 9.51
     - 15.03
     - 7.29
   * - 0.39
     - 573.0
     - 804.7
     - 33.6
     - 12.71
     - 20.82
     - 12.70
   * - 0.52
     - 862.9
     - 1268.5
     - 38.1
     - 15.92
     - 26.64
     - 19.64
   * - 0.65
     - 1212.2
     - 1837.0
     - 41.0
     - 19.07
     - 31.37
     - 28.10

Each stack is drawn by the stage generator as two gates on one Activ, contacted
only at its ends, with the n- and p-stacks sharing their two gate columns. A poly
bar in the gap joins the gates of a stage and carries its contact. The cell is
eight sites (3.84 µm) wide, with A over the access columns at x = 0.48 and 0.96
and X on the column at x = 3.36.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - LEF
   * - A
     - input
     - Metal1, ANTENNAGATEAREA 0.2314 µm²
   * - X
     - output
     - Metal1, ANTENNADIFFAREA 0.6290 µm²
   * - VDD, VSS
     - supply
     - Metal1 rails, SHAPE ABUTMENT

On the study bench at tt (``doc/study.rst``) dly_m2_1 gives 182.0 ps on
14.52 µm², 12.5 ps/µm², where sg13g2_dlygate4sd2_1 gives 13.8 ps/µm² on the same
area and sg13g2_dlygate4sd3_1 23.5 ps/µm² on 16.33 µm². Its worth beside them is
its energy: it takes 0.075 fJ per ps of delay, against 0.153 and 0.113. Its rise
and fall differ by 4.1 %, against 10.9 % and 3.8 %.

The node between two series devices is not driven once both are off, so leakage
moves it for microseconds after an edge. Its delay therefore depends on how long
the input was held, and the characteriser runs every edge from the settled state.
The study gives its edges 3 ns after the edge before as well, and the
characterisation section gives the charge of the slow recovery that the energy
leaves out.

dly_nvc_1
~~~~~~~~~

The n-voltage-controlled element of section 4.1 of *Comparison and Analysis of
Delay Elements*: a cascaded inverter pair whose pull-downs each run through an
NMOS gated by VN, placed at VSS. Lowering VN starves both pull-downs, so both
edges of X slow down. With VN at VDD the sizes hold rise and fall within 10 % of
their mean over the whole table at tt and ss. They were found by the same kind of
search as those of dly_inv2_1, over a screening deck at eight table points at each
of tt and ss, and then held over the whole table on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - w (µm)
     - l (µm)
   * - xp1
     - mid
     - A
     - VDD
     - 0.40
     - 0.13
   * - xn1
     - mid
     - A
     - n1
     - 0.36
     - 0.13
   * - xc1
     - n1
     - VN
     - VSS
     - 0.36
     - 0.13
   * - xp2
     - X
     - mid
     - VDD
     - 0.50
     - 0.13
   * - xn2
     - X
     - mid
     - n2
     - 0.47
     - 0.13
   * - xc2
     - n2
     - VN
     - VSS
     - 0.47
     - 0.13

Each stage's n-side is one Activ holding the VSS column, the control gate, bare
diffusion and the input gate, with the drain column under the p-device's drain.
The bare diffusion is 0.425 µm long, so that the input gate's poly pad on the gap
track keeps Gat.b from the control gate's end cap. Below the devices a poly bus,
Gat.b under the input gates' end caps, joins both control gates, and one contact,
its Metal1 and one Via1 take it up to the VN track (Metal2, y = 0.84 µm) at
x = 1.89 µm. Under the second stage's 0.47 µm devices the bus sits low, so the
contact stands on a poly pad above it, where its Metal1 keeps M1.b from the VSS
rail. The series stack may be at most 0.535 µm wide, where the bus would come
within Gat.d of the substrate tie. The cell is eight sites (3.84 µm) wide, with A over the access
columns at x = 0.48 and 0.96 and X on the column at x = 3.36.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - LEF
   * - A
     - input
     - Metal1
   * - VN
     - input, bias
     - Metal2 track, 0.105 µm inside each side
   * - X
     - output
     - Metal1
   * - VDD, VSS
     - supply
     - Metal1 rails, SHAPE ABUTMENT

Sign-off states VN as ``bias`` at VDD. The Liberty files characterise the cell
with VN held at VDD and give VN a capacitance, the charge drawn as it rises from
VSS to VDD with A low, and no arc. The leakage counts the power that the VN
source delivers as well. Its delay against VN is in the VN sweep results.

dly_cs_1
~~~~~~~~

The current-starved cascaded inverters of section 3.3 of *Comparison and Analysis
of Delay Elements*. Each stage's pull-down runs from the output through a control
NMOS gated by VN, the node s and the input NMOS to VSS. Each pull-up runs from VDD
through an added PMOS, the node t and the input PMOS to the output. Both added
PMOS devices are gated by s1, the node under the first stage's control NMOS.

The paper's figure is not legible in the text copy, which says only that two NMOS
and two PMOS are added to the cascaded inverters, that VN drives the added NMOS to
limit the current, and that the gates of the added PMOS take the source of the
first added NMOS. That source must be a node of the stack and not VSS, or the added
PMOS would always be fully on, so the control NMOS sits between the output and the
input NMOS. The added PMOS sits at VDD because, next to the output, its gate-source
voltage falls as the output rises, and in two of the three sizes screened that way
the mean delay at ss rose again as VN approached VDD. With the added PMOS at VDD, s1 still follows the first
stage's output up to about VN less a threshold, so a higher VN weakens the first
stage's pull-up a little while it strengthens both pull-downs. Of 18 sizes screened
with the control NMOS as wide as the input NMOS (both stages alike), 12 gave
reversals near VDD and the other 6 left rise and fall 16 % or more apart at
VN = VDD. With a narrower control NMOS the search found sizes that gave neither.
With the chosen sizes the mean delay falls at every step of VN on the sweep's
bench (0.02 ns into 5 fF) at tt and ss (see VN sweep results). Into 1 fF at ss,
and at ss in a line of dly_cs_1 cells that each drive the next, it stops falling
over the last step up to VDD and rises slightly, so the control gain near VDD
can be zero or reversed.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - w (µm)
     - l (µm)
   * - xpc1
     - t1
     - s1
     - VDD
     - 1.5
     - 0.13
   * - xp1
     - mid
     - A
     - t1
     - 0.75
     - 0.13
   * - xnc1
     - mid
     - VN
     - s1
     - 0.325
     - 0.13
   * - xn1
     - s1
     - A
     - VSS
     - 0.55
     - 0.13
   * - xpc2
     - t2
     - s1
     - VDD
     - 1.0
     - 0.13
   * - xp2
     - X
     - mid
     - t2
     - 0.5
     - 0.13
   * - xnc2
     - X
     - VN
     - s2
     - 0.2
     - 0.13
   * - xn2
     - s2
     - mid
     - VSS
     - 0.6
     - 0.13

The widths were found by a search over a schematic screening deck at seven table
points at each of tt and ss and over the VN sweep at both, whose script was not
kept, and then held over the whole table on the extracted netlist. The second
stage's PMOS are narrower than the first stage's, so that its pull-up and its
starved pull-down charge a large load at the same rate, and the first stage's
control NMOS is the widest that the layout takes (0.325 µm), so that the first
stage's output falls fast enough for a fast input into a small load.

``benches/l_sweep_dly_cs_1.sp`` sweeps the L of the input and added devices
with the control NMOS at 0.13 µm, and then the control NMOS's L with the others at
0.13 µm, in the paper's set-up at VN = VDD. For each L it also steps VN from VDD
down to 0.65 V in 25 mV steps and counts the reversals of the mean delay, with
the slowest over the fastest mean delay. The chosen L is, as for the other
elements, the shortest on the 0.13 µm step at which the mean delay is at least
twice that of sg13g2_buf_1, here with no reversal. That is 0.13 µm for every
device. A longer L in the input and added devices makes the added PMOS the weaker
side and the mean delay then rises again towards VDD, and a longer control NMOS
narrows the VN range from 3.4 to about 2.2 and leaves rise and fall further apart.
The skew of 10.4 % at 0.13 µm is that of this set-up, a kit inverter's input with
no wire. Over the Liberty table the cell stays within 9.7 %.

.. list-table:: L of the input and added devices, schematic, tt, 27 °C (benches/l_sweep_dly_cs_1.sp at 0aabfbd, as make sweep runs it)
   :header-rows: 1

   * - L (µm)
     - rise (ps)
     - fall (ps)
     - skew (%)
     - rise energy (fJ)
     - fall energy (fJ)
     - mean over sg13g2_buf_1
     - reversals, 0.65 V to VDD
     - slowest over fastest
   * - 0.13
     - 128.3
     - 115.6
     - 10.4
     - 7.02
     - 6.76
     - 2.25
     - 0
     - 3.41
   * - 0.26
     - 240.2
     - 253.5
     - 5.4
     - 11.31
     - 9.76
     - 4.55
     - 3
     - 2.49
   * - 0.39
     - 369.8
     - 441.8
     - 17.7
     - 15.52
     - 12.96
     - 7.48
     - 5
     - 2.10
   * - 0.52
     - 523.9
     - 690.7
     - 27.5
     - 19.71
     - 16.22
     - 11.19
     - 7
     - 1.88
   * - 0.65
     - 701.1
     - 1000.1
     - 35.2
     - 23.88
     - 19.08
     - 15.68
     - 8
     - 1.73

.. list-table:: L of the control NMOS, the same run
   :header-rows: 1

   * - L (µm)
     - rise (ps)
     - fall (ps)
     - skew (%)
     - rise energy (fJ)
     - fall energy (fJ)
     - mean over sg13g2_buf_1
     - reversals, 0.65 V to VDD
     - slowest over fastest
   * - 0.13
     - 128.3
     - 115.6
     - 10.4
     - 7.02
     - 6.76
     - 2.25
     - 0
     - 3.41
   * - 0.26
     - 138.1
     - 128.8
     - 6.9
     - 7.62
     - 7.38
     - 2.46
     - 0
     - 2.18
   * - 0.39
     - 152.0
     - 138.5
     - 9.3
     - 8.06
     - 7.92
     - 2.68
     - 0
     - 2.15
   * - 0.52
     - 167.6
     - 149.1
     - 11.6
     - 8.46
     - 8.46
     - 2.92
     - 0
     - 2.21
   * - 0.65
     - 184.1
     - 161.3
     - 13.2
     - 8.84
     - 9.01
     - 3.18
     - 0
     - 2.28

The cell is nine sites (4.32 µm) wide, 16.33 µm². Each stage's n-row is one Activ
of two widths, contacted at every node: VSS, the input gate, s, the control gate
and the output, whose narrow end sits in an ear of Activ. The p-rows are raised to
y = 2.345 so that the gap holds the input gates' poly jog and, above the input pin,
the added gates' contact. An added PMOS of 1.5 µm cannot fit under the frame's pSD
band, so each added PMOS is drawn as two fingers on either side of a VDD column,
and LVS merges them. The p-row runs tail, added finger, VDD, added finger, tail, input
gate and output, and the two tail columns are joined by Metal2 over the VDD
column.

The input gates of a stage form one poly net. The input contact sits on the n-row's
input gate, and the poly jogs at y = 1.775 to the p-row's input gate, Gat.b above
the control gate's end cap. A poly bar joins the two added fingers under the p-row.
Its contact carries a stacked Via1, and s1 reaches both stages' contacts in Metal2
from a Via1 at the top of the first stage's node strap. Each control gate reaches
down to its own contact under the output column, whose Via1 lands on the VN track.
s2 is contacted but left unconnected.

A covers the access columns at x = 0.48 and 0.96, of which a Via1 can land at
x = 0.48 only, because s1's Metal2 rises beside x = 0.96. X is the second stage's
drain strap on the column at x = 3.84.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - LEF
   * - A
     - input
     - Metal1, ANTENNAGATEAREA 0.1690 µm²
   * - VN
     - input, bias
     - Metal2 track, 0.105 µm inside each side, ANTENNAGATEAREA 0.0683 µm²
   * - X
     - output
     - Metal1, ANTENNADIFFAREA 0.2740 µm²
   * - VDD, VSS
     - supply
     - Metal1 rails, SHAPE ABUTMENT

On the study bench at tt with VN at VDD, dly_cs_1 gives 164.0 ps on 16.33 µm²,
10.0 ps/µm² and 0.079 fJ per ps, where sg13g2_dlygate4sd3_1 gives 23.5 ps/µm² and
0.113 fJ per ps on the same area. It is larger and slower per µm² than the kit's
longest delay cell because it is a controlled element: lowering VN to 0.65 V
multiplies its delay by 3.7 at tt and 4.4 at ss, which no kit cell offers.

Sign-off states VN as ``bias`` at VDD, as for dly_nvc_1. Rising and falling
delays stay within 9.7 % of their mean at every table point at tt and 5.1 % at ss.

dly_npvc_st_1
~~~~~~~~~~~~~

The np-voltage-controlled element with a Schmitt trigger of section 4.4 of
*Comparison and Analysis of Delay Elements*: the np-voltage-controlled inverter
pair of section 4.3, followed by the six-transistor Schmitt trigger of section
2.2 and an output inverter. Each inverter of the pair pulls down through an NMOS
gated by VN and pulls up through a PMOS gated by VP. Lowering VN or raising VP
starves the pair, and the trigger restores a fast edge from the pair's slow one.
The trigger inverts, so the output inverter is added to make X = A.

The paper's figure is not legible in the text copy. Its text says that every
charge and discharge of the pair passes a control transistor, one in each of the
pull-up and pull-down networks, and that the element takes 4m + 4 transistors
without the trigger and 4m + 10 with it. Each control device here sits at its
rail, as in dly_nvc_1, so the node between it and the input device is held at the
rail whenever the input device is off and keeps no memory of the last edge. The
trigger is the usual six-transistor form: two input devices in series on each
side, and a feedback device from each inner node to the opposite rail, gated by
the trigger's output. The cell holds 16 transistors, the paper's 14 for m = 1 and
the two of the output inverter.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - w (µm)
     - l (µm)
   * - xpc1
     - t1
     - VP
     - VDD
     - 0.55
     - 0.13
   * - xp1
     - mid
     - A
     - t1
     - 0.55
     - 0.13
   * - xn1
     - mid
     - A
     - u1
     - 0.30
     - 0.13
   * - xnc1
     - u1
     - VN
     - VSS
     - 0.30
     - 0.13
   * - xpc2
     - t2
     - VP
     - VDD
     - 0.55
     - 0.13
   * - xp2
     - trig
     - mid
     - t2
     - 0.55
     - 0.13
   * - xn2
     - trig
     - mid
     - u2
     - 0.30
     - 0.13
   * - xnc2
     - u2
     - VN
     - VSS
     - 0.30
     - 0.13
   * - xsp1
     - sxp
     - trig
     - VDD
     - 0.60
     - 0.13
   * - xsp2
     - sto
     - trig
     - sxp
     - 0.60
     - 0.13
   * - xsp3
     - sxp
     - sto
     - VSS
     - 0.40
     - 0.13
   * - xsn1
     - sxn
     - trig
     - VSS
     - 0.36
     - 0.13
   * - xsn2
     - sto
     - trig
     - sxn
     - 0.36
     - 0.13
   * - xsn3
     - sxn
     - sto
     - VDD
     - 0.30
     - 0.13
   * - xon
     - X
     - sto
     - VSS
     - 0.55
     - 0.13
   * - xop
     - X
     - sto
     - VDD
     - 1.00
     - 0.13

Each edge of X passes one n-starved and one p-starved transition of the pair: a
rising A falls mid through xn1 and xnc1 and raises trig through xp2 and xpc2. The
pair's p-devices are 0.55 µm against 0.30 µm n-devices, so that both transitions
take about the same time, and each control device is as wide as the input device
in series with it. The trigger is sized for thresholds on either side of VDD/2
(0.77 V and 0.46 V at tt), and the output inverter (0.55 and 1.00 µm) balances X
into the table's loads. With VN at VDD and VP at 0, rising and falling delays stay
within 7.6 % of their mean at every table point at tt and 3.9 % at ss
(``python3 -m yoring.characterise.skew`` on the Liberty files committed at
85c776d).

L sweep
^^^^^^^

``benches/l_sweep_dly_npvc_st_1.sp`` sweeps the L of the four control devices with
the others at 0.13 µm, and then the L of the trigger's six devices, in the paper's
set-up: a kit inverter drives the element and another loads it, on a supply of its
own. For each L it prints the delays, their skew, the energy of each edge, the
mean delay over that of sg13g2_buf_1, and the response to each control: the
mean delay at VN = 0.65 V (VP = 0) and at VP = 0.55 V (VN = VDD) over that at
VN = VDD and VP = 0, less one. The chosen L is, as for the other elements, the
shortest on the 0.13 µm step at which the mean delay is at least twice that of
sg13g2_buf_1, here with both responses at least the 30 % that the specification
asks of the VN and VP sweeps. That is 0.13 µm for every device.

A longer control L narrows the VN response. The models give the shortest NMOS the
highest threshold (0.456 V at 0.13 µm against 0.336 V at 0.26 µm, from an
operating point at VGS = 0.65 V and tt whose deck was not kept), so at
VN = 0.65 V the minimum length gives the slowest element, while at VN = VDD a
longer device only adds delay. A longer trigger leaves the rising and falling
delays further apart.

.. list-table:: L of the control devices, schematic, tt, 27 °C (benches/l_sweep_dly_npvc_st_1.sp at f680903, as make sweep runs it)
   :header-rows: 1

   * - L (µm)
     - rise (ps)
     - fall (ps)
     - skew (%)
     - rise energy (fJ)
     - fall energy (fJ)
     - mean over sg13g2_buf_1
     - VN response (%)
     - VP response (%)
   * - 0.13
     - 272.5
     - 273.2
     - 0.3
     - 14.40
     - 15.21
     - 5.03
     - 147
     - 113
   * - 0.26
     - 326.7
     - 312.8
     - 4.3
     - 14.87
     - 15.30
     - 5.89
     - 55
     - 138
   * - 0.39
     - 374.6
     - 349.7
     - 6.9
     - 15.30
     - 15.42
     - 6.67
     - 47
     - 149
   * - 0.52
     - 420.4
     - 384.7
     - 8.9
     - 15.73
     - 15.55
     - 7.42
     - 45
     - 159
   * - 0.65
     - 464.1
     - 417.4
     - 10.6
     - 16.19
     - 15.70
     - 8.12
     - 45
     - 167

.. list-table:: L of the trigger's devices, the same run
   :header-rows: 1

   * - L (µm)
     - rise (ps)
     - fall (ps)
     - skew (%)
     - rise energy (fJ)
     - fall energy (fJ)
     - mean over sg13g2_buf_1
     - VN response (%)
     - VP response (%)
   * - 0.13
     - 272.5
     - 273.2
     - 0.3
     - 14.40
     - 15.21
     - 5.03
     - 147
     - 113
   * - 0.26
     - 353.6
     - 424.8
     - 18.3
     - 18.92
     - 17.88
     - 7.17
     - 131
     - 99
   * - 0.39
     - 458.8
     - 586.7
     - 24.5
     - 23.09
     - 20.90
     - 9.63
     - 118
     - 88
   * - 0.52
     - 583.4
     - 774.5
     - 28.1
     - 27.24
     - 24.06
     - 12.51
     - 105
     - 79
   * - 0.65
     - 725.3
     - 989.8
     - 30.8
     - 31.44
     - 27.32
     - 15.80
     - 94
     - 71

Layout
^^^^^^

The cell is 16 sites (7.68 µm) wide, 29.03 µm². The pair's stages are
``NpStage`` in ``yoring/layout/stage.py``. Each side of a stage is one Activ
holding the rail column, the control gate, bare diffusion, the input gate and
the drain, and the n- and p-rows share their columns, so the input gates are
joined across the gap and the drains by the usual strap. The VN bus runs under
the n-devices as in dly_nvc_1. The VP bus is its mirror above the p-devices, Gat.b
above the input gates' end caps and Gat.d below the well tie, and one contact, its
Metal1 and one Via1 take it down to the VP track (Metal2, y = 2.94 µm). Both
buses have their contact at x = 1.455 µm, between the stages.

.. list-table::
   :header-rows: 1

   * - limit of an np-starved stage
     - value
     - rule that sets it
   * - n-devices
     - at most 0.535 µm
     - the VN bus keeps Gat.d from the substrate tie
   * - p-devices
     - at most 0.84 µm
     - the VP bus keeps Gat.d from the well tie
   * - p-devices in this cell
     - at most 0.635 µm
     - the VP landing keeps M1.b from the first stage's drain strap

The trigger and the output inverter are one stage of the chain (``Schmitt`` in
``yoring/layout/schmitt.py``). The trigger's series devices share a contacted
n-row and p-row: the rail, the first input gate, the inner node, the second input
gate and sto. Both input gates are joined by the poly pad of the trig contact, which
carries the text label trig on its Metal1 and no pin shape, so the net keeps its
name in the extracted netlist. sto's contact sits right of its column, and its
poly bar along the gap carries the gates of both feedback devices and of the
output inverter. The feedback NMOS reaches VDD, and the feedback PMOS VSS, by a
Metal1 strap across the gap where the other row has no device. The inner nodes
reach their feedback devices in Metal2 at y = 1.25 µm (sxn) and y = 2.085 µm
(sxp), between the bias tracks, and the LEF covers both with OBS. A covers the
access columns at x = 0.48 and 0.96, and X is the output inverter's drain strap on
the column at x = 7.20.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - LEF
   * - A
     - input
     - Metal1, ANTENNAGATEAREA 0.1105 µm²
   * - VN
     - input, bias
     - Metal2 track at y = 0.84, 0.105 µm inside each side, ANTENNAGATEAREA 0.0780 µm²
   * - VP
     - input, bias
     - Metal2 track at y = 2.94, 0.105 µm inside each side, ANTENNAGATEAREA 0.1430 µm²
   * - X
     - output
     - Metal1, ANTENNADIFFAREA 0.5270 µm²
   * - VDD, VSS
     - supply
     - Metal1 rails, SHAPE ABUTMENT

Sign-off states VN as ``bias`` at VDD and VP as ``bias`` at 0. The Liberty files
characterise the cell there and give VN and VP a capacitance each (the charge
drawn as the pin rises from VSS to VDD with A low, 2.34 fF and 2.33 fF at tt) and
no arc. In the routed block VP is a top-level port beside VN, and the router
reaches both tracks.

Trigger
^^^^^^^

A DC sweep from A cannot show the trigger's hysteresis, because the restoring pair
in front of it switches within a millivolt. ``make trigger`` (``yoring/study/trigger.py``)
therefore writes a copy of the extracted netlist in which trig is a port, and
sweeps trig up from 0 and down from VDD in 1 mV steps with VN at VDD, VP at 0 and
A low. Each threshold is the level of trig at which sto crosses VDD/2. ngspice's DC
sweep keeps the branch that it is on up to the fold, so the down sweep starts from
the high state.

The closed form is the square law of the six-transistor trigger. For the rising
threshold the input NMOS (xsn1) and the feedback NMOS (xsn3) carry equal saturation
currents while the middle NMOS (xsn2) just reaches its threshold:
V+ = (VDD + Vt2 − Vt3 + r·Vt1) / (1 + r), with r = √(β1/β3) and β = W/L. The falling
threshold is the mirror on the PMOS side. Each Vt is the magnitude of the model's
vth for that device at its own bias on the last point before sto switches, which
takes in the body effect of the stacked and feedback devices.

.. list-table:: Thresholds of the extracted cell (make trigger on the tree of f680903)
   :header-rows: 1

   * - corner
     - rising (V)
     - closed form (V)
     - falling (V)
     - closed form (V)
     - hysteresis (mV)
   * - tt, 1.2 V, 27 °C
     - 0.771
     - 0.812
     - 0.463
     - 0.425
     - 309
   * - tt, −40 °C
     - 0.778
     - 0.825
     - 0.451
     - 0.403
     - 328
   * - tt, 125 °C
     - 0.760
     - 0.788
     - 0.483
     - 0.464
     - 277
   * - tt, 150 °C
     - 0.757
     - 0.781
     - 0.489
     - 0.474
     - 268
   * - ss, 1.08 V, 27 °C
     - 0.701
     - 0.785
     - 0.410
     - 0.322
     - 290
   * - ss, −40 °C
     - 0.705
     - 0.796
     - 0.402
     - 0.301
     - 303
   * - ss, 125 °C
     - 0.694
     - 0.762
     - 0.425
     - 0.359
     - 268
   * - ss, 150 °C
     - 0.692
     - 0.755
     - 0.430
     - 0.369
     - 261

The closed form comes within 70 mV of both thresholds at every tt corner and at
ss from 125 °C up, and ``tests/test_trigger.py`` holds the extracted cell to that
at tt. At ss it misses, by 84 and 88 mV at 27 °C and by 92 and 100 mV at −40 °C,
and both cases stand as strict expected failures and as
``miss:trigger_closed_form`` rows in ``signoff/pending``. The square law puts the switch where the middle device reaches
its threshold. On the last point of the rising sweep before sto switches,
xsn2's gate-source voltage is 0.370 V against a vth of 0.551 V at ss, so it
already conducts below threshold and the trigger switches earlier than the form
predicts. At tt it is 0.401 V against 0.496 V. The hysteresis is 261 mV or more at every corner, so the two thresholds
stay well apart.

VN and VP sweeps
^^^^^^^^^^^^^^^^

``yoring/study/vnvp_sweep.py``, which sign-off runs as ``vnvp_sweep`` at tt and ss,
drives the extracted cell by a ramp of 0.02 ns (20 % to 80 %) into 5 fF. It steps VN
from VDD down to 0.65 V in 25 mV with VP at 0, and VP from 0 up to VDD − 0.65 V with
VN at VDD. The VP points are VDD less each VN point, so both sweeps cover the same
gate drive, and each ends exactly at VN = VDD or VP = 0 where the grid does not
land there (at ss the VN points are 1.08, 1.075, 1.05 … 0.65 V and the VP points
0, 0.005, 0.03 … 0.43 V). Each point's stop time is twenty times the mean delay of
the point before it, and a point whose delay or transition does not trigger fails
the bench and names its VN or VP. It prints each sweep's response, the slowest less
the fastest mean delay over the fastest, for the rows npvc_st_vn_response and
npvc_st_vp_response (at least 30 %), the reversals of each sweep, and the output's
10 % to 90 % transitions at both ends.

.. list-table:: signoff run signoff/yoring.toml on the tree of 85c776d
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 27 °C
   * - mean delay at VN = VDD, VP = 0 (ps)
     - 265.2
     - 433.2
   * - mean delay at VN = 0.65 V (ps)
     - 637.1
     - 1229.5
   * - mean delay at VP = VDD − 0.65 V (ps)
     - 543.5
     - 1015.6
   * - VN response (%)
     - 140.2
     - 183.8
   * - VP response (%)
     - 104.9
     - 134.4
   * - reversals, VN and VP sweeps
     - 0 and 0
     - 0 and 0

The bench also runs outside sign-off at the temperature corners. Both responses
fall as the temperature rises, because the mean delay at the fast end grows (261
to 275 ps at tt from −40 °C to 150 °C) while that at the slow end falls (800 to
485 ps at VN = 0.65 V), and the smallest, 53.1 % for VP at tt and 150 °C, still clears the 30 % of the rows.

.. list-table:: Outside sign-off, ``python3 -m yoring.study.vnvp_sweep --corner CORNER`` on the tree of f680903
   :header-rows: 1

   * - corner
     - VN response (%)
     - VP response (%)
     - reversals, VN and VP sweeps
   * - tt, −40 °C
     - 206.8
     - 147.9
     - 0 and 0
   * - tt, 125 °C
     - 85.2
     - 61.1
     - 0 and 0
   * - tt, 150 °C
     - 76.2
     - 53.1
     - 0 and 0
   * - ss, −40 °C
     - 293.8
     - 211.9
     - 0 and 0
   * - ss, 125 °C
     - 99.5
     - 69.0
     - 0 and 0
   * - ss, 150 °C
     - 86.5
     - 58.4
     - 0 and 0

Lowering VN slows X's falling edge more than its rising one (732 against 542 ps
at 0.65 V at tt), and raising VP its rising edge (613 against 474 ps at 0.55 V).
A DLL that holds one of the two controls at its rail can tune with the other alone.

Signal integrity
^^^^^^^^^^^^^^^^

The paper finds this element's output transition nearly unchanged as its delay
is tuned, at the cost of power, and that holds here. Across the whole of either
sweep X's 10 % to 90 % transition grows by 20 % at most at tt and 25 % at ss
(41 % at ss and −40 °C),
while the mean delay changes by 105 % to 184 %. dly_nvc_1, whose second inverter
drives X through its own starved pull-down, shows a falling transition 6.9 times
longer at VN = 0.65 V than at VDD at tt and 8.1 times at ss. The same bench set-up
measures both cells (0.02 ns into 5 fF).

.. list-table:: X's 10 % to 90 % transitions in ps, rise and fall (signoff run signoff/yoring.toml on the tree of 85c776d)
   :header-rows: 1

   * - cell, end of sweep
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - dly_npvc_st_1, VN = VDD and VP = 0
     - 60.1
     - 60.7
     - 89.4
     - 91.9
   * - dly_npvc_st_1, VN = 0.65 V
     - 60.8
     - 72.7
     - 90.7
     - 114.9
   * - dly_npvc_st_1, VP = VDD − 0.65 V
     - 68.8
     - 61.1
     - 105.7
     - 92.5
   * - dly_nvc_1, VN = VDD
     - 83.0
     - 82.7
     - 127.2
     - 127.6
   * - dly_nvc_1, VN = 0.65 V
     - 163.2
     - 568.9
     - 276.5
     - 1039.1

On the study bench at tt with VN at VDD and VP at 0, dly_npvc_st_1 gives 274.3 ps
on 29.03 µm², 9.45 ps/µm², and 27.13 fJ for both edges, 0.099 fJ per ps. That is
the most energy of yoring's elements (dly_nvc_1 takes 6.51 fJ for 105.8 ps), as
the paper finds.
sg13g2_dlygate4sd3_1 gives 384.3 ps for 43.42 fJ on 16.33 µm². The delay at
VN = VDD and VP = 0 grows by 6.3 % from −40 °C to 150 °C at tt and falls by 1.9 %
at ss (``doc/study.rst``).

tie_hi and tie_lo
~~~~~~~~~~~~~~~~~

Constant 1 and constant 0. In tie_hi a diode-connected n-device (0.30/0.13 µm)
holds node lo near VSS, and lo drives the gate of the p-device (0.80/0.13 µm) whose
drain is HI. tie_lo is the complement: a diode-connected p-device (0.30/0.13 µm)
holds node hi near VDD, and hi drives the n-device (0.60/0.13 µm) whose drain is LO.
No gate sits on a rail. The diode's drain reaches the gate contact along the gap
track, and the output stays on its own side of the gap.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - output pin
   * - tie_hi
     - 3 sites (1.44 µm)
     - HI, on the column at x = 0.96 from y = 1.995 to 2.76, over the access points
       at y = 2.10 and 2.52
   * - tie_lo
     - 4 sites (1.92 µm)
     - LO, the n-drain at x = 0.96 and a strip at y = 1.26 to the column at
       x = 1.44, the only access row below the gap

The bench ``benches/tie_dc.sp`` draws 1 µA from HI and feeds 1 µA into LO, for the
rows tie_hi_level and tie_lo_level (at most 20 mV each).

tap_1
~~~~~

A two-site cell (0.96 µm) whose area ties the substrate to VSS and the NWell to
VDD. It adds ties where substrate noise matters, such as at the ends of a ring
row. Its substrate tie body keeps its pSD 0.155 µm inside each side, half of
rule pSD.b, so that two taps side by side keep a full pSD space and the n+ Activ
of a kit neighbour stays clear.

The n+ Activ of its well tie body keeps 0.19 µm from each side, the widest reach
of a kit cell's pSD (0.16 µm) plus rule pSD.d1, and its one column of contacts lies
on the cell's centre line, 0.40 µm from each side and beyond rule Cnt.g1. A
neighbour's pSD over that Activ would make p+ Activ in the NWell. With 0.11 µm of
clearance this broke Cnt.g1, NW.c, pSD.d1 and pSD.e beside sg13g2_a21o_2,
sg13g2_buf_2, sg13g2_buf_8, sg13g2_decap_4, sg13g2_nor2b_1, sg13g2_nor2b_2 and
sg13g2_slgcp_1. With 0.19 µm, ``signoff/abut_tap_1.toml`` finds no violation on
its 339 junctions.

The LEF class is CORE WELLTAP, and the Liberty cell is ``dont_use`` and
``dont_touch``.

decap_4 and decap_8
~~~~~~~~~~~~~~~~~~~

Gate-oxide decoupling between the rails. An n-device has its gate on VDD and its
drain, source and bulk on VSS, and a p-device has its gate on VSS and the rest on
VDD, so both channels are inverted whenever the supply is up. Both cells are drawn
by ``yoring/layout/decap.py``.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - n-device (W/L, fingers)
     - p-device (W/L, fingers)
     - gate area
   * - decap_4
     - 4 sites (1.92 µm)
     - 0.85/1.03 µm, 1
     - 1.24/1.03 µm, 1
     - 2.15 µm²
   * - decap_8
     - 8 sites (3.84 µm)
     - 1.70/1.285 µm, 2
     - 2.48/1.285 µm, 2
     - 5.37 µm²

The n-channel runs from y = 0.48 to 1.33 and the p-channel from 2.06 to 3.30. The
gap between them holds a contact for each gate of each finger, on opposite sides of
the finger. The p-gate's contact sits Cnt.e below the p-channel (y = 1.76 to 1.92),
and the n-channel stops where its gate's end cap keeps Gat.b from that contact's
poly pad, which sets its top at 1.33. The n-gate's contact sits Cnt.e above the
n-channel (y = 1.47 to 1.63), and its pad keeps Gat.b from the p-gate's end cap.
The contact columns alternate between VSS straps, which rise to the p-gates'
contacts, and VDD straps, which come down to the n-gates' contacts. The 0.73 µm
that the gap needs between the channels is taken from the n-device, which leaves the
p-channel at the full height that the well and the pSD band allow.

A gate's capacitance and its tunnelling leakage both grow with its area, so the
leakage per femtofarad is nearly fixed by the oxide (about 0.021 nA/fF at 27 °C at
tt), and the length cannot buy a lower ratio. The length instead sets the
capacitance per µm² of the cell, since fewer contact columns leave more of the
width to the gates, and it sets how fast the channel can deliver its charge. The
rule is the longest gates whose capacitance at 1 GHz stays within 5 % of that at
1 MHz. The deck ``benches/l_sweep_decap.sp`` (``make sweep``) shows the trade at
tt. The kit's PSP cards are quasi-static, so the roll-off is taken from the kit's
non-quasi-static card (``rfmode=1``) against its own 1 MHz value, with a channel
split into eight devices in series as a second estimate.

.. list-table:: ``benches/l_sweep_decap.sp`` at tt, written by ``make sweep`` on the tree of c619cc8
   :header-rows: 1

   * - cell width
     - fingers and L (µm)
     - C at 1 MHz (fF)
     - fF/µm² of cell
     - leakage at 27 °C and 150 °C (nA)
     - C at 1 GHz, NQS card and split channel
   * - 4 sites
     - 1 × 0.70
     - 18.72
     - 2.58
     - 0.39, 0.80
     - 99.8 %, 99.9 %
   * - 4 sites
     - 1 × 0.85
     - 22.60
     - 3.11
     - 0.47, 0.96
     - 99.6 %, 99.7 %
   * - 4 sites
     - 1 × 1.03 (decap_4)
     - 27.26
     - 3.76
     - 0.56, 1.16
     - 99.0 %, 99.1 %
   * - 8 sites
     - 1 × 2.00
     - 52.32
     - 3.60
     - 1.06, 2.17
     - 89.6 %, 90.5 %
   * - 8 sites
     - 1 × 2.95
     - 76.86
     - 5.29
     - 1.53, 3.15
     - 74.4 %, 75.7 %
   * - 8 sites
     - 2 × 1.00
     - 52.38
     - 3.61
     - 1.11, 2.27
     - 99.1 %, 99.3 %
   * - 8 sites
     - 2 × 1.285 (decap_8)
     - 67.11
     - 4.62
     - 1.40, 2.88
     - 97.7 %, 98.1 %
   * - 8 sites
     - 3 × 0.73
     - 57.32
     - 3.95
     - 1.23, 2.52
     - 99.8 %, 99.9 %

The schematic figures leave out the wiring. The split channel's pieces are shorter
than the cards' 0.13 µm minimum below 1.04 µm a finger, so there the NQS card's
figure stands, and above it the two agree within 2 % of the 1 MHz value.

decap_4 takes the longest single finger that its width holds. For decap_8 a single
finger of 2.0 µm or more loses about 10 % at 1 GHz, and two fingers of 1.285 µm
keep 97.7 %, so decap_8 has two. A user who needs less leakage places fewer
decaps, because the ratio stays the same.

The ``decap`` bench (``yoring/study/decap.py``) measures the capacitance between
VDD and VSS of the extracted netlist by an AC analysis at 1 MHz, and the gate
leakage from an operating point, at every corner. It compares the capacitance with
a hand calculation that reads each device's PSP card at the corner's process:

- the oxide thickness TOXO and permittivity EPSROXO, scaled by the corner's
  ``sg13g2_lv_nmos_toxo`` or ``sg13g2_lv_pmos_toxo`` factor from
  ``cornerMOSlv.lib`` (1.00 at tt, 1.04 at ss)
- the card's own channel area, the drawn finger less the card's offsets (LAP,
  WOT, DLQ, DWQ, LVARO, WVARO), as PSP 103 scales it
- the two overlaps LOV with their own oxide TOXOVO, the outer fringe CFRW on both
  sides and the gate-bulk overlap CGBOVL, all at full value because they are
  accumulated at a decap's bias
- in series with the oxide, the depleted poly gate, W_p = Q/(q NP) with
  Q = C_ox (VDD − V_FB − 2φ_F) from the card's NP, NPL, VFBO, STVFBO and NSUBO,
  following the treatment of polysilicon-gate depletion in Taur and Ning,
  *Fundamentals of Modern VLSI Devices*
- in series as well, an inversion-layer charge centroid of 1 nm, the textbook
  value from the same book's treatment of quantum-mechanical effects in the
  inversion layer (PSP's own QMC is not used)
- the wiring capacitors that the extracted netlist lists between VDD and VSS

Both series terms add (EPSROXO/11.7) times their depth to the oxide. The bench
prints the difference of the AC figure from the hand calculation in percent of
it, as a magnitude, for the rows decap_4_capacitance and decap_8_capacitance (at
most 20 %). The signed figure and each device's terms are written beside it. The
hand calculation comes out 3.7 % to 7.8 % high at every corner, for yoring's decaps
and the kit's alike, and it misses most of the small fall of the capacitance with
temperature. Its tests check it against a small card, worked by hand, whose NMOS
and PMOS differ in oxide, gate doping, overlaps and corner factor, and check the AC
figure against the charge that a 10 mV step of VDD moves, at ss.

.. list-table:: The ``decap`` bench on the extracted netlists, written by ``make support`` on the tree of c619cc8
   :header-rows: 1

   * - corner
     - cell
     - C (fF)
     - fF/µm²
     - hand calculation (fF), AC against it
     - gate leakage (nA)
   * - tt, 27 °C
     - decap_4
     - 26.95
     - 3.71
     - 28.25, −4.6 %
     - 0.562
   * -
     - sg13g2_decap_4
     - 18.02
     - 2.48
     - 18.93, −4.8 %
     - 0.332
   * -
     - decap_8
     - 67.08
     - 4.62
     - 70.38, −4.7 %
     - 1.385
   * -
     - sg13g2_decap_8
     - 35.70
     - 2.81
     - 37.52, −4.9 %
     - 0.663
   * - tt, 150 °C
     - decap_4
     - 26.49
     - 3.65
     - 28.18, −6.0 %
     - 1.149
   * -
     - sg13g2_decap_4
     - 17.71
     - 2.44
     - 18.88, −6.2 %
     - 0.672
   * -
     - decap_8
     - 65.92
     - 4.54
     - 70.20, −6.1 %
     - 2.839
   * -
     - sg13g2_decap_8
     - 35.08
     - 2.76
     - 37.42, −6.2 %
     - 1.344
   * - ss, 27 °C
     - decap_4
     - 26.08
     - 3.59
     - 27.75, −6.0 %
     - 0.086
   * -
     - sg13g2_decap_4
     - 17.48
     - 2.41
     - 18.63, −6.2 %
     - 0.053
   * -
     - decap_8
     - 64.90
     - 4.47
     - 69.12, −6.1 %
     - 0.214
   * -
     - sg13g2_decap_8
     - 34.61
     - 2.73
     - 36.92, −6.3 %
     - 0.105
   * - ss, 150 °C
     - decap_4
     - 25.59
     - 3.53
     - 27.68, −7.5 %
     - 0.171
   * -
     - sg13g2_decap_4
     - 17.15
     - 2.36
     - 18.58, −7.7 %
     - 0.103
   * -
     - decap_8
     - 63.68
     - 4.39
     - 68.95, −7.6 %
     - 0.425
   * -
     - sg13g2_decap_8
     - 33.97
     - 2.67
     - 36.83, −7.8 %
     - 0.205

The Liberty cells carry ``is_decap_cell``, as the kit's do, with ``dont_use`` and
``dont_touch``, and the LEF class is CORE SPACER.

fill_1 and fill_2
~~~~~~~~~~~~~~~~~

One and two sites of the row frame with no device: rails, both ties with a
contact in every site, the NWell and the frame's pSD bands. They fill the gaps
that placement leaves, so that every row keeps its ties and wells continuous.
Sign-off's ``original`` check passes over cells with no device, and these differ
from the kit's sg13g2_fill_1 and sg13g2_fill_2, which also draw a strip of Activ
above the substrate tie and a poly island in the gap.

The ``fill_dc`` bench (``yoring/study/fill_dc.py``) prints the current from VDD
to VSS of each extracted netlist for the rows fill_1_leakage and fill_2_leakage
(at most 1 nA). The kit's extraction and models carry no NWell-to-substrate
junction, so a clean fill cell has no DC path, and its figure is the solver's
floor and excludes the well junction. The bench therefore fails outright, before
any simulation, when the cell's netlist holds any element other than a wiring
capacitor or a plain resistor, or joins VDD and VSS through one node, a resistor,
an inductor or a source. Its tests plant a transistor, one node for both rails, a
resistor, a chain of two resistors, an inductor and a source, and run ngspice at
ss, −40 °C on a fill joined through 1 GΩ, which must read VDD/1 GΩ.

The Liberty cells carry ``is_filler_cell``, the LEF class is CORE SPACER, and the
block's ``FILL_CELLS`` names both.

antenna_1
~~~~~~~~~

One n+ diode to the substrate on A, for a net whose metal would otherwise collect
more charge than the antenna rules allow before it reaches a diffusion. It is the
kit's dantenna drawn by the project's primitive, its cathode on A and its anode
the substrate (VSS), as in the kit's sg13g2_antennanp, which also holds a p+ diode
to the NWell. The Activ takes all the room of two sites (0.96 µm) that the frame
leaves: half an Activ space inside each side, pSD.d above the substrate tie's pSD
and NW.d below the NWell, which makes it 0.75 µm by 1.08 µm (0.81 µm²). Recog.diode
covers the Activ, and the Metal1 covers its six contacts with M1.c1 all round. A
Metal1 column on the access column at x = 0.48 joins the diode's Metal1 up to
y = 2.625, so A has all four access points of that column.

The LEF class is CORE ANTENNACELL, and A carries ``ANTENNADIFFAREA 0.8100``, the
diffusion under the contacts that A's Metal1 reaches, which ``yoring/views/lef.py``
reads from the layout for any signal pin. ``tests/test_gates.py`` compares it with
the area of Activ under Recog.diode in the written GDS. The Liberty cell is
``dont_use`` and ``dont_touch`` with the footprint ``antenna``, A has a capacitance
and no arc, and the leakage states ``!A`` and ``A`` hold the reverse current at
VDD times VDD.

The ``diode`` bench (``yoring/study/diode.py``) drives A of the extracted netlist
and reads the capacitance by an AC analysis at 1 MHz at 121 levels from 0 V to
VDD, and the reverse current at VDD by an operating point. Its hand calculation
evaluates the kit's three junction cards of dantenna (darea, dperim and dcorner)
by ngspice's level 1 diode equations at the run's temperature (DIOtempUpdate for
the temperature, DIOload for current, charge and capacitance, DIOsetup for the
defaults) and adds the wiring capacitance on A. The bench fails when a figure
differs from its hand figure by more than 1 %. Two features of the card set the
leakage. The breakdown current IBV of a level 1 card is not scaled by the area,
so darea's breakdown branch carries 90 pA at 1.2 V and 27 °C whatever the diode's
size, and ngspice's gmin of 1 pS across each of the three diodes adds 1.2 pA
each.

The Liberty capacitance of A is the mean of the small-signal capacitance over the
swing (13 levels, trapezoid rule). The charge that a ramp draws would differ from
it by a step in the model's diffusion charge, because DIOload leaves its forward
branch at −3·N·Vt for a breakdown branch whose current does not start from zero
there. In the hand calculation of ``make support`` on the tree of 792eb7d the step
is 0.02 fF over 1.2 V at tt, and 0.34 fF at tt 150 °C, 25 % of the mean. A transient ramp across the step shrinks ngspice's time step to
femtoseconds at the characteriser's ``reltol = 1e-4``, and a 0.1 ns ramp at tt was
seen to stop with the junction at about −78 mV and 4 µA flowing, still there at
50 ns, so the characteriser takes A's capacitance from AC runs. Sign-off simulates no capacitance or leakage for a cell with no arc, so
``tests/test_antenna_cell.py`` holds the committed capacitance and leakage state
``A`` at tt, 27 °C and 150 °C, against the diode bench's hand calculation on the
extracted netlist within 3 %, and the row ``capacitance:antenna_1`` in
``signoff/pending`` says so after 'tool:'.

spare_1
~~~~~~~

Three gates that a metal-only change can take into a design after the base layers
are fixed: an inverter to invert or buffer a net, a two-input NAND and a
two-input NOR to gate a signal with an enable or to build an AND or OR with the
inverter. The devices have the sizes of sg13g2_inv_1, sg13g2_nand2_1 and
sg13g2_nor2_1, so that a fix gets the drive that the kit's gate would give, and
each stack has the kit's order, the NAND's A next to its output and the NOR's A
next to VDD.

.. list-table::
   :header-rows: 1

   * - gate
     - function
     - n-devices (w/l, µm)
     - p-devices (w/l, µm)
   * - inverter
     - INV_Y = !INV_A
     - 0.74/0.13
     - 1.12/0.13
   * - NAND
     - NAND_Y = !(NAND_A & NAND_B)
     - two of 0.74/0.13 in series
     - two of 1.12/0.13 in parallel
   * - NOR
     - NOR_Y = !(NOR_A | NOR_B)
     - two of 0.74/0.13 in parallel
     - two of 1.12/0.13 in series

``yoring/layout/gates.py`` lays the gates from their output columns. The poly
crosses the gap at the pitch of a contacted device, so a series stack leaves bare
diffusion between its gates where the parallel pair holds its shared drain, and a
Metal1 jog over the stack joins the output strap to the stack's far end. Each
input runs in poly along the gap to a free access column beside its gate, where
its pin stands clear of every device: the first input left along the upper wire
to the two upper access points (y = 2.10 and 2.52), the second right along the
lower wire to the two lower ones (1.26 and 1.68). Two gates one free column apart
share that column, one pin above the other. The cell takes 12 sites (5.76 µm,
21.77 µm²), one more than the kit's three cells together (5.28 µm, 19.96 µm²),
and every input and output covers at least two access points, where the kit's
gates give each input one.

The characteriser finds each output's function and arcs from the DC levels of all
32 states of the five inputs. Each arc holds the other input of its gate at the
level that lets the input through and every other input low, and the Liberty
file carries 32 leakage states. With the kit's sizes, rise and fall stay as far
apart as in the kit's own gates, so ``yoring/characterise/skew.py`` finds spare_1
past its 10 % bar at tt and ss (the NOR's rise 87 % over its fall at 0.02 ns and
100 fF at tt, against 87.9 % for sg13g2_nor2_1 in the kit's typical file), and
the rows ``skew:spare_1:yoring_tt_1p20V_27C`` and ``skew:spare_1:yoring_ss_1p08V_27C``
stand in ``signoff/pending``. A cell with several arcs is judged by its worst. Sign-off's logic, liberty and arcs checks run on
every arc at tt and ss. In the block each input is held by a tie cell of its own,
as the section on the routed block says.

Routed block
------------

``yoring/block/top.py`` writes the top ``block/yoring_block.v`` and the fragment
``block/cells.mk`` from the cell list, and ``make block`` runs
OpenROAD-flow-scripts on its ihp-sg13g2 platform with ``block/config.mk``. The
top chains two instances of every delay element from IN to OUT, then a
sg13g2_nand2_1 whose B tie_hi holds high and a sg13g2_nor2_1 whose B tie_lo holds
low. Every bias pin is a top-level port (VN and VP), tap_1 is left to the flow's
tap step, and the decoupling and filler cells are placed as the table below says.
``top.py`` tells them apart by the ``is_decap_cell`` or ``is_filler_cell`` of their
Liberty cell. A new row cell enters the block when it is listed.

antenna_1 sits on IN, the chain's input net, and spare_1 stands beside the chain
with its outputs open. ``top.py`` reads spare_1's pins from its Liberty cell and
holds each input by a tie_hi or tie_lo instance of its own, so that a metal fix
can take one input without cutting the others. Each input's level is that of the
cell's state of least leakage in the tt Liberty file (the first such state on a
tie). That holds INV_A and NAND_B low and NAND_A, NOR_A and NOR_B high, which
turns off the NAND's lower n-device and both p-devices of the NOR's stack.

.. list-table::
   :header-rows: 1

   * - setting
     - value and reason
   * - every instance
     - ``(* keep *)`` in the top and ``set_dont_touch`` by ``block/keep.tcl`` just
       after the synthesised netlist is loaded, because this flow has no variable
       that keeps cells
   * - power connection
     - ``block/release.tcl`` lifts dont_touch before the PDN step, whose power
       connection skips dont_touch instances, and ``keep.tcl`` sets it again after
   * - ``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS``
     - yoring's tt Liberty, and its ss Liberty at 125 °C beside the kit's slow
       file, which is at 125 °C; the platform reads these, not ``ADDITIONAL_LIBS``
   * - ``DONT_USE_CELLS``
     - the delay elements, so that the resizer never takes one for a buffer
   * - ``DONT_BUFFER_PORTS``
     - 1, so that VN gets no logic buffer
   * - ``FILL_CELLS``
     - fill_1 and fill_2, because the platform's default also places the
       kit's decap cells after routing, which break M1.b
   * - ``POST_TAPCELL_TCL``
     - ``block/place.tcl`` places one decap_4, one decap_8 and the netlist's
       antenna_1 after the taps and before global placement, at the first free
       sites from the middle row outwards, with the status FIRM, so that the
       placers go round them
   * - ``PRE_GLOBAL_ROUTE_TCL``, ``PRE_DETAIL_ROUTE_TCL``
     - ``block/diode.tcl`` names antenna_1 to the flow's ``repair_antennas``,
       which the flow calls without a diode
   * - ``TAPCELL_TCL``
     - ``block/tapcell.tcl``: ``tapcell -distance 20 -tapcell_master tap_1`` in
       every row
   * - die and core
     - 100 by 100 µm with the core from 20 to 80 µm, room for the platform's power
       ring and TopMetal stripes

The router joins VN from its port to each dly_nvc_1: it enters on Metal3, drops
through a Via2 to Metal2, and short Metal2 stubs land on the cells' VN tracks.
Sign-off's ``routed`` check holds the block's GDS to the kit's DRC and LVS and
confirms that every row cell is in it.

Sign-off does not check antenna rules, while the block's wires end on thin gates.
``make antenna`` (``yoring/block/antenna.py``, part of ``make test``) therefore runs
the kit's own antenna deck on the routed GDS (``run_drc.py --antenna_only``, 31
rules from Ant.a to Ant.i) and fails on any marker, on a run that writes no
report, and on a report that can't be read or lists no rule. The row
``antenna:yoring_block`` in ``signoff/pending`` stands until sign-off checks antennas
(sign-off refuses the key ``yoring:antenna``, which is not one of its checks).
Its test holds a 0.15/0.13 µm gate with a Metal1 plate on either side of the
Ant.b ratio of 200 (3.80 µm² passes, 4.00 µm² fails).

The flow repairs antennas after global routing and after detailed routing with
``repair_antennas``, which adds a diode only where a net breaks the rules, and it
calls the command without a diode. Called so on this block, with both
sg13g2_antennanp and antenna_1 of class CORE ANTENNACELL in the database, it chose
the kit's sg13g2_antennanp, also when that cell was ``dont_use``. ``block/diode.tcl``, sourced by the hooks of both stages, wraps
``repair_antennas`` so that a call that names no diode names antenna_1, the first
of the antenna cells in ``block/cells.mk``. ``make antenna-repair`` (part of
``make test``) shows that the wrapped command takes it: it loads the routed block,
releases dont_touch, removes the fillers, cuts every antenna ratio to a
thousandth (``-ratio_margin 99.9 -diode_only``) so that the repair must add
diodes, and fails unless every diode that it adds is antenna_1. A run of the same
commands outside make, without the hook, added only sg13g2_antennanp.

``python3 -m yoring.block.chain`` (``make chain``) times the chain with OpenSTA on the
routed netlist and its SPEF, at tt with the kit's typical Liberty and yoring's tt
file, and at the slow corner with the kit's ``sg13g2_stdcell_slow_1p08V_125C.lib``
and yoring's ss file at 125 °C. It adds up, as a hand sum, each cell arc from the
Liberty tables at the input slew and load that OpenSTA reports on the path, and
OpenSTA's wire delays.

Characterisation
----------------

``yoring/characterise/characterise.py`` runs ngspice 45 on the netlist that ``signoff
extract`` writes from the drawn layout, with the kit's ``.spiceinit`` and the
sections of ``cornerMOSlv.lib`` and ``cornerDIO.lib`` that the corner's process
names (``mos_tt`` and ``dio_tt``, ``mos_ss`` and ``dio_ss`` today, the ``ff`` sections
with the fast corners of step 7). Each run has its own
folder and one thread, and runs are spread over as many workers as the machine
has cores.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - Liberty file
   * - tt
     - tt
     - 1.20 V
     - 27 °C
     - ``lib/yoring_tt_1p20V_27C.lib``
   * - ss
     - ss
     - 1.08 V
     - 27 °C
     - ``lib/yoring_ss_1p08V_27C.lib``
   * - tt_m40, tt_125, tt_150
     - tt
     - 1.20 V
     - −40, 125 and 150 °C
     - ``lib/yoring_tt_1p20V_m40C.lib`` and so on
   * - ss_m40, ss_125, ss_150
     - ss
     - 1.08 V
     - −40, 125 and 150 °C
     - ``lib/yoring_ss_1p08V_m40C.lib`` and so on

tt and ss are the sign-off corners, which CI characterises on every run and
sign-off simulates again. The six temperature corners are characterised by
``make corners``, whose corner table is ``benches/corners.toml``. CI does not
rebuild them, and sign-off does not simulate them again. Tests compare one table
point of each of the ss −40 °C, tt 125 °C and ss 150 °C files, and their leakage,
with independent ngspice decks on the extracted netlist, and the stale check
below fails CI when a cell changes after they were written. Liberty files are
named by process, voltage and temperature, as the kit names its own.

The input is a straight ramp whose 20 % to 80 % time is the table's input slew,
and the load is an ideal capacitor. Delays are taken at 50 % and slews from 20 %
to 80 %, the kit's thresholds, so that OpenSTA can time yoring and kit cells
together. Tables have seven input slews (0.02, 0.045, 0.1, 0.2, 0.4, 0.7 and
1.2 ns) and seven loads (1, 3, 8, 18, 35, 60 and 100 fF). Delay is concave in input
slew, so a timer's linear interpolation falls short between slews. Of four
seven-point indices, each characterised on the extracted netlist of the first
dly_inv2_1 at tt at its own points and at the midpoints between them, this one
gave the smallest worst error of an interpolated delay at a midpoint (1.7 %,
against 2.1 %, 2.7 % and 3.2 %). The script of that comparison was not kept.
``make interpolation`` holds the committed tt and ss tables, interpolated as a
timer does, against a plain deck at two points between the indices.

Each edge of each table point is a run of its own, which starts from the DC
operating point with the input at the level before its ramp. Every edge therefore
starts from the settled state, the same at every point. In dly_m2_1 and dly_cs_1
a node between two series devices that are both off is moved by leakage alone
and keeps a memory of the edge before for microseconds, so an edge that followed
another by a fixed hold would start from a state that depends on the point
(design review, E1). Sign-off's arcs check agrees. Its fresh run of dly_m2_1's
falling delay at ss, 45 ps and 35 fF gives 537.0 ps, against 536.6 ps in the
settled-start table and 526.7 ps in the table of 9c670b0, whose falling edge
followed the rise by the point's window.

The energy of a transition is the charge drawn from VDD from the start of the
input edge until the supply current, less leakage, stays within 0.1 % of its
peak, times VDD, less the leakage over the same window. On the edge where X
rises, the load's C·VDD² is taken off as well, because VDD charged the load.
When X falls the load discharges into VSS, and nothing is taken off. Liberty's
``rise_power`` and ``fall_power`` hold these energies in pJ. A run starts
``2 × ramp + 2 ns + 80 ns/pF × load`` long after its edge and is doubled, three
runs at most, until the window closes in its first half. A window still open at
the end of the last run fails the characterisation, and the message names the
cell, corner, edge, input slew and load.

The leakage taken off an edge's energy is that of the state after the edge, in
which the input is held at the level that the edge ends at (A high after a rising
input edge, A low after a falling one). The ``rise_power`` and ``fall_power``
tables of the Liberty files hold the energies computed in this way.

dly_nvc_1 and dly_cs_1 have a bias pin VN, which the characteriser holds at VDD
from a source of its own, as sign-off does (``bias`` in ``signoff/yoring.toml``).
On each edge that source also delivers or takes back charge, through the gate
capacitance of the control device. This charge returns to the source over a full
cycle, so it is left out of the internal power. ``make bias-charge`` runs each
edge of these cells at tt, 0.2 ns and 18 fF with the characteriser's deck, settle
rule and leakage states, and integrates the current of each bias source over the
edge's energy window, less that source's current in the state after the edge.
The run fails when a VDD energy differs from the Liberty figure by more than one
part in 10⁵. Where VN is joined to VDD, VDD delivers this charge as well, and the
energy of the edge changes by the charge times VDD. In dly_cs_1 part of the
charge returns after the window closes, in a tail of a few nanoamperes, so its
two figures do not cancel.

.. list-table:: Charge delivered by VN per edge at tt, 0.2 ns and 18 fF (``make bias-charge`` on the tree of 3d95075)
   :header-rows: 1

   * - cell
     - output edge
     - VDD energy (fJ)
     - VN charge (fC)
     - charge × VDD (fJ)
     - of VDD energy (%)
   * - dly_cs_1
     - rise
     - 6.245
     - 0.365
     - 0.438
     - 7.01
   * - dly_cs_1
     - fall
     - 6.458
     - −0.237
     - −0.284
     - −4.40
   * - dly_nvc_1
     - rise
     - 2.044
     - 0.012
     - 0.015
     - 0.72
   * - dly_nvc_1
     - fall
     - 4.174
     - −0.013
     - −0.015
     - −0.36

``tests/test_bias_charge.py`` holds the figure at the cold slow corner (ss,
−40 °C, same point), where the windows are longest, against a second simulation:
two plain decks of each edge (``settled_edge`` in ``yoring/characterise/plain.py``),
one with VN joined to VDD and one with VN on its own source, whose energies differ
by the bias charge times VDD. On the tree of 3cb0355 the two agree within 5.4 %
on every edge of both cells (+1.6 % and −5.4 % for dly_cs_1, −1.5 % and +2.5 % for
dly_nvc_1), and the test's bound is 8 %, so a factor of two or an exchanged edge
fails.

The window closes on the peak and not on the leakage, because the recovery of a
node between two series devices is a move between two leakage states that takes
microseconds to seconds and has no clear end (design review, E2). A delay line
that switches every few nanoseconds never completes it, so it is left out of the
energy. ``make leftout`` gives its size at the smallest table point of each
stacked cell at tt and ss, from one long plain run of each edge
(``left_out`` in ``yoring/characterise/plain.py``), up to the time when the supply current is
back within 1 % of leakage. The leakage is that of a second copy of the cell
that holds A at the level the edge ends at. The run also integrates the charge
inside the characterised window, and ``make leftout`` fails when that energy
differs from the characterised one by more than 3 %.

.. list-table:: Charge left out of the energy window at 0.02 ns and 1 fF (``make leftout`` on the tree of 2beeb78)
   :header-rows: 1

   * - cell
     - corner
     - output edge
     - energy (fJ)
     - plain run (fJ)
     - window (ns)
     - left out (fC)
     - left out × VDD (fJ)
     - back within 1 % (µs)
   * - dly_cs_1
     - tt
     - rise
     - 6.19
     - 6.19
     - 0.42
     - 0.178
     - 0.214
     - 4.2
   * - dly_cs_1
     - tt
     - fall
     - 6.38
     - 6.36
     - 0.87
     - 0.342
     - 0.410
     - 17.6
   * - dly_m2_1
     - tt
     - rise
     - 4.79
     - 4.80
     - 0.46
     - 0.177
     - 0.213
     - 12.4
   * - dly_m2_1
     - tt
     - fall
     - 7.98
     - 7.97
     - 0.67
     - 0.304
     - 0.365
     - 8.4
   * - dly_cs_1
     - ss
     - rise
     - 4.82
     - 4.82
     - 0.62
     - 0.217
     - 0.234
     - 64.7
   * - dly_cs_1
     - ss
     - fall
     - 5.01
     - 5.00
     - 1.09
     - 0.406
     - 0.438
     - 278.3
   * - dly_m2_1
     - ss
     - rise
     - 3.88
     - 3.89
     - 0.67
     - 0.197
     - 0.213
     - 125.2
   * - dly_m2_1
     - ss
     - fall
     - 6.32
     - 6.31
     - 0.69
     - 0.372
     - 0.401
     - 108.3

The left-out charge times VDD is 3.5 % to 8.7 % of the energy at 27 °C, and the
current takes from 4.2 µs (dly_cs_1 rising at tt) to 278 µs (dly_cs_1 falling at
ss) to come back within 1 % of leakage.

ngspice's default trapezoidal integration leaves the supply current ringing from
step to step after an edge, by ±22 nA (0.2 % of a 33.4 µA peak) on dly_m2_1, which
moves the end of a 0.1 % window by nanoseconds (design review, E3). The runs
therefore use ``method=gear reltol=1e-4 abstol=1e-15 itl4=10`` (``OPTIONS`` in
``yoring/characterise/decks.py``), and the window's end is taken on the current averaged over
two time steps. ``make methods`` runs ``benches/methods_dly_inv2_1.sp`` on the
extracted dly_inv2_1 at tt, with a 0.1 ns input slew into 15 fF, under both
methods. At e6463d0 the delays differ by less than 0.001 ps (199.78 ps rising and
198.89 ps falling under both).

A deck writes its times with nine significant digits. ``decks.toggles`` refuses a
ramp whose written length differs from the intended one by more than 0.1 %,
because past about 10 µs of lead a 33 ps ramp would be written shorter, and past
10 ms as a step.

A cell may have several inputs and outputs. The leakage deck runs at every state
of the inputs (at most six, 64 states), and each output must sit within 10 % of a
rail in each. An output follows an input where flipping the input flips it, and
its Liberty function is written from the states that give 1, or as the negation
of those that give 0 when they are fewer. Each arc holds the other inputs of its
output at the one state that lets the input through and every other input low,
and a cell in which an input passes in two such states (an XOR) is refused, since
a table without ``when`` would then have to be the slower of two. An input that no
output follows (A of antenna_1) gets its capacitance from AC runs, as that cell's
section says.

Leakage is the power drawn from VDD and from the sources that hold the inputs, at
each state of the inputs. An input held high feeds gate leakage into the cell from its
driver's supply, so that power is counted where it is dissipated. Pin
capacitance is the charge drawn through the input over its swing, averaged over
the 49 points of the table, with its spread given as the capacitance range.

``python3 -m yoring.characterise.skew`` reads the tt and ss Liberty files and fails when a
table point's \|rise − fall\| exceeds 10 % of their mean without a row
``skew:CELL:LIBRARY`` in ``signoff/pending``, or when such a row stands over no
miss. ``make pytest`` runs it.

Each Liberty file names in its header the sha256 of the characteriser's sources
(``yoring/characterise/characterise.py``, ``corners.py``, ``decks.py``, ``liberty.py``,
``measure.py``, ``netlist.py`` and ``ngspice.py``, which hold the deck options, the
settle rule and the indices), and for each cell the sha256 of the extracted netlist
that it was characterised from. ``python3 -m yoring.characterise.liberty --stale lib/*.lib``
guards the Liberty files of corners that CI does not characterise again, and
fails when a file

- does not exist, does not parse or holds no cell,
- lacks a cell listed in ``signoff/yoring.toml``,
- has no characteriser hash, or one that differs from that of the sources now,
- has table indices other than the characteriser's,
- holds a cell with no netlist hash, whose netlist is missing, or whose netlist
  has changed.

Any change to those sources therefore needs ``make corners`` again.

No ngspice run is bounded by the clock. Each deck has a fixed stop time and a
maximum step of 1 ps, and ngspice gives up by its own counts: ``itl4 = 10``
iterations at a time point before it cuts the step, and an abort once the step
falls below its minimum. ``yoring/characterise/ngspice.py`` fails the run on that abort
("timestep too small"), on any line that starts with "error" or "fatal", on a
singular matrix, an iteration limit or an aborted analysis, and on a non-zero
exit code.

Study
-----

The study puts every delay element of the library beside the kit's
sg13g2_buf_1, sg13g2_buf_2, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1 and
sg13g2_dlygate4sd3_1, on one bench (``yoring/study/study.py``, settings in
``benches/study.toml``). Every cell is the netlist that ``signoff extract``
writes from its layout, and the kit's cells are extracted the same way. Its
tables are in ``doc/study.rst``, and ``doc/study_temperature.png`` plots each
cell's mean delay against temperature.

.. list-table:: Bench
   :header-rows: 1

   * - part
     - what
   * - input
     - an extracted sg13g2_inv_1 whose own input is a straight 20 ps ramp
   * - load
     - an extracted sg13g2_inv_1's input and 5 fF of wire, 8.09 fF at tt and
       7.98 fF at ss by the charge into it while X rises
   * - supplies
     - the cell's VDD is measured alone, because the driver and the load run
       from a supply of their own
   * - bias pins
     - held as in the Liberty files (dly_nvc_1 at VN = VDD)
   * - edges
     - each edge of A is a run of its own from the DC operating point, 3 ns
       long after the edge and doubled until the energy window closes in its
       first half, as in characterisation
   * - held edges
     - dly_m2_1 and dly_cs_1 (``hold_cells``) also start with A settled high,
       and A falls, rises and falls again 3 ns apart. The rise and the second
       fall are given apart in the report, and the rise's energy window must
       close before the fall starts.

The figures of each cell and corner are the delay from 50 % of A to 50 % of X,
the 10 % to 90 % transition of X, the energy of each edge by the definition of
characterisation above, the area (width times 3.78 µm), the mean delay over the
area, both edges' energy over the mean delay, and the skew (\|rise − fall\| over
the mean delay). Over temperature, the worst and best are the largest and
smallest mean delay of one process with their temperatures, drift is the mean
delay at 150 °C over that at −40 °C, and spread is the largest mean delay over
every corner over the smallest.

``make study`` runs tt and ss at 27 °C, and CI runs it. ``make corners`` runs the
six temperature corners and writes their rows into
``doc/study_temperatures.txt``, with the sha256 of every netlist that it ran (the
driver's among them), of the characteriser's sources and of
``yoring/study/study.py`` and ``benches/study.toml``. ``make study`` refuses that file
when a hash differs, when a cell of the bench or a temperature corner has no row,
when a row is given twice or lies at another process, voltage or temperature than
its corner, or when a line can't be read. It then computes worst, best, drift and
spread from those rows and the tt and ss rows just run, and writes
``doc/study.rst``.

Each kind of figure is held against a second one by a test. The agreements
below come from runs of those comparisons on the tree of 6bf0415 and its
successors up to dd97b0d. The committed files were written again on the tree of
e67a885, whose characteriser and bench differ from 6bf0415's only in a comment
and in two defaults of the bench's settings that ``benches/study.toml`` sets,
and every figure came out the same.

.. list-table:: Second figures
   :header-rows: 1

   * - figure
     - against
     - agreement
   * - delay, transition, load, input transition
     - a plain deck of the same bench with ngspice's ``.meas`` at default
       options, on sg13g2_buf_1 at tt (``tests/test_study_second.py``)
     - within 0.11 %, tested at 1 %
   * - energy on both edges
     - the same plain deck, which integrates the supply charge over a fixed 5 ns
       window with ``.meas``
     - within 0.05 %, tested at 1 %
   * - energy on both edges
     - a hand sum of C·VDD² over the extracted wiring capacitors of
       dly_inv2_1, traced terminal by terminal, against the energy with them
       less the energy without them
     - 0.07 fJ under the hand sum of 0.78 fJ (rise) and 1.40 fJ (fall), tested
       at 0.1 fJ
   * - delay and energy of a stacked cell after a 3 ns hold
     - a plain deck of the three edges with ``.meas`` on dly_m2_1 at ss, whose
       leakage comes from two copies of the cell that hold A high and low
     - delay within 0.01 %, energy +0.78 % (rise) and +1.02 % (fall), tested
       at 1 % and 3 %
   * - delay and energy of a stacked cell in a temperature-corner Liberty file
     - a plain deck of one settled edge with ``.meas`` on dly_m2_1 and dly_cs_1
       at ss −40 °C, 0.02 ns and 1 fF, whose leakage comes from a copy that
       holds A (``tests/test_characterise.py``)
     - delay within 0.02 %, energy +0.9 % to +1.5 %, the plain deck's fixed
       5 ns window taking in more of the slow recovery, tested at 1 % and 3 %
   * - energy inside the window, behind the left-out charge
     - the long plain run of ``make leftout``, integrated up to the
       characterised window's end
     - within 0.3 %, required within 3 %
   * - drift
     - the same ratio of the committed −40 °C and 150 °C Liberty, each edge
       interpolated bilinearly at the bench's input slew and load
       (``tests/test_study.py``)
     - within 0.39 % (0.0039 in ln), tested at 1 %

A drift with its hot and cold ends exchanged must fail the drift comparison. It
does for six of the eight cell and process pairs. dly_cs_1 and dly_m2_1 at ss
drift by 0.999 and 1.000, so their exchange can't be told apart. Those two cases
are listed misses (``FLAT_DRIFTS``), which CI reports without failing.

The device capacitances are in the transistor models and can't be summed by
hand, so the hand sum takes the energy difference that the extracted wiring
capacitors make. A plate draws charge from VDD when its node is VDD or ends the
edge high, unless the node is A, which the driver charges. Each test asserts
that rise and fall differ by more than twice its tolerance, so a swapped edge
would show.

The energy of every cell is its own supply's. The kit's cells and the yoring
cells alike leave the driver's and the load's energy out.
