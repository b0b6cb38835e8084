"""The chain deck's timeline, its band and tune choice, and its figures.

The deck's generated control scripts (benches/chain_steps.py) and its post
script (benches/chain_post.py) both take every time and setting from here.
"""

import numpy as np

from kaods import measure, raw, spectrum

NS = 1e-9

BAND_EDGES = (24.00e9, 24.25e9)
TARGET = 24.125e9
TUNE_RANGE = (0.2, 0.9)
CURVE_TUNES = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
BANDS = 8
TABLE_CODE = 15

# 1 mV differential kick: 0.22 fC on about 220 fF of tank
KICK_AT = 0.3 * NS
KICK_CURRENT = 22e-6
KICK_SHAPE = ((0, 0), (KICK_AT, 0), (KICK_AT + 5e-12, 1), (KICK_AT + 15e-12, 1), (KICK_AT + 20e-12, 0))
EDGE = 20e-12

# band table: each band in turn at a fixed tune
TABLE_FIRST = 2.5 * NS
TABLE_SEGMENT = 1.0 * NS
TABLE_SETTLE = 0.4 * NS
TABLE_STOP = TABLE_FIRST + BANDS * TABLE_SEGMENT

# One tune setting held from the operating point. A tune step couples into the
# varactor gates, whose bias returns through 15 kohm with a time constant near
# 7 ns, so each point of the tune curve is a run of its own.
POINT_WINDOW = (2.25 * NS, 3.0 * NS)
POINT_STOP = POINT_WINDOW[1]

# A first search at the code-15 tune finds the code, and two points at that code
# give its tune: the varactors' capacitance falls with the swing, so code 15
# runs 150 MHz or more above the searched code at typical, and by an amount
# that changes along the curve. The first search stops once done is high; the
# search itself finishes within 50 ns.
FIRST_STOP = 3.2 * NS + 50 * NS
DONE_LEVEL = 0.9

# search
RESET_AT = 1.2 * NS
EN_AT = 3.2 * NS
PD_AT = 52.2 * NS
PD_RELEASE = 57.2 * NS
SEARCH_STOP = 62.2 * NS
SETTLE_AFTER_DONE = 4 * NS
WAKE_TOLERANCE = 0.02

# Start-up and band edges at the searched code, each a run from the operating
# point. A low code starts more slowly, so its frequency is read later than the
# tune curve's. The start-up run goes on to its final amplitude.
EDGE_WINDOW = (2.75 * NS, 3.5 * NS)
EDGE_STOP = EDGE_WINDOW[1]
STARTUP_WINDOW = (3.75 * NS, 4.5 * NS)
STARTUP_STOP = STARTUP_WINDOW[1]


class ChainError(measure.MeasureError):
    pass


def tune_label(tune):
    return f"{tune:.1f}".replace(".", "v")


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ChainError(f"no band {band}")
    return [(band >> bit) & 1 for bit in range(3)]


# source waveforms, as (time, value) corners


def held(value):
    return [(0.0, value), (1.0, value)]


def kick():
    return [(t, KICK_CURRENT * level) for t, level in KICK_SHAPE]


def step_wave(levels, starts, first):
    """A level from time zero, then each new level from its start time."""
    wave = [(0.0, first)]
    for start, level in zip(starts, levels):
        if level != wave[-1][1]:
            wave += [(start, wave[-1][1]), (start + EDGE, level)]
    if len(wave) == 1:
        wave.append((1.0, first))
    return wave


def table_starts():
    return [TABLE_FIRST + band * TABLE_SEGMENT for band in range(BANDS)]


def table_sources(tune, vdd):
    """Every band in turn at one tune, band 0 from the operating point."""
    starts = table_starts()
    sources = {"vtune": held(tune), "ikick": kick()}
    for bit in range(3):
        levels = [vdd * band_bits(band)[bit] for band in range(BANDS)]
        sources[f"vb{bit}"] = step_wave(levels, starts, levels[0])
    return sources


def point_sources(band, tune, vdd):
    sources = {"vtune": held(tune), "ikick": kick()}
    for bit, level in enumerate(band_bits(band)):
        sources[f"vb{bit}"] = held(vdd * level)
    return sources


