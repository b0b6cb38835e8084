import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ratings_post  # noqa: E402
from kaods import measure, raw  # noqa: E402

CASES = ROOT / "tests/cases"
F_TANK = 12e9


def case_devices():
    cells = (CASES / "ratings_cells.spice").read_text()
    texts = {name: cells for name in ("kaods_band", "kaods_tail", "kaods_other")}
    return ratings_post.devices((CASES / "ratings_deck.sp").read_text(), cells, texts)


def sine_waves(nets, stop=2e-9, step=0.5e-12):
    """A reader of net voltages from {net: (offset, amplitude, phase)}."""
    t = np.arange(0.0, stop, step)

    def wave(net):
        offset, amplitude, phase = nets[net]
        return offset + amplitude * np.sin(2 * np.pi * F_TANK * t + phase)
    return wave


def test_devices_on_the_tank_and_tail_only():
    found = case_devices()
    assert [(kind, path) for kind, path, _ in found] == [("band", "xtop.xband.xms"), ("tail", "xtop.xtail.xmk")]


def test_nets_follow_the_ports_into_the_deck():
    (_, _, switch), (_, _, tail) = case_devices()
    assert switch == {"drain": "xtop.xband.p0", "gate": "b0", "source": "xtop.xband.n0", "bulk": "0"}
    assert tail == {"drain": "xtop.tail", "gate": "xtop.xtail.en", "source": "0", "bulk": "0"}


def test_instance_count_must_match_ports():
    cells = (CASES / "ratings_cells.spice").read_text()
    deck = (CASES / "ratings_deck.sp").read_text().replace("vtune b0 kaods_top", "vtune kaods_top")
    with pytest.raises(ratings_post.RatingsError):
        ratings_post.devices(deck, cells, {"kaods_band": cells})


def test_off_switch_peaks():
    # off switch: drains at 1.0 V swinging 0.45 V in antiphase, gate and bulk at 0
    nets = {"d": (1.0, 0.45, 0.0), "s": (1.0, 0.45, np.pi), "0": (0.0, 0.0, 0.0)}
    peaks = ratings_post.pair_peaks(sine_waves(nets), {"drain": "d", "gate": "0", "source": "s", "bulk": "0"})
    assert peaks[("drain", "gate")] == pytest.approx(1.45, abs=1e-3)
    assert peaks[("drain", "source")] == pytest.approx(0.90, abs=1e-3)
    assert ("gate", "bulk") not in peaks


def test_peaks_are_taken_at_one_instant():
    # in phase the two drains never differ, though each spans 0.9 V
    nets = {"d": (1.0, 0.45, 0.0), "s": (1.0, 0.45, 0.0), "g": (0.0, 0.0, 0.0)}
    peaks = ratings_post.pair_peaks(sine_waves(nets), {"drain": "d", "gate": "g", "source": "s", "bulk": "g"})
    assert peaks[("drain", "source")] == pytest.approx(0.0, abs=1e-9)


def test_negative_excursion_counts():
    # a varactor gate swinging below its channel
    nets = {"ch": (0.9, 0.0, 0.0), "g": (0.15, 0.4, 0.0)}
    peaks = ratings_post.pair_peaks(sine_waves(nets), {"drain": "ch", "gate": "g", "source": "ch", "bulk": "ch"})
    assert peaks[("drain", "gate")] == pytest.approx(1.15, abs=1e-3)


def test_worst_device_in_both_orders():
    low = (1.2, "band", "x1", ("drain", "gate"))
    high = (1.4, "band", "x2", ("drain", "gate"))
    tail = (1.3, "tail", "x3", ("gate", "source"))
    for order in ([low, high, tail], [tail, high, low]):
        assert ratings_post.class_peaks(order) == {"band": 1.4, "tail": 1.3}


def test_settled_and_drifting_tank():
    t = np.arange(0.0, 2.6e-9, 0.5e-12)
    steady = 0.6 * np.sin(2 * np.pi * F_TANK * t)
    data = raw.Raw({"time": t, "v(tp)": 1.2 + steady / 2, "v(tn)": 1.2 - steady / 2})
    assert ratings_post.settled_amplitude(data, 2.0e-9) == pytest.approx(0.6, rel=2e-3)

    growing = steady * np.exp(t / 2e-9)
    data = raw.Raw({"time": t, "v(tp)": 1.2 + growing / 2, "v(tn)": 1.2 - growing / 2})
    with pytest.raises(ratings_post.RatingsError):
        ratings_post.settled_amplitude(data, 2.0e-9)


def test_short_run_fails():
    t = np.arange(0.0, 2.05e-9, 1e-12)
    data = raw.Raw({"time": t, "v(a)": np.zeros_like(t)})
    with pytest.raises(ratings_post.RatingsError):
        ratings_post.window_waves(data, 2.0e-9)


def test_missing_vector_fails():
    t = np.arange(0.0, 2.6e-9, 1e-12)
    data = raw.Raw({"time": t, "v(a)": np.zeros_like(t)})
    waves = ratings_post.window_waves(data, 2.0e-9)
    with pytest.raises(raw.RawFileError):
        ratings_post.pair_peaks(waves, {"drain": "a", "gate": "b", "source": "a", "bulk": "0"})


def test_tail_not_at_code_15_fails():
    t = np.arange(0.0, 2.6e-9, 1e-12)
    found = [("tail", "xtop.xtail.xms0a", {"drain": "xtop.tail", "gate": "xtop.xtail.en0", "source": "s", "bulk": "0"})]
    vectors = {"time": t, "v(vtune)": np.full_like(t, 0.9), "v(xtop.xtail.en0)": np.full_like(t, 1.2)}
    ratings_post.check_settings(raw.Raw(dict(vectors)), found, 0.9, 1.2, 2.0e-9)
    vectors["v(xtop.xtail.en0)"] = np.zeros_like(t)
    with pytest.raises(ratings_post.RatingsError):
        ratings_post.check_settings(raw.Raw(vectors), found, 0.9, 1.2, 2.0e-9)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises((raw.RawFileError, measure.MeasureError, ratings_post.RatingsError)):
        ratings_post.main()
