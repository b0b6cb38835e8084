"""Cases of the cocotb search bench: thresholds, detector, expected results and the bench's own failures."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "search_cocotb"))

from cases import Detector, expected, load_params, lowest_clearing, thresholds  # noqa: E402

RISING = [0.2 + 0.05 * code for code in range(16)]


def test_thresholds_give_every_outcome_once():
    cases = thresholds(RISING, 0.48)
    outcomes = [lowest_clearing(RISING, cut) for _, cut in cases[:-1]]
    assert outcomes == list(range(17))
    assert cases[0][0] == "code 0 clears"
    assert cases[15][0] == "only code 15 clears"
    assert cases[16][0] == "no code clears"
    assert cases[-1] == ("corner trip", 0.48)


def test_thresholds_do_not_depend_on_table_order():
    shuffled = RISING[8:] + RISING[:8]
    assert sorted(cut for _, cut in thresholds(shuffled, 0.5)) == sorted(cut for _, cut in thresholds(RISING, 0.5))


def test_expected_against_hand_search():
    # lowest clearing code 5: trials 8, 4, 6, 5
    found = expected([0.1 * code for code in range(16)], 0.45)
    assert (found.code, found.fail, found.cycles, found.lowest) == (6, False, 34, 5)
    # nothing clears: trials 8, 12, 14, 15
    found = expected([0.1 * code for code in range(16)], 2.0)
    assert (found.code, found.fail, found.cycles, found.lowest) == (15, True, 34, 16)
    # code 0 clears: five trials
    found = expected([0.1 * code for code in range(16)], -1.0)
    assert (found.code, found.fail, found.cycles) == (1, False, 42)


def test_detector_follows_a_step_after_its_dead_time():
    detector = Detector(RISING, tau_ns=0.5, delay_ns=0.5, code=0, now_ns=0.0)
    detector.step(15, 10.0)
    assert detector.level(10.4) == pytest.approx(RISING[0])
    assert detector.level(11.0) == pytest.approx(RISING[15] - (RISING[15] - RISING[0]) * math.exp(-1))
    # stepping back before it settles starts from where it stands
    level = detector.level(11.0)
    detector.step(0, 11.0)
    assert detector.level(11.2) == pytest.approx(level)
    assert detector.level(20.0) == pytest.approx(RISING[0])


def write_table(path, change=None):
    corner = {"amp_v": RISING, "trip_v": 0.48, "tau_ns": 0.5, "delay_ns": 0.5}
    table = {"generator": "test", "run": "none", "source": "none",
             "corners": {name: dict(corner) for name in ("tt", "ss_cold", "ss_hot", "ff_cold")}}
    if change:
        change(table)
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("change", [
    lambda table: table["corners"].pop("ss_hot"),
    lambda table: table["corners"]["tt"].update(amp_v=RISING[:15]),
    lambda table: table["corners"]["ff_cold"].pop("tau_ns"),
    lambda table: table["corners"]["ss_cold"].update(trip_v=float("nan")),
])
def test_broken_table_is_refused(tmp_path, change):
    with pytest.raises(ValueError):
        load_params(write_table(tmp_path / "table.json", change))


def test_truncated_table_is_refused(tmp_path):
    path = write_table(tmp_path / "table.json")
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError):
        load_params(path)


def run_logic(tmp_path, params):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), KAODS_SEARCH_PARAMS=str(params))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True,
                          text=True, env=env, timeout=300)


def test_logic_bench_passes_on_a_known_table(tmp_path):
    run = run_logic(tmp_path, write_table(tmp_path / "table.json"))
    assert run.returncode == 0, run.stderr
    assert "failures = 0" in run.stdout.splitlines()
    result = json.loads((tmp_path / "cocotb_result.json").read_text())
    assert result["cases"] == 4 * 18 + 4 * 8


def test_logic_bench_fails_without_its_table(tmp_path):
    run = run_logic(tmp_path, tmp_path / "missing.json")
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_logic_bench_fails_on_a_garbled_table(tmp_path):
    path = tmp_path / "table.json"
    path.write_text('{"corners": {"tt": ')
    run = run_logic(tmp_path, path)
    assert run.returncode != 0
    assert "failures" not in run.stdout