def first_sources(band, tune, vdd):
    sources = point_sources(band, tune, vdd)
    sources["vrst"] = step_wave([vdd], [RESET_AT], 0.0)
    sources["ven"] = step_wave([vdd], [EN_AT], 0.0)
    sources["vpd"] = held(0.0)
    return sources


def search_sources(band, tune, vdd):
    sources = first_sources(band, tune, vdd)
    sources["vpd"] = step_wave([vdd, 0.0], [PD_AT, PD_RELEASE], 0.0)
    return sources


# band and tune choice


def margin(f_one, f_other, edges=BAND_EDGES):
    """How far a tuning range reaches past both band edges (negative when short)."""
    bottom, top = min(f_one, f_other), max(f_one, f_other)
    return min(edges[0] - bottom, top - edges[1])


def choose_band(f_low_tune, f_high_tune):
    """Band whose range holds TARGET with the most margin, from each band's
    output frequency at the two ends of the tune range."""
    if len(f_low_tune) != BANDS or len(f_high_tune) != BANDS:
        raise ChainError(f"band table needs {BANDS} bands at each tune end")
    margins = [margin(a, b, (TARGET, TARGET)) for a, b in zip(f_low_tune, f_high_tune)]
    best = measure.worst_index(margins, "max")
    if margins[best] < 0:
        ranges = ", ".join(f"{min(a, b) / 1e9:.3f} to {max(a, b) / 1e9:.3f}"
                           for a, b in zip(f_low_tune, f_high_tune))
        raise ChainError(f"no band holds {TARGET / 1e9:.3f} GHz at code {TABLE_CODE} (bands 0 to 7: {ranges} GHz)")
    return best


def tune_for(tunes, freqs, target=TARGET, limits=TUNE_RANGE):
    """Tune voltage for the target by piecewise-linear interpolation on one
    band's curve, clamped to the tune range. Where the curve does not reach the
    target, the end nearer to it in frequency is taken."""
    tunes = np.asarray(tunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(tunes) < 2 or len(tunes) != len(freqs):
        raise ChainError("tune curve needs two points or more, one frequency each")
    if np.any(np.diff(tunes) <= 0):
        raise ChainError("tune curve points must rise in tune")
    if not np.all(np.isfinite(freqs)):
        raise ChainError("tune curve holds a frequency that is not finite")

    # first bracketing segment from the low end
    offset = freqs - target
    for index in range(len(tunes) - 1):
        a, b = offset[index], offset[index + 1]
        if a == 0:
            return float(np.clip(tunes[index], *limits))
        if a * b < 0 or b == 0:
            tune = tunes[index] + (tunes[index + 1] - tunes[index]) * a / (a - b)
            return float(np.clip(tune, *limits))
    end = 0 if abs(offset[0]) <= abs(offset[-1]) else -1
    return float(np.clip(tunes[end], *limits))


def check_in_band(name, frequency, edges=BAND_EDGES):
    if not edges[0] <= frequency <= edges[1]:
        raise ChainError(f"{name} {frequency / 1e9:.4f} GHz lies outside "
                         f"{edges[0] / 1e9:.2f} to {edges[1] / 1e9:.2f} GHz")


# figures


def differential(run):
    return run["v(tp)"] - run["v(tn)"]


def logic_level(run, name, at, vdd):
    return int(np.interp(at, run.time, run[name]) > vdd / 2)


def check_settings(run, band, tune, vdd, code, where, at=0.0):
    """A run's band pins, tune source and code pins against what it was meant to
    hold. The tune node itself carries the varactors' ripple, so its source is read."""
    found_band = sum(logic_level(run, f"v(b{bit})", at, vdd) << bit for bit in range(3))
    found_tune = float(np.interp(at, run.time, run["v(tune_src)"]))
    found_code = sum(logic_level(run, f"v(code{bit})", at, vdd) << bit for bit in range(4))
    if found_band != band or abs(found_tune - tune) > 2e-3 or found_code != code:
        raise ChainError(f"{where} ran at band {found_band}, vtune {found_tune:.3f} V, code {found_code}, "
                         f"not band {band}, vtune {tune:.3f} V, code {code}")


def check_span(run, stop, where):
    if run.time[-1] < stop * (1 - 1e-6):
        raise ChainError(f"{where} ends at {run.time[-1] / NS:.3f} ns, short of {stop / NS:.3f} ns")


def table_frequencies(run, tune, vdd):
    """Output frequency of each band, read in the settled part of its segment."""
    check_span(run, TABLE_STOP, f"band table at {tune} V")
    t = run.time
    diff = differential(run)
    frequencies = []
    for band, start in enumerate(table_starts()):
        where = f"band table at {tune} V, band {band}"
        check_settings(run, band, tune, vdd, TABLE_CODE, where, at=start + TABLE_SEGMENT / 2)
        frequencies.append(2 * measure.frequency(t, diff, start + TABLE_SETTLE, start + TABLE_SEGMENT))
    return frequencies


def point_frequency(run, band, tune, vdd, code, where):
    check_span(run, POINT_STOP, where)
    check_settings(run, band, tune, vdd, code, where)
    return 2 * measure.frequency(run.time, differential(run), *POINT_WINDOW)


def rising_time(t, v, level, after=0.0):
    edges = measure.crossings(t, v, level)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise ChainError("signal never rises")
    return float(edges[0])


def cycle_average(t, signal, period, at):
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (signal[1:] + signal[:-1]) / 2)))
    return (np.interp(at, t, cumulative) - np.interp(at - period, t, cumulative)) / period


