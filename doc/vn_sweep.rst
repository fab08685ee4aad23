VN sweep of dly_nvc_1
=====================

dly_nvc_1 is driven by a ramp of 0.02 ns (20 % to 80 %) into 5 fF on its extracted
netlist, with VN held at each point. The sweep runs from VDD down to 0.65 V in
25 mV steps, and each point's stop time is twenty times the mean delay of the
point before it, and 4 ns at least. A point whose rising or falling delay does not trigger fails the
bench and names its VN. The bench is ``yoring/study/vn_sweep.py``, which sign-off runs
as ``vn_sweep`` at tt and ss for the rows nvc_vn_reversals (at most 0) and
nvc_vn_range (at least 2).

.. list-table:: Sign-off rows (signoff run signoff/yoring.toml at 5ad8ff3)
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 27 °C
   * - reversals of the mean delay
     - 0
     - 0
   * - slowest over fastest mean delay
     - 3.89
     - 4.67

Both edges are controlled, because each inverter's pull-down runs through a
control device. The falling edge of X, which the second inverter's pull-down
makes, is the slower one at low VN.

The delay is fitted to t = a / (VN − b)^α + c by ``yoring/study/fit.py``, with b below
the lowest VN, c at least zero and α between 1 and 2. The fit over the gated
points:

.. list-table:: Fit of the mean delay, 0.65 V to VDD (signoff run at 5ad8ff3)
   :header-rows: 1

   * - corner
     - a (ns·V^α)
     - b (V)
     - α
     - c (ns)
     - worst error
   * - tt
     - 0.00972
     - 0.471
     - 1.98
     - 0.0717
     - 2.3 %
   * - ss
     - 0.01177
     - 0.509
     - 2.00
     - 0.1065
     - 2.4 %

At both corners the fit settles at or near the top of the range of α with b near
the control device's threshold, and a larger α with a lower b would follow the
points still closer. Below 0.65 V the form no longer holds. ``make vn-study``
runs the same bench from 0.40 V at tt and ss, outside sign-off, where the fit's
worst error grows to 21 % at tt and 51 % at ss and the mean delay reaches
10.2 ns (tt) and 78.0 ns (ss) at 0.40 V. That region gates nothing.

.. image:: vn_sweep_dly_nvc_1.png

The plot is from ``make vn-study`` at 5ad8ff3. The table below is the same run
from 0.65 V up. Its range and fit there agree with the sign-off bench's to the
digits shown.

.. list-table:: dly_nvc_1, extracted, 0.02 ns input slew into 5 fF
   :header-rows: 1

   * - VN (V)
     - tt rise (ps)
     - tt fall (ps)
     - tt mean (ps)
     - ss rise (ps)
     - ss fall (ps)
     - ss mean (ps)
   * - 0.650
     - 334
     - 381
     - 358
     - 660
     - 704
     - 682
   * - 0.675
     - 284
     - 317
     - 300
     - 528
     - 552
     - 540
   * - 0.700
     - 245
     - 268
     - 257
     - 433
     - 446
     - 439
   * - 0.725
     - 215
     - 231
     - 223
     - 364
     - 370
     - 367
   * - 0.750
     - 191
     - 203
     - 197
     - 313
     - 314
     - 313
   * - 0.775
     - 173
     - 180
     - 176
     - 274
     - 273
     - 274
   * - 0.800
     - 158
     - 163
     - 160
     - 245
     - 242
     - 244
   * - 0.825
     - 146
     - 149
     - 147
     - 223
     - 219
     - 221
   * - 0.850
     - 136
     - 137
     - 137
     - 206
     - 201
     - 204
   * - 0.875
     - 128
     - 128
     - 128
     - 193
     - 188
     - 190
   * - 0.900
     - 122
     - 121
     - 122
     - 183
     - 177
     - 180
   * - 0.925
     - 117
     - 115
     - 116
     - 174
     - 169
     - 172
   * - 0.950
     - 112
     - 111
     - 112
     - 168
     - 162
     - 165
   * - 0.975
     - 109
     - 107
     - 108
     - 162
     - 157
     - 160
   * - 1.000
     - 106
     - 104
     - 105
     - 158
     - 153
     - 155
   * - 1.025
     - 103
     - 101
     - 102
     - 154
     - 149
     - 152
   * - 1.050
     - 101
     - 99
     - 100
     - 151
     - 147
     - 149
   * - 1.075
     - 99
     - 97
     - 98
     - 149
     - 144
     - 146
   * - 1.080
     - 
     - 
     - 
     - 148
     - 144
     - 146
   * - 1.100
     - 98
     - 95
     - 96
     - 
     - 
     - 
   * - 1.125
     - 96
     - 94
     - 95
     - 
     - 
     - 
   * - 1.150
     - 95
     - 93
     - 94
     - 
     - 
     - 
   * - 1.175
     - 94
     - 92
     - 93
     - 
     - 
     - 
   * - 1.200
     - 93
     - 91
     - 92
     - 
     - 
     - 

