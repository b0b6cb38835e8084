import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402
from kaods import chain, raw  # noqa: E402

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "PDK_ROOT": "/kit"}
VDD = 1.2


def level_at(wave, at):
    times, values = zip(*wave)
    return float(np.interp(at, times, values))


def test_every_band_step_moves_one_bit():
    for before, after in zip(bench.BAND_ORDER[:-1], bench.BAND_ORDER[1:]):
        assert bin(before ^ after).count("1") == 1
    assert sorted(bench.BAND_ORDER) == list(range(8))


def test_tune_sources_hold_each_band_in_its_window():
    sources = bench.tune_sources(0.4, VDD)
    ends = bench.band_starts()[1:] + [bench.TUNE_STOP]
    for band, end in zip(bench.BAND_ORDER, ends):
        at = end - bench.TUNE_WINDOW
        found = sum(int(level_at(sources[f"vb{bit}"], at) > VDD / 2) << bit for bit in range(3))
        assert found == band


@pytest.mark.parametrize("half", [0, 1])
def test_code_waves_hold_every_code_in_its_window(half):
    waves = bench.code_steps(*bench.amp_codes(half), VDD)
    for code, end in zip(bench.AMP_HALVES[half], bench.amp_ends()):
        for at in (end - bench.AMP_WINDOW[0], end - bench.AMP_DECISION):
            assert sum(int(level_at(waves[f"vhold{bit}"], at) > VDD / 2) << bit for bit in range(4)) == code


def test_codes_change_at_rising_clock_edges():
    # the chain's clock rises through half the supply at 0.5 ns + k ns
    _, starts = bench.amp_codes(1)
    sweep = np.array(starts[1:len(bench.AMP_HALVES[1])])
    assert len(sweep) == 7
    assert np.allclose((sweep / 1e-9 - 0.5) % 1, 0)


def test_amplitude_circuit_holds_the_clock_late_and_steps_the_code():
    circuit = bench.with_code_waves(bench.whole_circuit(15, ENV, hold_clock=bench.AMP_CLOCK_HELD),
                                    bench.code_steps(*bench.amp_codes(1), VDD))
    assert re.search(r"^Bclk clk_src 0 v = time < 1.775e-08 \? \{vdd\}/2\*\(1\+tanh.* : \{vdd\}$", circuit, re.M)
    assert len(re.findall(r"^Vhold\d \S+ \S+ pwl\(", circuit, re.M)) == 4
    assert "$ROOT" not in circuit
    # the clock is held in the middle of a high half, before the detector's steps
    assert (bench.AMP_CLOCK_HELD / 1e-9 - 0.5) % 1 == pytest.approx(0.25)
    assert bench.AMP_CLOCK_HELD < bench.AMP_DOWN_AT


def test_missing_code_source_fails():
    circuit = re.sub(r"^Vhold2 .*$", "", bench.whole_circuit(15, ENV), flags=re.M)
    with pytest.raises(bench.BenchError, match="code hold source 2"):
        bench.with_code_waves(circuit, bench.code_steps(*bench.amp_codes(0), VDD))


def test_core_deck_takes_the_cells_from_the_netlist_and_replaces_the_drive():
    text = bench.core_deck(ENV)
    assert ".include cells.spice" in text
    assert "kaods_core_bias.spice" not in text
    assert not re.search(r"^V(sp|sn)\d", text, re.M | re.I)
    assert text.count("Vdrive drive 0 pwl(") == 1


def test_drive_levels_end_on_whole_cycles():
    cycles = np.array(bench.drive_ends()) * bench.F_DRIVE
    assert np.allclose(cycles, np.round(cycles))
    assert len(cycles) == len(bench.DRIVE_SOURCE)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.environment()


def test_runs_are_halted_before_the_end_of_their_analysis():
    lines = bench.halted(["save v(tp)", "tran $&first_step 6.8e-09 0 $&first_step", "write run.raw v(tp)"], 6.8e-9)
    assert lines == ["save v(tp) v(halt)", "stop when v(halt) > 6.8e-09", "tran $&first_step 6.82e-09 0 $&first_step",
                     "write run.raw v(tp)", "delete all"]
    assert "Bhalt halt 0 v = time" in bench.core_deck(ENV)


def test_start_deck_holds_code_0_and_kicks_by_1_mv():
    text = bench.start_deck(3, 0.55, ENV, VDD)
    assert len(re.findall(r"^Vhold\d \S+ \S+ \{vdd\*0\}$", text, re.M)) == 4
    kick = re.search(r"^alter @ikick\[pwl\] = \[ (.*) \]$", text, re.M).group(1).split()
    assert max(float(value) for value in kick[1::2]) == pytest.approx(chain.KICK_CURRENT)
    assert re.search(r"^alter @vtune\[pwl\] = \[ 0 0.55 1 0.55 \]$", text, re.M)
    assert f"stop when v(halt) > {bench.START_STOP:.9g}" in text
    assert f"write {bench.START_RUN}.raw" in text


def test_startup_read_from_the_kick_to_90_percent_of_the_final_amplitude(monkeypatch, tmp_path):
    t = np.arange(0, bench.START_STOP + 1e-12, 1e-12)
    # 12 GHz tank growing from the kick with a 0.2 ns time constant up to 0.5 V
    envelope = np.clip(1e-3 * np.exp(np.maximum(t - chain.KICK_AT, 0) / 0.2e-9), 0, 0.5)
    diff = envelope * np.sin(2 * np.pi * 12e9 * t)
    run = raw.Raw({"time": t, "v(tp)": diff / 2, "v(tn)": -diff / 2})
    monkeypatch.setattr(bench.raw, "read", lambda path: run)
    startup, final = bench.read_startup(tmp_path)
    assert final == pytest.approx(0.5, rel=1e-3)
    assert startup == pytest.approx(0.2e-9 * np.log(450), abs=45e-12)


def test_short_startup_run_fails(monkeypatch, tmp_path):
    t = np.arange(0, bench.START_STOP / 2, 1e-12)
    run = raw.Raw({"time": t, "v(tp)": np.sin(2 * np.pi * 12e9 * t), "v(tn)": 0 * t})
    monkeypatch.setattr(bench.raw, "read", lambda path: run)
    with pytest.raises(bench.BenchError, match="start-up run ends"):
        bench.read_startup(tmp_path)


def test_tank_that_never_starts_fails(monkeypatch, tmp_path):
    t = np.arange(0, bench.START_STOP + 1e-12, 1e-12)
    # the kick rings down: 90% of what is left at the end lies right after the kick
    diff = 1e-3 * np.exp(-np.maximum(t - chain.KICK_AT, 0) / 1e-9) * np.sin(2 * np.pi * 12e9 * t)
    run = raw.Raw({"time": t, "v(tp)": diff / 2, "v(tn)": -diff / 2})
    monkeypatch.setattr(bench.raw, "read", lambda path: run)
    with pytest.raises(bench.BenchError, match="has not started"):
        bench.read_startup(tmp_path)