def wake_time(t, tail, steady, period, release=PD_RELEASE):
    """Time from power-down release until the tail current, averaged over one
    VCO period, stays within WAKE_TOLERANCE of its value before power-down."""
    grid = np.arange(release, t[-1], 2e-12)
    if len(grid) < 2:
        raise ChainError("the run ends at power-down release")
    average = cycle_average(t, tail, period, grid)
    outside = np.where(np.abs(average - steady) > WAKE_TOLERANCE * abs(steady))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(grid) - 1:
        raise ChainError(f"the tail current is not back within {WAKE_TOLERANCE:.0%} of "
                         f"{steady * 1e3:.4g} mA by the end of the run, "
                         f"{(t[-1] - release) * 1e9:.2f} ns after power-down release")
    return float(grid[outside[-1] + 1] - release)


def first_code(run, vdd):
    """Code of the first search, read where the run stopped, once done was high."""
    end = run.time[-1]
    if logic_level(run, "v(done)", end, vdd) != 1:
        raise ChainError(f"the first search is not done by {end / NS:.1f} ns")
    if logic_level(run, "v(fail)", end, vdd):
        raise ChainError("the first search failed: no code clears the threshold")
    return sum(logic_level(run, f"v(code{bit})", end, vdd) << bit for bit in range(4))


def searched_code(run, vdd):
    check_span(run, SEARCH_STOP, "search")
    return sum(logic_level(run, f"v(code{bit})", PD_AT - 0.5 * NS, vdd) << bit for bit in range(4))


