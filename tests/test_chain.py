import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaods import chain
from kaods.raw import Raw, RawFileError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TABLES = json.loads((CASES / "chain_band_tables.json").read_text())
VDD = 1.2
STEP = 0.5e-12


# band choice


@pytest.mark.parametrize("name", ["typical", "rising"])
def test_band_with_most_margin(name):
    case = TABLES[name]
    low = [f * 1e9 for f in case["at_0v2"]]
    high = [f * 1e9 for f in case["at_0v9"]]
    assert chain.choose_band(low, high) == case["band"]


def test_no_band_holds_target():
    case = TABLES["gap"]
    with pytest.raises(chain.ChainError, match="no band holds 24.125 GHz"):
        chain.choose_band([f * 1e9 for f in case["at_0v2"]], [f * 1e9 for f in case["at_0v9"]])


def test_band_table_needs_every_band():
    with pytest.raises(chain.ChainError):
        chain.choose_band([25e9] * 7, [23e9] * 7)


def test_margin_against_band_edges():
    assert chain.margin(24.5e9, 23.9e9) == pytest.approx(100e6)
    assert chain.margin(23.9e9, 24.5e9) == pytest.approx(100e6)
    assert chain.margin(24.2e9, 23.5e9) == pytest.approx(-50e6)


# tune by piecewise-linear interpolation


S_CURVE_GHZ = [24.95, 24.90, 24.82, 24.70, 24.50, 24.20, 23.70, 23.25]


def test_tune_interpolates_on_its_own_segment():
    # 24.125 GHz lies between 0.7 V (24.20) and 0.8 V (23.70): 0.7 + 0.1 * 0.075 / 0.5
    tune = chain.tune_for(chain.CURVE_TUNES, [f * 1e9 for f in S_CURVE_GHZ])
    assert tune == pytest.approx(0.715, abs=1e-9)
    # a straight line between the ends would give 0.2 + 0.7 * 0.825 / 1.7, 175 mV lower
    assert abs(tune - (0.2 + 0.7 * 0.825 / 1.7)) > 0.17


def test_tune_on_a_rising_curve():
    curve = [f * 1e9 for f in reversed(S_CURVE_GHZ)]
    tune = chain.tune_for(chain.CURVE_TUNES, curve)
    assert tune == pytest.approx(0.2 + 0.9 - 0.715, abs=1e-9)


def test_tune_on_a_point():
    curve = [24.5e9, 24.3e9, 24.125e9, 23.9e9]
    assert chain.tune_for([0.2, 0.3, 0.4, 0.5], curve) == pytest.approx(0.4)


@pytest.mark.parametrize("shift, expected", [(+2e9, 0.9), (-2e9, 0.2)])
def test_tune_clamps_to_the_nearer_end(shift, expected):
    # the whole curve above the target ends at its lowest point, 0.9 V, and below it at 0.2 V
    curve = [f * 1e9 + shift for f in S_CURVE_GHZ]
    assert chain.tune_for(chain.CURVE_TUNES, curve) == expected


def test_tune_clamps_to_the_range():
    tunes = [0.0, 0.1, 1.0, 1.1]
    assert chain.tune_for(tunes, [24.5e9, 24.4e9, 24.2e9, 24.0e9]) == pytest.approx(0.9)
    assert chain.tune_for(tunes, [24.2e9, 24.1e9, 24.0e9, 23.9e9]) == pytest.approx(0.2)


def test_tune_curve_must_be_ordered():
    with pytest.raises(chain.ChainError):
        chain.tune_for([0.3, 0.2, 0.4], [24.5e9, 24.0e9, 23.5e9])
    with pytest.raises(chain.ChainError):
        chain.tune_for([0.2, 0.3], [24.5e9, float("nan")])


@pytest.mark.parametrize("frequency", [24.0e9, 24.125e9, 24.25e9])
def test_output_in_band_passes(frequency):
    chain.check_in_band("output", frequency)


@pytest.mark.parametrize("frequency", [23.99e9, 24.26e9, 24.86e9])
def test_output_outside_band_fails(frequency):
    with pytest.raises(chain.ChainError, match="outside 24.00 to 24.25 GHz"):
        chain.check_in_band("output", frequency)


