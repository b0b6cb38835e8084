KAODS datasheet
===============

KAODS is the 24 GHz carrier source of a wearable Doppler vital-sign radar on
IHP SG13G2. It puts about 2 dBm (-1.8 to 3.5 dBm over the corners after
the search, run C15) into 50 ohm anywhere in the 24.00 to 24.25 GHz ISM
band from one 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). A 12 GHz LC VCO drives a limiting npn13G2
driver, which feeds a balanced push-push doubler through a 1:1.72
transformer. The doubler's tied collectors sit in a 24 GHz tank with a 48 GHz
trap, and a band-pass network (a 48 GHz block in its series arm and series
traps at 12, 48 and 72 GHz across the port) matches that node to 50 ohm.

At enable, a small search logic sets the VCO's 4-bit tail DAC to the lowest
code whose tank amplitude clears a peak-detector threshold, plus one code. The
VCO therefore runs at the least current that still drives the doubler and
starts reliably, at every process corner, supply and temperature.

.. note::

   Every figure below names the run that made it and whether it comes from
   the Python model, from a schematic, or from a bench that simulates the
   extracted layout of the driver-and-doubler core (the rest of the circuit
   is then schematic). The extraction holds device parameters and wire
   capacitance only. The phase noise is an estimate, not a simulation of the
   oscillator's noise.

Block diagram
-------------

::

    iref ─► kaods_bias ─► tail, detector and core references, varactor bias

    vtune ─►┌──────────────┐ tp,tn ┌─────────── kaods_core (drawn) ───────────┐
    b[2:0] ►│ kaods_vco    ├──────►│ driver pair ═ T1 ═ doubler pair, tied out ├─► band-pass network ─► rfout, 50 ohm
            │ kaods_band   │       └──────────────▲────────────────────────────┘
            │ L_vco        │             kaods_core_bias (gtail, dbct)
            └──┬────────┬──┘
          tail │        │ tp,tn
      ┌────────┴──┐  ┌──┴────────┐ vdet, vrep ┌───────────┐ dec ┌──────────────┐
      │ kaods_tail│  │ kaods_det ├───────────►│ kaods_cmp ├────►│ kaods_search ├─► done, fail
      │ 4-bit DAC │  └─────▲─────┘            └─────▲─────┘     └──┬───────────┘
      └─────▲─────┘  thr_p, thr_n              clk ─┴──────────────┘ en
            └──── code[3:0] through sg13g2_buf_1 ──────────────────────┘

The VCO is a cross-coupled npn13G2 pair with capacitively coupled bases. Its
tank holds a 0.8 nH differential coil, AC-coupled PMOS varactors and a 3-bit
binary bank of MIM capacitors (the band). The detector and the clocked
comparator tell the search whether the tank amplitude clears the threshold
that the two pins thr_p and thr_n set. Every coil and the transformer are
lumped models with a Q of 10.

Pins
----