def search_figures(run):
    t = run.time
    vdd = float(np.median(run["v(vcc)"]))
    diff = differential(run)

    en_time = rising_time(t, run["v(en)"], vdd / 2)
    done_time = rising_time(t, run["v(done)"], vdd / 2, after=en_time)
    start = done_time + SETTLE_AFTER_DONE
    if PD_AT - start < 2 * NS:
        raise ChainError(f"search done at {done_time * 1e9:.1f} ns leaves no time to measure before power-down")

    code = searched_code(run, vdd)
    fail = logic_level(run, "v(fail)", PD_AT - 0.5 * NS, vdd)

    amplitude = measure.peak_amplitude(t, diff, start, PD_AT)
    f_vco = measure.frequency(t, diff, start, PD_AT)
    cycles = int((PD_AT - start) * f_vco)
    freqs, amps = spectrum.spectrum(t, run["v(rfout)"], f_vco, cycles, points_per_cycle=64, t_stop=PD_AT)
    pout = spectrum.dbm(spectrum.tone(freqs, amps, 2 * f_vco))

    inside = (t >= start) & (t <= PD_AT)
    power = np.trapezoid(run["v(vcc)"][inside] * -run["i(vsup)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])

    # restart: the pair's emitter current against its value before power-down,
    # and the tank back at 90% of its amplitude
    tail = -(run["i(@q.xtop.xvco.xq1.qnpn13g2[ie])"] + run["i(@q.xtop.xvco.xq2.qnpn13g2[ie])"])
    steady = cycle_average(t, tail, 1 / f_vco, np.array([PD_AT - 0.2 * NS]))[0]
    wake = wake_time(t, tail, steady, 1 / f_vco)
    restart = measure.startup_time(t, diff, PD_RELEASE, amplitude)

    return {
        "code": code,
        "fail": fail,
        "search_ns": (done_time - en_time) / NS,
        "vco_amp_v": amplitude,
        "f_out_ghz": 2 * f_vco / 1e9,
        "pout_dbm": pout,
        "pdc_mw": power * 1e3,
        "wake_ns": wake / NS,
        "restart_ns": restart / NS,
    }


def startup_figures(run):
    """Start-up from the kick to 90% of the amplitude in the final window."""
    t = run.time
    diff = differential(run)
    final = measure.peak_amplitude(t, diff, *STARTUP_WINDOW)
    return {
        "startup_ns": measure.startup_time(t, diff, KICK_AT, final) / NS,
        "startup_final_v": final,
    }


def edge_frequency(run, band, tune, vdd, code, where):
    check_span(run, EDGE_STOP, where)
    check_settings(run, band, tune, vdd, code, where)
    return 2 * measure.frequency(run.time, differential(run), *EDGE_WINDOW)


# run files and the choice made from them

FIRST_RUN = "chain_first"
SHIFT_RUNS = ("chain_shift_1", "chain_shift_2")
SEARCH_RUN = "chain_search"
START_RUN = "chain_start"


def table_run(tune):
    return f"chain_table_{tune_label(tune)}"


def curve_run(tune):
    return f"chain_curve_{tune_label(tune)}"


def edge_run(tune):
    return f"chain_edge_{tune_label(tune)}"


def read_table(read, vdd):
    """Each band's output frequency at both tune ends; `read` gives a run's
    waveforms by name."""
    return [table_frequencies(read(table_run(tune)), tune, vdd) for tune in TUNE_RANGE]


def read_band(read, vdd):
    return choose_band(*read_table(read, vdd))


def read_tune(read, band, vdd):
    curve = [point_frequency(read(curve_run(tune)), band, tune, vdd, TABLE_CODE, f"tune curve at {tune} V")
             for tune in CURVE_TUNES]
    return curve, tune_for(CURVE_TUNES, curve)


def shifted_tune(curve, tune, f_at_code):
    """First guess of the tune for TARGET at the first search's code: the
    code-15 curve moved by the shift that one point at that code shows."""
    shift = f_at_code - float(np.interp(tune, CURVE_TUNES, curve))
    return shift, tune_for(CURVE_TUNES, curve, target=TARGET - shift)


def secant_tune(first, second, target=TARGET, limits=TUNE_RANGE):
    """Tune for the target on the line through two (tune, frequency) points of
    one code, clamped to the tune range."""
    (tune_a, f_a), (tune_b, f_b) = first, second
    if tune_a == tune_b or f_a == f_b:
        return float(np.clip(tune_b, *limits))
    return float(np.clip(tune_a + (target - f_a) * (tune_b - tune_a) / (f_b - f_a), *limits))


def read_first(read, band, curve, tune, vdd):
    """The first search's code and its first point, at the code-15 tune.
    Returns the code, its shift from code 15 there, the tune of the second
    point that this shift gives, and the first point's frequency."""
    run = read(FIRST_RUN)
    check_settings(run, band, tune, vdd, TABLE_CODE, "first search", at=EN_AT)
    code = first_code(run, vdd)
    f_first = point_frequency(read(SHIFT_RUNS[0]), band, tune, vdd, code, f"point at code {code}")
    shift, tune_second = shifted_tune(curve, tune, f_first)
    return code, shift, tune_second, f_first


def read_second(read, band, tune, tune_second, f_first, code, vdd):
    f_second = point_frequency(read(SHIFT_RUNS[1]), band, tune_second, vdd, code,
                               f"second point at code {code}")
    return f_second, secant_tune((tune, f_first), (tune_second, f_second))


def read_run_tune(read, vdd):
    """Band and tune of the search, from step 1 and the first search."""
    band = read_band(read, vdd)
    curve, tune = read_tune(read, band, vdd)
    code, _, tune_second, f_first = read_first(read, band, curve, tune, vdd)
    return band, read_second(read, band, tune, tune_second, f_first, code, vdd)[1]


def figures(read, vdd):
    """Every figure of the three steps, and the reasons the run fails. A step
    whose input is missing is not read, and its figures stay out."""
    found = {}
    problems = []

    def attempt(action):
        try:
            return action()
        except (measure.MeasureError, spectrum.SpectrumError, raw.RawFileError) as error:
            problems.append(str(error))
            return None

    # step 1: band table and tune curve at code 15
    table = attempt(lambda: read_table(read, vdd))
    if table is None:
        return found, problems
    low, high = table
    for index in range(BANDS):
        found[f"band{index}_ghz_at_0v2"] = low[index] / 1e9
        found[f"band{index}_ghz_at_0v9"] = high[index] / 1e9
    band = attempt(lambda: choose_band(low, high))
    if band is None:
        return found, problems
    found["band_run"] = band
    chosen = attempt(lambda: read_tune(read, band, vdd))
    if chosen is None:
        return found, problems
    curve, tune_code15 = chosen
    found.update({f"tune_ghz_at_{tune_label(point)}": f / 1e9 for point, f in zip(CURVE_TUNES, curve)})
    found["vtune_code15"] = tune_code15

    # step 2: the first search and the tune at its code, then the search in band
    first = attempt(lambda: read_first(read, band, curve, tune_code15, vdd))
    if first is None:
        return found, problems
    code_first, shift, tune_second, f_first = first
    found["code_first"] = code_first
    found["shift_first_mhz"] = shift / 1e6
    found["vtune_second"] = tune_second
    second = attempt(lambda: read_second(read, band, tune_code15, tune_second, f_first, code_first, vdd))
    if second is None:
        return found, problems
    f_second, tune = second
    found["f_second_ghz"] = f_second / 1e9
    found["vtune_run"] = tune

    def search():
        run = read(SEARCH_RUN)
        check_settings(run, band, tune, vdd, TABLE_CODE, "search", at=EN_AT)
        return search_figures(run)

    searched = attempt(search)
    if searched is None:
        return found, problems
    found.update(searched)
    attempt(lambda: check_in_band("search output", searched["f_out_ghz"] * 1e9))
    code = searched["code"]

    # step 3: start-up and band edges at the searched code. They run beside the
    # search at the first search's code, and again where the search kept another.
    def held_code():
        run = read(START_RUN)
        return sum(logic_level(run, f"v(code{bit})", 0.0, vdd) << bit for bit in range(4))

    held = attempt(held_code)
    if held is None:
        return found, problems
    if held != code:
        problems.append(f"the start-up and band edge runs hold code {held}, but the search kept code {code}")
        return found, problems

    def start():
        run = read(START_RUN)
        check_span(run, STARTUP_STOP, "start-up run")
        f_start = edge_frequency(run, band, tune, vdd, code, "start-up run")
        result = startup_figures(run)
        result["f_start_ghz"] = f_start / 1e9
        result["code_shift_mhz"] = (f_start - np.interp(tune, CURVE_TUNES, curve)) / 1e6
        # the search output against a fresh start at the same code: the tank
        # keeps drifting for tens of ns after it starts
        result["settle_shift_mhz"] = (searched["f_out_ghz"] * 1e9 - f_start) / 1e6
        return result

    started = attempt(start)
    if started is not None:
        found.update(started)

    def band_edges():
        ends = [edge_frequency(read(edge_run(end)), band, end, vdd, code, f"band edge run at {end} V")
                for end in TUNE_RANGE]
        result = {f"edge_ghz_at_{tune_label(end)}": f / 1e9 for end, f in zip(TUNE_RANGE, ends)}
        result["band_margin_mhz"] = margin(*ends) / 1e6
        return result

    edges = attempt(band_edges)
    if edges is not None:
        found.update(edges)
        if edges["band_margin_mhz"] < 0:
            problems.append(f"at code {code} band {band} no longer covers "
                            f"{BAND_EDGES[0] / 1e9:.2f} to {BAND_EDGES[1] / 1e9:.2f} GHz for vtune "
                            f"{TUNE_RANGE[0]} to {TUNE_RANGE[1]} V ({edges['band_margin_mhz']:.1f} MHz)")
    return found, problems
