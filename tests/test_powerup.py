import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
import powerup  # noqa: E402
from kaods.raw import Raw, RawFileError  # noqa: E402

NS = 1e-9
STOP = 300 * NS
VDD = 1.2
F_VCO = 12e9
AMPLITUDE = 0.6
TAU = 30 * NS
STEP = 0.4
Q1 = "i(@q.xtop.xvco.xq1.qnpn13g2[ie])"
Q2 = "i(@q.xtop.xvco.xq2.qnpn13g2[ie])"


def idle(stop=STOP, tau=TAU):
    """Every bias line settles exponentially from STEP away; the tank swings
    at full amplitude throughout."""
    t = np.arange(0, stop, 2e-12)
    settle = np.exp(-t / tau)
    diff = AMPLITUDE * np.sin(2 * np.pi * F_VCO * t)
    vectors = {"time": t, "v(tp)": diff / 2, "v(tn)": -diff / 2, "v(xtop.out)": 1.0 + 0.5 * np.abs(diff)}
    for node in powerup.BIAS_NODES:
        vectors[f"v({node})"] = 0.7 + STEP * settle
    tail = 1.5e-3 * (1 - settle)
    vectors[Q1] = -tail / 2
    vectors[Q2] = -tail / 2
    return Raw(vectors)


def test_settle_time_of_an_exponential():
    found = powerup.figures(idle(), VDD, None, STOP)
    expected = TAU * np.log(STEP / powerup.TOLERANCE_V)
    # the 1 ns running mean lags the waveform by about half its span
    assert found["xtop.xtail.pb"]["settle_ns"] == pytest.approx((expected + 0.5 * NS) / NS, abs=0.2)
    assert found["xtop.xtail.pb"]["final_v"] == pytest.approx(0.7, abs=1e-4)
    assert found["tail"]["settle_ns"] == pytest.approx(TAU * np.log(1 / powerup.TAIL_TOLERANCE) / NS + 0.5, abs=0.1)
    assert found["slowest_ns"] == pytest.approx(found["xtop.xtail.pb"]["settle_ns"])
    assert found["held_amp_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert found["held_vce_peak_v"] == pytest.approx(1.0 + 0.5 * AMPLITUDE, rel=1e-3)


def test_a_line_still_moving_fails():
    with pytest.raises(powerup.PowerupError):
        powerup.figures(idle(tau=100 * NS), VDD, None, STOP)


def test_short_run_fails():
    with pytest.raises(model_bench.BenchError):
        powerup.figures(idle(stop=STOP / 2), VDD, None, STOP)


def test_missing_line_fails():
    garbled = idle()
    del garbled.vectors["v(xtop.xtail.pb)"]
    with pytest.raises(RawFileError):
        powerup.figures(garbled, VDD, None, STOP)