The analog part is the subcircuit kaods_top, and the search logic
kaods_search connects to it through the code and dec pins. The table lists
the pins of kaods_top first, then those of kaods_search. In the characterisation benches the search runs in
Icarus Verilog inside ngspice, and every input below is driven by the bench
through the source impedance given.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Driven by
     - Level
     - Function
   * - vcc
     - supply
     - board
     - 1.08 to 1.32 V
     - the one supply rail (the bench feeds it through 0.1 ohm)
   * - gnd
     - supply
     - board
     - 0 V
     - ground
   * - rfout
     - output
     - KAODS
     - about 2 dBm, no DC
     - 24 GHz output into a 50 ohm load
   * - iref
     - input
     - bench
     - 50 uA into the pin
     - reference current for every bias (a current source from vcc)
   * - vtune
     - input
     - loop filter or bench
     - 0.2 to 0.9 V
     - VCO tuning voltage (the bench drives it through 100 ohm)
   * - b0, b1, b2
     - input
     - bench
     - 0 or vcc
     - band code, b0 the least significant bit (through 1 kohm)
   * - thr_p, thr_n
     - input
     - bench
     - 1.12 V and 0.95 V
     - detector threshold, through 1 kohm. At these levels the detector trips at a single-ended tank peak of about 240 mV
   * - clk
     - input
     - bench
     - 0 to vcc, 1 GHz, 25 ps edges
     - comparator and search clock (through 50 ohm)
   * - pd_in
     - input
     - bench
     - 0 or vcc
     - power-down when high: the tail's legs open and the code is kept
   * - code0 to code3
     - input
     - kaods_search
     - 0 or vcc
     - tail code, through kit buffers (sg13g2_buf_1)
   * - dec
     - output
     - KAODS
     - 0 or vcc
     - comparator decision to the search, high when the amplitude clears
   * - tp, tn
     - output
     - KAODS
     - about vcc, 0.5 to 0.65 V differential peak
     - VCO tank, brought out for probing only; any load detunes the tank
   * - rst_n
     - input
     - bench
     - 0 or vcc
     - search reset, active low; every search output goes to a known value
   * - en
     - input
     - bench
     - 0 or vcc
     - a rising edge starts a search (synchronised by one flop). It must come
       at least 0.5 us after vcc and iref reach their levels; a search started
       sooner can fail (fail set, code 15) and must then be started again
   * - done
     - output
     - kaods_search
     - 0 or vcc
     - high once the search has set the code
   * - fail
     - output
     - kaods_search
     - 0 or vcc
     - high when no code clears the threshold; the code is then 15

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vcc
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 50
     -
     - uA
   * - thr_p, thr_n
     -
     - 1.12, 0.95
     -
     - V
   * - Clock
     -
     - 1
     -
     - GHz
   * - vtune
     - 0.2
     -
     - 0.9
     - V
   * - Load at rfout
     -
     - 50
     -
     - ohm
   * - Wait from vcc and iref at their levels to the rising edge of en
     - 0.5
     -
     -
     - us

The tail's bias starts slowly, because the 50 uA copy in kaods_tail must
pull the gates of its PMOS diode and its 640 um mirror down from vcc. After
a 1 ns ramp of the supply and every input, the VCO's current is within 2% of
its final value 173 ns later at ff_cold, 188 ns at tt and ss_cold and 202 ns
at ss_hot, the slowest corner (run PU1, schematic, en held low). The
0.5 us wait leaves more than twice that. A search started sooner can fail
(fail set, code 15) and must then be started again: at tt with en 9 ns after
the ramp, done rises 33.5 ns later with fail set and the tank at 0.14 mV
(run PU2). At ss_hot with en 249 ns after the ramp, the search keeps code 8
with fail low and leaves the tank at 0.595 V differential peak, as it does
from the operating point (runs PU3 and PU5).

KAODS is characterised at four corners: tt (typical devices, 1.2 V, 27 C),
ss_cold (slow devices, 1.08 V, -20 C, worst-case resistors, capacitors and
HBTs), ss_hot (as ss_cold at 85 C) and ff_cold (fast devices, 1.32 V, -20 C,
best-case resistors, capacitors and HBTs). The crossings that these corners leave out (slow and
cold at 1.32 V, fast and hot at 1.08 V, passives against devices) were run
once per block and are reported in the document Crossings.

Electrical characteristics
--------------------------