VN sweep of dly_cs_1
====================

dly_cs_1 runs on the same bench (``vn_sweep`` with ``--cell dly_cs_1``), which
sign-off runs at tt and ss for the row cs_vn_reversals (at most 0). Both
pull-downs run through a control NMOS, so both edges slow down as VN falls, and
the falling edge of X, which the starved second stage makes, is the slower one at
low VN. The first stage's added PMOS takes its gate from s1, which follows the
stage's output up to about VN less a threshold, so near VDD a step up in VN
weakens the first stage's pull-up a little while it strengthens both pull-downs.
On this bench (0.02 ns into 5 fF) the mean delay still falls at every step at tt
and ss. Into 1 fF at ss, and at ss in a line of dly_cs_1 cells that each drive
the next, it stops falling over the last step up to VDD and rises slightly, so
the control gain near VDD can be zero or reversed.

.. list-table:: Standalone runs of the bench on the extracted netlist (python3 -m yoring.study.vn_sweep --cell dly_cs_1 --corner CORNER, on the tree of bf773a0)
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 27 °C
   * - reversals of the mean delay, 0.65 V to VDD
     - 0
     - 0
   * - slowest over fastest mean delay, 0.65 V to VDD
     - 3.66
     - 4.40
   * - slowest over fastest mean delay, 0.40 V to VDD
     - 113.8
     - 684.0

The whole sign-off run of CI at 344adec gives cs_vn_reversals 0 at tt and at ss
as well, with the same ranges. One bench
sweeps both cells, because sign-off gives each bench a name of its own and the
row's figure is ``vn_sweep.dly_cs_1_reversals``.

``make vn-study`` runs it from 0.40 V at tt and ss and plots it. At 0.40 V the
mean delay is 15.9 ns at tt and 154.8 ns at ss. The fit of t = a / (VN − b)^α + c
that holds dly_nvc_1 within 2.4 % misses dly_cs_1 by 19.5 % (tt) and 57.8 % (ss)
over that range, with α at its upper bound of 2. No row holds dly_cs_1 to a fit.

.. image:: vn_sweep_dly_cs_1.png

.. list-table:: dly_cs_1, extracted, 0.02 ns input slew into 5 fF (the same runs from 0.40 V)
   :header-rows: 1

   * - VN (V)
     - tt rise (ps)
     - tt fall (ps)
     - tt mean (ps)
     - ss rise (ps)
     - ss fall (ps)
     - ss mean (ps)
   * - 0.400
     - 7892
     - 23963
     - 15928
     - 64044
     - 245641
     - 154842
   * - 0.500
     - 1567
     - 3200
     - 2384
     - 5664
     - 14953
     - 10309
   * - 0.600
     - 604
     - 914
     - 759
     - 1294
     - 2221
     - 1758
   * - 0.650
     - 434
     - 591
     - 513
     - 806
     - 1188
     - 997
   * - 0.700
     - 334
     - 419
     - 376
     - 563
     - 739
     - 651
   * - 0.800
     - 231
     - 257
     - 244
     - 352
     - 394
     - 373
   * - 0.900
     - 186
     - 189
     - 188
     - 275
     - 277
     - 276
   * - 1.000
     - 163
     - 157
     - 160
     - 241
     - 233
     - 237
   * - 1.080
     -
     -
     -
     - 227
     - 226
     - 226
   * - 1.100
     - 151
     - 142
     - 146
     -
     -
     -
   * - 1.200
     - 143
     - 136
     - 140
     -
     -
     -
