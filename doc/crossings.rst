Crossings
=========

Each block's shortest bench was run once at the crossings of the
specification's ranges that the four locked corners leave out, outside CI, by
``make crossings`` (run X1 in the README's table of runs). The supply and
temperature crossings run on the sign-off configuration with ``--at``; the
passive crossings need corners of their own, so they sit in a configuration
outside ``signoff/``, ``crossings/kaods_crossings.toml``. Every figure below is
from the schematic, except the core and quiet benches, which simulate the
extracted core. The vco bench has left the sign-off (its rows read the model
bench), so it is defined in the crossings configuration alone, and its
figures there are printed without a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settings
     - What is tightest there
   * - slow_cold_high
     - ss, -20 C, 1.32 V, wcs passives
     - collector peak and h4 with slow devices at the high rail
   * - fast_hot_low
     - ff, 85 C, 1.08 V, bcs passives
     - start-up, band coverage and the comparator's well at the low rail
   * - slow_bcs
     - ss, -20 C, 1.08 V, bcs passives and wcs HBTs
     - full-scale amplitude and the comparator's decision time
   * - fast_wcs
     - ff, -20 C, 1.32 V, wcs passives and bcs HBTs
     - amplitude at the bottom codes, collector peak, h4

The figures of each bench, the worst over its runs. The comparator bench also
runs at the settings of its own well rows (1.08 and 1.32 V, and 85 C), which
are included.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold_high
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - core: pout_dbm
     - 1.03
     - 0.06
     - 0.33
     - 0.17
   * - core: fund_rej_db
     - 72.6
     - 67.6
     - 69.6
     - 58.3
   * - core: h4_rej_db
     - 39.8
     - 50.1
     - 53.3
     - 35.8
   * - core: vce_peak_v
     - 1.384
     - 1.091
     - 1.182
     - 1.422
   * - core: spur_dbc
     - -71.2
     - -75.1
     - -80.9
     - -73.6
   * - quiet: decay_db (undriven, driven)
     - 68.0, 57.7
     - 66.5, 80.1
     - 76.9, 80.1
     - 73.5, 59.3
   * - vco: amplitude at code 0 and 15 (V)
     - 0.527, 0.941
     - 0.521, 0.966
     - 0.444, 0.824
     - 0.601, 1.044
   * - vco: largest code step (%)
     - 5.55
     - 6.44
     - 6.03
     - 5.45
   * - vco: start-up at code 0 (ns)
     - 1.21
     - 1.55
     - 1.50
     - 1.03
   * - vco: band margin (MHz), tune range (%)
     - 678, 6.46
     - 410, 5.20
     - 627, 6.83
     - 658, 6.48
   * - tail_step: settle_ns
     - 1.28
     - 1.42
     - 1.50
     - 1.14
   * - det: trip_mv, cm_v
     - 235.0, 0.305
     - 258.6, 0.429
     - 237.6, 0.304
     - 232.5, 0.318
   * - det: ripple_mv, droop_ns
     - 1.57, 1.02
     - 2.13, 0.84
     - 1.68, 0.94
     - 1.84, 0.93
   * - cmp: decision_ps
     - 261.7
     - 245.3
     - 454.6
     - 255.3
   * - cmp: cases decided (of 8)
     - 8
     - 8
     - 8
     - 8
   * - cmp: well_ua
     - 0.094
     - 0.031
     - 0.097
     - 0.085
   * - threshold: trip_mv, offset_mv
     - 240.2, 0.12
     - 256.3, 0.12
     - 244.5, -0.04
     - 235.4, 0.20

The vco and tail_step benches were run again after the tail's unit went to
65 uA, and they are shown at that unit. In that rerun the vco bench stopped at
slow_bcs and fast_wcs with a time step too small on a core HBT, at a corner
of its clock's pulse, the same failure as the chain's (see the design
failures). Its clock is now a smooth source, and the figures above come from
the run after that change.

Every row met at every crossing except the decision time at slow_bcs
(454.6 ps at 1.08 V and -20 C), the slow corner's own miss, which stays open
as cmp_decision. In run X1 the comparator left the -5 mV case at the low
common mode undecided at fast_wcs, 85 C and 1.32 V (7 of 8). That was mended
by skewing its SR latch, and its rows above come from the cmp bench's rerun
at the crossings after that change (run K4). The core holds h4_rej
at 35.8 dB and fund_rej at 58.3 dB at fast_wcs, the lowest of the crossings,
and pout stays within 0.06 to 1.03 dBm.