Min, typ and max are taken over the four corners, and typ is the tt value.
The runs are listed at the end. Where a figure is given at one corner only,
that corner is named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source and run
   * - Output frequency
     - some band covers it at vtune 0.2 to 0.9 V
     - 24.00
     -
     - 24.25
     - GHz
     - chain, extracted core, C15
   * - Band margin
     - at the searched code, beyond both band edges
     - 483 (tt)
     - 483
     - 775 (ss_hot)
     - MHz
     - chain, extracted core, C15
   * - Output power after the search
     - whole circuit at 24.095 to 24.108 GHz, searched code
     - -1.76 (ss_hot)
     - 1.91
     - 3.52 (ff_cold)
     - dBm
     - chain, extracted core, C15
   * - Output power from the core
     - 12.0625 GHz drive of 0.4 and 0.8 V differential, worse of the two
     - -4.11 (ss_hot)
     - 1.40
     - 2.92 (ff_cold)
     - dBm
     - core bench, extracted core, C15
   * - 12 GHz below the output
     - worse drive
     - 77.2 (ss_cold)
     - 79.6
     - 80.0 (ff_cold)
     - dB
     - core bench, extracted core, C15
   * - 12 GHz below the output, mismatch
     - 30 samples, tt devices, 1.08 V, -20 C, mean minus 3 sigma
     - 25.7
     -
     -
     - dB
     - core bench, extracted core, C15
   * - 36 GHz below the output
     - worse drive
     - 76.0 (ff_cold)
     - 86.4
     - 89.2 (ss_hot)
     - dB
     - core bench, extracted core, C15
   * - 48 GHz below the output
     - worse drive
     - 47.5 (ss_cold)
     - 61.2
     - 61.2 (tt)
     - dB
     - core bench, extracted core, C15
   * - 72 GHz below the output
     - worse drive
     - 31.3 (ss_cold)
     - 33.6
     - 35.7 (ss_hot)
     - dB
     - core bench, extracted core, C15
   * - Doubler collector-emitter peak
     - core bench, 0.4 and 0.8 V of drive
     - 1.13 (ss_hot)
     - 1.36
     - 1.53 (ff_cold)
     - V
     - core bench, extracted core, C15
   * - VCO amplitude after the search
     - differential peak
     - 0.558 (ss_cold)
     - 0.568
     - 0.590 (ff_cold)
     - V
     - chain, extracted core, C15
   * - Searched code
     -
     - 1 (ff_cold)
     - 3
     - 8 (ss_cold, ss_hot)
     -
     - chain, extracted core, C15
   * - Start-up
     - 1 mV kick to 90% of the final amplitude, searched code
     - 1.03 (ff_cold)
     - 1.24
     - 1.41 (ss_hot)
     - ns
     - chain, extracted core, C15
   * - Search time
     - en to done, worst outcome
     -
     -
     - 42.0
     - ns
     - logic in Icarus, C15
   * - Search time in the chain
     - en to done, whole circuit
     - 33.3
     - 33.3
     - 41.3 (ff_cold)
     - ns
     - chain, extracted core, C15
   * - Search logic setup and hold slack
     - 1 GHz, 5% derate, routed; slow Liberty 1.08 V 125 C, fast 1.32 V -40 C;
       with dec 0.3 ns after the falling clock edge, which the comparator
       misses at the slow corners (455.4 ps at ss_cold, run C7), so the dec
       path is not shown to close there
     - 0.020 (slow)
     -
     - 0.114 (fast)
     - ns
     - routed logic, C15
   * - Supply power after the search
     - vcc only
     - 16.6 (ss_hot)
     - 23.2
     - 33.8 (ff_cold)
     - mW
     - chain, extracted core, C15
   * - Tuning range of a band
     - smallest of the bands, vtune 0.2 to 0.9 V, code 15
     - 6.46 (ff_cold)
     - 6.77
     - 6.90 (ss_cold)
     - %
     - model bench, whole circuit, extracted core, C15
   * - VCO amplitude at code 15
     - differential peak
     - 0.722 (ss_cold)
     - 0.895
     - 1.033 (ff_cold)
     - V
     - model bench, whole circuit, extracted core, C15
   * - Largest amplitude step for one code
     -
     - 6.00 (tt)
     - 6.00
     - 7.05 (ss_hot)
     - %
     - model bench, whole circuit, extracted core, C15
   * - Detector trip
     - single-ended tank peak where vdet crosses vrep
     - 234.9 (ss_cold)
     - 240.0
     - 257.8 (ss_hot)
     - mV
     - detector bench, schematic, C15
   * - Comparator offset
     - sigma of 30 mismatch samples, 1.08 V, -20 C
     -
     - 2.69
     -
     - mV
     - threshold bench, schematic, C7
   * - Comparator decision
     - falling clock to q, common mode 0.3 and 0.5 V, ss_cold only
     -
     -
     - 455.4
     - ps
     - comparator bench, schematic, C7
   * - Output power, model against the whole circuit
     - model's prediction against one whole-circuit run
     - 0.06 (tt)
     - 0.06
     - 0.39 (ss_cold)
     - dB
     - model bench, extracted core, C15
   * - Phase noise at 24 GHz, estimate
     - 1 MHz offset, searched band and code
     - -94.8 (ff_cold)
     - -93.8
     - -92.9 (ss_hot)
     - dBc/Hz
     - Leeson estimate, extracted core, rest schematic, P3

