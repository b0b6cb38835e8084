import numpy as np
import pytest

from kaods import spectrum

F0 = 12.0625e9


def uneven_sine(components, cycles=60, seed=3):
    # simulator-like time points: uneven steps, so the resampling is exercised
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 0.6e-12, size=int(cycles / F0 / 0.4e-12) + 200)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles / F0]
    v = np.zeros_like(t)
    for f, amplitude, phase in components:
        v += amplitude * np.sin(2 * np.pi * f * t + phase)
    return t, v


def test_harmonics_read_back():
    t, v = uneven_sine([(F0, 0.3, 0.2), (2 * F0, 0.05, 1.0), (3 * F0, 0.01, -0.5)])
    freqs, amps = spectrum.spectrum(t, v, F0, cycles=40, points_per_cycle=128)
    assert spectrum.tone(freqs, amps, F0) == pytest.approx(0.3, rel=2e-3)
    assert spectrum.tone(freqs, amps, 2 * F0) == pytest.approx(0.05, rel=5e-3)
    assert spectrum.tone(freqs, amps, 3 * F0) == pytest.approx(0.01, rel=2e-2)
    assert spectrum.tone(freqs, amps, 4 * F0) < 1e-4


def test_dc_is_not_doubled():
    t, v = uneven_sine([(F0, 0.2, 0.0)])
    freqs, amps = spectrum.spectrum(t, v + 0.7, F0, cycles=20)
    assert amps[0] == pytest.approx(0.7, rel=1e-3)


def test_dbm_of_known_sine():
    assert spectrum.dbm(1.0) == pytest.approx(10.0)
    assert spectrum.dbm(0.3162, r=50) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dbm(0.0)


def test_rejection_sign():
    assert spectrum.db_below(1.0, 0.1) == pytest.approx(20.0)
    assert spectrum.db_below(0.1, 1.0) == pytest.approx(-20.0)


def test_off_harmonic_spur_found():
    spur_f = F0 * (1 + 7 / 40)
    t, v = uneven_sine([(F0, 0.02, 0.0), (2 * F0, 0.3, 0.0), (3 * F0, 0.01, 0.0), (spur_f, 0.003, 0.4)])
    freqs, amps = spectrum.spectrum(t, v, F0, cycles=40, points_per_cycle=128)
    f, amplitude = spectrum.largest_spur(freqs, amps, F0, 1e9, 60e9)
    assert f == pytest.approx(spur_f)
    assert amplitude == pytest.approx(0.003, rel=3e-2)


def test_clean_harmonics_leave_no_spur():
    t, v = uneven_sine([(F0, 0.02, 0.0), (2 * F0, 0.3, 0.0)])
    freqs, amps = spectrum.spectrum(t, v, F0, cycles=40, points_per_cycle=128)
    _, amplitude = spectrum.largest_spur(freqs, amps, F0, 1e9, 60e9)
    assert amplitude < 1e-3


def test_window_must_fit():
    t, v = uneven_sine([(F0, 0.3, 0.0)], cycles=10)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(t, v, F0, cycles=20)


def test_off_bin_frequency_refused():
    t, v = uneven_sine([(F0, 0.3, 0.0)])
    freqs, amps = spectrum.spectrum(t, v, F0, cycles=40)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(freqs, amps, 1.01 * F0)


def test_window_ending_early():
    t, v = uneven_sine([(F0, 0.3, 0.0)], cycles=60)
    late = np.where(t > 40 / F0, 0.0, v)
    freqs, amps = spectrum.spectrum(t, late, F0, cycles=30, points_per_cycle=128, t_stop=40 / F0)
    assert spectrum.tone(freqs, amps, F0) == pytest.approx(0.3, rel=2e-3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(t, v, F0, cycles=10, t_stop=70 / F0)


@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.5, 0.73])
def test_spur_between_bins_read_within_a_tenth_of_a_db(fraction):
    # 40 cycles give bins of F0 / 40; the spur sits `fraction` of a bin off the grid
    spur_f = F0 * (1 + (11 + fraction) / 40)
    t, v = uneven_sine([(F0, 0.02, 0.0), (2 * F0, 0.3, 0.0), (3 * F0, 0.01, 0.0), (spur_f, 0.003, 0.4)])
    f, amplitude = spectrum.spur(t, v, F0, 40, 1e9, 60e9, points_per_cycle=128)
    assert abs(f - spur_f) <= 0.5 * F0 / 40 + 1.0
    assert 20 * np.log10(amplitude / 0.003) == pytest.approx(0.0, abs=0.1)


def test_rectangular_window_reads_a_spur_between_bins_low():
    # the reason for the flat-top window: half a bin off, the plain spectrum loses about 3.9 dB
    spur_f = F0 * (1 + 11.5 / 40)
    t, v = uneven_sine([(2 * F0, 0.3, 0.0), (spur_f, 0.003, 0.4)])
    freqs, amps = spectrum.spectrum(t, v, F0, cycles=40, points_per_cycle=128)
    _, amplitude = spectrum.largest_spur(freqs, amps, F0, 1e9, 60e9)
    assert 20 * np.log10(amplitude / 0.003) < -3.0


def test_flattop_keeps_harmonics_out_of_the_spur_search():
    t, v = uneven_sine([(F0, 0.02, 0.0), (2 * F0, 0.3, 0.0), (3 * F0, 0.01, 0.0)])
    _, amplitude = spectrum.spur(t, v, F0, 40, 1e9, 60e9, points_per_cycle=128)
    assert amplitude < 1e-5


def test_spur_range_with_no_bin_to_read_fails():
    # 40 cycles: every bin from 23.5 to 24.6 GHz lies in the second harmonic's lobe
    t, v = uneven_sine([(2 * F0, 0.3, 0.0)])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spur(t, v, F0, 40, 23.5e9, 24.6e9, points_per_cycle=128)


def test_waveform_that_is_not_finite_fails():
    t, v = uneven_sine([(F0, 0.3, 0.0)])
    v[len(v) // 2] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(t, v, F0, cycles=40)
