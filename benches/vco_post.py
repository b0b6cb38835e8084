"""Figures of the VCO bench from vco.raw."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from kaods import measure, raw  # noqa: E402

NS = 1e-9
KICK_1, CODE_START, CODE_STEP = 0.1 * NS, 8 * NS, 3 * NS
BAND_START, BAND_POINT = 4 * NS, 2 * NS
TARGET_LOW, TARGET_HIGH = 24.00e9, 24.25e9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    wave = raw.read(os.path.join(folder, "vco.raw"))
    t = wave.time
    vd = wave["v(tp)"] - wave["v(tn)"]
    supply = -wave["i(vcc)"]
    tail = wave["v(tail)"]
    figures = {}

    # amplitude against code, last ns of each step
    ends = [CODE_START] + [CODE_START + k * CODE_STEP for k in range(1, 16)]
    amps = [measure.peak_amplitude(t, vd, end - 1 * NS, end) for end in ends]
    for code, amp in enumerate(amps):
        figures[f"amp_code{code}_v"] = amp
    steps = [abs(b - a) / a * 100 for a, b in zip(amps[:-1], amps[1:])]
    figures["amp_step_max_pct"] = max(steps)
    figures["amp_full_v"] = amps[15]

    # supply current and tail headroom
    def mean_in(v, start, stop):
        keep = (t >= start) & (t <= stop)
        return float(np.mean(v[keep]))

    for code in (0, 8, 15):
        figures[f"idd_code{code}_ma"] = mean_in(supply, ends[code] - 1 * NS, ends[code]) * 1e3
    figures["idd_pd_ma"] = mean_in(supply, 54.5 * NS, 55 * NS) * 1e3
    keep = (t >= ends[15] - 1 * NS) & (t <= ends[15])
    figures["tail_min_code15_v"] = float(np.min(tail[keep]))
    keep = (t >= ends[0] - 1 * NS) & (t <= ends[0])
    figures["tail_min_code0_v"] = float(np.min(tail[keep]))

    # start-up from the kick at code 0
    figures["startup_code0_ns"] = measure.startup_time(t, vd, KICK_1, amps[0]) / NS

    # bands at vtune 0.2 and 0.9, given at the output (2 x VCO)
    wave = raw.read(os.path.join(folder, "vco_band.raw"))
    t = wave.time
    vd = wave["v(tp)"] - wave["v(tn)"]

    # start-up from the kick at code 8, band 3, vtune 0.55
    final = measure.peak_amplitude(t, vd, BAND_START - 1 * NS, BAND_START)
    figures["startup_ns"] = measure.startup_time(t, vd, KICK_1, final) / NS

    low, high = [], []
    for band in range(8):
        pair = []
        for point in (2 * band, 2 * band + 1):
            start = BAND_START + point * BAND_POINT
            pair.append(2 * measure.frequency(t, vd, start + 1.0 * NS, start + BAND_POINT))
        figures[f"fout_band{band}_vt02_ghz"] = pair[0] / 1e9
        figures[f"fout_band{band}_vt09_ghz"] = pair[1] / 1e9
        low.append(min(pair))
        high.append(max(pair))
    low, high = np.array(low), np.array(high)
    margins = np.minimum(TARGET_LOW - low, high - TARGET_HIGH) / 1e6
    best = int(np.argmax(margins))
    figures["band_margin_mhz"] = float(margins[best])
    figures["band_best"] = best
    middle = (low + high) / 2
    figures["tune_range_min_pct"] = float(np.min((high - low) / middle) * 100)
    band_steps = np.abs(np.diff(middle)) / middle[:-1] * 100
    figures["band_step_min_pct"] = float(np.min(band_steps))
    figures["band_step_max_pct"] = float(np.max(band_steps))
    figures["band_span_pct"] = float((high.max() - low.min()) / middle.mean() * 100)

    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (raw.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"vco_post: {error}")
