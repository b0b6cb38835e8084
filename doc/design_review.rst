Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked cases by hand from the kit's model cards and reported faults
R1 to R10. A second reading of the plan added R11. Each finding is listed with
its severity, the fix as built and the test or run that covers it. Figures
come from schematic runs and name the run in the README's table of runs.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - ss_hot with a linear driver and a 4-unit doubler gives about -6.8 dBm,
       and about -15 dBm at 0.4 V of VCO drive
     - blocks pout, chain_corners
     - limiting common-emitter driver, 8 unit npn13G2 a side, tail rising with
       temperature (Widlar PTAT cell mirrored 40 to 1); doubler 8 units a side
       with its idle set by a replica current; design point ss_hot
     - core bench pout at ss_hot, worse of the 0.4 and 0.8 V drives;
       chain_corners
   * - R2
     - 4 units a side give a 7% pair imbalance, so the mean minus 3 sigma of
       fund_rej lands at 9 to 20 dB
     - blocks fund_rej_mc
     - 8 unit cells a side, repeated instances in common-centroid order;
       high-pass L-section with L_out as the shunt coil; no 12 GHz trap was
       needed
     - fund_rej_mc, 30 samples at 1.08 V and -20 C; the drawn core's common
       centroid is still open (not drawn yet)
   * - R3
     - an NMOS-input StrongARM stalls at the detector's 0.41 to 0.45 V at
       ss_cold and the search ends at code 1 or at 15 with fail
     - blocks vco_amp
     - PMOS-input comparator (its PMOS cross-coupled pair left out, see the
       failure notes); detector common mode 0.31 to 0.42 V over the corners
     - chain at ss_cold (vco_amp, code, fail); comparator deck at common modes
       0.3 and 0.5 V (cmp_decision, still open at ss_cold)
   * - R4
     - with all tank losses Rp is about 450 ohm, code 15 gives 0.44 to 0.50 V
       and no code clears at ss_hot
     - costs vco_amp margin, sets fail
     - Rp budget of 450 ohm, VCO pair Nx 4, tail I0 about 1.1 mA plus about
       90 uA a code, one bench threshold (thr_p 1.12 V, thr_n 0.95 V)
     - chain vco_amp and code at every corner; vco bench amplitude against
       code at ss_hot
   * - R5
     - cap wcs makes the MIM band step 2.75% and the range 3.85%, leaving 0 to
       7 MHz of margin; varactors at vcc move with the rail
     - blocks band at ss corners
     - varactors AC-coupled through cap_cmim and biased from kaods_bias
       (vvar), tuned from their channel side
     - band at every corner (chain deck, second transient)
   * - R6
     - a free-running tank at 1 ps reads 11.5 MHz low with trapezoidal
       integration and 46 MHz low with gear
     - can misread band
     - band sweep as a second transient at the searched code, method=trap,
       step 0.25 ps
     - ``make band-step``: the sweep at half the step, each edge against the
       chain's own at typical
   * - R7
     - gate-switched tail legs drop the reference line for about 4 ns; pd
       release takes 2 to 12 ns; without a kick the VCO starts from round-off
     - blocks startup, skews the search
     - legs switched at the drain with gates on a bypassed line, keep-alive
       leg in power-down, 1 mV kick before enable and 2.5 ns after pd release
     - chain wake_ns and startup_ns at every corner; tail_step deck
   * - R8
     - the chain at 0.3 to 1 ps over about 100 ns takes 23 to 45 CPU minutes
       a corner
     - breaks the 30-minute aim
     - two transients in the chain deck; faults aimed only at core rows
     - .ci/run prints the CPU and wall time of the tests
   * - R9
     - the quiet bench kicks the core undriven only, where a loop through
       L_out and the T1 centre tap can oscillate while driven
     - hides an instability
     - quiet kicks the undriven core and the T1 centre tap over a steady
       0.8 V drive; core prints spur_dbc
     - core_stable (both cases); the spectrum test with an off-harmonic tone
   * - R10
     - ff_cold with the planned drive puts about 2.0 V on the tied collectors
     - reliability
     - limiting driver, 100 ohm feed to L_out (see R11)
     - core bench prints vce_peak_v at every corner; own row vce_peak
   * - R11
     - the output budget at ss_hot needs about 0.51 V of collector swing,
       which with a direct feed reaches about 1.8 V at ff_cold
     - reliability, no bench checked it
     - L_out fed through a bypassed 100 ohm resistor: the doubler's own DC
       current pulls the collector DC down at high drive
     - own row vce_peak (core bench, at most 1.6 V at every corner)
