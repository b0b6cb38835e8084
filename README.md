# KAODS: 24 GHz carrier source on IHP SG13G2

KAODS makes the 24.00 to 24.25 GHz carrier of a wearable Doppler vital-sign
radar from one 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). A 12 GHz LC VCO
drives a limiting npn13G2 driver, which feeds a balanced push-push doubler
through a transformer. The doubler's tied collectors sit in a 24 GHz tank and
a high-pass L-section matches that node to 50 ohm. At enable, a
SystemVerilog search sets the VCO's tail DAC to the lowest code whose
amplitude clears a peak-detector threshold, plus one code, so the VCO's pair
runs at the least current that still gives the doubler its drive and the
oscillator its start-up margin at every corner. In this first cut the tail
steers its unused units into a dump, so the supply current does not yet fall
with the code (listed in `signoff/pending`).

Every block is a hand-written SPICE subcircuit on the kit's devices, and every
coil is a lumped model with Q 10. The core is not drawn yet, so every figure
below comes from the schematic (with junction areas and estimated wire loads).

```
 iref ─► kaods_bias ─► tail, detector and core references, varactor bias

 vtune ─►┌──────────────┐ tp,tn ┌─────────────── kaods_core ───────────────┐
 b[2:0] ►│ kaods_vco    ├──────►│ driver pair ═ T1 ═ doubler pair, tied out ├─► L_out, series C ─► rfout, 50 ohm
         │ kaods_band   │       └───────────────────────────────────────────┘
         │ L_vco        │
         └──┬────────┬──┘
       tail │        │ tp,tn
   ┌────────┴──┐  ┌──┴────────┐ vdet, vrep ┌───────────┐ dec ┌──────────────┐
   │ kaods_tail│  │ kaods_det ├───────────►│ kaods_cmp ├────►│ kaods_search ├─► done, fail
   │ 4-bit DAC │  └─────▲─────┘            └─────▲─────┘     └──┬───────────┘
   └─────▲─────┘  thr_p, thr_n              clk ─┴──────────────┘ en
         └──── code[3:0] through sg13g2_buf_1 ──────────────────────┘
```

## Results

Figures are from the schematic, taken by `signoff run signoff/kaods.toml` in
run C1 (the table of runs is at the end). Power counts vcc only; the bench
supplies iref = 50 uA, thr_p = 1.12 V and thr_n = 0.95 V. The table holds every
row of the specification's lock and of the project's own budgets, as the worst
value at each corner. It was written by
`python3 -m kaods.results build/signoff/kaods/spec/values.csv C1` from run C1.
A row with no figure belongs to a part not built yet; it is listed in
`signoff/pending`, as is every row still missed.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| pout | >= -6 | dBm | 0.3548 | -0.1071 | -2.559 | 2.339 | schematic, C1 |
| fund_rej | >= 20 | dB | 112.5 | 93.96 | 110.7 | 80.76 | schematic, C1 |
| fund_rej_mc | >= 20 | dB | 34.47 (tt temp=-20 vdd=1.08, 3sigma of 30 samples) |  |  |  | schematic, C1 |
| pout_stretch | >= -3 (stretch) | dBm | 0.3548 | -0.1071 | -2.559 | 2.339 | schematic, C1 |
| h3_rej | >= 25 (stretch) | dB | 113.9 | 92.7 | 110.1 | 70.25 | schematic, C1 |
| core_stable | >= 20 | dB | 66.74 | 63.95 | 46.07 | 69.32 | schematic, C1 |
| chain_tt | >= -6 | dBm | 1.013 |  |  |  | schematic, C1 |
| chain_corners | >= -6 | dBm | 1.013 | 0.03983 | -1.893 | 3.426 | schematic, C1 |
| vco_amp | >= 0.4, <= 0.8 | V | 0.5575 | 0.5251 | 0.55 | 0.6841 | schematic, C1 |
| startup | <= 3 | ns | 1.444 | 1.16 | 1.651 | 1.088 | schematic, C1 |
| band | >= 0 | MHz | 578.9 | 643.8 | 744 | 673.8 | schematic, C1 |
| power | <= 35 | mW | 17.96 |  |  |  | schematic, C1 |
| model_match | <= 1.5 | dB |  |  |  |  | no figure in this run |
| logic_bench | <= 0 |  |  |  |  |  | no figure in this run |
| logic_reset | <= 0 |  | 0 |  |  |  | logic (Icarus), C1 |
| search_time | <= 50 | ns | 41.99 |  |  |  | logic (Icarus), C1 |
| flow_route | <= 0 |  |  |  |  |  | no figure in this run |
| flow_slack_slow | >= 0 | ns |  |  |  |  | no figure in this run |
| flow_slack_fast | >= 0 | ns |  |  |  |  | no figure in this run |
| vce_peak | <= 1.6 | V | 1.23 | 1.082 | 0.9646 | 1.546 | schematic, C1 |
| vco_start_code0 | <= 3 | ns | 1.733 | 2.056 | 3.505 | 1.169 | schematic, C1 |
| vco_full_scale | >= 0.7 | V | 0.8698 | 0.5648 | 0.599 | 1.118 | schematic, C1 |
| vco_code_step | <= 8 | % | 7.214 | 7.93 | 10.03 | 6.041 | schematic, C1 |
| vco_tune_range | >= 5 | % | 6.425 | 6.469 | 6.15 | 6.036 | schematic, C1 |
| tail_settle | <= 2 | ns | 1.064 | 1.269 | 1.417 | 0.854 | schematic, C1 |
| det_cm | >= 0.3, <= 0.5 | V | 0.3593 | 0.3068 | 0.4145 | 0.3157 | schematic, C1 |
| det_trip | >= 216, <= 264 | mV | 240 | 234.9 | 257.8 | 235.6 | schematic, C1 |
| det_ripple | <= 5 | mV | 1.61 | 1.33 | 3.47 | 2.4 | schematic, C1 |
| det_droop | <= 1.5 | ns | 1.007 | 1.051 | 1.08 | 0.793 | schematic, C1 |
| cmp_decision | <= 300 | ps |  | 461.9 |  |  | schematic, C1 |
| cmp_pass | >= 8 |  | 8 | 8 | 8 | 8 | schematic, C1 |
| search_cosim | <= 0 |  | 0 | 0 | 0 | 0 | schematic, C1 |

