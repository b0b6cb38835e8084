Behavioural model
=================

The model in ``kaods/model.py`` says where the calibrated source settles at a
corner: the band, Vtune, tail code and VCO amplitude after the search, the
output frequency and power, and the band margin over the whole tuning curves.
Each block is a small table fitted to short transistor runs at that corner, and
the model is checked against one whole-circuit run at its own operating point.
The model bench (``benches/model.py``, bench ``model``) does all of this once a
corner, and its ``pout_err_db`` is held to 1.5 dB by the row model_match.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - What the model holds
     - Fitted from
   * - VCO tuning
     - output frequency (twice the VCO's) and tank amplitude of every band at
       Vtune 0.2 to 0.9 V in 0.1 V steps, at code 15, joined piecewise because
       the varactor's curve is S-shaped
     - three runs of the whole circuit, code held at 15, one Vtune a run and
       every band in turn
   * - Tail and tank
     - differential peak amplitude at each of the 16 codes; at another band
       and Vtune it scales with the code-15 amplitude there
     - two runs at the band and code-15 Vtune that the tuning curves give,
       codes 0 to 7 and 8 to 15, each code held two clock cycles
   * - Frequency shift
     - frequency at each code against code 15 (the tank runs faster at a
       larger swing)
     - the same two runs
   * - Detector and comparator
     - the trip, the amplitude where the detector's output crosses its
       replica just before the comparator samples it, interpolated between
       codes; the dead time and time constant of the detector after a code
       step, for ``detected_amplitude()``
     - the same two runs; the step is 15 to 7 and back, with the comparator
       held in reset
   * - Driver and doubler
     - output power at 24.125 GHz into 50 ohm against the drive at the tank
     - the core bench's circuit with the drive moved through six levels, 4 ns
       each
   * - VCO start-up
     - time from a 1 mV kick at code 0 to 90% of the final amplitude, which
       the vco_start_code0 row reads; the bench also prints the full scale,
       the largest code step and the smallest tuning range from the runs
       above for the vco rows
     - one 6 ns run at code 0 at the amplitude runs' band and Vtune, its
       final amplitude read over the last 0.75 ns
   * - Search
     - ``search()``: the lowest clearing code plus one, saturated at 15, or
       fail
     - the search logic's own rules

Every run except the conversion is the chain deck's circuit with the code
held through the kit buffers (``held_code_circuit`` in
``benches/chain_steps.py``), so each block sees its real loads. The amplitude
runs keep the chain's clock, so the comparator kicks the detector as it does
in the search, and each code's decision is read where the search would sample
it. The bench prints how many codes the comparator decided differently from
the trip (``decision_mismatches``).

The model chooses as the chain does. The band is the one whose code-15 curve
holds 24.125 GHz with the most margin, and Vtune comes from that curve. The
search runs on the amplitudes there, the code's frequency shift moves Vtune,
and the two are settled in turn. The output power is the conversion at the
searched amplitude. The whole-circuit run then holds that band, Vtune and code
for 5 ns from a 1 mV kick, and its output is read over the whole cycles of its
last 1.5 ns.

Results
-------

Run M3 (``make model-records MODEL_RUN=M3``) gave the figures below, from the
model fitted to schematic block runs with the extracted core, and from the
whole-circuit run at the model's point. The chain's own figures are from its
clean-clone run C3.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Band (chain C3)
     - 4 (4)
     - 3 (3)
     - 3 (3)
     - 6 (6)
   * - Vtune V (chain C3)
     - 0.562 (0.577)
     - 0.619 (0.624)
     - 0.531 (0.537)
     - 0.534 (0.558)
   * - Code (chain C3)
     - 3 (2)
     - 7 (6)
     - 7 (6)
     - 1 (1)
   * - VCO amplitude V, model / whole circuit
     - 0.604 / 0.606
     - 0.562 / 0.560
     - 0.590 / 0.589
     - 0.647 / 0.647
   * - Output GHz, model / whole circuit
     - 24.125 / 24.223
     - 24.125 / 24.165
     - 24.125 / 24.162
     - 24.125 / 24.252
   * - pout dBm, model / whole circuit
     - 1.60 / 1.38
     - 0.42 / 0.00
     - -1.26 / -1.69
     - 3.08 / 2.64
   * - pout_err_db
     - 0.22
     - 0.41
     - 0.43
     - 0.44
   * - Band margin MHz (whole curves)
     - 706
     - 845
     - 629
     - 640
   * - Trip V (differential peak)
     - 0.543
     - 0.536
     - 0.563
     - 0.497
   * - Detector dead time / time constant ns
     - 0.49 / 1.17
     - 0.60 / 1.10
     - 0.60 / 1.24
     - 0.42 / 1.03
   * - Smallest amplitude step mV
     - 25.0
     - 20.7
     - 21.9
     - 21.9

The model's power is within 0.44 dB of the whole circuit's at every corner,
and it picks the chain's band at every corner. Its code is one above the
chain's at tt, ss_cold and ss_hot. Our amplitude runs step up from below and
read each decision after two clock cycles, and there every code that the
comparator passed lies above the trip (no code decided otherwise). The chain's
search reaches its codes from both sides after seven cycles, at a slightly
different Vtune, and clears one code lower. At ff_cold every code clears, so
the trip there is the line through the three lowest codes extended 0.11 V
below code 0.

The output frequency is where the model is weakest. The whole-circuit run is
5 ns long, and the tank is still drifting down then (the chain's
settle_shift_mhz is about -30 MHz over tens of ns), so it reads 40 to 130 MHz
above the model. The code's shift also comes from two separate runs, codes 0
to 7 and 8 to 15, whose tanks have run for different times.

Each corner took 317 to 429 s of wall time and 670 to 938 s of CPU time
(ss_cold to ff_cold) with three ngspice at once. The bench now runs one
ngspice at a time, so that each corner holds a single core beside the chain
in CI, and its wall time is about its CPU time.

Each run is halted 20 ps before the end of its analysis, by a condition on a
node that carries the time. Stepping onto a breakpoint a few fs away (the end
of the analysis, or a halt on ``time`` itself), ngspice took ever smaller
steps on the saturated VCO pair and stopped with a time step too small (runs
M1 and M2 at ff_cold, and a trial at tt).

Records
-------

``make model-records MODEL_RUN=Mx`` runs the bench at each corner in turn and
writes ``doc/model/CORNER.json``, and ``make search-table MODEL_RUN=Mx`` turns
those into ``tests/cases/search_params.json`` for the search's cocotb bench. A
corner whose bench failed is recorded with its reason. The keys are:

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``tuning``
     - ``vtune_v``, and per band (``"0"`` to ``"7"``) the output frequency in
       GHz in ``bands`` and the amplitude in ``amp_v``
   * - ``amplitude``
     - ``code``, ``amp_v``, the band and Vtune of the runs, ``f_out_ghz``,
       ``overdrive_v`` and each code's ``decision``
   * - ``trip_v``, ``tau_ns``, ``delay_ns``
     - the detector's trip and step response
   * - ``conversion``
     - ``drive_v`` and ``pout_dbm``
   * - ``band_sweep``
     - the model's output power across 24.00 to 24.25 GHz at the searched
       band and code, Vtune set for each frequency
   * - ``prediction``
     - ``band``, ``vtune_v``, ``code``, ``fail``, ``vco_amp_v``, ``f_out_ghz``,
       ``pout_dbm``, ``band_margin_mhz``
   * - ``whole_circuit``
     - the whole-circuit run's ``pout_dbm``, ``vco_amp_v`` and ``f_out_ghz``
