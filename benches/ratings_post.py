"""Peak terminal voltages of the thin-oxide devices on the VCO's tank at code 15."""

import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kaods import measure, raw  # noqa: E402

DECK = ROOT / "benches/ratings.sp"
TOP = ROOT / "cells/top/kaods_top.spice"
CELLS = ROOT / "cells"

# one run a tune end, each read after the tank has settled from its kick
RUNS = {"ratings_tune0v2": 0.2, "ratings_tune0v9": 0.9}
WINDOW_START = 2.0e-9
SETTLE_LIMIT = 0.02
TUNE_TOLERANCE = 0.05

# nets of the tank and the VCO's tail, as the deck names them
TANK = ("tp", "tn")
TAIL = "xtop.tail"
GROUND = "0"
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
CLASSES = {"kaods_band": "band", "kaods_vco": "varactor", "kaods_tail": "tail"}


class RatingsError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined, comments and inline `$` notes dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [element lines])} of every .subckt in a netlist."""
    found = {}
    name = None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            tokens = low.split()
            name, ports, body = tokens[1], [t for t in tokens[2:] if "=" not in t], []
            found[name] = (ports, body)
        elif low.startswith(".ends"):
            name = None
        elif name is not None:
            found[name][1].append(low)
    return found


def instance(line):
    """(name, nodes, model) of an X line; the model is the last token before any parameter."""
    tokens = line.split()
    plain = [t for t in tokens[1:] if "=" not in t]
    if len(plain) < 2:
        raise RatingsError(f"cannot read the instance {line!r}")
    return tokens[0].lower(), [t.lower() for t in plain[:-1]], plain[-1].lower()


def top_instance(deck_text, model):
    """Nodes of the deck's one instance of `model`."""
    hits = [instance(line) for line in logical_lines(deck_text)
            if line.lower().startswith("x") and instance(line)[2] == model]
    if len(hits) != 1:
        raise RatingsError(f"the deck holds {len(hits)} instances of {model}, not one")
    return hits[0]


def devices(deck_text, top_text, cell_texts):
    """Every sg13_lv device of the top cell's blocks with a terminal on the
    tank, on a net tied to the tank through a MIM capacitor, or on the VCO's
    tail, as (class, path, {terminal: net}), with nets named as in the deck."""
    top_name, top_nodes, _ = top_instance(deck_text, "kaods_top")
    top_ports, top_body = subcircuits(top_text)["kaods_top"]
    if len(top_ports) != len(top_nodes):
        raise RatingsError("the deck's kaods_top instance does not match its ports")
    outside = dict(zip(top_ports, top_nodes))

    found = []
    for line in top_body:
        if not line.startswith("x"):
            continue
        block, block_nodes, cell = instance(line)
        if cell not in cell_texts:
            continue
        ports, body = subcircuits(cell_texts[cell])[cell]
        if len(ports) != len(block_nodes):
            raise RatingsError(f"{block} does not match the ports of {cell}")

        def net(node):
            if node in ports:
                node = block_nodes[ports.index(node)]
                return outside.get(node, f"{top_name}.{node}")
            return f"{top_name}.{block}.{node}"

        elements = [instance(element) for element in body if element.startswith("x")]
        coupled = set(TANK)
        for _, nodes, model in elements:
            if model == "cap_cmim":
                ends = [net(node) for node in nodes[:2]]
                for one, other in (ends, ends[::-1]):
                    if one in TANK and other != GROUND:
                        coupled.add(other)
        coupled.add(TAIL)
        for name, nodes, model in elements:
            if model not in LV_MODELS:
                continue
            nets = dict(zip(TERMINALS, (net(node) for node in nodes[:4])))
            if coupled & set(nets.values()):
                found.append((CLASSES.get(cell, cell), f"{top_name}.{block}.{name}", nets))
    return found


def pair_peaks(waves, nets):
    """Peak |v(a) - v(b)| of every pair of a device's terminals, as {(a, b): volts}."""
    peaks = {}
    for first, second in itertools.combinations(TERMINALS, 2):
        if nets[first] == nets[second]:
            continue
        difference = waves(nets[first]) - waves(nets[second])
        peaks[(first, second)] = float(np.max(np.abs(difference)))
    if not peaks:
        raise RatingsError("a device with every terminal on one net")
    return peaks