The comparator's decision at ss_cold misses its own budget of 300 ps (it still
decides every case within half a clock cycle), and the search still finds the
right code there in the chain. The supply current does not yet fall with the
tail code, because the tail steers its unused units into a dump.

At code 15, which the tail holds from reset until en and after a failed
search, the VCO swings 1.03 V at ff_cold (run C15), and the doubler's
collector-emitter voltage reaches the 1.6 V vce_max of the kit's npn13G2
model (1.61 V, runs PU1 and PU6, schematic); in the first trials of a
search it exceeds it (1.73 V at the step from code 15 to 8, run PU6).

Output spectrum
~~~~~~~~~~~~~~~

.. image:: output_spectrum.png
   :alt: Output spectrum at tt

The output into 50 ohm at tt at each harmonic of the VCO. The dots are the
whole circuit after the search (run D2: band 4, vtune 0.577 V, code 2, the
VCO at 12.046 GHz), read over the whole cycles between the end of the search
and power-down. The bars are the core bench (run D1: the extracted core with
T1 and the output network, driven from a 12.0625 GHz source at 0.4 and 0.8 V
differential peak), read over the last 48 whole cycles of each drive. After
the search the output is 1.3 dBm, and the 12, 36 and 48 GHz components are
54 dB or more below it. The 72 GHz component (the sixth harmonic of the VCO)
is only 26 dB below the output there, and 22 to 26 dB below it on the core
bench over the corners, because the band-pass network of these runs trapped
48 GHz but passed 72 GHz. The output network now has a 72 GHz trap as well,
and the core bench holds the 72 GHz component 31.3 to 35.7 dB below the
output over the corners (run C15, extracted core). The plots and
the figures of runs D1 and D2 are from the circuit before that change.

Tuning
~~~~~~

.. image:: tuning.png
   :alt: Tuning curves of every band at each corner

The output frequency of each band against vtune at every corner with the
tail at code 15, from the model's records of run M3. The grey strip is the
ISM band. The varactor gives an S-shaped curve whose knee moves with the corner,
so a calibration sweeps the chosen band in 0.1 V steps and interpolates,
rather than drawing a line between its ends.

.. image:: output_power.png
   :alt: Output power across the band at each corner

The output power across 24.00 to 24.25 GHz at each corner, predicted by the
model (run M3) from the doubler's conversion curve and the searched
amplitude. In that run the model's output power agrees with one
whole-circuit run at each corner within 0.22 to 0.44 dB.

Search and amplitude
--------------------

.. image:: amplitude.png
   :alt: VCO amplitude against tail code

The VCO's differential peak amplitude against the tail code at each corner,
from the model's records of run M3, with the detector's trip (dotted) and the limits
of 0.4 and 0.8 V after the search (dashed). The search picks the first code
above the trip and adds one.

The search runs on the 1 GHz clock. On a rising en it binary-searches the 17
outcomes (codes 0 to 15, or none) in five decisions. Each decision sets the
trial code, waits 7 cycles for the tank and the detector to settle, then
samples dec. The result is the lowest clearing code plus one, saturated at
15. If no code clears, the code is 15 and fail is set. done rises at most 42
cycles after en (42.0 ns in Icarus over every outcome, run C15), within the
required 50 ns. In the chain at the four corners it took 33.3 to 41.3 ns
(run C15). The comparator resolves after the falling clock edge, so the
logic registers its result on the next rising edge and each decision acts
on the result of the cycle before, which leaves the tank and detector
6.5 ns to settle after a code step.

The logic is 160 cells after synthesis, 62 of them flops. Through the kit's
stock OpenROAD flow at 1 GHz it routes with no violations (run FL14), with
the slack given under Electrical characteristics. Its testbench in cocotb
runs the search against the model's amplitudes and detector settling at the
four corners, with thresholds across the whole amplitude range and the edge
cases (no code clears, only code 15, code 0, en dropped mid-search), and
found no failure in 104 searches (run G4).

