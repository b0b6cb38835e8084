"""Decay of the ringing after a kick, undriven and under drive."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from kaods import raw  # noqa: E402

T_KICK = 4e-9
WINDOW = 0.5e-9


def decay_db(t, difference):
    stop = t[-1]
    early = (t >= T_KICK) & (t <= T_KICK + WINDOW)
    late = t >= stop - WINDOW
    if not early.any() or not late.any():
        raise SystemExit("kick or end window is empty")
    start_peak = np.abs(difference[early]).max()
    end_peak = np.abs(difference[late]).max()
    if start_peak <= 0:
        raise SystemExit("the kick moved nothing")
    return 20 * math.log10(start_peak / max(end_peak, 1e-12))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = raw.read(os.path.join(folder, "quiet.raw"))
    t = data.time
    before = t < T_KICK

    # idle: against the settled value just before the kick
    idle = []
    for node in ("idle_b", "idle_out"):
        wave = data[f"v({node})"]
        idle.append(decay_db(t, wave - wave[before][-1]))

    # driven: against the unkicked copy
    driven = []
    for node in ("b", "out"):
        difference = data[f"v(kick_{node})"] - data[f"v(ref_{node})"]
        driven.append(decay_db(t, difference))

    for value in (min(idle), min(driven)):
        if not math.isfinite(value):
            raise SystemExit("decay is not finite")
        print(f"decay_db = {value:.6g}")


if __name__ == "__main__":
    main()
