"""Common centroid of the drawn core's pairs, traced in the built GDS."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kaods.centroid import CentroidError, faults, summary, trace

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "kaods_core.gds"
SCRIPT = ROOT / "layout" / "kaods_core.py"
SLIPPED_ROW = ROOT / "tests" / "faults" / "layout_row_slipped.patch"
ROWS_ALIKE = ROOT / "tests" / "faults" / "layout_rows_alike.patch"


@pytest.fixture(scope="module")
def built():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: run `make build` first")
    return trace(GDS)


def test_both_pairs_hold_their_common_centroid(built):
    table = summary(built)
    for (pair, side), figures in sorted(table.items()):
        print(f"{pair} {side}: {figures['count']} units, centroid ({figures['x']:.3f}, {figures['y']:.3f}) um, "
              f"spread ({figures['spread_x']:.3f}, {figures['spread_y']:.3f}) um2, {figures['mirrored']} mirrored")
    assert faults(built) == []


def build_copy(folder, patch):
    """The layout script copied into `folder`, patched and run there."""
    python = os.environ.get("PYTHON_EXE")
    kit = os.environ.get("PDK_ROOT")
    if not python or not Path(python).is_file():
        pytest.fail("PYTHON_EXE must name KLayout's Python with the kit's PCells to draw the patched core")
    if not kit or not Path(kit).is_dir():
        pytest.fail("PDK_ROOT must name the kit's folder to draw the patched core")

    (folder / "layout").mkdir()
    shutil.copy(SCRIPT, folder / "layout")
    applied = subprocess.run(["patch", "--batch", "-p1", "-s", "-d", str(folder), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply: {applied.stdout} {applied.stderr}"

    drawn = subprocess.run([python, "layout/kaods_core.py"], cwd=folder, capture_output=True, text=True,
                           timeout=120)
    assert drawn.returncode == 0, drawn.stderr
    return folder / "build" / "layout" / "kaods_core.gds"


def test_slipped_row_is_refused(tmp_path):
    found = faults(trace(build_copy(tmp_path, SLIPPED_ROW)))
    print("\n".join(found))
    moved = sorted(line.split(":")[0] for line in found if "centroid x" in line)
    assert moved == ["doubler", "driver"]
    assert not any("centroid y" in line or "units on" in line or "mirrored" in line for line in found)


def test_rows_drawn_alike_are_refused(tmp_path):
    found = faults(trace(build_copy(tmp_path, ROWS_ALIKE)))
    print("\n".join(found))
    assert sorted(line.split(":")[0] for line in found) == ["doubler", "driver"]
    assert all("spread x" in line for line in found)


# mutated copies of the built GDS

def edited_copy(folder, edit):
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: run `make build` first")
    layout = db.Layout()
    layout.read(str(GDS))
    edit(layout, layout.top_cell())
    path = folder / "kaods_core.gds"
    layout.write(str(path))
    return path


def port_labels(layout, top, name):
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                found.append(shape)
    return found


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CentroidError, match="make build"):
        trace(tmp_path / "kaods_core.gds")


def test_unit_without_a_bus_fails(tmp_path):
    def drop_dbn(layout, top):
        for shape in port_labels(layout, top, "dbn"):
            shape.delete()

    with pytest.raises(CentroidError, match="reaches none of"):
        trace(edited_copy(tmp_path, drop_dbn))


def test_unit_on_two_buses_fails(tmp_path):
    def dbn_on_dbp(layout, top):
        for shape in port_labels(layout, top, "dbp"):
            text = shape.text.dup()
            text.string = "dbn"
            top.shapes(shape.layer).insert(text)

    with pytest.raises(CentroidError, match="reaches dbn and dbp"):
        trace(edited_copy(tmp_path, dbn_on_dbp))


def test_pair_without_units_fails(tmp_path):
    def drop_units(layout, top):
        units = [instance for instance in top.each_inst() if instance.cell.name == "npn13G2"]
        for instance in units:
            instance.delete()

    with pytest.raises(CentroidError, match="no driver unit"):
        trace(edited_copy(tmp_path, drop_units))


# hand-made slips on the traced units

def test_swapped_column_is_refused(built):
    column = min(unit.x for unit in built if unit.pair == "doubler")
    swap = {"p": "n", "n": "p"}
    units = [unit._replace(side=swap[unit.side]) if unit.pair == "doubler" and unit.x == column else unit
             for unit in built]
    found = faults(units)
    assert len(found) == 2
    assert found[0].startswith("doubler: centroid y") and "mirrored units" in found[1]


def test_unequal_mirrored_counts_are_refused(built):
    first = next(unit for unit in built if unit.pair == "driver" and unit.side == "p")
    units = [unit._replace(mirrored=not unit.mirrored) if unit is first else unit for unit in built]
    found = faults(units)
    assert len(found) == 1 and "mirrored units" in found[0]