For example, in the chain at tt (run C15) the amplitude first clears the trip
at code 2, so the search keeps code 3 and the tank settles at 0.568 V
differential peak. The model's records of run M3, which predate the output
stage's change, keep the same code at tt and ff_cold and one code lower at
ss_cold and ss_hot.

Power-down
~~~~~~~~~~

While pd_in is high the tail's leg switches are open and a keep-alive leg
holds the tail's bias, so the VCO stops. The search keeps its code, so
duty-cycled operation restarts without a new search. The driver, the doubler
and their bias stay on. After pd_in falls, the tail current is back within
2% of its value in 1.99 to 3.28 ns (wake time), and the tank is back at 90%
of its amplitude in 1.75 to 3.04 ns (restart time, counted from the release).
The chain applies no kick after release, so the tank regrows from what is
left of its ring-down.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Unit
   * - Wake time
     - 2.41
     - 2.75
     - 3.28
     - 1.99
     - ns
   * - Restart time
     - 2.22
     - 2.43
     - 3.04
     - 1.75
     - ns

Both come from the chain with the extracted core, run C15. The design budget
for the tail's wake is 2 ns, which the chain misses at three corners,
although the tail on its own settles in 1.14 to 1.69 ns (tail step bench,
schematic, run C15).

Phase noise (estimate)
----------------------

ngspice has no periodic steady-state noise analysis, and its devices are
silent in a transient, so the phase noise of the running oscillator cannot be
simulated here. We estimate it with Leeson's formula,

.. math::

   \mathcal{L}(\Delta f) = 10 \log_{10}\left[\frac{2 F k T}{P_s}
   \left(1 + \left(\frac{f_0}{2 Q_L \Delta f}\right)^2\right)
   \left(1 + \frac{f_c}{\Delta f}\right)\right]

at the band, tune, code and amplitude that the search gives at each corner,
and add 6.02 dB for the doubler. The figures come from one small-signal run
of the whole analog circuit at that operating point (``make phase-noise``,
the bench phase_noise):

* The loaded Q and the tank resistance Rp come from an AC sweep of the
  differential impedance at tp and tn, with every real load on the tank
  (band bank, varactors, detector, comparator, the extracted core's driver
  input, T1, the doubler and the output network). The VCO pair's bases are
  held at their operating point by 100 pF each, which opens the
  cross-coupling, so the pair loads the tank with its output conductance and
  capacitance but adds no negative resistance. Q is the peak frequency over
  the -3 dB width (the phase slope agrees within 1%).
* F is the output noise at the peak from .noise against the thermal noise of
  Rp (4kTRp), so a tank with no active devices gives exactly 1.
* The flicker corner fc is where the flicker generators' share of the noise
  at the pair's emitters equals the rest, from a .noise sweep of 1 kHz to
  1 GHz.
* Ps is the power that the searched amplitude dissipates in Rp.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Unit
   * - Phase noise at 100 kHz
     - -71.1
     - -70.0
     - -69.8
     - -72.2
     - dBc/Hz
   * - Phase noise at 1 MHz
     - -93.8
     - -93.0
     - -92.9
     - -94.8
     - dBc/Hz
   * - Phase noise at 10 MHz
     - -114.2
     - -113.5
     - -113.3
     - -115.1
     - dBc/Hz
   * - Band, code and vtune (model)
     - 4, 3, 0.562 V
     - 3, 7, 0.619 V
     - 3, 7, 0.531 V
     - 6, 1, 0.534 V
     -
   * - Loaded Q
     - 10.1
     - 10.1
     - 9.6
     - 10.2
     -
   * - Rp, differential
     - 573
     - 568
     - 550
     - 582
     - ohm
   * - Small-signal peak
     - 11.64
     - 11.60
     - 11.72
     - 11.60
     - GHz
   * - F
     - 10.0
     - 12.2
     - 9.3
     - 11.2
     -
   * - Flicker corner
     - 108
     - 127
     - 130
     - 99
     - kHz
   * - Share of the VCO pair in the noise at the peak
     - 75
     - 78
     - 73
     - 79
     - %
   * - Share of the kit's poly resistors
     - 1.2
     - 1.1
     - 1.6
     - 0.8
     - %

