Crossings
=========

Each block's shortest bench was run once at the crossings of the
specification's ranges that the four locked corners leave out, outside CI, by
``make crossings`` (run X1 in the README's table of runs). The supply and
temperature crossings run on the sign-off configuration with ``--at``; the
passive crossings need corners of their own, so they sit in a configuration
outside ``signoff/``, ``crossings/kaods_crossings.toml``. Every figure below is
from the schematic, except the core and quiet benches, which simulate the
extracted core.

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
     - 0.478, 0.860
     - 0.472, 0.901
     - 0.400, 0.749
     - 0.551, 0.979
   * - vco: largest code step (%)
     - 5.69
     - 6.60
     - 6.21
     - 5.48
   * - vco: start-up at code 0 (ns)
     - 1.33
     - 1.67
     - 1.65
     - 1.07
   * - vco: band margin (MHz), tune range (%)
     - 718, 6.53
     - 424, 5.31
     - 646, 6.85
     - 676, 6.64
   * - tail_step: settle_ns
     - 1.23
     - 1.36
     - 1.44
     - 1.09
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
     - 269.1
     - 250.8
     - 461.0
     - 260.1
   * - cmp: cases decided (of 8)
     - 8
     - 8
     - 8
     - 7 at 85 C and 1.32 V, 8 elsewhere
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

Every row met at every crossing except two comparator figures. The decision
time at slow_bcs (461.0 ps at 1.08 V and -20 C) is the slow corner's own
miss, which stays open as cmp_decision. At fast_wcs, 85 C and 1.32 V (the
settings of the well row, with fast devices and wcs passives), the comparator
did not decide the -5 mV case at the low common mode within the half cycle,
so 7 of its 8 cases passed. That crossing is listed in ``signoff/pending`` as
cmp_pass_fast_hot with its figure; it was not mended. The core holds h4_rej
at 35.8 dB and fund_rej at 58.3 dB at fast_wcs, the lowest of the crossings,
and pout stays within 0.06 to 1.03 dBm.
