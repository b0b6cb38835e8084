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

Each run is halted 20 ps before the end of its analysis. Stepping onto the end,
ngspice took steps of a few fs on the saturated VCO pair and stopped with a
time step too small (ff_cold in run M1, tt in a trial of run M2).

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
