import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
import wake  # noqa: E402
from kaods.raw import Raw, RawFileError  # noqa: E402

NS = 1e-9
F_VCO = 12e9
AMPLITUDE = 0.5
TAIL = 1.4e-3
TAIL_PD = 10e-6
OTHERS = 12e-3
RING_DOWN = 1.0 * NS
GROWTH = 0.18 * NS
TAIL_BACK = 1.0 * NS
Q1 = "i(@q.xtop.xvco.xq1.qnpn13g2[ie])"
Q2 = "i(@q.xtop.xvco.xq2.qnpn13g2[ie])"


def run(stop=wake.STOP):
    """Full swing until power-down, a ring-down over it, and after release a
    regrowth from what is left; the tail current is back TAIL_BACK after release."""
    t = np.arange(0, stop, 1e-12)
    residual = AMPLITUDE * np.exp(-(wake.PD_RELEASE - wake.PD_AT) / RING_DOWN)
    envelope = np.where(t < wake.PD_AT, AMPLITUDE, AMPLITUDE * np.exp(-(t - wake.PD_AT) / RING_DOWN))
    regrowth = np.minimum(AMPLITUDE, residual * np.exp((t - wake.PD_RELEASE) / GROWTH))
    envelope = np.where(t < wake.PD_RELEASE, envelope, regrowth)
    diff = envelope * np.sin(2 * np.pi * F_VCO * t)
    on = (t < wake.PD_AT) | (t >= wake.PD_RELEASE + TAIL_BACK)
    tail = np.where(on, TAIL, TAIL_PD)
    return Raw({"time": t, "v(tp)": diff / 2, "v(tn)": -diff / 2, Q1: -tail / 2, Q2: -tail / 2,
                "i(vsup)": -(tail + OTHERS), "v(xtop.tail)": np.full_like(t, 0.37)})


def test_known_restart():
    found = wake.figures(run())
    # the cycle average is within 2% once its one-period window lies past the step
    assert found["wake_ns"] == pytest.approx(TAIL_BACK / NS + 0.98 / F_VCO / NS, abs=0.01)
    # 90% of the swing, from the residual left at release
    residual = AMPLITUDE * np.exp(-5.0)
    restart = GROWTH * np.log(0.9 * AMPLITUDE / residual)
    assert found["restart_ns"] == pytest.approx(restart / NS, abs=0.05)
    # the largest swing over the last period before release
    assert residual * 1e6 < found["residual_uv"] < residual * 1e6 * np.exp(1 / (F_VCO * RING_DOWN))
    assert found["vco_amp_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert found["f_vco_ghz"] == pytest.approx(F_VCO / 1e9, rel=1e-3)
    assert found["itail_ma"] == pytest.approx(TAIL * 1e3, rel=1e-3)
    assert found["itail_pd_ua"] == pytest.approx(TAIL_PD * 1e6, rel=1e-3)
    assert found["isup_ma"] == pytest.approx((TAIL + OTHERS) * 1e3, rel=1e-3)
    assert found["isup_pd_ua"] == pytest.approx((TAIL_PD + OTHERS) * 1e6, rel=1e-3)


def test_short_run_fails():
    with pytest.raises(model_bench.BenchError):
        wake.figures(run(stop=wake.PD_RELEASE + 2 * NS))


def test_missing_vector_fails():
    garbled = run()
    del garbled.vectors[Q2]
    with pytest.raises(RawFileError):
        wake.figures(garbled)

