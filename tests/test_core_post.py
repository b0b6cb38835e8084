import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core_post  # noqa: E402


def test_saturation_of_ideal_waveforms():
    phase = np.linspace(0, 2 * np.pi, 2001)

    # doubler: bases in antiphase around 0.6 V, collectors at twice the rate around 1.0 V
    # driver: collectors opposite their bases, bases at 1.2 V, emitters at 0.3 V
    nodes = {
        "out": 1.0 - 0.4 * np.cos(2 * phase),
        "dbp": 0.6 + 0.35 * np.cos(phase),
        "dbn": 0.6 - 0.35 * np.cos(phase),
        "dcp": 1.13 - 0.25 * np.cos(phase),
        "dcn": 1.13 + 0.25 * np.cos(phase),
        "xcore.bp": 1.2 + 0.1 * np.cos(phase),
        "xcore.bn": 1.2 - 0.1 * np.cos(phase),
        "xcore.et": np.full_like(phase, 0.3),
    }
    figures = core_post.saturation(nodes)

    # both bases peak where the collectors are lowest
    assert figures["doubler_vce"] == pytest.approx(0.6, abs=1e-6)
    assert figures["doubler_vbc"] == pytest.approx(0.95 - 0.6, abs=1e-6)
    assert figures["driver_vce"] == pytest.approx(1.13 - 0.25 - 0.3, abs=1e-6)
    assert figures["driver_vbc"] == pytest.approx(1.3 - 0.88, abs=1e-6)


def test_saturation_reads_the_worse_side():
    flat = np.ones(5)
    nodes = {name: flat.copy() for name in core_post.SATURATION_NODES}
    nodes["xcore.bn"] = np.array([1.0, 1.0, 1.7, 1.0, 1.0])
    nodes["dbp"] = np.array([1.0, 1.4, 1.0, 1.0, 1.0])
    figures = core_post.saturation(nodes)
    assert figures["driver_vbc"] == pytest.approx(0.7)
    assert figures["doubler_vbc"] == pytest.approx(0.4)