The chain's other figures in run C1 (the search lands a code and no fail at
every corner):

| Corner | Code | search_ns | Output GHz | wake_ns | restart_ns | Best band |
|---|---|---|---|---|---|---|
| tt | 3 | 33.3 | 24.86 | 2.71 | 2.65 | 5 |
| ss_cold | 11 | 33.3 | 24.61 | 2.79 | 2.53 | 3 |
| ss_hot | 11 | 33.3 | 24.12 | 3.72 | 3.61 | 3 |
| ff_cold | 1 | 41.3 | 25.73 | 2.01 | 1.74 | 7 |

The output frequency is the one the chain ran at during the search (band 3,
vtune 0.55 V); the band sweep then finds a band that covers 24.00 to 24.25 GHz
at every corner. wake_ns is the time from power-down release until the tail
current is back within 2% of its value before power-down, and restart_ns the
time until the tank is back at 90% of its amplitude.

## Sign-off

The project needs `signoff`, the machine's sign-off command. It runs every
bench at the locked corners and holds each figure to the specification, and
only its last line SIGNOFF PASS means signed off. KAODS is not signed off: the
rows and parts still open are listed, each with its reason, in
`signoff/pending`, and the run ends in SIGNOFF OPEN while every miss is on that
list. The limits are the specification's, in `signoff/kaods.limits.toml`, an
equal copy of the locked file.

## Use

Tools: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus
Verilog, the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`, `signoff`, and Python 3
with the packages in `requirements.txt` (NumPy, spicelib, pytest, matplotlib).

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages and builds the search logic for co-simulation |
| `make chain` | the main job: the whole chain at typical, printing its figures |
| `make test` | the tests: pytest, then `signoff run signoff/kaods.toml` whole |
| `make band-step` | the chain's band sweep at half its step (a recorded run outside CI) |
| `make sizing` | rewrites the gm/ID and fT tables in `sizing/` |

CI runs `.ci/run`, which installs what it uses, builds, runs `make test`,
prints `signoff/pending` and the run's CPU and wall time.

## Blocks

| Cell | File | Contents |
|---|---|---|
| kaods_vco | cells/kaods_vco.spice | npn13G2 cross-coupled pair (Nx 4), base coupling by cap_cmim, PMOS varactors AC-coupled and biased from vvar |
| kaods_band | cells/kaods_band.spice | 3-bit binary cap_cmim bank with sg13_lv switches |
| kaods_tail | cells/kaods_tail.spice | 4-bit DAC of 50 uA units on a boosted gate line, fixed leg of 15 units, keep-alive leg |
| kaods_bias | cells/kaods_bias.spice | cascoded mirrors from iref, reference currents and vvar |
| kaods_det | cells/kaods_det.spice | npn13G2 peak detector with a replica for the threshold |
| kaods_cmp | cells/kaods_cmp.spice | PMOS-input clocked comparator with an SR latch |
| kaods_core | cells/kaods_core.spice | limiting driver and doubler, 8 unit npn13G2 a side each, their bias and feed |
| kaods_search | rtl/kaods_search.sv | the search logic |
| coils, output network, whole circuit | cells/top/ | kaods_coils.spice, kaods_outnet.spice, kaods_top.spice |

Benches are plain ngspice decks in `benches/` with Python post scripts, and
the measurements they use (spectra over whole cycles, zero crossings,
start-up, worst-case picks, raw files) are in the `kaods` package.
`doc/` holds the design review, the porting note from the 240 GHz reference
chain and the design failures met so far.

## Runs

Each figure in this README and in `doc/` names one of these runs. All are
schematic simulations of the circuits at the commit named.

| Run | Command | Commit | What it gave |
|---|---|---|---|
| F1 | `signoff run signoff/kaods.toml` | f051003 | every bench at every corner; the chain at typical stopped at 33 ns with a vanishing time step, which led to the tighter current tolerance |
| T1 | `signoff sim signoff/kaods.toml chain --corner tt` | 5e6fd8a | the chain at typical with the tighter tolerance, the reference for B1 |
| B1 | `make band-step` (chain at typical, band sweep at 0.125 ps) | 5e6fd8a | band edges against T1 (design review R6) |
| C1 | `.ci/run` on a clean clone, HOME empty | dd3598d | the table above; 1630 s wall, 9480 s CPU on 8 cores |
| C2 | `.ci/run` on a clean clone, HOME empty | 9e53b66 | every figure equal to C1's after the post scripts took one figure printer; 1582 s wall, 9559 s CPU |
