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
DECISION_AT = 4.14 * NS
# A trial right at the flip can leave q between the rails. It is read at vdd/2 as the
# deck's bisection read it, but more than two such trials mean a comparator that fails.
UNDECIDED_MAX = 2


def decision(t, q, vdd):
    level = float(q[np.searchsorted(t, DECISION_AT)])
    return int(level > vdd / 2), bool(vdd * 0.2 < level < vdd * 0.8)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    amplitudes, trips = [], []
    differences, flips = [], []
    undecided = 0
    for trial in range(TRIALS):
        data = raw.read(folder / f"threshold_{trial}.raw")
        t = data.time
        tank = data["v(tp)"] - data["v(tn)"]
        amplitudes.append(measure.peak_amplitude(t, tank, *AMPLITUDE_WINDOW) / 2)
        for decisions, name in ((trips, "v(q)"), (flips, "v(oq)")):
            value, between = decision(t, data[name], vdd)
            decisions.append(value)
            undecided += between
        _, inputs = measure.window(t, data["v(oinp)"] - data["v(oinn)"], *QUIET_WINDOW)
        differences.append(float(np.mean(inputs)))
    if undecided > UNDECIDED_MAX:
        raise measure.MeasureError(f"{undecided} decisions left between the rails")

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
