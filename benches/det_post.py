"""Threshold, common mode, ripple and droop of the detector bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from kaods import measure, raw  # noqa: E402

F_VCO = 12.0625e9
T_DOWN = 84 / F_VCO
T_UP = 156 / F_VCO
T_STOP = 216 / F_VCO
# settled windows: the last 1.5 ns before each step and before the end
WINDOW = 1.5e-9
CLOCK = 1e-9


def mean_in(t, v, start, stop):
    _, part = measure.window(t, v, start, stop)
    return float(np.mean(part))


def quiet_levels(t, v, start, stop):
    """Mean of v in each late reset half of the comparator clock inside [start, stop].

    The comparator kicks its inputs by tens of millivolts while it evaluates (clk low),
    so levels are read just before each falling edge, where it samples them.
    """
    times = []
    levels = []
    for rising in np.arange(np.ceil(start / CLOCK) * CLOCK, stop, CLOCK):
        quiet = (rising + 0.25e-9, rising + 0.48e-9)
        if quiet[1] > stop:
            break
        times.append(np.mean(quiet))
        levels.append(mean_in(t, v, *quiet))
    if not levels:
        raise measure.MeasureError("no quiet clock phase in the window")
    return np.array(times), np.array(levels)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = raw.read(folder / "det.raw")
    t = data.time
    vdet = data["v(vdet)"]
    vrep = data["v(vrep)"]
    tank = data["v(tp)"] - data["v(tn)"]

    windows = {"above": (T_DOWN - WINDOW, T_DOWN), "below": (T_UP - WINDOW, T_UP),
               "again": (T_STOP - WINDOW, T_STOP)}
    amplitude = {}
    difference = {}
    common = []
    for key, (start, stop) in windows.items():
        amplitude[key] = measure.peak_amplitude(t, tank, start, stop) / 2
        difference[key] = float(np.mean(quiet_levels(t, vdet - vrep, start, stop)[1]))
        common.append(float(np.mean(quiet_levels(t, (vdet + vrep) / 2, start, stop)[1])))

    # single-ended peak where vdet crosses vrep, between the two levels
    slope = (difference["above"] - difference["below"]) / (amplitude["above"] - amplitude["below"])
    if not slope > 0:
        raise measure.MeasureError("detector output does not rise with amplitude")
    trip = amplitude["below"] - difference["below"] / slope

    # ripple: worst peak-to-peak of vdet over one tank period in the quiet phases
    period = 1 / F_VCO
    start, stop = windows["above"]
    ripple = []
    for rising in np.arange(np.ceil(start / CLOCK) * CLOCK, stop - CLOCK / 2, CLOCK):
        for edge in np.arange(rising + 0.2e-9, rising + 0.48e-9 - period, period):
            _, part = measure.window(t, vdet, edge, edge + period)
            ripple.append(np.ptp(part))
    ripple = measure.worst(ripple, "max")
    _, settled = measure.window(t, vdet, start, stop)
    swing = float(np.ptp(settled))

    # Droop: time after the step down for vdet - vrep to cover 63% of its fall. The quiet
    # levels come once a clock cycle, so the crossing is interpolated between them.
    target = difference["above"] - 0.632 * (difference["above"] - difference["below"])
    times, levels = quiet_levels(t, vdet - vrep, T_DOWN - CLOCK, T_UP)
    below = np.where((levels <= target) & (times > T_DOWN))[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("vdet never droops to 63% of the step")
    k = below[0]
    fraction = (levels[k - 1] - target) / (levels[k - 1] - levels[k])
    droop = max(times[k - 1], T_DOWN) + fraction * (times[k] - max(times[k - 1], T_DOWN)) - T_DOWN

    print(f"amp_above_mv = {1e3 * amplitude['above']:.2f}")
    print(f"amp_below_mv = {1e3 * amplitude['below']:.2f}")
    print(f"above_mv = {1e3 * difference['above']:.2f}")
    print(f"below_mv = {1e3 * difference['below']:.2f}")
    print(f"again_mv = {1e3 * difference['again']:.2f}")
    print(f"trip_mv = {1e3 * trip:.2f}")
    print(f"gain = {slope:.3f}")
    print(f"cm_v = {np.mean(common[:2]):.4f}")
    print(f"ripple_mv = {1e3 * ripple:.2f}")
    print(f"vdet_pp_mv = {1e3 * swing:.2f}")
    print(f"droop_ns = {1e9 * droop:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawFileError, measure.MeasureError, KeyError, IndexError) as error:
        sys.exit(f"det_post: {error}")
