import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kaods import phase_noise

K = phase_noise.BOLTZMANN
TEMP_C = 16.85  # 290 K


def tank(r=500.0, l=0.8e-9, f0=12e9, points=241):
    c = 1.0 / ((2 * math.pi * f0) ** 2 * l)
    freq = np.linspace(9e9, 15e9, points)
    w = 2 * math.pi * freq
    z = 1.0 / (1.0 / r + 1.0 / (1j * w * l) + 1j * w * c)
    return freq, z


def runs(factor=3.0, poly_part=0.2, fc=1e5, r=500.0):
    """A parallel RLC tank whose output noise is `factor` times its own
    thermal noise, a poly resistor holding `poly_part` of it, and a tail
    spectrum whose flicker part meets the white part at `fc`."""
    freq, z = tank(r=r)
    ac = {"frequency": freq, "v(tp)": z / 2, "v(tn)": -z / 2}

    thermal = 4 * K * (TEMP_C + 273.15) * z.real
    total = factor * thermal
    noise = {
        "frequency": freq,
        "onoise_spectrum": np.sqrt(total),
        "onoise_n.xvco.xrb1.nr1": np.sqrt(poly_part * total),
        "onoise_n.xvco.xrb1.nr1_body thermal noise": np.sqrt(poly_part * total),
        "onoise_q.xvco.xq1.qnpn13g2": np.sqrt((1 - poly_part) * total),
        "onoise_q.xvco.xq1.qnpn13g2_ic": np.sqrt((1 - poly_part) * total),
    }

    low = np.logspace(3, 9, 61)
    white = np.full_like(low, 1e-18)
    flicker = 1e-18 * fc / low
    tail = {
        "frequency": low,
        "onoise_spectrum": np.sqrt(white + flicker),
        "onoise_n.xtail.xmd.nsg13_lv_nmos": np.sqrt(white + flicker),
        "onoise_n.xtail.xmd.nsg13_lv_nmos_flicker": np.sqrt(flicker),
        "onoise_n.xtail.xmd.nsg13_lv_nmos_idid": np.sqrt(white),
    }
    return ac, noise, tail


RECORD = {"prediction": {"band": 4, "vtune_v": 0.577, "code": 2, "vco_amp_v": 0.6, "f_out_ghz": 24.0}}


def test_leeson_known_answer():
    # 2 F k T / Ps = 2 * 4 * k * 290 / 1 mW = -164.94 dB, (f0 / 2 Q df)^2 = 600^2 = +55.56 dB
    value = phase_noise.leeson_dbc(1e6, 12e9, 10.0, 4.0, 1e-3, TEMP_C)
    assert value == pytest.approx(-109.38, abs=0.02)
    assert phase_noise.leeson_dbc(1e6, 12e9, 5.0, 4.0, 1e-3, TEMP_C) == pytest.approx(value + 6.02, abs=0.02)
    assert phase_noise.leeson_dbc(1e6, 12e9, 10.0, 8.0, 1e-3, TEMP_C) == pytest.approx(value + 3.01, abs=0.02)
    # a flicker corner at the offset adds 3 dB
    assert phase_noise.leeson_dbc(1e6, 12e9, 10.0, 4.0, 1e-3, TEMP_C, 1e6) == pytest.approx(value + 3.01, abs=0.02)


@pytest.mark.parametrize("name, args", [
    ("Q", (1e6, 12e9, 0.0, 4.0, 1e-3, TEMP_C)),
    ("F", (1e6, 12e9, 10.0, float("nan"), 1e-3, TEMP_C)),
    ("Ps", (1e6, 12e9, 10.0, 4.0, -1e-3, TEMP_C)),
])
def test_leeson_refuses_bad_figures(name, args):
    with pytest.raises(phase_noise.PhaseNoiseError, match=name):
        phase_noise.leeson_dbc(*args)


def test_resonance_of_rlc():
    freq, z = tank(r=500.0, l=0.8e-9, f0=12e9)
    result = phase_noise.resonance(freq, z)
    q = 500.0 / (2 * math.pi * 12e9 * 0.8e-9)
    assert result["f_peak_hz"] == pytest.approx(12e9, rel=1e-3)
    assert result["rp_ohm"] == pytest.approx(500.0, rel=1e-3)
    assert result["q_width"] == pytest.approx(q, rel=0.01)
    assert result["q_phase"] == pytest.approx(q, rel=0.02)
    assert phase_noise.resonance(freq, 0.5 * z)["q_width"] == pytest.approx(q, rel=0.01)


def test_resonance_refuses_a_peak_at_the_edge():
    freq, z = tank(f0=15.5e9)
    with pytest.raises(phase_noise.PhaseNoiseError, match="edge|-3 dB"):
        phase_noise.resonance(freq, z)


def test_noise_factor_of_a_passive_tank_is_one():
    rp = 500.0
    thermal = 4 * K * (TEMP_C + 273.15) * rp
    assert phase_noise.noise_factor(thermal, rp, TEMP_C) == pytest.approx(1.0)
    assert phase_noise.noise_factor(2 * thermal, rp, TEMP_C) == pytest.approx(2.0)


def test_flicker_corner_known_answer():
    _, _, tail = runs(fc=2e5)
    corner = phase_noise.flicker_corner(tail["frequency"], *phase_noise.flicker_split(tail))
    assert corner == pytest.approx(2e5, rel=0.02)
    _, _, quiet = runs(fc=1e-3)
    assert phase_noise.flicker_corner(quiet["frequency"], *phase_noise.flicker_split(quiet)) == 0.0