All figures are at the 24 GHz output, from run P3 (the model's records of run
M3 for the operating point, extracted core, rest schematic). Most of the
noise at the peak comes from the VCO pair, and at tt the rest is shared by
the varactors (about 12%), the coil's loss (11%), the band switches and the
poly resistors.

The estimate has known limits. The tank's Q is taken small-signal, with the
varactors and the pair at their DC operating point, while the running tank
sits 4% higher in frequency (12.05 GHz) at a larger swing. The pair is held
in its balanced state, where it is most noisy; in the running oscillator it
switches and adds noise only near the zero crossings, so F is high and the
phase noise from 1 to 10 MHz is a pessimistic figure. There is no
cyclostationary up-conversion of flicker noise: Leeson's fc stands in for it,
and taking fc as the flicker corner of the tail and the pair assumes that
every bit of it turns into phase. The figure at 100 kHz rests on that
assumption and is the least certain.

Layout
------

.. image:: kaods_core_layout.png
   :alt: kaods_core layout

The drawn driver-and-doubler core, 8264 um2, rendered by ``make layout-png``
from the GDS that ``make build`` draws. The driver pair (left of centre) and
the doubler pair (right) each sit in two rows of 8 kit npn13G2 cells in
common centroid in both axes, with the transformer T1's ports between them
and the output on the right. Every doubler emitter has its own via stack
into the TopMetal ground plane. The core is DRC clean in the kit's KLayout
deck and matches its schematic in LVS. The coils, the transformer and every
other block are not drawn yet.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Source
   * - C15
     - ``.ci/run`` on a clean clone (``make test``, both sign-off configurations at the four corners), with the output stage and the band bank as they stand
     - schematic blocks, extracted core, and the logic in Icarus
   * - C7
     - ``.ci/run`` on a clean clone, with the comparator's latch skewed for the fast, hot crossing, before the output stage's change
     - schematic blocks, extracted core, and the logic in Icarus
   * - D1
     - ``signoff sim signoff/kaods.toml core --corner tt --samples 0 --out build/sim/D1 -j 1``, before the output stage's change
     - extracted core
   * - D2
     - ``signoff sim signoff/kaods.toml chain --corner tt --samples 0 --out build/sim/D2 -j 1``, before the output stage's change
     - extracted core, rest schematic, logic in Icarus
   * - FL14
     - ``signoff sim signoff/kaods.toml flow --samples 0 -j 1`` (``make flow``)
     - routed logic, slow and fast Liberty
   * - G4
     - ``signoff sim signoff/kaods.toml logic --samples 0 -j 1``
     - logic in Icarus, cocotb bench around the model (table of run M3)
   * - M3
     - ``make model-records MODEL_RUN=M3`` (the records in doc/model)
     - model fitted to schematic block runs with the extracted core
   * - P3
     - ``make phase-noise`` with the records of M3 (``--out build/sim/P3``)
     - extracted core, rest schematic, Leeson estimate
   * - PU1
     - ``make powerup``: the whole circuit from a 1 ns ramp of the supply and every input, en low, 300 ns at each corner
     - schematic blocks and core, logic in Icarus
   * - PU2, PU3
     - ``python3 benches/powerup.py CORNER --en T`` after the same ramp, en at 10 ns at tt (PU2) and at 250 ns at ss_hot (PU3)
     - schematic blocks and core, logic in Icarus
   * - PU5, PU6
     - ``python3 benches/powerup.py CORNER --from-op --en 10 --stop 60`` at ss_hot (PU5) and ff_cold (PU6), from the operating point
     - schematic blocks and core, logic in Icarus
   * - D4
     - ``python3 -m kaods.plots doc/model build/sim/D2/spec/chain/tt/chain_search.raw D2 build/sim/D1/spec/core/tt/core.raw D1``
     - the plots, from M3, D1 and D2
