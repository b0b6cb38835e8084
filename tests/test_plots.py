import json

import pytest

from kaods import plots


def record(corner_shift=0.0):
    vtune = [0.2, 0.5, 0.9]
    return {
        "generator": "test", "run": "T0", "source": "test",
        "tuning": {"vtune_v": vtune, "bands": {str(b): [12.5 - 0.2 * b - v + corner_shift for v in vtune]
                                               for b in range(8)}},
        "amplitude": {"code": list(range(16)), "amp_v": [0.4 + 0.03 * c for c in range(16)]},
        "trip_v": 0.48,
        "band_sweep": {"f_out_ghz": [24.0, 24.125, 24.25], "pout_dbm": [0.5, 0.2, -0.1]},
    }


def write(folder, records):
    for corner, content in records.items():
        (folder / f"{corner}.json").write_text(json.dumps(content))


def test_plots_from_records(tmp_path):
    write(tmp_path, {corner: record(0.1 * i) for i, corner in enumerate(plots.CORNERS)})
    records = plots.load_records(tmp_path)
    assert plots.run_label(records) == "T0"
    plots.tuning(records, tmp_path / "tuning.png")
    plots.output_power(records, tmp_path / "output_power.png")
    plots.amplitude(records, tmp_path / "amplitude.png")
    for name in ("tuning.png", "output_power.png", "amplitude.png"):
        assert (tmp_path / name).stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    write(tmp_path, {corner: record() for corner in plots.CORNERS[:3]})
    with pytest.raises(plots.PlotError, match="ff_cold"):
        plots.load_records(tmp_path)


@pytest.mark.parametrize("damage", ["short band", "text value", "no sweep"])
def test_garbled_record_fails(tmp_path, damage):
    records = {corner: record() for corner in plots.CORNERS}
    broken = records["ss_hot"]
    if damage == "short band":
        broken["tuning"]["bands"]["5"] = [12.0, 11.9]
    elif damage == "text value":
        broken["amplitude"]["amp_v"][3] = "0.5"
    else:
        del broken["band_sweep"]
    write(tmp_path, records)
    with pytest.raises(plots.PlotError):
        loaded = plots.load_records(tmp_path)
        plots.tuning(loaded, tmp_path / "tuning.png")
        plots.amplitude(loaded, tmp_path / "amplitude.png")


def test_failed_corner_is_left_out_and_named(tmp_path):
    records = {corner: record() for corner in plots.CORNERS}
    records["ff_cold"] = {"run": "T0", "source": "test", "failure": "model: ngspice stopped"}
    write(tmp_path, records)
    loaded = plots.load_records(tmp_path)
    assert plots.plotted(loaded) == ["tt", "ss_cold", "ss_hot"]
    assert "ff_cold" in plots.run_label(loaded)
    plots.tuning(loaded, tmp_path / "tuning.png")
    plots.output_power(loaded, tmp_path / "output_power.png")
    plots.amplitude(loaded, tmp_path / "amplitude.png")


def test_band_frequencies_by_range():
    import numpy as np
    assert list(plots.output_ghz(np.array([12.0, 12.1]), "band")) == [24.0, 24.2]
    assert list(plots.output_ghz(np.array([24.0, 24.2]), "band")) == [24.0, 24.2]
    for values in ([12.0, 24.0], [6.0, 6.1], [48.0, 48.2]):
        with pytest.raises(plots.PlotError):
            plots.output_ghz(np.array(values), "band")
