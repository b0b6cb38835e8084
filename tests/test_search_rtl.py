"""Icarus bench of the search logic over every outcome, and its reset test."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kaods_search.sv"
BENCH = ROOT / "tests" / "cases" / "search_tb.sv"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    build = tmp_path_factory.mktemp("search_rtl")
    image = build / "search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_every_outcome_passes(bench_log):
    found = figures(bench_log)
    assert "failures" in found, bench_log
    assert found["failures"] == 0, bench_log


def test_outputs_known_after_reset(bench_log):
    found = figures(bench_log)
    assert found.get("unknown_outputs") == 0, bench_log


def test_done_within_42_cycles(bench_log):
    found = figures(bench_log)
    assert 30.0 < found["search_ns"] <= 42.0


def broken_bench_figures(tmp_path, *edits):
    # a copy of the logic with one deliberate slip, run under the same bench
    text = RTL.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    broken = tmp_path / "kaods_search.sv"
    broken.write_text(text)
    image = tmp_path / "broken.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(broken), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return figures(run.stdout)


def test_bench_catches_missing_margin_code(tmp_path):
    # a search that keeps the lowest clearing code, without the extra code, must fail
    found = broken_bench_figures(tmp_path,
                                 ("leaf ? code_plus_one : code_below", "leaf ? code_plus_one - 4'd1 : code_below"),
                                 ("leaf ? code_plus_two : code_above", "leaf ? code_plus_two - 4'd1 : code_above"))
    assert found["failures"] > 0


def test_bench_catches_unreset_code(tmp_path):
    found = broken_bench_figures(tmp_path, ("            code      <= 4'd15;\n", ""))
    assert found["unknown_outputs"] > 0


REFERENCE = ROOT / "tests" / "cases" / "search_reference.sv"
EQUIVALENCE = ROOT / "tests" / "cases" / "search_equivalence_tb.sv"


def equivalence_figures(tmp_path, rtl, settle):
    image = tmp_path / f"equivalence_{settle}.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"search_equivalence_tb.SETTLE={settle}", "-o", str(image),
                    str(rtl), str(REFERENCE), str(EQUIVALENCE)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return figures(run.stdout)


@pytest.mark.parametrize("settle", [7, 3])
def test_same_outputs_as_the_reference_every_cycle(tmp_path, settle):
    found = equivalence_figures(tmp_path, RTL, settle)
    assert found["cycles"] > 80000 and found["done_cycles"] > 5000
    assert found["mismatches"] == 0


def test_equivalence_bench_catches_a_late_fail_flag(tmp_path):
    # fail set by every last trial that does not clear, not only by code 15
    broken = tmp_path / "kaods_search.sv"
    text = RTL.read_text()
    assert text.count("dec_n & at_top") == 1
    broken.write_text(text.replace("dec_n & at_top", "dec_n & leaf"))
    assert equivalence_figures(tmp_path, broken, 7)["mismatches"] > 0
