"""Band edges of a finished chain run against the time step, outside CI.

Reruns the chain's step-3 edge runs (the searched band and code, vtune 0.2 and
0.9 V) from a chain run folder, each alone and longer than in the chain, at
several steps, and prints the output frequency and tank amplitude in windows
from the chain's own to the end of the run.

    python3 benches/band_convergence.py CHAIN_RUN_FOLDER OUT_FOLDER [--jobs N]
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import chain_steps  # noqa: E402
import model as model_bench  # noqa: E402
from kaods import chain, measure, raw  # noqa: E402

NS = 1e-9
STEPS = (5e-13, 2.5e-13, 1.25e-13, 6.25e-14)
STOP = 5.5 * NS
WINDOWS = (chain.EDGE_WINDOW, (3.5 * NS, 4.5 * NS), (4.5 * NS, 5.5 * NS))


class ConvergenceError(Exception):
    pass


def edge_lines(script, tune):
    """One edge run's lines from its deck's control block, run to STOP."""
    name = chain.edge_run(tune)
    lines, inside = [], False
    for line in script:
        if line.startswith("* "):
            inside = line == f"* {name}"
            continue
        if inside and line not in ("reset", "set num_threads=1"):
            lines.append(line)
    runs = [line for line in lines if line.startswith("tran ")]
    if len(runs) != 1:
        raise ConvergenceError(f"{name}: {len(runs)} tran lines in the chain's edge deck")
    stop = re.match(r"tran \$&band_step (\S+) 0 \$&band_step$", runs[0])
    if not stop or abs(float(stop.group(1)) - chain.EDGE_STOP) > 1e-15:
        raise ConvergenceError(f"{name}: unexpected tran line '{runs[0]}'")
    longer = f"tran $&band_step {STOP:.6g} 0 $&band_step"
    return [longer if line == runs[0] else line for line in lines]


def deck(circuit, lines, step):
    body = [line for line in circuit.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(body + [f".csparam band_step={step:.6g}", ".control", "set num_threads=1"] + lines +
                     [".endc", ".end"]) + "\n"


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ConvergenceError(f"{folder}: ngspice stopped with exit code {result.returncode}")


def read(folder, tune):
    run = raw.read(folder / f"{chain.edge_run(tune)}.raw")
    if run.time[-1] < STOP * (1 - 1e-6):
        raise ConvergenceError(f"{folder}: the run ends at {run.time[-1] / NS:.3f} ns")
    tank = chain.differential(run)
    return [(2 * measure.frequency(run.time, tank, *window), measure.peak_amplitude(run.time, tank, *window))
            for window in WINDOWS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("chain_run", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    decks = {tune: (args.chain_run / f"{chain.edge_run(tune)}.cir").read_text() for tune in chain.TUNE_RANGE}
    cells = (args.chain_run / "cells.spice").read_text()
    folders = {}
    for step in STEPS:
        for tune in chain.TUNE_RANGE:
            folder = args.out / f"step_{step * 1e15:.1f}fs_{chain.tune_label(tune)}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(cells)
            model_bench.spiceinit({"SIGNOFF_DIR": str(folder), "PDK_ROOT": os.environ["PDK_ROOT"]})
            circuit = "\n".join(chain_steps.circuit_lines(decks[tune]))
            lines = edge_lines(chain_steps.control_lines(decks[tune]), tune)
            (folder / "run.sp").write_text(deck(circuit, lines, step))
            folders[step, tune] = folder

    with ThreadPoolExecutor(args.jobs) as pool:
        for job in [pool.submit(simulate, folder) for folder in folders.values()]:
            job.result()

    windows = "  ".join(f"{start / NS:.2f}-{end / NS:.2f} ns" for start, end in WINDOWS)
    print(f"output frequency (GHz) and tank amplitude (mV) in the windows {windows}")
    for tune in chain.TUNE_RANGE:
        previous = None
        for step in STEPS:
            readings = read(folders[step, tune], tune)
            moved = "" if previous is None else "  moved " + " ".join(
                f"{(now[0] - before[0]) / 1e6:+.2f}" for now, before in zip(readings, previous)) + " MHz"
            print(f"vtune {tune:.1f} V, step {step * 1e12:.4g} ps: " +
                  "  ".join(f"{f / 1e9:.5f} {a * 1e3:.1f}" for f, a in readings) + moved)
            previous = readings


if __name__ == "__main__":
    try:
        main()
    except (ConvergenceError, model_bench.BenchError, raw.RawFileError, measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"band convergence: {error}")