def test_flicker_dominating_at_the_top_fails():
    _, _, tail = runs(fc=1e10)
    with pytest.raises(phase_noise.PhaseNoiseError, match="dominates"):
        phase_noise.flicker_corner(tail["frequency"], *phase_noise.flicker_split(tail))


def test_estimate_adds_the_doubler():
    ac, noise, tail = runs(factor=3.0, poly_part=0.2, fc=1e5)
    figures = phase_noise.estimate(RECORD, TEMP_C, ac, noise, tail)
    q = 500.0 / (2 * math.pi * 12e9 * 0.8e-9)
    assert figures["tank_q"] == pytest.approx(q, rel=0.01)
    assert figures["noise_factor"] == pytest.approx(3.0, rel=0.01)
    assert figures["poly_noise_pct"] == pytest.approx(20.0, rel=0.01)
    assert figures["pair_noise_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["flicker_corner_khz"] == pytest.approx(100.0, rel=0.02)
    signal = 0.6 ** 2 / (2 * 500.0)
    vco = phase_noise.leeson_dbc(1e6, 12e9, q, 3.0, signal, TEMP_C, 1e5)
    assert figures["pn_1mhz_dbc"] == pytest.approx(vco + 6.02, abs=0.1)
    assert figures["pn_10mhz_dbc"] < figures["pn_1mhz_dbc"] < figures["pn_100khz_dbc"]


def test_estimate_follows_q_and_factor():
    base = phase_noise.estimate(RECORD, TEMP_C, *runs(factor=3.0))
    noisier = phase_noise.estimate(RECORD, TEMP_C, *runs(factor=6.0))
    lossier = phase_noise.estimate(RECORD, TEMP_C, *runs(factor=3.0, r=250.0))
    assert noisier["pn_10mhz_dbc"] - base["pn_10mhz_dbc"] == pytest.approx(3.01, abs=0.05)
    # half the Rp halves Q (+6 dB) and doubles the tank power (-3 dB)
    assert lossier["pn_10mhz_dbc"] - base["pn_10mhz_dbc"] == pytest.approx(3.01, abs=0.1)


def test_estimate_fails_without_poly_noise():
    ac, noise, tail = runs(poly_part=0.0)
    with pytest.raises(phase_noise.PhaseNoiseError, match="poly"):
        phase_noise.estimate(RECORD, TEMP_C, ac, noise, tail)
    del noise["onoise_n.xvco.xrb1.nr1"], noise["onoise_n.xvco.xrb1.nr1_body thermal noise"]
    noise["onoise_q.xvco.xq1.qnpn13g2"] = noise["onoise_spectrum"]
    with pytest.raises(phase_noise.PhaseNoiseError, match="poly"):
        phase_noise.estimate(RECORD, TEMP_C, ac, noise, tail)


def test_estimate_fails_when_devices_do_not_add_up():
    ac, noise, tail = runs()
    noise["onoise_q.xvco.xq1.qnpn13g2"] = 0.5 * noise["onoise_q.xvco.xq1.qnpn13g2"]
    with pytest.raises(phase_noise.PhaseNoiseError, match="add"):
        phase_noise.estimate(RECORD, TEMP_C, ac, noise, tail)


@pytest.mark.parametrize("record", [
    {},
    {"prediction": {"vco_amp_v": 0.6}},
    {"prediction": {"vco_amp_v": "0.6", "f_out_ghz": 24.0}},
    {"prediction": {"vco_amp_v": 0.6, "f_out_ghz": -24.0}},
])
def test_estimate_refuses_a_garbled_record(record):
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.estimate(record, TEMP_C, *runs())


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw_keeps_the_first_of_two_names(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum", "onoise_m_flicker", "onoise_m_flicker"],
              [[1.0, 3.0, 1.0, 2.0], [2.0, 4.0, 1.5, 2.5]])
    vectors = phase_noise.read_raw(path)
    assert list(vectors["frequency"]) == [1.0, 2.0]
    assert list(vectors["onoise_m_flicker"]) == [1.0, 1.5]


def test_read_raw_refuses_truncated_and_missing(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1.0, 3.0], [2.0, 4.0]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(phase_noise.PhaseNoiseError, match="bytes"):
        phase_noise.read_raw(path)
    with pytest.raises(phase_noise.PhaseNoiseError, match="no such"):
        phase_noise.read_raw(tmp_path / "absent.raw")


def bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "phase_noise.py"
    spec = importlib.util.spec_from_file_location("phase_noise_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reads_band_and_code_bits():
    module = bench()
    assert module.bits(4, 3, "band") == [0, 0, 1]
    assert module.bits(6, 4, "code") == [0, 1, 1, 0]
    for value in (8, -1, 2.0, None, True):
        with pytest.raises(phase_noise.PhaseNoiseError):
            module.bits(value, 3, "band")


def test_bench_refuses_a_missing_or_garbled_record(tmp_path):
    module = bench()
    with pytest.raises(phase_noise.PhaseNoiseError):
        module.read_record(tmp_path, "tt")
    (tmp_path / "tt.json").write_text('{"prediction": {"band": 4, "vtune_v": 0.577')
    with pytest.raises(phase_noise.PhaseNoiseError):
        module.read_record(tmp_path, "tt")
    (tmp_path / "tt.json").write_text('{"prediction": {"band": 4, "vtune_v": 1.5}}')
    with pytest.raises(phase_noise.PhaseNoiseError, match="vtune"):
        module.read_record(tmp_path, "tt")
