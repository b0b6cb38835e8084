"""Trip point of the detector and comparator, and the comparator's own offset."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from kaods import measure, raw  # noqa: E402

NS = 1e-9
TRIALS = 9
# decision taken at the falling edge at 3.5 ns, read at the end of the trial;
# the offset copy's inputs are read just before that edge
AMPLITUDE_WINDOW = (2.5 * NS, 3.5 * NS)
QUIET_WINDOW = (3.44 * NS, 3.49 * NS)
DECISION_AT = 3.95 * NS


def decision(t, q, vdd):
    level = float(q[np.searchsorted(t, DECISION_AT)])
    if vdd * 0.2 < level < vdd * 0.8:
        raise measure.MeasureError(f"comparator output at {level:.3f} V, between the rails")
    return int(level > vdd / 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    amplitudes, trips = [], []
    differences, flips = [], []
    for trial in range(TRIALS):
        data = raw.read(folder / f"threshold_{trial}.raw")
        t = data.time
        tank = data["v(tp)"] - data["v(tn)"]
        amplitudes.append(measure.peak_amplitude(t, tank, *AMPLITUDE_WINDOW) / 2)
        trips.append(decision(t, data["v(q)"], vdd))
        _, inputs = measure.window(t, data["v(oinp)"] - data["v(oinn)"], *QUIET_WINDOW)
        differences.append(float(np.mean(inputs)))
        flips.append(decision(t, data["v(oq)"], vdd))

    trip, trip_gap = measure.flip_point(amplitudes, trips)
    offset, offset_gap = measure.flip_point(differences, flips)
    measure.print_figures({
        "trip_mv": 1e3 * trip,
        "trip_step_mv": 1e3 * trip_gap,
        "offset_mv": 1e3 * offset,
        "offset_step_mv": 1e3 * offset_gap,
    })


if __name__ == "__main__":
    try:
        main()
    except (raw.RawFileError, measure.MeasureError, KeyError) as error:
        sys.exit(f"threshold_post: {error}")
