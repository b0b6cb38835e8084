"""Figures of the chain deck: search, amplitude, output, power, restart and bands."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from kaods import measure, raw, spectrum  # noqa: E402

EN_AT = 3.2e-9
PD_AT = 58.2e-9
PD_RELEASE = 63.2e-9
KICK_AT = 0.3e-9
FINAL_FROM = 3.7e-9
SETTLE_AFTER_DONE = 4e-9
BAND_STARTS = [4.5e-9 + 1.2e-9 * k for k in range(8)] + [15.6e-9 + 1.2e-9 * k for k in range(8)]
BAND_SETTLE = 0.45e-9
BAND_LENGTH = 1.2e-9
BAND_EDGES = (24.00e9, 24.25e9)


def rising_time(t, v, level, after=0.0):
    edges = measure.crossings(t, v, level)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise measure.MeasureError("signal never rises")
    return float(edges[0])


def logic_level(t, v, at, vdd):
    return int(np.interp(at, t, v) > vdd / 2)


def search_figures(run):
    t = run.time
    vdd = float(np.median(run["v(vcc)"]))
    diff = run["v(tp)"] - run["v(tn)"]

    en_time = rising_time(t, run["v(en)"], vdd / 2)
    done_time = rising_time(t, run["v(done)"], vdd / 2, after=en_time)
    start = done_time + SETTLE_AFTER_DONE
    if PD_AT - start < 2e-9:
        raise measure.MeasureError(f"search done at {done_time * 1e9:.1f} ns leaves no time to measure")

    code = sum(logic_level(t, run[f"v(code{bit})"], PD_AT - 0.5e-9, vdd) << bit for bit in range(4))
    fail = logic_level(t, run["v(fail)"], PD_AT - 0.5e-9, vdd)

    amplitude = measure.peak_amplitude(t, diff, start, PD_AT)
    f_vco = measure.frequency(t, diff, start, PD_AT)
    cycles = int((PD_AT - start) * f_vco)
    freqs, amps = spectrum.spectrum(t, run["v(rfout)"], f_vco, cycles, points_per_cycle=64, t_stop=PD_AT)
    pout = spectrum.dbm(spectrum.tone(freqs, amps, 2 * f_vco))

    inside = (t >= start) & (t <= PD_AT)
    power = np.trapezoid(run["v(vcc)"][inside] * -run["i(vsup)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])

    # restart after power-down: the tail current (both emitters of the pair)
    # against its value before, and the tank back at 90% of its amplitude
    tail = -(run["i(@q.xtop.xvco.xq1.qnpn13g2[ie])"] + run["i(@q.xtop.xvco.xq2.qnpn13g2[ie])"])
    steady = cycle_average(t, tail, 1 / f_vco, np.array([PD_AT - 0.2e-9]))[0]
    wake = wake_time(t, tail, steady, 1 / f_vco)
    restart = measure.startup_time(t, diff, PD_RELEASE, amplitude)

    return {
        "search_ns": (done_time - en_time) * 1e9,
        "code": code,
        "fail": fail,
        "vco_amp_v": amplitude,
        "f_out_ghz": 2 * f_vco / 1e9,
        "pout_dbm": pout,
        "pdc_mw": power * 1e3,
        "restart_ns": restart * 1e9,
    }, wake


def cycle_average(t, signal, period, at):
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (signal[1:] + signal[:-1]) / 2)))
    return (np.interp(at, t, cumulative) - np.interp(at - period, t, cumulative)) / period


def wake_time(t, tail, steady, period):
    """Time from power-down release until the tail current, averaged over one
    VCO period, stays within 2% of its value before power-down."""
    grid = np.arange(PD_RELEASE, t[-1], 2e-12)
    average = cycle_average(t, tail, period, grid)
    outside = np.where(np.abs(average - steady) > 0.02 * steady)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(grid) - 1:
        return None
    return float(grid[outside[-1] + 1] - PD_RELEASE)


def band_figures(run):
    t = run.time
    diff = run["v(tp)"] - run["v(tn)"]

    # start-up from the kick, with the tail settled from the operating point, at
    # the searched code, band and tune; final is the amplitude just before the sweep
    final = measure.peak_amplitude(t, diff, FINAL_FROM, BAND_STARTS[0])
    figures = {"startup_ns": measure.startup_time(t, diff, KICK_AT, final) * 1e9,
               "startup_final_v": final}

    low = []
    high = []
    for index, start in enumerate(BAND_STARTS):
        f_out = 2 * measure.frequency(t, diff, start + BAND_SETTLE, start + BAND_LENGTH)
        (low if index < 8 else high).append(f_out)
    margins = []
    for f_low, f_high in zip(low, high):
        bottom, top = min(f_low, f_high), max(f_low, f_high)
        margins.append(min(BAND_EDGES[0] - bottom, top - BAND_EDGES[1]))
    figures.update({f"band{band}_ghz_at_0v2": f / 1e9 for band, f in enumerate(low)})
    figures.update({f"band{band}_ghz_at_0v9": f / 1e9 for band, f in enumerate(high)})
    best = measure.worst_index(margins, "max")
    figures["band_best"] = best
    figures["band_margin_mhz"] = margins[best] / 1e6
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures, wake = search_figures(raw.read(os.path.join(folder, "chain_search.raw")))
    # a tail that never settles within the run leaves wake_ns unprinted
    if wake is not None:
        figures["wake_ns"] = wake * 1e9
    figures.update(band_figures(raw.read(os.path.join(folder, "chain_band.raw"))))
    measure.print_figures(figures, digits=9)


if __name__ == "__main__":
    main()
