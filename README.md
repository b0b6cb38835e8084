# KAODS: 24 GHz carrier source on IHP SG13G2

KAODS makes the 24.00 to 24.25 GHz carrier of a wearable Doppler vital-sign
radar from one 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). A 12 GHz LC VCO
drives a limiting npn13G2 driver, which feeds a balanced push-push doubler
through a transformer. The doubler's tied collectors sit in a 24 GHz tank and
a high-pass L-section matches that node to 50 ohm. At enable, a
SystemVerilog search sets the VCO's tail DAC to the lowest code whose
amplitude clears a peak-detector threshold, plus one code, so the VCO runs at
the least current that still gives the doubler its drive and the oscillator
its start-up margin at every corner.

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

Figures are from the schematic, taken by `signoff run signoff/kaods.toml`
(run F1 in the table of runs below). Power counts vcc only; the bench
supplies iref = 50 uA, thr_p = 1.12 V and thr_n = 0.95 V.

RESULTS_TABLE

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

RUNS_TABLE
