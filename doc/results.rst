Results
=======

The figures below come from ``lib/yoring_tt.lib`` and ``lib/yoring_ss.lib`` as
committed, which ``make`` wrote on 2026-12-19 from the extracted netlists.
Sign-off's rebuilt check matched the tt and ss files against those that a run of
``.ci/run`` on a clean clone built. The kit's
figures are read from ``sg13g2_stdcell_typ_1p20V_25C.lib`` and
``sg13g2_stdcell_slow_1p08V_125C.lib``, the kit's typical and slow Liberty files.
The kit's slow file is at 125 °C, while yoring's ss corner is at 27 °C, so the
two slow columns are not at the same temperature.

Smallest table point
--------------------

yoring's smallest point is a 0.02 ns input slew into 1 fF, and the kit's is
0.0186 ns into 1 fF. Slews are from 20 % to 80 %.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - area (µm²)
     - rise delay (ps)
     - fall delay (ps)
     - rise slew (ps)
     - fall slew (ps)
   * - dly_inv2_1
     - tt
     - 10.89
     - 83.4
     - 110.1
     - 22.7
     - 27.1
   * - dly_inv2_1
     - ss
     - 10.89
     - 122.7
     - 157.3
     - 32.6
     - 37.8
   * - sg13g2_buf_1
     - typ
     - 7.26
     - 49.7
     - 52.7
     - 14.8
     - 14.3
   * - sg13g2_buf_1
     - slow, 125 °C
     - 7.26
     - 74.4
     - 78.2
     - 23.3
     - 22.8
   * - sg13g2_dlygate4sd1_1
     - typ
     - 14.52
     - 115.1
     - 135.0
     - 17.3
     - 14.0
   * - sg13g2_dlygate4sd1_1
     - slow, 125 °C
     - 14.52
     - 180.5
     - 210.5
     - 27.5
     - 22.4

dly_inv2_1
----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - A capacitance
     - 4.34 fF
     - 3.98 fF
   * - leakage, A low
     - 173.5 pW
     - 15.5 pW
   * - leakage, A high
     - 129.6 pW
     - 15.6 pW
   * - energy, X rising, 0.02 ns and 1 fF
     - 1.90 fJ
     - 1.73 fJ
   * - energy, X falling, 0.02 ns and 1 fF
     - 8.90 fJ
     - 6.92 fJ

The energy of the falling edge of X is the larger, because VDD then charges the
inner node mid, which holds the second inverter's gates.

dly_inv2_1 over temperature
---------------------------

The six temperature corners were written by ``make corners`` on 2026-12-19 from
the same extracted netlist. The table gives the smallest table point, 0.02 ns
into 1 fF, and the cell's leakage, the mean of its two input states.

.. list-table::
   :header-rows: 1

   * - corner
     - rise delay (ps)
     - fall delay (ps)
     - mean delay (ps)
     - rise slew (ps)
     - fall slew (ps)
     - leakage (pW)
   * - tt_m40
     - 75.4
     - 101.0
     - 88.2
     - 19.7
     - 24.4
     - 49.8
   * - tt
     - 83.4
     - 110.1
     - 96.8
     - 22.7
     - 27.1
     - 151.5
   * - tt_125
     - 97.9
     - 120.8
     - 109.3
     - 27.4
     - 31.0
     - 4812
   * - tt_150
     - 102.0
     - 123.1
     - 112.5
     - 28.6
     - 32.1
     - 11159
   * - ss_m40
     - 113.0
     - 145.0
     - 129.0
     - 28.9
     - 34.4
     - 7.1
   * - ss
     - 122.7
     - 157.3
     - 140.0
     - 32.6
     - 37.8
     - 15.6
   * - ss_125
     - 139.2
     - 168.0
     - 153.6
     - 38.4
     - 42.7
     - 697
   * - ss_150
     - 143.6
     - 169.5
     - 156.5
     - 39.8
     - 43.8
     - 2002

From −40 °C to 150 °C the mean delay grows by 28 % at tt and by 21 % at ss. The
study's worst and best delay over temperature, computed by code with its own
tests, is not written yet.

Sign-off
--------

``signoff run signoff/yoring.toml`` ends SIGNOFF OPEN. dly_inv2_1 and tap_1 pass
drc, abutment, lvs, pex, lef and rebuilt, and dly_inv2_1 also passes original,
logic, liberty and arcs at tt and ss. The check ``routed`` and every
specification row stand in ``signoff/pending``, because the block, the rings and
the benches that they need are not built yet.
