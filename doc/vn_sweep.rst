VN sweep of dly_nvc_1
=====================

dly_nvc_1 is driven by a ramp of 0.02 ns (20 % to 80 %) into 5 fF on its extracted
netlist, with VN held at each point. The sweep runs from VDD down to 0.65 V in
25 mV steps, and each point's stop time is twenty times the mean delay of the
point before it. A point whose rising or falling delay does not trigger fails the
bench and names its VN. The bench is ``yoring/vn_sweep.py``, which sign-off runs
as ``vn_sweep`` at tt and ss for the rows nvc_vn_reversals (at most 0) and
nvc_vn_range (at least 2).

.. list-table:: Sign-off rows (signoff run signoff/yoring.toml at d82194f)
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 27 °C
   * - reversals of the mean delay
     - 0
     - 0
   * - slowest over fastest mean delay
     - 4.52
     - 5.67

Both edges are controlled, because each inverter's pull-down runs through a
control device. The falling edge of X, which the second inverter's pull-down
makes, is the slower one at low VN.

The delay is fitted to t = a / (VN − b)^α + c by ``yoring/fit.py``, with b below
the lowest VN, c at least zero and α between 1 and 2. The fit over the gated
points:

.. list-table:: Fit of the mean delay, 0.65 V to VDD (signoff run at d82194f)
   :header-rows: 1

   * - corner
     - a (ns·V^α)
     - b (V)
     - α
     - c (ns)
     - worst error
   * - tt
     - 0.01293
     - 0.467
     - 2.00
     - 0.0733
     - 2.4 %
   * - ss
     - 0.01653
     - 0.513
     - 1.97
     - 0.1056
     - 2.6 %

At both corners the fit settles at the top of the range of α with b near the
control device's threshold, and a larger α with a lower b would follow the
points still closer. Below 0.65 V the form no longer holds. ``make vn-study``
runs the same bench from 0.40 V at tt and ss, outside sign-off, where the fit's
worst error grows to 23 % at tt and 58 % at ss and the mean delay reaches
14.6 ns (tt) and 127 ns (ss) at 0.40 V. That region gates nothing.

.. image:: vn_sweep_dly_nvc_1.png

The plot is from ``make vn-study`` at d82194f. The table below is the same run
from 0.65 V up, which gives the same points as the sign-off bench.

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
     - 351
     - 550
     - 451
     - 721
     - 1096
     - 908
   * - 0.675
     - 298
     - 452
     - 375
     - 574
     - 843
     - 708
   * - 0.700
     - 257
     - 379
     - 318
     - 469
     - 667
     - 568
   * - 0.725
     - 225
     - 323
     - 274
     - 392
     - 542
     - 467
   * - 0.750
     - 200
     - 279
     - 240
     - 335
     - 452
     - 393
   * - 0.775
     - 180
     - 245
     - 213
     - 293
     - 384
     - 339
   * - 0.800
     - 164
     - 218
     - 191
     - 261
     - 334
     - 297
   * - 0.825
     - 152
     - 197
     - 174
     - 236
     - 295
     - 266
   * - 0.850
     - 141
     - 180
     - 160
     - 217
     - 265
     - 241
   * - 0.875
     - 133
     - 166
     - 149
     - 203
     - 243
     - 223
   * - 0.900
     - 126
     - 154
     - 140
     - 191
     - 225
     - 208
   * - 0.925
     - 120
     - 145
     - 133
     - 182
     - 211
     - 196
   * - 0.950
     - 116
     - 137
     - 127
     - 175
     - 200
     - 187
   * - 0.975
     - 112
     - 131
     - 121
     - 169
     - 191
     - 180
   * - 1.000
     - 109
     - 126
     - 117
     - 164
     - 183
     - 174
   * - 1.025
     - 106
     - 121
     - 114
     - 160
     - 177
     - 169
   * - 1.050
     - 104
     - 118
     - 111
     - 156
     - 172
     - 164
   * - 1.075
     - 102
     - 115
     - 108
     - 153
     - 168
     - 161
   * - 1.080
     - 
     - 
     - 
     - 153
     - 168
     - 160
   * - 1.100
     - 100
     - 112
     - 106
     - 
     - 
     - 
   * - 1.125
     - 99
     - 110
     - 104
     - 
     - 
     - 
   * - 1.150
     - 97
     - 108
     - 102
     - 
     - 
     - 
   * - 1.175
     - 96
     - 106
     - 101
     - 
     - 
     - 
   * - 1.200
     - 95
     - 104
     - 100
     - 
     - 
     - 