# the post script's whole path on synthetic runs
#
# The synthetic chain tunes linearly: the output is 27.9 - 0.58 band - 2.5 (vtune - 0.2) GHz
# at code 15, so band 5 holds 24.125 GHz with the most margin (875 MHz) at vtune 0.55 V.
# The searched code 8 runs 20 MHz lower, so the search runs at 0.542 V.

TUNE_RUN = 0.55 - 0.02 / 2.5


def output_ghz(band, tune, shift=0.0):
    return 27.9 - 0.58 * band - 2.5 * (tune - 0.2) + shift


def bits_of(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def run_of(t, frequency, envelope, band, tune, code, extra=None):
    """Waveforms of one run: frequency (Hz) and envelope (V) per time point."""
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.diff(t) * frequency[:-1])))
    half = 0.5 * envelope * np.sin(phase)
    vectors = {"time": t, "v(tp)": 0.9 + half, "v(tn)": 0.9 - half, "v(tune_src)": np.full_like(t, tune)}
    for bit, level in enumerate(bits_of(band, 3)):
        vectors[f"v(b{bit})"] = np.full_like(t, VDD * level)
    for bit, level in enumerate(bits_of(code, 4)):
        vectors[f"v(code{bit})"] = np.full_like(t, VDD * level)
    vectors.update(extra or {})
    return Raw(vectors)


