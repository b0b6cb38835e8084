"""Decision time and pass count of the comparator bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from kaods import measure, raw  # noqa: E402

T0 = 1.1e-9
SEGMENT = 3e-9
# expected q in each segment: differential +5, -5, +50, -50 mV at 0.3 V, then at 0.5 V
EXPECTED = [1, 0, 1, 0, 1, 0, 1, 0]
LABELS = ["lo_p5", "lo_m5", "lo_p50", "lo_m50", "hi_p5", "hi_m5", "hi_p50", "hi_m50"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = raw.read(folder / "cmp.raw")
    t = data.time
    clk = data["v(clk)"]
    q = data["v(q)"]
    half = vdd / 2

    falling = measure.crossings(t, clk, half, rising=False)
    q_edges = {True: measure.crossings(t, q, half, rising=True),
               False: measure.crossings(t, q, half, rising=False)}

    passes = 0
    decisions = []
    for index, (want, label) in enumerate(zip(EXPECTED, LABELS)):
        start = T0 + index * SEGMENT
        stop = start + SEGMENT
        edge = falling[(falling > start) & (falling < stop)][0]
        flips = q_edges[bool(want)]
        flips = flips[(flips > edge) & (flips < stop)]
        settled = q[np.searchsorted(t, stop - 0.05e-9)]
        correct = (settled > half) == bool(want)
        if len(flips) == 1 and flips[0] - edge < 0.5e-9 and correct:
            passes += 1
            decisions.append(flips[0] - edge)
            print(f"cmp_{label}_ps = {1e12 * (flips[0] - edge):.1f}")
        else:
            print(f"cmp_{label}: q did not settle to {want} within the half cycle")

    # missed cases count against pass_count; the decision time is the worst of
    # the cases that were decided, and is not printed where none was
    print(f"pass_count = {passes}")
    if decisions:
        print(f"decision_ps = {1e12 * measure.worst(decisions, 'max'):.1f}")

    # junction current into the input pair's well while it evaluates
    well = raw.read(folder / "cmp_well.raw")
    level = float(well["v(well_copy)"][0])
    thevenin = level * (vdd - level) / (vdd * float(well["i(vwell)"][0]))
    print(f"well_v = {float(well['v(xdut.well)'][0]):.4f}")
    print(f"well_ua = {1e6 * (float(well['v(xdut.well)'][0]) - level) / thevenin:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawFileError, measure.MeasureError, KeyError, IndexError) as error:
        sys.exit(f"cmp_post: {error}")
