yoring reference manual
=======================

yoring cells share the row frame of sg13g2_stdcell, so that they can be placed in
any row beside the kit's cells. Each layout is drawn by its generator in
``cells/CELL/CELL.py`` from the device primitives of ``yoring/devices.py`` and the
rule values of ``yoring/rules.py``. Each rule value is keyed by the kit's rule name
and cites its section of *SG13G2 Layout Rules*, and a test compares every value
with the one that the kit's KLayout deck reads.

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
sg13g2_decap_4 and sg13g2_slgcp_1 (``KIT_PSD_REACH`` in ``yoring/frame.py``). A
yoring cell that draws tie Activ or pSD beyond the frame's keeps it clear of both,
as tap_1 does.

Sign-off's abutment check places only three kit cells beside a library's own.
``python3 -m yoring.abutment`` reads the kit's LEF and writes
``signoff/abut_CELL.toml`` for every row cell listed in ``signoff/yoring.toml``.
Each names that one cell and all 84 row cells of sg13g2_stdcell on CoreSite in
``library.abuts``, the CORE SPACER and CORE ANTENNACELL macros among them, so that
``signoff run signoff/abut_CELL.toml --only abutment`` lays all 339 junctions of
the cell in every flip. The file's name is the run's name, so each run has its own
report folder under ``build/signoff/``. A test fails when the committed files
differ from what the generator writes.

Stages
------

A logic stage is drawn by ``yoring/stage.py`` from its device sizes alone, so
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
     - y ≥ 0.40, so at most 1.015 µm a finger
     - Gat.c and Gat.d from the substrate tie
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

Cells
-----

dly_inv2_1
~~~~~~~~~~

The cascaded inverter pair of section 3.1 of *Comparison and Analysis of Delay
Elements*. The first inverter sets the delay with a long channel, and the second
drives X.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - w (µm)
     - l (µm)
   * - xn1
     - mid
     - A
     - VSS
     - 0.30
     - 0.39
   * - xp1
     - mid
     - A
     - VDD
     - 0.70
     - 0.39
   * - xn2
     - X
     - mid
     - VSS
     - 0.74
     - 0.13
   * - xp2
     - X
     - mid
     - VDD
     - 1.12
     - 0.13

The L of the first inverter is the shortest on a 0.13 µm step at which the mean
of the rising and falling delay is at least twice that of sg13g2_buf_1 in the
paper's set-up, with a kit inverter driving the element and another loading it.
``make sweep`` runs that sweep (``benches/l_sweep_dly_inv2_1.sp``) on the
schematic at tt, 27 °C, and the table below is from its run on 2026-12-19.

.. list-table:: L sweep of the first inverter, schematic, tt, 27 °C
   :header-rows: 1

   * - L (µm)
     - rise (ps)
     - fall (ps)
     - mean over sg13g2_buf_1
   * - 0.13
     - 67.2
     - 55.1
     - 1.13
   * - 0.26
     - 81.3
     - 93.3
     - 1.61
   * - 0.39
     - 101.4
     - 129.3
     - 2.13
   * - 0.52
     - 125.1
     - 168.2
     - 2.70
   * - 0.78
     - 180.3
     - 254.6
     - 4.01
   * - 1.04
     - 245.1
     - 350.8
     - 5.49

sg13g2_buf_1 takes 54.2 ps rising and 54.3 ps falling in the same run.

The cell is six sites (2.88 µm) wide. A is a horizontal Metal1 pin on the track at
y = 1.68 between the n- and p-devices, over the poly contact of the first gate,
and covers the access points at x = 0.48 and 0.96. X is a vertical strap 0.21 µm
wide at x = 2.40 that covers the four access points of that column. The
first inverter's output reaches the second gate through a poly pad on the same
track.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - LEF
   * - A
     - input
     - Metal1, ANTENNAGATEAREA 0.39 µm²
   * - X
     - output
     - Metal1
   * - VDD, VSS
     - supply
     - Metal1 rails, SHAPE ABUTMENT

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

Characterisation
----------------

``yoring/characterise.py`` runs ngspice 45 on the netlist that ``signoff
extract`` writes from the drawn layout, with the kit's ``.spiceinit`` and the
``mos_tt`` or ``mos_ss`` section of ``cornerMOSlv.lib``. Each run has its own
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
     - ``lib/yoring_tt.lib``
   * - ss
     - ss
     - 1.08 V
     - 27 °C
     - ``lib/yoring_ss.lib``
   * - tt_m40, tt_125, tt_150
     - tt
     - 1.20 V
     - −40, 125 and 150 °C
     - ``lib/yoring_tt_m40.lib`` and so on
   * - ss_m40, ss_125, ss_150
     - ss
     - 1.08 V
     - −40, 125 and 150 °C
     - ``lib/yoring_ss_m40.lib`` and so on

tt and ss are the sign-off corners, which CI characterises on every run and
sign-off simulates again. The six temperature corners are characterised by
``make corners``, whose corner table is ``benches/corners.toml``. CI does not
rebuild them, and sign-off does not simulate them again. A test compares one
table point of ``lib/yoring_ss_m40.lib`` with an independent ngspice deck, and
the stale check below fails CI when a cell changes after they were written.

The input is a straight ramp whose 20 % to 80 % time is the table's input slew,
and the load is an ideal capacitor. Delays are taken at 50 % and slews from 20 %
to 80 %, the kit's thresholds, so that OpenSTA can time yoring and kit cells
together. Tables have five input slews (0.02, 0.06, 0.18, 0.5 and 1.2 ns) and five
loads (1, 4, 15, 40 and 100 fF).

The energy of a transition is the charge drawn from VDD from the start of the
input edge until the supply current is back within 1 % of its leakage, times VDD,
less the leakage over the same window. On the edge where X rises, the load's
C·VDD² is taken off as well, because VDD charged the load. When X falls the load
discharges into VSS, and nothing is taken off. Liberty's ``rise_power`` and
``fall_power`` hold these energies in pJ.

ngspice's default trapezoidal integration leaves the supply current ringing by
tens of nanoamperes after an edge, far above 1 % of a leakage of tens of
picoamperes. The runs therefore use ``method=gear``, under which the current
settles. On the extracted dly_inv2_1 at tt, with a 0.1 ns ramp and 15 fF, the
delays under the two methods differ by less than 0.01 ps.

Leakage is the power drawn from VDD and from the source that holds the input, at
each input level. An input held high feeds gate leakage into the cell from its
driver's supply (about 85 pW of the 130 pW of dly_inv2_1 at tt with A high), so
that power is counted where it is dissipated. Pin
capacitance is the charge drawn through the input over its swing, averaged over
the 25 points of the table, with its spread given as the capacitance range.

Each Liberty file names, in a comment for each cell, the sha256 of the extracted
netlist that it was characterised from. ``python3 -m yoring.liberty --stale
lib/*.lib`` fails when a netlist has changed since, which guards the Liberty
files of corners that CI does not characterise again.