def timeline(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def growth(t, start, final=0.55, tau=0.2e-9):
    return np.where(t < start, 0.0, np.minimum(1e-3 * np.exp((t - start) / tau), final))


def table_raw(tune, shift=0.0):
    t = timeline(chain.TABLE_STOP)
    band = np.clip(((t - chain.TABLE_FIRST) // chain.TABLE_SEGMENT).astype(int), 0, 7)
    frequency = np.array([output_ghz(b, tune, shift) for b in range(8)])[band] * 0.5e9
    run = run_of(t, frequency, np.full_like(t, 0.7), 0, tune, 15)
    for bit in range(3):
        run.vectors[f"v(b{bit})"] = VDD * ((band >> bit) & 1).astype(float)
    return run


def point_raw(band, tune, code, stop, shift=0.0):
    t = timeline(stop)
    frequency = np.full_like(t, output_ghz(band, tune, shift) * 0.5e9)
    return run_of(t, frequency, growth(t, chain.KICK_AT), band, tune, code)


def first_raw(code=8, done=True, fail=False):
    t = np.arange(0, 36.6e-9, 1e-12)
    done_at = 36.5e-9
    step = lambda at: np.where(t >= at, VDD, 0.0)  # noqa: E731
    extra = {
        "v(en)": step(chain.EN_AT),
        "v(done)": step(done_at) if done else np.zeros_like(t),
        "v(fail)": step(done_at) if fail else np.zeros_like(t),
    }
    run = run_of(t, np.full_like(t, 12e9), np.full_like(t, 0.55), 5, 0.55, code, extra)
    for bit, level in enumerate(bits_of(code, 4)):
        run.vectors[f"v(code{bit})"] = np.where(t >= done_at, VDD * level, VDD)
    return run


def search_raw(f_out_ghz, tail_back=1.0):
    t = timeline(chain.SEARCH_STOP)
    done_at = 36.5e-9
    asleep = (t >= chain.PD_AT) & (t < chain.PD_RELEASE)
    envelope = np.where(asleep, 0.0, 0.55)
    envelope = np.where(t >= chain.PD_RELEASE, growth(t, chain.PD_RELEASE), envelope)
    tail = np.where(asleep, 0.05e-3, 1.2e-3)
    waking = t >= chain.PD_RELEASE
    recovered = tail_back * 1.2e-3 - (tail_back * 1.2e-3 - 0.05e-3) * np.exp(-(t - chain.PD_RELEASE) / 0.5e-9)
    tail = np.where(waking, recovered, tail)
    step = lambda at: np.where(t >= at, VDD, 0.0)  # noqa: E731
    extra = {
        "v(rfout)": 0.3 * np.sin(2 * np.pi * f_out_ghz * 1e9 * t),
        "v(vcc)": np.full_like(t, VDD),
        "i(vsup)": np.full_like(t, -15e-3),
        "v(en)": step(chain.EN_AT),
        "v(done)": step(done_at),
        "v(fail)": np.zeros_like(t),
        "i(@q.xtop.xvco.xq1.qnpn13g2[ie])": -tail / 2,
        "i(@q.xtop.xvco.xq2.qnpn13g2[ie])": -tail / 2,
    }
    run = run_of(t, np.full_like(t, f_out_ghz * 0.5e9), envelope, 5, TUNE_RUN, 8, extra)
    # code 15 from reset until done, then the searched code 8
    for bit, level in enumerate(bits_of(8, 4)):
        run.vectors[f"v(code{bit})"] = np.where(t >= done_at, VDD * level, VDD)
    return run


def synthetic_runs(search=None):
    runs = {chain.table_run(tune): table_raw(tune) for tune in chain.TUNE_RANGE}
    for tune in chain.CURVE_TUNES:
        runs[chain.curve_run(tune)] = point_raw(5, tune, 15, chain.POINT_STOP)
    runs[chain.FIRST_RUN] = first_raw()
    runs[chain.SHIFT_RUNS[0]] = point_raw(5, 0.55, 8, chain.POINT_STOP, -0.02)
    runs[chain.SHIFT_RUNS[1]] = point_raw(5, TUNE_RUN, 8, chain.POINT_STOP, -0.02)
    runs[chain.SEARCH_RUN] = search or search_raw(output_ghz(5, TUNE_RUN, -0.02))
    runs[chain.START_RUN] = point_raw(5, TUNE_RUN, 8, chain.STARTUP_STOP, -0.02)
    for tune in chain.TUNE_RANGE:
        runs[chain.edge_run(tune)] = point_raw(5, tune, 8, chain.EDGE_STOP, -0.02)
    return runs


def test_synthetic_chain_is_read_back():
    figures, problems = chain.figures(synthetic_runs().__getitem__, VDD)
    assert problems == []
    assert figures["band_run"] == 5
    assert figures["vtune_code15"] == pytest.approx(0.55, abs=1e-3)
    assert figures["code_first"] == 8
    assert figures["shift_first_mhz"] == pytest.approx(-20, abs=2)
    assert figures["vtune_run"] == pytest.approx(TUNE_RUN, abs=1e-3)
    assert figures["code"] == 8
    assert figures["f_out_ghz"] == pytest.approx(24.125, abs=1e-3)
    assert figures["code_shift_mhz"] == pytest.approx(-20, abs=2)
    assert figures["settle_shift_mhz"] == pytest.approx(0, abs=2)
    # edges at code 8: 24.980 and 23.230 GHz, so 730 MHz past 24.25 and 770 below 24.00
    assert figures["band_margin_mhz"] == pytest.approx(730, abs=3)
    assert figures["wake_ns"] == pytest.approx(0.5e-9 * np.log((1.2 - 0.05) / (0.02 * 1.2)) / 1e-9, abs=0.05)
    assert figures["pdc_mw"] == pytest.approx(18.0, rel=1e-3)


def test_shifted_tune_follows_the_code():
    # a curve falling 2.5 GHz/V, and a code that runs 100 MHz lower at 0.55 V
    tunes = np.array(chain.CURVE_TUNES)
    curve = (27.9 - 0.58 * 5 - 2.5 * (tunes - 0.2)) * 1e9
    shift, tune = chain.shifted_tune(curve, 0.55, 24.025e9)
    assert shift == pytest.approx(-100e6, abs=1e3)
    assert tune == pytest.approx(0.55 - 0.1 / 2.5, abs=1e-4)
    # a code that runs higher moves the tune the other way
    _, tune = chain.shifted_tune(curve, 0.55, 24.225e9)
    assert tune == pytest.approx(0.55 + 0.1 / 2.5, abs=1e-4)


def test_secant_tune_between_two_points():
    # 23.905 GHz at 0.59 V and 24.261 GHz at 0.525 V: 24.125 GHz lies 61.8% of the way
    tune = chain.secant_tune((0.59, 23.905e9), (0.525, 24.261e9))
    assert tune == pytest.approx(0.59 - 0.618 * 0.065, abs=1e-3)
    # the same points in the other order give the same tune
    assert chain.secant_tune((0.525, 24.261e9), (0.59, 23.905e9)) == pytest.approx(tune, abs=1e-9)


def test_secant_tune_beyond_the_points_is_clamped():
    # both points below the target on a curve falling 1 GHz/V: the line reaches it at 0.1 V
    assert chain.secant_tune((0.4, 23.825e9), (0.3, 23.925e9)) == pytest.approx(0.2)
    # equal points give the second point's tune
    assert chain.secant_tune((0.4, 24.0e9), (0.4, 24.0e9)) == pytest.approx(0.4)


def test_second_point_moves_the_tune():
    # the code runs 40 MHz lower at the second point than the first predicts,
    # so the search's tune moves on along the line through both points
    runs = synthetic_runs()
    runs[chain.SHIFT_RUNS[1]] = point_raw(5, TUNE_RUN, 8, chain.POINT_STOP, -0.06)
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert figures["vtune_second"] == pytest.approx(TUNE_RUN, abs=1e-4)
    assert figures["f_second_ghz"] == pytest.approx(24.085, abs=1e-3)
    # line through (0.55, 24.105) and (0.542, 24.085): 24.125 GHz at 0.558 V
    assert figures["vtune_run"] == pytest.approx(0.558, abs=1e-3)


def test_first_search_not_done_fails():
    runs = synthetic_runs()
    runs[chain.FIRST_RUN] = first_raw(done=False)
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert "vtune_run" not in figures
    assert any("first search is not done" in problem for problem in problems)


def test_first_search_that_fails_is_refused():
    runs = synthetic_runs()
    runs[chain.FIRST_RUN] = first_raw(code=15, fail=True)
    _, problems = chain.figures(runs.__getitem__, VDD)
    assert any("first search failed" in problem for problem in problems)


def test_first_search_at_another_tune_is_refused():
    runs = synthetic_runs()
    runs[chain.FIRST_RUN].vectors["v(tune_src)"][:] = 0.6
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert "code_first" not in figures
    assert any("first search ran at band 5, vtune 0.600 V" in problem for problem in problems)


def test_point_at_the_wrong_code_fails():
    runs = synthetic_runs()
    runs[chain.SHIFT_RUNS[0]] = point_raw(5, 0.55, 15, chain.POINT_STOP)
    _, problems = chain.figures(runs.__getitem__, VDD)
    assert any("code 15" in problem and "not band 5" in problem for problem in problems)


def test_search_outside_band_fails():
    runs = synthetic_runs(search_raw(24.40))
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert figures["f_out_ghz"] == pytest.approx(24.40, abs=1e-3)
    assert any("outside 24.00 to 24.25 GHz" in problem for problem in problems)


def test_tail_that_never_settles_fails():
    runs = synthetic_runs(search_raw(output_ghz(5, 0.55, -0.02), tail_back=0.9))
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert "wake_ns" not in figures
    assert any("tail current is not back within 2%" in problem for problem in problems)


def test_wake_time_refuses_a_tail_that_stays_low():
    t = np.arange(0, 10e-9, STEP)
    tail = np.where(t < 2e-9, 1e-3, 0.5e-3)
    with pytest.raises(chain.ChainError):
        chain.wake_time(t, tail, 1e-3, 1 / 12e9, release=2e-9)


def test_edges_short_of_the_band_fail():
    runs = synthetic_runs()
    # at the searched code the band sits 800 MHz lower: its top no longer reaches 24.25 GHz
    for tune in chain.TUNE_RANGE:
        runs[chain.edge_run(tune)] = point_raw(5, tune, 8, chain.EDGE_STOP, -0.8)
    _, problems = chain.figures(runs.__getitem__, VDD)
    assert any("no longer covers" in problem for problem in problems)


def test_edges_at_another_code_than_the_search_are_refused():
    # the start-up and edge runs beside the search hold the first search's code 7,
    # and the search kept code 8
    runs = synthetic_runs()
    runs[chain.START_RUN] = point_raw(5, TUNE_RUN, 7, chain.STARTUP_STOP, -0.02)
    for tune in chain.TUNE_RANGE:
        runs[chain.edge_run(tune)] = point_raw(5, tune, 7, chain.EDGE_STOP, -0.02)
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert figures["code"] == 8
    assert "band_margin_mhz" not in figures and "startup_ns" not in figures
    assert problems == ["the start-up and band edge runs hold code 7, but the search kept code 8"]


def test_search_at_the_wrong_tune_fails():
    runs = synthetic_runs()
    runs[chain.SEARCH_RUN].vectors["v(tune_src)"][:] = 0.6
    _, problems = chain.figures(runs.__getitem__, VDD)
    assert any("search ran at band 5, vtune 0.600 V" in problem for problem in problems)


def test_short_run_fails():
    runs = synthetic_runs()
    name = chain.curve_run(0.5)
    short = runs[name]
    keep = short.time < 2e-9
    runs[name] = Raw({key: vector[keep] for key, vector in short.vectors.items()})
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert "vtune_run" not in figures
    assert any("short of" in problem for problem in problems)


def test_post_script_exits_nonzero_on_missing_runs(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "chain_post.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr



def test_no_band_holds_in_the_run():
    runs = synthetic_runs()
    # every band 5 GHz higher, so even band 7 starts above 24.125 GHz
    for tune in chain.TUNE_RANGE:
        runs[chain.table_run(tune)] = table_raw(tune, 5.0)
    figures, problems = chain.figures(runs.__getitem__, VDD)
    assert figures["band7_ghz_at_0v9"] == pytest.approx(output_ghz(7, 0.9) + 5.0, abs=2e-3)
    assert "band_run" not in figures
    assert any("no band holds 24.125 GHz" in problem for problem in problems)


# the tune step's order: the first search starts once the target is held
# between two curve points, and it and the points run again where the whole
# curve disagrees


def synthetic_run(name, deck, runs):
    """A run as the tune step's deck asks for it: the synthetic chain at the
    deck's tune and held code, or the stored run where one is given."""
    if name in runs:
        return runs[name]
    tune = float(re.search(r"alter @vtune\[pwl\] = \[ 0 (\S+) ", deck).group(1))
    if name == chain.FIRST_RUN:
        run = first_raw()
        run.vectors["v(tune_src)"][:] = tune
        return run
    bits = [int(level) for level in re.findall(r"^Vhold\d \S+ 0 \{vdd\*([01])\}$", deck, re.M)]
    altered = re.findall(r"^alter @vhold\d\[dc\] = (\S+)$", deck, re.M)
    if altered:
        bits = [int(float(level) > VDD / 2) for level in altered]
    code = sum(bit << index for index, bit in enumerate(bits))
    return point_raw(5, tune, code, chain.POINT_STOP, 0.0 if code == 15 else -0.02)


@pytest.fixture
def tune_step(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import chain_steps

    text = (ROOT / "benches/chain.sp").read_text().replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", "/kit")
    (tmp_path / "run.sp").write_text(text)
    monkeypatch.chdir(tmp_path)
    runs = {chain.table_run(tune): table_raw(tune) for tune in chain.TUNE_RANGE}
    made = {name: runs[name] for name in (chain.table_run(tune) for tune in chain.TUNE_RANGE)}
    started = []

    def simulate(name, deck):
        started.append(name)
        made[name] = synthetic_run(name, deck, runs)
        return name

    def read(name):
        if name not in made:
            raise RawFileError(f"{name}.raw: no such raw file")
        return made[name]

    monkeypatch.setattr(chain_steps, "simulate", simulate)
    monkeypatch.setattr(chain_steps, "read", read)
    return chain_steps, runs, made, started


def test_first_search_and_points_start_within_the_curve(tune_step):
    steps, _, made, started = tune_step
    steps.tuning(VDD)
    curve = [name for name in started if name.startswith("chain_curve_")]
    assert sorted(curve) == sorted(chain.curve_run(tune) for tune in chain.CURVE_TUNES)
    assert [name for name in started if name not in curve] == [chain.FIRST_RUN, *chain.SHIFT_RUNS]
    assert started.index(chain.FIRST_RUN) < started.index(curve[-1])
    assert started[-1] == chain.SHIFT_RUNS[1]
    band, tune = chain.read_run_tune(made.__getitem__, VDD)
    assert band == 5 and tune == pytest.approx(TUNE_RUN, abs=1e-3)
    assert "code 8" in (Path.cwd() / "chain_tune.ctl").read_text()


def test_first_search_and_points_run_again_where_the_whole_curve_disagrees(tune_step):
    steps, runs, made, started = tune_step
    # the lowest point already lies below the target, so the whole curve's
    # first bracket from the low end is 0.2 to 0.3 V, which comes in last
    runs[chain.curve_run(0.2)] = point_raw(5, 0.2, 15, chain.POINT_STOP, -1.0)
    steps.tuning(VDD)
    assert started.count(chain.FIRST_RUN) == 2
    assert started[-3:] == [chain.FIRST_RUN, *chain.SHIFT_RUNS]
    assert "chain_shift_2" not in started[:-3]