def worst_pairs(found, waves):
    """Each device's worst terminal pair, as (volts, class, path, pair)."""
    worst = []
    for kind, path, nets in found:
        peaks = pair_peaks(waves, nets)
        pair = max(peaks, key=peaks.get)
        worst.append((peaks[pair], kind, path, pair))
    return worst


def class_peaks(worst):
    """{class: highest peak of its devices}."""
    peaks = {}
    for volts, kind, _, _ in worst:
        peaks[kind] = max(volts, peaks.get(kind, -np.inf))
    return peaks


def window_waves(data, start):
    """A reader of net voltages from `start` on; the ground net reads 0."""
    t = data.time
    inside = t >= start
    if np.count_nonzero(inside) < 100 or t[-1] <= start:
        raise RatingsError(f"the run ends before or just after {start * 1e9:.2f} ns")

    def wave(net):
        if net == GROUND:
            return np.zeros(np.count_nonzero(inside))
        return data[f"v({net})"][inside]
    return wave


def settled_amplitude(data, start):
    """Mean differential peak in the window, refused if it still drifts."""
    t = data.time
    tank = data["v(tp)"] - data["v(tn)"]
    _, peaks = measure.cycle_peaks(t, tank, start, t[-1])
    if len(peaks) < 4:
        raise RatingsError("fewer than four tank cycles in the window")
    third = len(peaks) // 3
    drift = abs(np.mean(peaks[-third:]) - np.mean(peaks[:third])) / np.mean(peaks)
    if drift > SETTLE_LIMIT:
        raise RatingsError(f"the tank amplitude still moves {drift:.1%} across the window")
    return float(np.mean(peaks))


def check_settings(data, found, tune, vdd, start):
    """The run's tune, and every tail unit enabled (code 15)."""
    inside = data.time >= start
    measured = float(np.mean(data["v(vtune)"][inside]))
    if abs(measured - tune) > TUNE_TOLERANCE:
        raise RatingsError(f"vtune reads {measured:.3f} V where {tune} V was set")
    gates = {nets["gate"] for kind, _, nets in found if kind == "tail" and re.search(r"\.en\d+$", nets["gate"])}
    if not gates:
        raise RatingsError("no tail switch gates on an enable")
    for gate in sorted(gates):
        if np.min(data[f"v({gate})"][inside]) < 0.5 * vdd:
            raise RatingsError(f"{gate} is low, so the tail is not at code 15")


def band_read(data, vdd, start):
    inside = data.time >= start
    bits = [float(np.mean(data[f"v(b{bit})"][inside])) > 0.5 * vdd for bit in range(3)]
    return sum(bit << index for index, bit in enumerate(bits))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("ratings: SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    cell_texts = {path.stem: path.read_text() for path in CELLS.glob("kaods_*.spice")}
    found = devices(DECK.read_text(), TOP.read_text(), cell_texts)
    missing = set(CLASSES.values()) - {kind for kind, _, _ in found}
    if missing:
        raise SystemExit(f"ratings: no device found for {', '.join(sorted(missing))}")

    results = []
    amplitudes = []
    bands = set()
    for name, tune in RUNS.items():
        data = raw.read(os.path.join(folder, f"{name}.raw"))
        check_settings(data, found, tune, vdd, WINDOW_START)
        amplitudes.append(settled_amplitude(data, WINDOW_START))
        bands.add(band_read(data, vdd, WINDOW_START))
        results += [(volts, kind, path, pair, tune)
                    for volts, kind, path, pair in worst_pairs(found, window_waves(data, WINDOW_START))]
    if len(bands) != 1:
        raise SystemExit(f"ratings: the runs read bands {sorted(bands)}")

    figures = {"lv_peak_v": max(volts for volts, *_ in results)}
    by_class = class_peaks([(volts, kind, path, pair) for volts, kind, path, pair, _ in results])
    for kind in sorted(by_class):
        figures[f"{kind}_peak_v"] = by_class[kind]
    figures["tank_amp_v"] = max(amplitudes)
    figures["band"] = bands.pop()
    figures["devices"] = len(found)

    volts, kind, path, pair, tune = max(results, key=lambda result: result[0])
    print(f"ratings: worst {path} ({kind}), {pair[0]} to {pair[1]}, {volts:.4f} V at vtune {tune} V")
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (RatingsError, measure.MeasureError, raw.RawFileError) as error:
        raise SystemExit(f"ratings: {error}")
