import json
import os
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain_steps  # noqa: E402
from kaods import chain  # noqa: E402

VDD = 1.2


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder holding the chain deck as signoff writes it: $ROOT and
    $PDK_ROOT spelt out, the cells beside it."""
    text = (ROOT / "benches/chain.sp").read_text().replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", "/kit")
    text = text.replace(".include /kit", ".include cells.spice\n.include /kit", 1)
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_workers_follow_the_affinity_mask():
    assert 1 <= chain_steps.WORKERS <= min(3, len(os.sched_getaffinity(0)))


def test_deck_keeps_the_step_names_that_other_benches_use():
    text = (ROOT / "benches/chain.sp").read_text()
    for name, value in (("table_step", "0.5p"), ("search_step", "0.5p"), ("band_step", "0.25p"),
                        ("first_step", "1p")):
        assert f"{name}={value}" in text
        assert f"{name}={{{name}}}" in text


def test_held_run_is_a_deck_of_its_own(run_folder):
    name, text = chain_steps.held_run(chain.edge_run(0.2), 6, chain.point_sources(3, 0.2, VDD), "band_step",
                                      chain.EDGE_STOP)
    assert name == "chain_edge_0v2"
    control = chain_steps.control_lines(text)
    assert control[0] == "set num_threads=1"
    assert "reset" not in control
    assert "option method=gear" in control and "option method=trap" not in control
    assert f"tran $&band_step {chain.EDGE_STOP:.6g} 0 $&band_step" in control
    circuit = chain_steps.circuit_lines(text)
    # code 6 held, no logic left
    assert [line for line in circuit if line.lower().startswith("vhold")] == [
        "Vhold0 hold0 0 {vdd*0}", "Vhold1 hold1 0 {vdd*1}", "Vhold2 hold2 0 {vdd*1}", "Vhold3 hold3 0 {vdd*0}"]
    assert not any(line.lower().startswith(("a", "rsel")) for line in circuit)
    lines = text.splitlines()
    assert [line.lower() for line in lines].count(".end") == 1 and lines[-1] == ".end"


def test_edge_runs_hold_the_given_code_longest_first(run_folder):
    runs = chain_steps.edge_runs(3, 0.6, 6, VDD)
    assert [name for name, _ in runs] == [chain.START_RUN] + [chain.edge_run(end) for end in chain.TUNE_RANGE]
    for _, text in runs:
        assert "Vhold1 hold1 0 {vdd*1}" in text and "Vhold3 hold3 0 {vdd*0}" in text


def test_simulate_all_keeps_to_the_worker_count(monkeypatch):
    running, most = [], []
    lock = threading.Lock()

    def fake(name, text):
        with lock:
            running.append(name)
            most.append(len(running))
        time.sleep(0.02)
        with lock:
            running.remove(name)
        return name

    monkeypatch.setattr(chain_steps, "simulate", fake)
    chain_steps.simulate_all([(f"run{k}", "") for k in range(8)], workers=3)
    assert max(most) == 3


def test_simulate_all_waits_for_every_run_before_failing(monkeypatch):
    finished = []

    def fake(name, text):
        if name == "run0":
            raise chain_steps.StepError("run0: ngspice stopped with exit code 1, see run0.log")
        time.sleep(0.02)
        finished.append(name)
        return name

    monkeypatch.setattr(chain_steps, "simulate", fake)
    with pytest.raises(chain_steps.StepError, match="run0"):
        chain_steps.simulate_all([(f"run{k}", "") for k in range(4)], workers=2)
    assert sorted(finished) == ["run1", "run2", "run3"]


def test_failed_ngspice_is_reported(run_folder, monkeypatch):
    # a stand-in for ngspice that writes its log and fails
    tools = run_folder / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: no such device'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(chain_steps.StepError, match="exit code 1"):
        chain_steps.simulate("chain_edge_0v2", "deck\n.end\n")
    assert (run_folder / "chain_edge_0v2.log").read_text().startswith("Error")
    assert not (run_folder / "chain_edge_0v2").exists()


def test_edges_refuse_a_failure_beside_the_search(run_folder):
    (run_folder / chain_steps.BESIDE_LOCK).write_text("")
    (run_folder / chain_steps.BESIDE_RECORD).write_text(
        json.dumps({"code": 2, "error": "chain_start: ngspice stopped with exit code 1", "cpu_s": 12.0}))
    with pytest.raises(chain_steps.StepError, match="beside the search: chain_start"):
        chain_steps.edges(VDD)
    assert not (run_folder / "chain_edges.ctl").exists()


def test_edges_refuse_a_missing_record(run_folder):
    (run_folder / chain_steps.BESIDE_LOCK).write_text("")
    with pytest.raises(chain_steps.StepError, match="left no record"):
        chain_steps.edges(VDD)


def test_bracket_tune_matches_the_whole_curve():
    tunes = chain.CURVE_TUNES
    curve = [24.95e9, 24.90e9, 24.82e9, 24.70e9, 24.50e9, 24.20e9, 23.70e9, 23.25e9]
    whole = chain.tune_for(tunes, curve)
    assert chain_steps.bracket_tune({0.7: curve[5], 0.8: curve[6]}) == whole
    assert chain_steps.bracket_tune({0.6: curve[4], 0.7: curve[5], 0.8: curve[6]}) == whole
    # neighbours that both lie above the target, or points that are not neighbours
    assert chain_steps.bracket_tune({0.6: curve[4], 0.7: curve[5]}) is None
    assert chain_steps.bracket_tune({0.6: curve[4], 0.8: curve[6]}) is None


def test_curve_starts_nearest_the_table_estimate(monkeypatch):
    # band 3 runs from 25.1 GHz at 0.2 V to 23.4 GHz at 0.9 V: a line puts 24.125 GHz at 0.6015 V
    low = [26.0e9] * 3 + [25.1e9] + [23.0e9] * 4
    high = [25.0e9] * 3 + [23.4e9] + [22.0e9] * 4
    monkeypatch.setattr(chain, "read_table", lambda read, vdd: [low, high])
    order = chain_steps.curve_order(3, VDD)
    assert order[:3] == [0.6, 0.7, 0.5] and sorted(order) == list(chain.CURVE_TUNES)


def test_first_search_is_trapezoidal_with_the_looser_tolerance(run_folder):
    name, text = chain_steps.first_run(3, 0.6, VDD)
    control = chain_steps.control_lines(text)
    assert name == chain.FIRST_RUN
    assert "option method=trap reltol=1e-2" in control
    assert f"tran $&first_search_step {chain.FIRST_STOP:.6g} 0 $&first_search_step" in control
    assert control.index(f"stop when v(done) > {chain.DONE_LEVEL * VDD:.6g}") < control.index(
        f"tran $&first_search_step {chain.FIRST_STOP:.6g} 0 $&first_search_step")
    # the logic stays in
    assert any(line.lower().startswith("asearch") for line in chain_steps.circuit_lines(text))


def test_band_table_is_trapezoidal_at_its_own_step(run_folder, monkeypatch):
    decks = {}
    monkeypatch.setattr(chain_steps, "simulate", lambda name, text: decks.setdefault(name, text))
    chain_steps.table(VDD)
    assert sorted(decks) == sorted(chain.table_run(tune) for tune in chain.TUNE_RANGE)
    for text in decks.values():
        control = chain_steps.control_lines(text)
        assert "option method=trap" in control
        assert f"tran $&band_table_step {chain.TABLE_STOP:.6g} 0 $&band_table_step" in control
    assert (run_folder / "chain_table.ctl").exists()


def test_points_alter_the_code_holds_of_the_code_15_copy(run_folder):
    name, text = chain_steps.point_run(1, 3, 0.58, 6, VDD)
    assert name == chain.SHIFT_RUNS[1]
    assert "Vhold0 hold0 0 {vdd*1}" in text
    control = chain_steps.control_lines(text)
    assert [line for line in control if line.startswith("alter @vhold")] == [
        "alter @vhold0[dc] = 0", "alter @vhold1[dc] = 1.2", "alter @vhold2[dc] = 1.2", "alter @vhold3[dc] = 0"]
    assert "option method=gear" in control
