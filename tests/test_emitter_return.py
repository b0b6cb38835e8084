"""Inductance, netlist edit and comparison of the emitter-return run."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import emitter_return as er  # noqa: E402


def grover(length, width, thickness):
    """Partial self-inductance of a long bar, Grover's formula (H, m)."""
    side = width + thickness
    return 2e-7 * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def test_long_bar_matches_grover():
    for length, width, thickness in ((1e-3, 1e-6, 1e-6), (200e-6, 4e-6, 2e-6)):
        assert er.bar_inductance(length, width, thickness) == pytest.approx(
            grover(length, width, thickness), rel=0.02)


def test_inductance_grows_with_length_and_falls_with_width():
    short = er.bar_inductance(20e-6, 5e-6, 2e-6)
    long = er.bar_inductance(40e-6, 5e-6, 2e-6)
    wide = er.bar_inductance(20e-6, 10e-6, 2e-6)
    assert long > 2 * short
    assert wide < short


def test_filament_mutual_far_apart_and_close():
    length = 100e-6
    close = 1e-6
    expected = 2e-7 * length * (math.log(2 * length / close) - 1 + close / length)
    assert er.filament_mutual(length, close) == pytest.approx(expected, rel=0.01)
    assert er.filament_mutual(length, 1e-3) < er.filament_mutual(length, 10e-6)


def network():
    columns = [0.0 + 5.8 * k for k in range(8)]
    units = [[x, y] for x in columns for y in (-2.88, 2.88)]
    stacks = {f"{x},{y}": 4.0 for x, y in units}
    mutual = {f"{a[0]},{a[1]}/{b[0]},{b[1]}": 0.5e-12 for a in units for b in units if a < b}
    segments = [[x, 0.01, 3e-12] for x in columns]
    return {"stacks": stacks, "stack_l": 2e-12, "mutual": mutual, "segments": segments,
            "columns": columns, "units": units}


def extracted(count=16, collector="out"):
    lines = [".subckt kaods_core inp inn dcp dcn vfeed dbp dbn dbct out gtail vcc gnd",
             "X1 dcp bp et gnd npn13g2 nx=1"]
    for k in range(count):
        base = "dbp" if k % 2 else "dbn"
        lines.append(f"X{10 + k} {collector} {base} gnd gnd npn13g2 nx=1")
    lines += ["Cw0 out gnd 2e-14", ".ends kaods_core"]
    return "\n".join(lines) + "\n"


def test_every_doubler_emitter_gets_its_own_return():
    text = er.add_return(network(), extracted())
    units = [line for line in text.splitlines() if line.startswith("X") and line.split()[1] == "out"]
    assert len(units) == 16
    assert all(line.split()[3].startswith("er_") for line in units)
    assert "X1 dcp bp et gnd npn13g2 nx=1" in text
    assert sum(line.startswith("Rer_") for line in text.splitlines()) == 16
    assert sum(line.startswith("K") for line in text.splitlines()) == 16 * 15 // 2
    assert text.splitlines()[-1] == ".ends kaods_core"
    ladder = [line for line in text.splitlines() if line.startswith("Lpl_")]
    assert ladder[-1].split()[2] == "gnd"


def test_missing_doubler_unit_fails():
    with pytest.raises(SystemExit):
        er.add_return(network(), extracted(count=15))


def test_netlist_without_the_core_fails():
    with pytest.raises(SystemExit):
        er.add_return(network(), extracted().replace(".subckt kaods_core", ".subckt other"))


def write_values(folder, value, corner="ss_hot"):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        handle.write(f"pout,{corner},{value},dBm,extracted\n")


def test_compare_within_and_past_the_limit(tmp_path, capsys):
    reference = str(tmp_path / "reference")
    changed = str(tmp_path / "changed")
    write_values(reference, -2.66)
    write_values(changed, -2.90)
    er.compare(reference, changed)
    assert "pout_change_db = -0.24" in capsys.readouterr().out

    write_values(changed, -3.70)
    with pytest.raises(SystemExit):
        er.compare(reference, changed)
    write_values(changed, -1.60)
    with pytest.raises(SystemExit):
        er.compare(reference, changed)


def test_compare_refuses_missing_or_mismatched_runs(tmp_path):
    reference = str(tmp_path / "reference")
    write_values(reference, -2.66)
    with pytest.raises(SystemExit):
        er.compare(reference, str(tmp_path / "absent"))
    other = str(tmp_path / "other")
    write_values(other, -2.70, corner="tt")
    with pytest.raises(SystemExit):
        er.compare(reference, other)
