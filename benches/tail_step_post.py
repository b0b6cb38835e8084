"""Settling of the tail current after each code step and the pd release."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from kaods import measure, raw  # noqa: E402

NS = 1e-9
# event time, name; each settles before the next event 5 ns later
EVENTS = [(2, "up"), (7, "down"), (12, "code7"), (17, "carry"), (27, "release")]
BAND = 0.02


def settle(t, current, start, stop):
    keep = (t >= start) & (t <= stop)
    t, current = t[keep], current[keep]
    final = np.mean(current[t >= stop - 0.5 * NS])
    outside = np.where(np.abs(current - final) > BAND * abs(final))[0]
    if len(outside) == 0:
        return 0.0, final
    if outside[-1] == len(t) - 1:
        raise SystemExit("tail_step_post: current still outside the band at the end of a window")
    return float(t[outside[-1] + 1] - start), final


def main():
    wave = raw.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tail_step.raw"))
    t = wave.time
    current = wave["i(vmeas)"]
    figures = {}
    for at, name in EVENTS:
        start = at * NS
        seconds, final = settle(t, current, start, start + 5 * NS)
        figures[f"settle_{name}_ns"] = seconds / NS
        figures[f"itail_{name}_ma"] = final * 1e3
    figures["settle_ns"] = max(figures[f"settle_{name}_ns"] for _, name in EVENTS)
    keep = (t >= 26 * NS) & (t <= 27 * NS)
    figures["itail_pd_ua"] = float(np.mean(current[keep])) * 1e6
    keep = (t >= 1 * NS) & (t <= 2 * NS)
    figures["itail_code0_ma"] = float(np.mean(current[keep])) * 1e3
    keep = (t >= 2 * NS) & (t <= 27 * NS)
    reference = wave["v(xtail.line)"][keep]
    figures["line_dip_mv"] = float(np.max(reference) - np.min(reference)) * 1e3
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except raw.RawFileError as error:
        raise SystemExit(f"tail_step_post: {error}")
