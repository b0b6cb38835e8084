Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked cases by hand from the kit's model cards and reported faults
R1 to R10. A second reading of the plan added R11. The runs of the first
chain gave R12 to R14, R20 and R21 (the last from a yosys and OpenSTA run of
the search on the kit's slow Liberty), and a reading of the plan's second
revision gave R15 to R19. Each finding is listed with its severity, the fix as built
and the test or run that covers it. Figures name their run in the README's
table of runs and say whether they come from the schematic or the extracted
core.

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
     - core bench pout at ss_hot, worse of the 0.4 and 0.8 V drives
       (-2.56 dBm); chain_corners at ss_hot (-1.89 dBm); both run C1
   * - R2
     - 4 units a side give a 7% pair imbalance, so the mean minus 3 sigma of
       fund_rej lands at 9 to 20 dB
     - blocks fund_rej_mc
     - 8 unit cells a side, repeated instances in common-centroid order;
       high-pass L-section with L_out as the shunt coil; no 12 GHz trap was
       needed
     - fund_rej_mc, 30 samples at 1.08 V and -20 C (34.5 dB on the
       schematic, run C1; 24.8 dB on the extracted core, run C3); both pairs
       drawn in common centroid in both axes
   * - R3
     - an NMOS-input StrongARM stalls at the detector's 0.41 to 0.45 V at
       ss_cold and the search ends at code 1 or at 15 with fail
     - blocks vco_amp
     - PMOS-input comparator (its PMOS cross-coupled pair left out, see the
       failure notes); detector common mode 0.31 to 0.42 V over the corners
     - chain at ss_cold (code 11, no fail, 0.525 V, run C1); comparator deck
       at common modes 0.3 and 0.5 V (455.4 ps at ss_cold in run C7, still open)
   * - R4
     - with all tank losses Rp is about 450 ohm, code 15 gives 0.44 to 0.50 V
       and no code clears at ss_hot
     - costs vco_amp margin, sets fail
     - Rp budget of 450 ohm, VCO pair Nx 4, tail I0 about 1.1 mA plus about
       90 uA a code, one bench threshold (thr_p 1.12 V, thr_n 0.95 V)
     - chain vco_amp and code at every corner (0.525 to 0.684 V, codes 1 to
       11); vco bench amplitude against code at ss_hot (0.254 V at code 0 to
       0.599 V at code 15), both run C1
   * - R5
     - cap wcs makes the MIM band step 2.75% and the range 3.85%, leaving 0 to
       7 MHz of margin; varactors at vcc move with the rail
     - blocks band at ss corners
     - varactors AC-coupled through cap_cmim and biased from kaods_bias
       (vvar), tuned from their channel side
     - band at every corner (chain deck, second transient): 579 to 744 MHz of
       margin, run C1
   * - R6
     - a free-running tank at 1 ps reads 11.5 MHz low with trapezoidal
       integration and 46 MHz low with gear
     - can misread band
     - band sweep as a second transient at the searched code, method=trap,
       step 0.25 ps
     - ``make band-step`` (run B1) against the chain at typical (run T1):
       still open, an edge moved by up to 12.2 MHz (band 0 at vtune 0.2 V),
       the covering band's edges by 2.2 and 1.3 MHz and the margin from
       578.9 to 576.6 MHz; listed in signoff/pending
   * - R7
     - gate-switched tail legs drop the reference line for about 4 ns; pd
       release takes 2 to 12 ns; without a kick the VCO starts from round-off
     - blocks startup, skews the search
     - units switched at the drain with off units steered into a dump, gate
       line held by a 400 uA diode, keep-alive leg in power-down; 1 mV kick
       before enable; start-up from a 1 mV kick taken in the chain's second
       circuit at the searched code with the tail settled, because the tank
       restarts by itself within about 1.5 ns of pd release
     - chain startup_ns (1.09 to 1.65 ns), wake_ns and restart_ns at every
       corner; tail_step deck (tail_settle, 0.85 to 1.42 ns); all run C1.
       Open: in the chain the tail takes 2.0 to 3.7 ns to come back within 2%
       of its value before power-down, against the plan's 2 ns (wake deck,
       runs W1 to W8), and the steering keeps the VCO's supply current from
       falling with the code; plain drain switching on the 400 uA line diode
       settles in time (run TS1) but broke two of the model bench's tuning
       runs (run C6)
   * - R8
     - the chain at 0.3 to 1 ps over about 100 ns takes 23 to 45 CPU minutes
       a corner
     - breaks the 30-minute aim
     - two transients in the chain deck; faults aimed only at core rows
     - .ci/run prints the CPU and wall time of the tests (1630 s wall,
       9480 s CPU on 8 cores, run C1)
   * - R9
     - the quiet bench kicks the core undriven only, where a loop through
       L_out and the T1 centre tap can oscillate while driven
     - hides an instability
     - quiet kicks the undriven core and the T1 centre tap over a steady
       0.8 V drive; core prints spur_dbc
     - core_stable (both cases, worst 46.1 dB at ss_hot, run C1); the
       spectrum test with an off-harmonic tone
   * - R10
     - ff_cold with the planned drive puts about 2.0 V on the tied collectors
     - reliability
     - limiting driver, 100 ohm feed to L_out (see R11)
     - core bench prints vce_peak_v at every corner (1.546 V at ff_cold,
       run C1); own row vce_peak
   * - R11
     - the output budget at ss_hot needs about 0.51 V of collector swing,
       which with a direct feed reaches about 1.8 V at ff_cold
     - reliability, no bench checked it
     - L_out fed through a bypassed 100 ohm resistor: the doubler's own DC
       current pulls the collector DC down at high drive
     - own row vce_peak (core bench, at most 1.6 V at every corner)
   * - R12
     - the chain searched at band 3 and vtune 0.55 V at every corner, so its
       output sat at 24.86 GHz at tt, 24.61 at ss_cold and 25.73 at ff_cold
     - chain rows judged out of band
     - three-step chain: band table at code 15, search in band, start-up and
       band edges at the searched code; the post script refuses an output
       outside 24.00 to 24.25 GHz
     - f_out_ghz 24.092, 24.089, 24.098 and 24.093 GHz at tt, ss_cold, ss_hot and ff_cold (schematic
       with the extracted core, runs H3 and C3); tests/test_chain.py
   * - R13
     - a rectangular window reads a tone between two bins up to 3.9 dB low
     - an oscillation spur can hide
     - spur_dbc read through a flat-top window, the harmonics still over whole
       cycles
     - pytest cases with a tone at 0, 0.25, 0.5 and 0.73 of a bin (within
       0.1 dB), and a waveform that cannot be measured
   * - R14
     - wake_ns vanished when the tail never settled, and the run passed
     - a figure can vanish
     - every figure that cannot be measured is a plain message and a non-zero
       exit of the chain's post script
     - pytest cases with a tail that never settles, a short run, a first
       search that never finishes and a run at the wrong code
   * - R15
     - a straight line between the band's end points misses 24.125 GHz by
       350 MHz at ss_cold
     - blocks the chain at ss_cold
     - the chosen band swept from 0.2 to 0.9 V in 0.1 V steps at code 15, at
       the step 1 accuracy (trapezoidal, 0.5 ps). Code 15 then ran 156 MHz
       above the searched code at tt, because the varactors' capacitance
       falls as the swing grows, and the first search in band landed at
       23.944 GHz. A first search at the code-15 tune now finds the code, two
       points at that code set the search's tune, and step 3 prints the shift
       from code 15 to the searched code
     - shift_first_mhz -183, -57, -23 and -150 MHz and code_shift_mhz -123, -48, -14 and -91 MHz
       (tt, ss_cold, ss_hot, ff_cold, runs H3 and C3)
   * - R16
     - the circuit fault edited the doubler that is now drawn, so it would
       no longer be caught
     - a fault that cannot fail
     - circuit fault in kaods_core_bias (the PTAT resistor), on pout; the
       doubler base-copy slip is the layout fault, a patch to the layout
       script caught by LVS
     - both faults caught in CI (run C3)
   * - R17
     - the analog configuration needs a locked limits file of its own
     - blocks the drawn core's sign-off
     - signoff/kaods_core.limits.toml, an equal copy of the locked file,
       included by signoff/kaods_core.toml
     - the lock check in CI (run C3)
   * - R18
     - the chain's third step and the analog configuration put CI at 31 to
       36 minutes
     - misses the 30-minute aim
     - the two configurations run side by side; .ci/run prints the wall and
       CPU time of each and of the chain at every corner
     - run C3: 2328 s for the whole of CI, the models
       configuration 2319 s (13798 s CPU) beside the analog one's 133 s;
       the chain 1474 to 1941 s a corner, so CI stays above the 30-minute
       aim (listed as chain_wall)
   * - R19
     - the capacitance-only extraction cannot see the doubler's emitter
       return
     - pout can pass on a layout that loses several dB
     - an own via stack from each doubler emitter into a TopMetal ground
       plane; the return's R and L computed from the drawing and added to
       the extracted netlist in a recorded run
     - pout at ss_hot -2.72 dBm extracted and -3.22 dBm with the return
       (-0.50 dB, run E1)
   * - R20
     - the high-pass L-section passed 48.25 GHz only 7.9 dB below the output
       at ff_cold
     - a spurious emission near the output's level
     - band-pass output network: a 48 GHz parallel block in the series arm,
       a 48 GHz trap at the port, L_out 0.9 nH and a 62 ohm feed; the core
       bench prints h4_rej_db and h6_rej_db
     - own row h4_rej at 30 dB or more: 47.8, 44.0, 45.7 and 39.3 dB at tt, ss_cold, ss_hot
       and ff_cold (extracted, run C3)
   * - R21
     - the search synthesised onto the kit's slow Liberty (1.08 V, 125 C) and
       timed at 1 GHz with a 5% derate: low + high, the +1 and the next sum,
       three 5-bit adders in series ahead of the code register, made a
       3.27 ns path (slack -2.47 ns, -1.24 ns at typical)
     - blocks flow_slack_slow; the search as gates would not run at 1 GHz
     - successive-approximation trial with a one-hot pointer, both next codes
       registered during the settle count, the comparator's result registered
       on every edge (the decision acts on the previous cycle's result), and
       every output a select between registers of that result and en_sync;
       cycle count and outcomes unchanged
     - the stock flow: slack +0.020 ns at the slow Liberty and +0.114 ns at
       the fast one, no violations (routed logic, run FL14); the Icarus bench
       of every outcome, the equivalence bench against the first search (dec
       one cycle late) at SETTLE 7 and 3, the cocotb bench and the d_cosim
       search bench

Third round
-----------

A reading of what had landed (the circuits and benches, the drawn core, the
model, the search logic and its flow, and the documents against the
records) gave R22 to R34, and a reading of the plan's third revision gave
R35 to R39. The run time comes first, because nothing lands while CI does
not fit. The other findings are listed in ``signoff/pending`` until they are
built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R36
     - a clean clone alone on an 8-core machine of the project's kind ran
       the chain past its 60-minute time-out at every corner and the vco
       bench past 30 minutes at ff_cold (4704 s of wall, 34457 s of CPU),
       and two cores give 14400 CPU seconds in CI's 120 minutes
     - CI red on a host of the project's kind
     - patience = 2 with the pending row ci_time; the vco bench folded into
       the model bench; the chain's choosing steps at longer steps, its
       independent runs as parallel ngspice, the start-up and edges beside
       the search; threshold trials 0.3 ns shorter; .ci/run prints the wall
       and CPU of every run and the estimate for two cores
     - runs C9, C10, C7A and C11 (README); side by side on one machine the
       sign-off's CPU fell from about 17580 s (7a0039b) to 13925 s, not to
       the third, and the whole .ci/run on two cores was green but took
       7457 s against CI's 7200 s, so ci_time stays pending with its figures
       (design failures, "Sign-off within CI's limits"); with the output
       stage and band bank within their ratings the sign-off took 20628 s
       of CPU on 8 cores (run C15, green in 3579 s)
   * - R29, R39
     - the band bank's off switches sit at vcc and the tank swing couples
       onto their drains, so an sg13_lv device sees more than 1.5 V at code
       15, the reset and fail value
     - continuous stress on thin oxide above the kit's 1.5 V
     - the bit inverters of the band bank run from a line that two NMOS
       diodes hold at 0.86 to 0.89 V, so the off drains sit there; a
       ratings bench runs the whole circuit at code 15 in band 0 (the band
       that swings most at ff_cold and ss_cold) at vtune 0.2 and 0.9 V and
       prints the peak between any two terminals of every sg13_lv device on
       a tank node; own row thin_oxide at 1.5 V or less
     - ratings bench before the change 1.819 V at ff_cold (run RT1), after
       it 1.310, 1.274, 1.229 and 1.378 V at tt, ss_cold, ss_hot and
       ff_cold (runs RT3, RT4, RT6, schematic with the extracted core); the
       chain at ff_cold keeps a band margin of 508.1 MHz (run RT11)
   * - R33
     - LVS merges parallel units, so a slip in the layout script's rows
       passes DRC and LVS
     - the common centroid that fund_rej_mc relies on is unguarded
     - a pytest traces every npn13G2 unit of both drawn pairs in the built
       GDS through the metal and via layers to its bus (driver collectors to
       dcp and dcn, doubler bases to dbp and dbn) and holds each pair's
       sides to equal counts, centroids, spreads about the pair's centroid
       in x and y, and mirrored counts
     - tests/test_centroid.py on the built GDS (8 units a side, 4 mirrored,
       equal centroids and spreads in both pairs); two planted patches, a
       row moved by one place (the centroid moves 5.8 um in x) and both rows
       drawn ABBAABBA (equal centroids, spreads of 210.25 against 142.97
       um2), are both refused, while LVS still matches the first
   * - R28, R38
     - the 62 ohm feed dropped the doubler's collectors to 0.50 to 0.65 V,
       and on the extracted core at ff_cold the doubler reached VCE 0.18 V
       with its base-collector junction 0.81 V forward and the driver VCE
       0.12 V with 0.66 V forward; a 0.5 V limit on the driver through the
       1:1 T1 would cost about 4.5 dB at ss_hot
     - pout, h4_rej and vce_peak rested on hard saturation, outside the
       npn13G2 card's fitted range
     - the core bench prints both pairs' lowest VCE and forward
       base-collector peak, with own rows doubler_vbc_fwd and
       driver_vbc_fwd at 0.5 V or less; T1 steps up 1:1.72 with a small
       primary (0.32 and 0.95 nH halves), so the driver's swing follows its
       tail; the feed is 30 ohm, the doubler's thermal ballast; a 48 GHz
       trap at the collectors takes the fourth harmonic off the collector
       peak
     - core bench on the extracted core (runs OS10, OS9TH): the driver 0.33
       to 0.47 V forward, met at every corner; the doubler 0.566 to 0.742 V,
       from 0.812 V (run OS1), open in ``signoff/pending`` after six attempts
       (design failures, "Both pairs in hard saturation"); pout -4.11 dBm at
       ss_hot, the locked row met and the stretch row missed; the chain at
       ss_hot -1.75 dBm (run OS13), pout_err 0.086 dB at tt (run OS14)
   * - R30, R32
     - the 72.4 GHz component was 21.7 dB below the output at ss_cold, and
       the output network carried no wire loads
     - a spurious emission above a radar's level, and an optimistic pout
     - a 72 GHz series trap across the port (0.2 nH, 21 fF); a 12 GHz series
       trap across the port (1 nH, 171 fF), because the stepped-up drive
       took fund_rej_mc to 14.9 dB (run OS9); estimated wire loads of 5 fF
       at the series node and the port and 3 fF at each trap's middle node;
       own row h6_rej at 30 dB or more
     - core bench on the extracted core: h6_rej 33.6, 31.3, 35.7 and 35.1 dB
       at tt, ss_cold, ss_hot and ff_cold (runs OS10, OS9TH), h4_rej 47.5 dB
       or more, fund_rej_mc 25.65 dB over 30 samples (run OS12), the same
       figures in CI run C15, where core_stable gave 38.6 dB or more; the
       sign-off's CPU rose from 13410 s (run C14) to 20628 s (run C15),
       recorded under R36
