"""Power-down and restart of the whole circuit at a held code, outside CI (make wake)."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import chain_steps  # noqa: E402
import model as model_bench  # noqa: E402
from kaods import chain, measure, raw  # noqa: E402

NS = 1e-9
CONFIG = ROOT / "signoff/kaods.toml"
LIMITS = ROOT / "signoff/kaods.limits.toml"
EXTRACTED = ROOT / "build/extracted"
MODELS = "libs.tech/ngspice/models"

# The code that the chain's search settled on in run C4. Band and Vtune are the
# model's, from its record in doc/model.
CHAIN_CODES = {"tt": 2, "ss_cold": 6, "ss_hot": 6, "ff_cold": 1}

# From the 1 mV kick the tank reaches full swing within about 2.5 ns, and its
# amplitude is flat to 0.1% well before power-down.
PD_AT = 8.0 * NS
PD_RELEASE = PD_AT + 5.0 * NS
STOP = PD_RELEASE + 5.0 * NS
STEADY_AT = PD_AT - 0.2 * NS
AMP_WINDOW = (PD_AT - 2.0 * NS, PD_AT)
PD_WINDOW = (PD_RELEASE - 1.0 * NS, PD_RELEASE)
VECTORS = ("v(tp) v(tn) v(vcc) i(vsup) v(pd) v(xtop.tail) v(xtop.xtail.line) "
           "@q.xtop.xvco.xq1.qnpn13g2[ie] @q.xtop.xvco.xq2.qnpn13g2[ie]")
RUN = "wake"


class WakeError(Exception):
    pass


def corner_settings(name):
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise WakeError(f"no corner {name!r} in {LIMITS.name}; have {', '.join(corners)}")
    return corners[name]


def kit_path():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not (kit / MODELS).is_dir():
        raise WakeError(f"no kit models under {kit}; is PDK_ROOT set?")
    return kit


def header(corner, kit):
    """Models, options, temperature and supply for one corner, as the sign-off runs write them."""
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                ("cornerDIO.lib", f"dio_{process}")]
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".lib {kit / MODELS / library} {section}" for library, section in sections]
    lines += [f".include {kit / MODELS / 'sg13g2_bondpad.lib'}", f".option seed=1 {options}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def trial_cells(patch, folder):
    """A copy of cells/ in the run folder with a trial's patch applied."""
    copy = folder / "trial"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "cells", copy / "cells")
    result = subprocess.run(["patch", "--batch", "-p1", "-s", "-d", str(copy), "-i", str(Path(patch).resolve())],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise WakeError(f"{patch} does not apply: {result.stdout.strip()} {result.stderr.strip()}")
    return copy


def netlist(base, extracted=True):
    """Every cell of the configuration: the drawn ones as extracted (or, with
    extracted false, as schematics too), the rest as schematics under `base`."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    library = config["library"]
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")} if extracted else set()
    parts = []
    for cell in library["cells"]:
        if cell in drawn:
            path = EXTRACTED / f"{cell}.spice"
            if not path.is_file():
                raise WakeError(f"{path} is missing: run `signoff extract signoff/kaods.toml {cell}` first")
        else:
            path = base / library["schematic"].format(cell=cell)
        if not path.is_file():
            raise WakeError(f"{path}: no such cell netlist")
        parts.append(path.read_text())
    return "\n".join(parts)


def chain_point(corner):
    """Band and Vtune from the model's record of the corner."""
    record = json.loads((ROOT / "doc/model" / f"{corner}.json").read_text())
    prediction = record["prediction"]
    return int(prediction["band"]), float(prediction["vtune_v"])


def wake_deck(band, tune, code, env, vdd, base, extra=""):
    sources = chain.point_sources(band, tune, vdd)
    sources["vpd"] = chain.step_wave([vdd, 0.0], [PD_AT, PD_RELEASE], 0.0)
    vectors = f"{VECTORS} {extra}".strip()
    control = model_bench.halted(chain_steps.run_lines(RUN, sources, "search_step", STOP, vectors, first=True), STOP)
    circuit = model_bench.whole_circuit(code, env)
    top = f"{ROOT}/cells/top/"
    if top not in circuit:
        raise WakeError("the chain deck includes no cells from cells/top")
    circuit = circuit.replace(top, f"{base}/cells/top/")
    return model_bench.deck(f"power-down and restart at band {band}, vtune {tune:.4f} V, code {code}",
                            circuit, control, env)


def figures(run):
    """Wake and restart as the chain's post script reads them, and the currents around power-down."""
    model_bench.check_span(run, STOP, RUN)
    t = run.time
    diff = model_bench.tank(run)
    amplitude = measure.peak_amplitude(t, diff, *AMP_WINDOW)
    f_vco = measure.frequency(t, diff, *AMP_WINDOW)
    period = 1 / f_vco

    tail = -(run["i(@q.xtop.xvco.xq1.qnpn13g2[ie])"] + run["i(@q.xtop.xvco.xq2.qnpn13g2[ie])"])
    steady = chain.cycle_average(t, tail, period, np.array([STEADY_AT]))[0]
    wake = chain.wake_time(t, tail, steady, period, release=PD_RELEASE)
    restart = measure.startup_time(t, diff, PD_RELEASE, amplitude)

    supply = -run["i(vsup)"]
    running = (t >= AMP_WINDOW[0]) & (t <= AMP_WINDOW[1])
    down = (t >= PD_WINDOW[0]) & (t <= PD_WINDOW[1])
    mean = lambda values, keep: float(np.trapezoid(values[keep], t[keep]) / (t[keep][-1] - t[keep][0]))  # noqa: E731

    # the swing left in the tank at release, and the emitter current one period after it
    residual = float(np.max(np.abs(diff[(t >= PD_RELEASE - period) & (t <= PD_RELEASE)])))
    early = chain.cycle_average(t, tail, period, np.array([PD_RELEASE + 1.0 * NS]))[0]
    return {
        "wake_ns": wake / NS,
        "restart_ns": restart / NS,
        "vco_amp_v": amplitude,
        "f_vco_ghz": f_vco / 1e9,
        "itail_ma": steady * 1e3,
        "itail_1ns_ma": early * 1e3,
        "itail_pd_ua": mean(tail, down) * 1e6,
        "isup_ma": mean(supply, running) * 1e3,
        "isup_pd_ua": mean(supply, down) * 1e6,
        "vtail_v": mean(run["v(xtop.tail)"], running),
        "residual_uv": residual * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="tt, ss_cold, ss_hot or ff_cold")
    parser.add_argument("--code", type=int, help="tail code (default: the chain's in run C4)")
    parser.add_argument("--band", type=int, help="band (default: the model's)")
    parser.add_argument("--vtune", type=float, help="Vtune in V (default: the model's)")
    parser.add_argument("--trial", help="a patch to cells/, applied to a copy in the run folder")
    parser.add_argument("--save", default="", help="more vectors to write, for a look at the waveforms")
    parser.add_argument("--out", help="run folder (default build/wake/CORNER)")
    args = parser.parse_args()

    corner = corner_settings(args.corner)
    kit = kit_path()
    band, tune = chain_point(args.corner)
    band = band if args.band is None else args.band
    tune = tune if args.vtune is None else args.vtune
    code = CHAIN_CODES.get(args.corner) if args.code is None else args.code
    if code is None or not 0 <= code <= 15:
        raise WakeError(f"no tail code for {args.corner}: give --code")
    vdd = float(corner["vdd"])

    folder = (Path(args.out) if args.out else ROOT / "build/wake" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (f"{RUN}.raw", f"{RUN}.json"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "header.spice").write_text(header(corner, kit))
    base = trial_cells(args.trial, folder) if args.trial else ROOT
    (folder / "cells.spice").write_text(netlist(base))
    env = {"SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": str(vdd), "PDK_ROOT": os.environ["PDK_ROOT"]}
    model_bench.spiceinit(env)

    model_bench.simulate(RUN, wake_deck(band, tune, code, env, vdd, base, args.save), folder)
    result = figures(raw.read(folder / f"{RUN}.raw"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    settings = {"corner": args.corner, "band": band, "vtune_v": tune, "code": code, "trial": args.trial}
    (folder / f"{RUN}.json").write_text(json.dumps({**settings, **result}, indent=1) + "\n")
    print(f"wake {args.corner}: band {band}, vtune {tune:.4f} V, code {code}"
          + (f", trial {args.trial}" if args.trial else ""))
    measure.print_figures(result)


if __name__ == "__main__":
    try:
        main()
    except (WakeError, model_bench.BenchError, measure.MeasureError, raw.RawFileError, OSError) as error:
        sys.exit(f"wake: {error}")
