# KAODS: 24 GHz carrier source on IHP SG13G2

KAODS makes the 24.00 to 24.25 GHz carrier of a wearable Doppler vital-sign
radar from one 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). A 12 GHz LC VCO
drives a limiting npn13G2 driver, which feeds a balanced push-push doubler
through a 1:1.72 transformer. The doubler's tied collectors sit in a 24 GHz
tank with a 48 GHz trap, and a band-pass network (a 48 GHz block in its
series arm and series traps at 12, 48 and 72 GHz across the port) matches
that node to 50 ohm. At enable, a SystemVerilog search
sets the VCO's tail DAC to the lowest code whose amplitude clears a
peak-detector threshold, plus one code, so the VCO's pair runs at the least
current that still gives the doubler its drive and the oscillator its
start-up margin at every corner. The tail steers its unused units into a
dump, so the supply current does not yet fall with the code (listed in
`signoff/pending`).

Every block is a hand-written SPICE subcircuit on the kit's devices, and every
coil is a lumped model with Q 10. The driver-and-doubler core (kaods_core) is
drawn by `layout/kaods_core.py` and simulated from its extraction, which holds
device parameters and wire capacitance only (no wire resistance or
inductance; run E1 adds the doubler's emitter return by hand). Every other
block is simulated as a schematic with junction areas and estimated wire
loads, including kaods_core_bias, which keeps the core's DC bias.

```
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
```

## Results

The table holds every row of the specification's locks and of the project's
own budgets, as the worst value at each corner, from the clean-clone CI run
C15 (the table of runs is at the end). It was written by `python3 -m
kaods.results C15 build/signoff/kaods/spec/values.csv
build/signoff/kaods_core/spec/values.csv`. The Source column says whether a
row's figure comes from the schematic, from a bench that simulates the
extracted core (with the rest of its circuit as schematic), from the Python
model fitted to block runs, from the logic in Icarus, or from the routed
logic. Power counts vcc only; the bench supplies iref = 50 uA, thr_p = 1.12 V
and thr_n = 0.95 V. Run C15 is the first CI run with the output stage and the
band bank changed for their ratings (T1 1:1.72, the 30 ohm feed, the 12,
48 and 72 GHz traps, the off drains on a 0.9 V line), so the rows of the core,
chain and model benches differ from C9 to C14. The output stage is within its
collector-emitter rating at the core bench's 0.4 and 0.8 V of drive. At code
15, which the tail holds from reset until en and after a failed search, the
doubler's collectors reach the kit's 1.6 V vce_max at ff_cold, and in the
first trials of a search they exceed it (1.61 V and 1.73 V on the
schematic core, runs PU1 and PU6, in the datasheet). Every row still missed
is listed in `signoff/pending`.

| Row | Configuration | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| pout | kaods | >= -6 | dBm | 1.403 | -1.557 | -4.111 | 2.919 | extracted core, rest schematic, C15 |
| fund_rej | kaods | >= 20 | dB | 79.6 | 77.23 | 77.87 | 79.95 | extracted core, rest schematic, C15 |
| fund_rej_mc | kaods | >= 20 | dB | 25.65 (tt temp=-20 vdd=1.08, 3sigma of 30 samples) |  |  |  | extracted core, rest schematic, C15 |
| pout_stretch | kaods | >= -3 (stretch) | dBm | 1.403 | -1.557 | -4.111 | 2.919 | extracted core, rest schematic, C15 |
| h3_rej | kaods | >= 25 (stretch) | dB | 86.42 | 87.17 | 89.22 | 75.97 | extracted core, rest schematic, C15 |
| core_stable | kaods | >= 20 | dB | 70.58 | 38.63 | 49.15 | 46.58 | extracted core, rest schematic, C15 |
| chain_tt | kaods | >= -6 | dBm | 1.913 |  |  |  | extracted core, rest schematic, C15 |
| chain_corners | kaods | >= -6 | dBm | 1.913 | -0.3445 | -1.755 | 3.519 | extracted core, rest schematic, C15 |
| vco_amp | kaods | >= 0.4, <= 0.8 | V | 0.5678 | 0.5581 | 0.584 | 0.5895 | extracted core, rest schematic, C15 |
| startup | kaods | <= 3 | ns | 1.241 | 1.117 | 1.407 | 1.026 | extracted core, rest schematic, C15 |
| band | kaods | >= 0 | MHz | 483 | 699.3 | 775.1 | 726.9 | extracted core, rest schematic, C15 |
| power | kaods | <= 35 | mW | 23.2 |  |  |  | extracted core, rest schematic, C15 |
| model_match | kaods | <= 1.5 | dB | 0.06286 | 0.3912 | 0.3064 | 0.1132 | model fitted to block runs, extracted core, rest schematic, C15 |
| logic_bench | kaods | <= 0 |  | 0 |  |  |  | logic (Icarus), C15 |
| logic_reset | kaods | <= 0 |  | 0 |  |  |  | logic (Icarus), C15 |
| search_time | kaods | <= 50 | ns | 41.99 |  |  |  | logic (Icarus), C15 |
| flow_route | kaods | <= 0 |  | 0 |  |  |  | routed logic, stock OpenROAD flow, C15 |
| flow_slack_slow | kaods | >= 0 | ns | 0.0198 |  |  |  | routed logic, stock OpenROAD flow, C15 |
| flow_slack_fast | kaods | >= 0 | ns | 0.1142 |  |  |  | routed logic, stock OpenROAD flow, C15 |
| vce_peak | kaods | <= 1.6 | V | 1.356 | 1.221 | 1.126 | 1.534 | extracted core, rest schematic, C15 |
| h4_rej | kaods | >= 30 | dB | 61.2 | 47.54 | 48.88 | 53.33 | extracted core, rest schematic, C15 |
| h6_rej | kaods | >= 30 | dB | 33.6 | 31.33 | 35.66 | 35.11 | extracted core, rest schematic, C15 |
| doubler_vbc_fwd | kaods | <= 0.5 | V | 0.6654 | 0.697 | 0.5659 | 0.7418 | extracted core, rest schematic, C15 |
| driver_vbc_fwd | kaods | <= 0.5 | V | 0.3976 | 0.3333 | 0.3481 | 0.4735 | extracted core, rest schematic, C15 |
| vco_start_code0 | kaods | <= 3 | ns | 1.391 | 1.545 | 2.209 | 1.111 | model fitted to block runs, extracted core, rest schematic, C15 |
| vco_full_scale | kaods | >= 0.7 | V | 0.8946 | 0.7215 | 0.7542 | 1.033 | model fitted to block runs, extracted core, rest schematic, C15 |
| vco_code_step | kaods | <= 8 | % | 5.996 | 6.476 | 7.049 | 6.341 | model fitted to block runs, extracted core, rest schematic, C15 |
| vco_tune_range | kaods | >= 5 | % | 6.771 | 6.895 | 6.528 | 6.456 | model fitted to block runs, extracted core, rest schematic, C15 |
| tail_settle | kaods | <= 2 | ns | 1.338 | 1.499 | 1.685 | 1.138 | schematic, C15 |
| det_cm | kaods | >= 0.3, <= 0.5 | V | 0.3593 | 0.3068 | 0.4145 | 0.3157 | schematic, C15 |
| det_trip | kaods | >= 216, <= 264 | mV | 240 | 234.9 | 257.8 | 235.6 | schematic, C15 |
| det_trip_mc | kaods | >= 216, <= 264 | mV | 228.9 (tt temp=-20 vdd=1.08, 3sigma of 30 samples) |  |  |  | schematic, C15 |
| cmp_offset_mc | kaods | <= 3 | mV | 2.689 (tt temp=-20 vdd=1.08, sigma of 30 samples) |  |  |  | schematic, C15 |
| det_ripple | kaods | <= 5 | mV | 1.61 | 1.33 | 3.47 | 2.4 | schematic, C15 |
| det_droop | kaods | <= 1.5 | ns | 1.007 | 1.051 | 1.08 | 0.793 | schematic, C15 |
| cmp_decision | kaods | <= 300 | ps |  | 455.4 |  |  | schematic, C15 |
| cmp_pass | kaods | >= 8 |  | 8 | 8 | 8 | 8 | schematic, C15 |
| cmp_well_ua | kaods | <= 1 | uA | 0.09446 (ss_hot vdd=1.32) |  |  |  | schematic, C15 |
| cmp_well_fast_hot | kaods | <= 1 | uA | 0.08712 (ff_cold temp=85 vdd=1.32) |  |  |  | schematic, C15 |
| search_cosim | kaods | <= 0 |  | 0 | 0 | 0 | 0 | schematic, C15 |
| thin_oxide | kaods | <= 1.5 | V | 1.322 | 1.273 | 1.233 | 1.345 | extracted core, rest schematic, C15 |
| model_code_order | kaods | >= 5 | mV | 26.11 |  |  |  | model fitted to block runs, extracted core, rest schematic, C15 |
| pout | kaods_core | >= -6 | dBm | 1.403 | -1.557 | -4.111 | 2.919 | extracted, C15 |

flow_slack_slow is timed with dec 0.3 ns after the falling clock edge, which
the comparator misses at the slow corners (455.4 ps at ss_cold, run C7), so
the dec path is not shown to close there.

The chain (benches/chain.sp) runs in the order of a radar's calibration. Step
1 holds the code at 15 and reads every band at vtune 0.2 and 0.9 V, then the
chosen band in 0.1 V steps. Because the VCO runs faster at code 15's larger
swing, a first search at that tune finds the code, two points at that code set
the tune for 24.125 GHz, and the search then runs there. Step 3 holds the
searched code for the start-up and the band edges. The band table (trapezoidal,
1 ps) and the first search (trapezoidal, 2 ps, reltol 1e-2) only choose, so they
run at longer steps than the rest. The tune curve, the points and the search
run gear at 0.5 ps and the start-up and edges gear at 0.25 ps, as every earlier
chain did (the design failures, "Gear where the chain asked for trapezoidal
steps"). Every run but the search is an ngspice of its own,
up to three at a time, and the start-up and edge runs go beside the search at
the first search's code (they run again if the search keeps another). The
deck runs at nice -5, so that the chain, the longest chain of runs in the
sign-off, goes ahead of the other benches on a busy machine. Its other
figures in run C15, with the extracted core:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Band | 4 | 3 | 3 | 7 |
| vtune_code15 V | 0.638 | 0.658 | 0.577 | 0.486 |
| First code | 3 | 8 | 8 | 1 |
| vtune_run V | 0.603 | 0.647 | 0.569 | 0.491 |
| Code | 3 | 8 | 8 | 1 |
| f_out GHz | 24.096 | 24.095 | 24.098 | 24.108 |
| pout dBm | 1.91 | -0.34 | -1.76 | 3.52 |
| vco_amp V | 0.568 | 0.558 | 0.584 | 0.590 |
| search_ns | 33.3 | 33.3 | 33.3 | 41.3 |
| startup_ns | 1.24 | 1.12 | 1.41 | 1.03 |
| Band margin MHz | 483 | 699 | 775 | 727 |
| shift_first_mhz | -188 | -67 | -40 | 26 |
| code_shift_mhz | -140 | -49 | -27 | 44 |
| settle_shift_mhz | -25 | -35 | -32 | -46 |
| wake_ns | 2.41 | 2.75 | 3.28 | 1.99 |
| restart_ns | 2.22 | 2.43 | 3.04 | 1.75 |
| Power mW | 23.2 | 17.2 | 16.6 | 33.8 |

The codes are higher than in runs C3 to C14 (2, 6, 6 and 1). At ss_hot the
output stage's change alone gave code 8 (run OS13, with the band bank as
before), which points at the driver's heavier load on the tank through the
stepped-up T1, not traced further. The band bank's change alone kept band 6
and code 1 at ff_cold (run RT11), and with both changes ff_cold moved to
band 7.

vtune_code15 is the tune that the code-15 curve gives, vtune_run the tune of
the search. code_shift_mhz is the searched code's frequency against the
code-15 curve at vtune_run, and settle_shift_mhz the search's output against a
fresh start at the same code and tune: the tank keeps drifting down for tens
of ns after it starts. wake_ns is the time from power-down release until the
tail current is back within 2% of its value before power-down, and
restart_ns the time until the tank is back at 90% of its amplitude.

The crossings of the ranges (run X1) are in doc/crossings.rst, and the
emitter return of the drawn doubler (run E1) moves pout at ss_hot from
-2.72 dBm to -3.22 dBm.

## Sign-off

The project needs `signoff`, the machine's sign-off command. It runs every
bench at the locked corners and holds each figure to the specification, and
only its last line SIGNOFF PASS means signed off. Two configurations are
signed off. `signoff/kaods.toml` (kind models) judges every block and the
whole chain, with the drawn core simulated from its extraction.
`signoff/kaods_core.toml` (kind analog) judges the drawn core itself: DRC in
the kit's KLayout deck, LVS, and pout on the extracted core at every corner.
The limits are the specification's, in `signoff/kaods.limits.toml` and
`signoff/kaods_core.limits.toml`, equal copies of the locked files. KAODS is
not signed off: the rows and parts still open are listed, each with its
reason, in `signoff/pending`, and the models configuration ends in SIGNOFF
OPEN while every miss is on that list.

## Use

Tools: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus
Verilog, KLayout's Python module (in `$PYTHON_EXE`), the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2`, `signoff`, yosys with read_slang, the stock
OpenROAD flow at `$FLOW_HOME` with OpenROAD and OpenSTA, and Python 3 with the
packages in `requirements.txt` (NumPy, spicelib, pytest, matplotlib, cocotb).

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages, then `make build` |
| `make build` | builds the search logic for co-simulation and draws the core (build/layout/kaods_core.gds) |
| `make test` | the tests: pytest, then both configurations side by side, then the wall and CPU time of every sign-off run (`kaods/ci_time.py`), the sign-off's total CPU and the estimate for two cores |
| `make chain` | the main job: the whole chain at typical, printing its figures |
| `make layout-png` | renders doc/kaods_core_layout.png from the built GDS |
| `make emitter-return` | the core bench at ss_hot with the doubler's emitter return added to the extraction (run E1) |
| `make crossings` | every block's shortest bench at the crossings of the ranges, with doc/crossings.rst's table (run X1) |
| `make band-step` | the chain's band edges at half their step (a recorded run outside CI) |
| `make band-convergence` | the edge runs of a finished chain run at typical (EDGE_RUN, by default CI's), alone, at steps of 0.5 to 0.0625 ps |
| `make powerup` | the whole circuit from a 1 ns ramp of every supply and input with en low, at every corner: when each bias line settles (`benches/powerup.py`, outside CI) |
| `make wake` | the wake deck at every corner: the chain's circuit at the searched code, power-down and release, wake and restart (`benches/wake.py`, outside CI) |
| `make sizing` | rewrites the gm/ID and fT tables in `sizing/` |
| `make model-records MODEL_RUN=Mx` | the model bench at every corner, one at a time, and its records in doc/model/ |
| `make search-table MODEL_RUN=Mx` | tests/cases/search_params.json for the search's cocotb bench, from the records |
| `make flow` | the search logic through the kit's stock OpenROAD flow, with its routing violations and slack at the slow and fast Liberty corners |
| `make phase-noise` | the phase-noise estimate (Leeson, from the tank's small-signal Q and .noise) at every corner, at the operating point in doc/model |
| `make plots` | the datasheet's plots in doc/: tuning, output power and amplitude from the model's records, and the output spectrum from the core bench and the chain at typical |

CI runs `.ci/run`, which installs what it uses, builds, runs `make test`,
prints `signoff/pending` and the run's CPU and wall time.

## Blocks

| Cell | File | Contents |
|---|---|---|
| kaods_vco | cells/kaods_vco.spice | npn13G2 cross-coupled pair (Nx 4), base coupling by cap_cmim, PMOS varactors AC-coupled and biased from vvar |
| kaods_band | cells/kaods_band.spice | 3-bit binary cap_cmim bank with sg13_lv switches |
| kaods_tail | cells/kaods_tail.spice | 4-bit DAC of 65 uA units on a boosted gate line, fixed leg of 17 units, keep-alive leg, cascoded reference copy |
| kaods_bias | cells/kaods_bias.spice | cascoded mirrors from iref, reference currents and vvar |
| kaods_det | cells/kaods_det.spice | npn13G2 peak detector with a replica for the threshold |
| kaods_cmp | cells/kaods_cmp.spice | PMOS-input clocked comparator with an SR latch |
| kaods_core | cells/kaods_core.spice, layout/kaods_core.py | limiting driver and doubler, 8 unit npn13G2 a side each, their feed, bypasses and common-mode snubber; drawn |
| kaods_core_bias | cells/kaods_core_bias.spice | the core's DC bias: reference, PTAT cell for the driver tail, doubler replica |
| kaods_search | rtl/kaods_search.sv | the search logic |
| coils, output network, whole circuit | cells/top/ | kaods_coils.spice, kaods_outnet.spice, kaods_top.spice |

![kaods_core layout](doc/kaods_core_layout.png)

The drawn core, 8264 um2, from `make layout-png`: the driver pair (left of
centre) and the doubler pair (right) each in two rows of 8 kit npn13G2 cells
in common centroid in both axes, with T1's ports between them and out on the
right. Every doubler emitter has its own via stack into the TopMetal ground
plane.

Benches are plain ngspice decks in `benches/` with Python post scripts, and
the measurements they use (spectra over whole cycles and through a flat-top
window, zero crossings, start-up, worst-case picks, raw files, the chain's
timeline) are in the `kaods` package, with the behavioural model
(`kaods/model.py`) and the Leeson estimate of phase noise. `doc/` holds the
datasheet, the model's description and records (doc/model.rst, doc/model/),
the design review, the porting note from the 240 GHz reference chain, the
crossings and the design failures met so far.

## Runs

Each figure in this README and in `doc/` names one of these runs. Where a
run simulates the drawn core it says so; every other block is a schematic.

| Run | Command | Commit | What it gave |
|---|---|---|---|
| F1 | `signoff run signoff/kaods.toml` | f051003 | every bench at every corner; the chain at typical stopped at 33 ns with a vanishing time step, which led to the tighter current tolerance |
| T1 | `signoff sim signoff/kaods.toml chain --corner tt` | 5e6fd8a | the chain at typical with the tighter tolerance, the reference for B1 |
| B1 | `make band-step` (chain at typical, band sweep at 0.125 ps) | 5e6fd8a | band edges against T1 (design review R6) |
| C1 | `.ci/run` on a clean clone, HOME empty | dd3598d | the first chain's figures, all schematic; 1630 s wall, 9480 s CPU on 8 cores |
| C2 | `.ci/run` on a clean clone, HOME empty | 9e53b66 | every figure equal to C1's after the post scripts took one figure printer; 1582 s wall, 9559 s CPU |
| O1 | `signoff sim signoff/kaods.toml core` and `quiet` at ss_hot and ff_cold, schematic core, one output network at a time | fbc4a58 and the networks before it | the output network's attempts in doc/failures.rst |
| S1, S2 | `signoff sim` of quiet at ff_cold on the drawn core, and on the schematic without wire loads | layout branch, merged at 9210d8e | the core's common-mode oscillation (doc/failures.rst) |
| L2 | `signoff sim signoff/kaods_core.toml quiet` at every corner, with the snubber | layout branch, merged at 9210d8e | quiet decay of 45 dB or more at every corner on the drawn core |
| H3 | `signoff sim signoff/kaods.toml chain --corner C` at each corner, extracted core | 16ada8e | the chain with its first search and two points at the 65 uA tail units |
| X1 | `make crossings` | ee99200; cmp again at 1c67e34 and at 9f31582 (run K4), tail_step at 16ada8e, vco at 8936658 | doc/crossings.rst; between the runs came the comparator's as_printed setting (how signoff reads well_ua, no figure), the 65 uA tail units and the vco bench's smooth clock |
| E1 | `make emitter-return` | 1c67e34 | pout at ss_hot on the extracted core, -2.719 dBm, and with the doubler's emitter return from the drawing (4.78 ohm and 1.88 pH a unit stack, 0.093 ohm and 22.3 pH of plane), -3.217 dBm |
| C3 | `.ci/run` on a clean clone, HOME empty | 85b900b | the tables above; 2328 s wall in all; the models configuration 2319 s wall and 13798 s CPU beside the analog one at 133 s and 284 s; the chain 1474 to 1941 s a corner (ss_cold to ff_cold), above the 30-minute aim |
| M1 | `make model-records MODEL_RUN=M1` | 679bb73 | the model at tt, ss_cold and ss_hot (pout_err 0.23 to 0.39 dB); ff_cold stopped on a time step too small at the end of a tuning run |
| M2 | `make model-records MODEL_RUN=M2` | 31c00ca | tt, ss_cold and ss_hot again with the clocked amplitude runs; ff_cold stopped at the halt's breakpoint |
| M3 | `make model-records MODEL_RUN=M3`, then `make search-table MODEL_RUN=M3` | 48f6fb3 | doc/model/*.json, tests/cases/search_params.json and doc/model.rst's table; pout_err 0.22, 0.41, 0.43 and 0.44 dB at tt, ss_cold, ss_hot and ff_cold; 670 to 938 s of CPU a corner with three ngspice at once |
| D1 | `signoff sim signoff/kaods.toml core --corner tt --samples 0 --out build/sim/D1 -j 1` | d1cd233 (circuits as at 85b900b) | the core bench's output spectrum at tt, extracted core; every figure equal to C3's, h6_rej_db 22.67 dB |
| D2 | `signoff sim signoff/kaods.toml chain --corner tt --samples 0 --out build/sim/D2 -j 1` | ab78fdc (circuits as at 85b900b) | the whole circuit after the search at tt, extracted core; every figure equal to C3's; the datasheet's output spectrum (72 GHz at -25.0 dBm); band edges 25.2931 and 23.3958 GHz at the searched code |
| D3 | `signoff sim signoff/kaods.toml core --corner ss_cold,ss_hot,ff_cold --samples 0 --out build/sim/D3 -j 1` | 63b9603 | h6_rej_db 21.72, 25.80 and 24.17 dB; every other figure equal to C3's |
| D4 | `python3 -m kaods.plots doc/model build/sim/D2/spec/chain/tt/chain_search.raw D2 build/sim/D1/spec/core/tt/core.raw D1` | d760afe | the PNGs in doc/ |
| P3 | `make phase-noise` (out build/sim/P3), on the records of run M3 | 8518824 | phase noise at 24 GHz, an estimate: -92.9 to -94.8 dBc/Hz at 1 MHz, loaded Q 9.6 to 10.2, F 9.3 to 12.2, poly resistors 0.8 to 1.6% of the noise |
| B2 | `signoff sim signoff/kaods.toml chain --corner tt --samples 0 --at band_step=1.25e-13 -j 1`, the run of `make band-step` | 7a69fcf (circuits as at 85b900b) | band edges at the searched code 25.2892 and 23.3929 GHz at half the step, against D2's 25.2931 and 23.3958: moves of 3.9 and 2.9 MHz; every other figure equal to C3's |
| FL1 | `python3 flow/run.py` on a copy with the first search | 7a69fcf | the stock flow on the first search: no violations, slack -2.156 ns slow and -0.565 ns fast |
| FL2 | `signoff sim signoff/kaods.toml flow --samples 0 -j 1` | 1677287 | both next trials registered during the settle count: -0.642 and -0.082 ns |
| FL3 | the same | 21c9769 | successive-approximation trial with a one-hot pointer: -0.342 and -0.008 ns, set by the comparator's input |
| FL6 | the same | 8245e17 | the comparator's result registered, outputs budgeted from the registers' clock: -0.178 and +0.123 ns |
| FL14 | the same (`make flow`) | eccddc7 | every output a select between registers: no violations, slack +0.020 ns slow and +0.114 ns fast, 160 cells after synthesis; the same figures twice at 172cc99, once with HOME empty |
| G4 | `signoff sim signoff/kaods.toml logic --samples 0 -j 1` | eccddc7 | cocotb bench around the model (table of run M3): no failure in 104 searches; unknown outputs 0, search time 41.99 ns in Icarus |
| SC5 | `signoff sim signoff/kaods.toml search --corner tt --samples 0 -j 1` | eccddc7 | the d_cosim search bench at tt with the final logic: errors 0 |
| C4 | `.ci/run` on a clean clone, HOME empty | e2a1a56 | the results table until C7; SIGNOFF OPEN for kaods (only cmp_decision fails, pending) and SIGNOFF PASS for kaods_core; the three planted faults caught; 2925 s wall in all, the models configuration 2907 s wall and 17058 s CPU, the chain 1474 to 1974 s a corner, then 628 s of faults |
| C5 | `.ci/run` on a clean clone, HOME empty | dd744a5 | the same verdicts and figures as C4; 3050 s wall in all, the chain 1564 to 2058 s a corner, then 648 s of faults; its chain folders hold the decks of B3 and R1 |
| B3 | `make band-convergence EDGE_RUN=` C5's chain folder at tt | ed97e32 (circuits as at dd744a5) | the edge runs at the searched code alone to 5.5 ns at 0.5, 0.25, 0.125 and 0.0625 ps: each halving moves the edges 4.1, 5.3 and 4.5 MHz at vtune 0.2 V and 3.3, 3.9 and 2.8 MHz at 0.9 V |
| R1 | C5's chain search deck at ff_cold, run alone by hand with reltol 1e-3 and again as it stands | dd744a5 | pout 0.99 and 2.61 dBm against 2.22 in C5's session; 633 and 722 s |
| R2 to R5 | C5's first model tuning run at tt (vtune 0.2, 0.3 and 0.4 V), run alone by hand: reltol 1e-3 (R2), KLU (R3, vtune 0.2 V only), the tail's fixed leg merged into one switch and one source (R4, 0.2 V), and 2 ns of it with `rusage all` (R5) | dd744a5 | 39 to 40, 38 and 42 s a tune point against 40 to 44 s as it stands (run alone, R2, and in C5); 1627 equations, about 4 iterations a time point, 86% of the analysis in device loading |
| M4 | `signoff sim signoff/kaods.toml model --corner tt --samples 0 --out DIR -j 1`, three ngspice at once | ed97e32 | every figure equal to C4's; 291 s wall and 598 s CPU |
| K0 to K4 | `signoff sim signoff/kaods.toml cmp --samples 0 -j 1` and the cmp bench at the crossings as `make crossings` runs it | dd744a5 (K0), cell variants (K1 to K3), 9f31582 (K4) | the comparator's miss at fast_wcs, 85 C and 1.32 V and its attempts (doc/failures.rst); K4 the cmp rows of doc/crossings.rst, 8 of 8 everywhere, 455.4 ps at ss_cold |
| K5 | `signoff sim signoff/kaods.toml search --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1` | 9f31582 | errors 0 at every corner |
| K6 | `signoff sim signoff/kaods.toml threshold --corner tt --samples 30 -j 1` | 9f31582 | offset 2.689 mV sigma, trip 228.95 to 253.07 mV (3 sigma) |
| K7 | `signoff sim signoff/kaods.toml chain --corner ss_cold --samples 0 -j 1` | 9f31582 | every chain figure at ss_cold equal to C4's |
| TS1 | `signoff sim signoff/kaods.toml tail_step --corner C --samples 0 -j 1` at every corner | 5771b90 | the drain-switched tail: settle_ns 1.206, 1.305, 1.481 and 1.046 at tt, ss_cold, ss_hot and ff_cold, line steps 33 to 65 mV |
| TS2 | the same at tt and ss_hot | dd744a5 | the steered tail: 1.338 and 1.685 ns, as in C4 |
| V1 | `signoff sim signoff/kaods.toml vco --corner tt --samples 0 -j 1` | 5771b90 | every vco row at tt held with the drain-switched tail (code-0 start 1.370 ns, full scale 0.9572 V, code step 6.001%, tune range 6.373%) |
| W1 to W8 | `python3 benches/wake.py CORNER [--trial benches/wake_trials/X.patch]` (`make wake` runs every corner with the cell as it stands), whole circuit at the searched code, extracted core | 0061aea, where the trials of W3 to W8 sit on the drain-switched cell; that cell alone is benches/wake_trials/drain_switched.patch | wake and restart after power-down: the steered tail (W1, 3.74 ns at ss_hot), the drain-switched tail (W2) and the attempts in doc/failures.rst (W3 to W8) |
| H4 | `signoff sim signoff/kaods.toml chain --corner C --samples 0 -j 1` at every corner | 5771b90 merged with 9f31582 | the chain with the drain-switched tail and the skewed comparator: every chain row held (pdc 19.42 mW at tt, wake 2.75 to 3.63 ns at ss_cold and ss_hot) |
| C6 | `.ci/run` on a clean clone, HOME empty | 330a86d | with the drain-switched tail: the model bench lost a tuning run at ss_hot (operating point after a reset) and at ff_cold (time step at a band switch), so model_match had no value there; every other row as in C5 but cmp_decision 455.4 ps; 3421 s wall |
| Z1 | C6's two failed tuning decks run alone by hand, with the drain-switched and with the steered tail | 330a86d | the drain-switched tail fails both again, the steered one runs through both |
| C7 | `.ci/run` on a clean clone, HOME empty | 7d4c967 | the results table; SIGNOFF OPEN for kaods (only cmp_decision fails, 455.4 ps, pending) and SIGNOFF PASS for kaods_core; the three planted faults caught in 315 s; 3116 s wall in all, the models configuration 3092 s wall and 19617 s CPU, the chain 1711 to 2137 s of CPU and 1960 to 2391 s of wall a corner; every other figure equal to C5's to four digits |
| C9 | `.ci/run` on a clean clone, HOME empty, 8 cores | e9a07b5 | the results table; SIGNOFF OPEN for kaods (only cmp_decision fails, pending) and SIGNOFF PASS for kaods_core; the three planted faults caught in 623 s; 5760 s wall in all, the models configuration 5721 s of wall and 29524 s of CPU, the analog one 649 s of CPU; the chain 3063 to 3317 s of CPU a corner and up to 3921 s of wall (ff_cold), the model bench 7151 s of CPU over four corners, the core bench 4652 s, the threshold 2942 s; the estimate for two cores 15123 s, over CI's 7200 s; every figure equal to C7's but the vco rows |
| CB0 | `signoff sim signoff/kaods.toml chain --corner tt --samples 0 -j 1` | d7564e4 (circuits and chain as at 7a0039b) | the chain at typical from the deck before its steps ran in parallel: every figure equal to C7's; 3246 s of CPU and 3260 s of wall (band table 434 s, tune curve 539 s, first search 447 s, points 130 s, search 1287 s, start-up and edges 420 s) |
| C10 | `.ci/run` on a clean clone, HOME empty, alone on a second 8-core machine of the kind | 63afc68 | every row figure equal to C9's; SIGNOFF OPEN for kaods (only cmp_decision fails, pending), SIGNOFF PASS for kaods_core; faults 3 of 3 in 326 s; 2172 s wall; 13925 s of sign-off CPU (chain 1401 to 1809 s a corner and up to 1475 s of wall, model bench 721 to 986 s a corner and 954 to 1034 s of wall, core 2102 s, threshold 1540 s) |
| C7A | `taskset -c 2-7 bash .ci/run` on a clean clone, HOME empty, at the same time as C11 on the other two cores | 7a0039b | the main of the third revision's red run, measured beside C10 on the same machine: green, 3355 s wall, about 17580 s of sign-off CPU (chain 1494 to 1968 s a corner and up to 2211 s of wall) |
| C11 | `taskset -c 0,1 bash .ci/run` on a clean clone, HOME empty | d589f52 | the whole CI on two cores: rc 0, every figure in values.csv equal to C10's, faults 3 of 3 in 510 s; 7457 s wall, over CI's 7200 s; 13804 s of sign-off CPU against a printed estimate of 6916 s |
| C12 | `.ci/run` on a clean clone, HOME empty, alone on the machine of C10 | afcb2ec | green, every figure in values.csv equal to C10's, faults 3 of 3 in 318 s; 2389 s wall, 15418 s of sign-off CPU (every run 11 to 15% dearer than in C10); with the runs beside the search at the default priority, the model bench 1128 to 1243 s of wall, so that change was taken out |
| C13 | `.ci/run` on a clean clone, HOME empty, alone on the machine of C10 | f6e256d | green, values.csv identical to C10's, SIGNOFF OPEN for kaods (only cmp_decision), SIGNOFF PASS for kaods_core, faults 3 of 3 in 304 s; 14609 s of sign-off CPU; chain 1491 to 1963 s of CPU and up to 1602 s of wall a corner, model bench 785 to 1057 s of CPU and 1002 to 1125 s of wall |
| C14 | `.ci/run` on a fresh clone with shared beside it, HOME empty, CI=true, alone on the machine of C10 | ba8a033 | the code as it stands: green in 2096 s, values.csv identical to C10's, SIGNOFF OPEN for kaods (only cmp_decision), SIGNOFF PASS for kaods_core, faults 3 of 3 in 289 s; 13410 s of sign-off CPU; chain 1346 to 1765 s of CPU and up to 1461 s of wall a corner, model bench 727 to 969 s of CPU and 966 to 1011 s of wall |
| MV1 to MV3 | `signoff sim signoff/kaods.toml model --corner C --samples 0 -j 1` at tt (MV1), ss_hot (MV2), ss_cold and ff_cold (MV3) | ad65027 | the model bench with its start-up run at code 0: every earlier model figure unchanged (at tt the record is the same byte for byte as d7564e4's), 1276 to 2283 s of CPU a corner on a shared machine; the vco rows' figures from the model bench (README results from C9) |
| FM1 | the model bench at tt in a copy with tests/faults/tail_bit3_units_on_bit2.patch | ad65027 | model_code_order -212.0 mV, so the fault is caught (vco_code_step 26.98% too) |
| F1 to F4 | each planted fault's row bench at tt in a patched copy (core, tail_step, logic, and LVS after `make layout`) | 47c5307, d7564e4 | pout -18.17 dBm (caught), tail_settle 1.338 ns (the tail fault is not caught there, so it stays on the model), logic_bench 104 failures, LVS 3 against 4 npn13g2; each fault already sits on its cheapest row |
| TH1 to TH4 | `signoff sim signoff/kaods.toml threshold --corner tt --samples 30 --at vdd=1.08 --at temp=-20` | d7564e4 (TH1), trial variants (TH2, TH3), 0ab78e1 (TH4) | today's deck 228.949 / 253.072 mV and 2.68929 mV sigma (TH1); a 2 ps step moved five offsets by one or two bisection steps (TH2, TH3); trials ending at 4.15 ns gave the same values.csv as TH1 (TH4) |
| CH1, CT1 | `signoff sim signoff/kaods.toml chain --corner C --samples 0 -j 1 --at choose_only=1` with trial steps | 6d5cc9e and trials | the choosing steps trapezoidal (curve too) and the first search at 4 ps: the curve read 6.5 MHz high at tt, vtune_run moved 0.8 to 1.7 mV, and the 4 ps first search stopped at ff_cold; which led to the gear finding |
| CH2 | `signoff sim signoff/kaods.toml chain --corner C --samples 0 -j 1 --at choose_only=1` at every corner, two workers | d6e44d4 | band 4 / 3 / 3 / 6, vtune_code15 0.61080 / 0.63389 / 0.54200 / 0.58729 V, first code 2 / 6 / 6 / 1, vtune_run 0.57701 / 0.62447 / 0.53732 / 0.55798 V at tt, ss_cold, ss_hot and ff_cold: C7's choices; 1206 to 1480 s of CPU a corner |
| CR1, CR2 | `signoff sim signoff/kaods.toml chain --corner C --samples 0 -j 1` at tt and ss_hot | 66562b6 (CR1), d6e44d4 (CR2) | every chain figure equal to C7's at tt and ss_hot; 3593 and 3245 s of CPU and 2280 and 2284 s of wall on a shared machine, the search 1514 and 1658 s of it |
| RT1, RT2 | `signoff sim signoff/kaods.toml ratings --corner C --samples 0 -j 1 --at band=B` for every band at ff_cold (RT1) and ss_cold (RT2) | 72a3e6a, deck as at 9c325d4 | the off drains at vcc: band 0 swings most (1.354 and 1.040 V) and gives 1.819 V (bit-2 switch, source to bulk, vtune 0.2 V) at ff_cold and 1.462 V at ss_cold, against 1.5 V |
| RT3 to RT6 | `signoff sim signoff/kaods.toml ratings --corner C --samples 0 -j 1` at ff_cold (RT3), ss_cold (RT4), ff_cold with `--at step=0.5e-12` (RT5), tt and ss_hot (RT6) | 9c325d4 | the off drains on their 0.9 V line: 1.378, 1.274, 1.310 and 1.229 V at ff_cold, ss_cold, tt and ss_hot; 1.370 V at a 0.5 ps step, so 1 ps stays; 35 to 63 s of CPU a corner |
| RT7, RT8 | `signoff sim signoff/kaods.toml model --corner C --samples 0 -j 1` at ff_cold and ss_cold | e4c45a7 | after the off-drain line: tune range 6.233 and 6.811%, full scale 1.082 and 0.746 V, code step 6.34 and 6.38%, start-up at code 0 1.164 and 1.541 ns |
| RT9, RT10 | the ratings bench at every band, ff_cold and ss_cold | 0d51c45 | band 0 still the worst band (1.378 and 1.274 V); in the other bands the on switches' gates set 1.36 to 1.37 V at ff_cold |
| RT11 | `signoff sim signoff/kaods.toml chain --corner ff_cold --samples 0 -j 1` | 0d51c45 | band 6, code 1, band margin 508.1 MHz, 24.092 GHz, vco_amp 0.640 V, pout 2.22 dBm, 30.15 mW (output stage as before); 1638 s of CPU |
| OS1 | `signoff sim signoff/kaods.toml core --corner C --samples 0 -j 1` at ff_cold and ss_hot, extracted core | 6225ab0 | the output stage before its change: doubler VCE 0.184 V and 0.812 V forward, driver 0.116 V and 0.659 V forward at ff_cold; h6_rej 24.2 and 25.8 dB; 69 s of CPU at ff_cold |
| OS2 to OS2M2 | the core bench at ss_hot and ff_cold with trial networks and transformers (OS2 through signoff, the rest on copies of its deck), extracted core | 6225ab0 and trials | the saturation attempts in doc/failures.rst ("Both pairs in hard saturation"): T1 1:1.41 at 0.6 and 1.2 nH, feeds of 19 to 40 ohm, a collector 48 GHz trap, replica feeds, T1 1:1.94 |
| OS3 | the core bench at every corner, extracted core | 9dbb653 | 19 ohm feed and T1 1:1.72: doubler 0.48 to 0.72 V forward, driver 0.36 to 0.44 V, pout -4.29 dBm at ss_hot |
| OS4, OS4Q30 | `signoff sim signoff/kaods.toml quiet` at ff_cold and ss_hot (OS4), on a copy with a 30 ohm feed at ff_cold (OS4Q30) | 9fbc5f4 | decay 1.6 dB at ff_cold with 19 ohm, 33.1 dB with 30 ohm |
| OS7, OS8 | the core and quiet benches at every corner, extracted core | 1348864 | 30 ohm feed: doubler 0.540 to 0.731 V forward, pout -4.33 dBm at ss_hot; quiet 33.1 to 61.3 dB |
| OS9, OS9T5, OS9TH | `signoff sim signoff/kaods.toml core --corner tt --at vdd=1.08 --at temp=-20 --samples 30` (OS9), one sample and ss_hot on copies with a 12 GHz port trap (OS9T5, OS9TH) | 1348864 and the trap | fund_rej_mc 14.9 dB without the trap; with it the worst sample 27.3 -> 39.5 dB, and at ss_hot pout -4.11 dBm, h6_rej 35.7 dB, doubler 0.566 V and driver 0.348 V forward, vce_peak 1.126 V |
| OS10, OS11 | the core bench at tt, ss_cold and ff_cold and quiet at ff_cold, extracted core | 1a6a82f | pout 1.40, -1.56 and 2.92 dBm, h6_rej 33.6, 31.3 and 35.1 dB, doubler 0.665, 0.697 and 0.742 V forward, driver 0.398, 0.333 and 0.473 V, vce_peak 1.534 V at ff_cold; 135 s of CPU at ff_cold; quiet 46.6 dB |
| OS12 | the core bench's 30 mismatch samples at 1.08 V and -20 C | 1a6a82f | fund_rej_mc 25.65 dB (sigma 8.5 dB), about 95 s of CPU a sample |
| OS13, OS14, OS15 | the chain at ss_hot, the model bench at tt, quiet at ss_hot | 1a6a82f | chain pout -1.75 dBm, code 8, 24.098 GHz, 16.5 mW, band margin 755 MHz; pout_err 0.086 dB; quiet 49.1 dB (band bank as before the off-drain line) |
| OS16 | the core bench at ss_hot on a copy with tests/faults/core_bias_ptat_resistor.patch | 1348864 | pout -27.8 dBm, so the planted fault is still caught |
| C15 | `.ci/run` on a fresh clone with shared beside it, HOME empty, CI=true, alone on the machine of C10 | ea5dbbd | the output stage and band bank changed for their ratings: green in 3579 s, SIGNOFF OPEN for kaods (cmp_decision and doubler_vbc_fwd, both pending), SIGNOFF PASS for kaods_core, faults 3 of 3 in 428 s; 20628 s of sign-off CPU (chain 1836 to 2959 s a corner and up to 2531 s of wall, model bench 914 to 1632 s, core 3678 s over 34 runs, ratings 57 to 103 s a corner); the results table above |
| TR0, TR1 | `signoff sim signoff/kaods.toml model --corner tt --samples 0 -j 1`, alone, as built (TR0) and on a copy without the collector 48 GHz trap and the 12 and 72 GHz port traps (TR1) | dd9eb21 | 935 s and 642 s of CPU: the three traps account for most of the model bench's rise in C15; TR0's pout_err 0.0629 dB equals C15's |
| PN1 | `python3 benches/powerup.py CORNER` with a transient noise source (`trnoise(1.2u 10p 0 0)`) across the tank, idle at every corner and with en at 250 ns at ss_hot and ff_cold, schematic and extracted core | 0ca98e7 and the deck's first cut | stopped with a vanishing time step at tt (212 ns, VCO pair) and at ff_cold (84 to 135 ns, doubler); at tt with en 9 ns after the ramp the search failed (code 15, fail set), and at ss_hot from the operating point it kept code 8; the runs at ss_cold and ss_hot were stopped unfinished |
| PU1 | `python3 benches/powerup.py CORNER`, the command of `make powerup`, for the four corners side by side (en low, 300 ns), schematic | 10f55f3 | the VCO's current within 2% of its final value 188.3, 187.7, 202.4 and 173.2 ns after the 1 ns ramp at tt, ss_cold, ss_hot and ff_cold; the tail's PMOS diode gate (pb) within 5 mV 156.0, 156.5, 173.3 and 140.6 ns after it; at code 15 the tank at 0.934, 0.724, 0.766 and 1.050 V differential peak and the doubler's collectors at 1.373, 1.216, 1.130 and 1.609 V over the last 20 ns; 4083 to 5374 s of CPU a corner, and 8516 s at ff_cold, which ran beside CI run C17 |
| PU2 | `python3 benches/powerup.py tt --en 10 --stop 60`, schematic | 10f55f3 | en 9 ns after the ramp: done 33.5 ns after en with fail set and code 15, the tank at 0.14 mV |
| PU3 | `python3 benches/powerup.py ss_hot --en 250`, schematic | 10f55f3 | en 249 ns after the ramp: code 8, fail low, done 33.5 ns after en, the tank at 0.595 V differential peak |
| PU4 | `python3 benches/powerup.py ff_cold --en 250`, schematic | 10f55f3 | stopped unfinished at 234 ns, before en, to leave its core to PU1 at ff_cold while CI run C17 ran |
| PU5, PU6 | `python3 benches/powerup.py CORNER --from-op --en 10 --stop 60` at ss_hot (PU5) and ff_cold (PU6), schematic | 10f55f3 | from the operating point: code 8 and 1, fail low, the tank at 0.595 and 0.598 V after the search; at ff_cold, code 15 held until en: the tank at 1.05 V differential peak and the doubler's collectors at 1.611 V from 4 to 10 ns (1.698 V while the tank starts); in the search 1.728 V at the trial of code 8, 1.610 V at code 4, 1.543 V at code 2 and 1.47 V once code 1 is kept |
| C17 | `.ci/run` on a fresh clone with shared beside it, HOME empty, CI=true, on an 8-core machine of the project's kind beside the power-up runs PU1 at ff_cold and PU4 | 10f55f3 | green in 4410 s; the results table made from its values.csv is identical to C15's; SIGNOFF OPEN for kaods (cmp_decision and doubler_vbc_fwd, both pending), SIGNOFF PASS for kaods_core, faults 3 of 3 in 468 s; 24830 s of sign-off CPU on a machine loaded past its 8 cores, so its times do not stand for a quiet machine |
