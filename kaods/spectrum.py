"""Spectra by FFT over whole cycles at the end of a transient."""

import numpy as np


class SpectrumError(Exception):
    pass


def last_cycles(t, v, f0, cycles, points_per_cycle=64, t_stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1.0 / f0
    if t_stop is None:
        t_stop = t[-1]
    if t_stop > t[-1] + 1e-3 * period:
        raise SpectrumError(f"window end {t_stop:.4g} s lies past the waveform's end")
    t_start = t_stop - cycles * period
    if cycles < 1 or t_start < t[0] - 1e-3 * period:
        raise SpectrumError(f"{cycles} cycles of {f0:.6g} Hz do not fit in {t[-1] - t[0]:.4g} s")
    count = int(cycles * points_per_cycle)
    # endpoint excluded: the window holds exactly `cycles` periods
    uniform = t_start + np.arange(count) * (period / points_per_cycle)
    used = (t >= t_start - period) & (t <= t_stop + period)
    if not np.all(np.isfinite(v[used])):
        raise SpectrumError("waveform holds values that are not finite")
    return uniform, np.interp(uniform, t, v)


# flat-top window (five cosine terms): reads a tone anywhere between two bins
# within about 0.01 dB, at the cost of a main lobe 5 bins wide on each side
FLATTOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
FLATTOP_LOBE = 5


def flattop(count):
    phase = 2.0 * np.pi * np.arange(count) / count
    window = np.zeros(count)
    for k, a in enumerate(FLATTOP):
        window += (-1) ** k * a * np.cos(k * phase)
    return window


def spectrum(t, v, f0, cycles, points_per_cycle=64, t_stop=None, window=None):
    """Amplitude spectrum over the last whole cycles. With no window every
    harmonic of f0 sits exactly on a bin; window="flattop" is for tones that
    may lie between bins."""
    uniform, samples = last_cycles(t, v, f0, cycles, points_per_cycle, t_stop)
    count = len(samples)
    if window == "flattop":
        weights = flattop(count)
        samples = samples * weights / np.mean(weights)
    elif window is not None:
        raise SpectrumError(f"unknown window {window!r}")
    bins = np.fft.rfft(samples) / count
    amps = np.abs(bins)
    amps[1:] *= 2.0
    if count % 2 == 0:
        amps[-1] /= 2.0
    freqs = np.arange(len(amps)) * (f0 / cycles)
    return freqs, amps


def bin_index(freqs, f):
    step = freqs[1] - freqs[0]
    index = int(round(f / step))
    if index >= len(freqs) or abs(freqs[index] - f) > 1e-6 * step + 1e-9 * f:
        raise SpectrumError(f"{f:.6g} Hz is not on a bin of step {step:.6g} Hz")
    return index


def tone(freqs, amps, f):
    return float(amps[bin_index(freqs, f)])


def dbm(vpeak, r=50.0):
    if vpeak <= 0:
        raise SpectrumError("no power to express in dBm")
    return 10.0 * np.log10(vpeak**2 / (2.0 * r) / 1e-3)


def db_below(reference, other):
    if reference <= 0:
        raise SpectrumError("reference tone is zero")
    return 20.0 * np.log10(reference / max(other, 1e-30))


def largest_spur(freqs, amps, f0, fmin, fmax, guard=0):
    """Largest bin from fmin to fmax that is more than `guard` bins away from
    every harmonic of f0."""
    step = freqs[1] - freqs[0]
    per_harmonic = int(round(f0 / step))
    index = np.arange(len(freqs))
    offset = index % per_harmonic
    distance = np.minimum(offset, per_harmonic - offset)
    inside = (freqs >= fmin) & (freqs <= fmax) & (distance > guard)
    if not np.any(inside):
        raise SpectrumError("no bin off the harmonics in the range")
    candidates = np.where(inside)[0]
    best = candidates[np.argmax(amps[candidates])]
    return float(freqs[best]), float(amps[best])


def spur(t, v, f0, cycles, fmin, fmax, points_per_cycle=64, t_stop=None):
    """Largest tone off the harmonics of f0, read through the flat-top window.
    Bins within the window's main lobe of a harmonic (5 bins, f0 * 5 / cycles)
    are not searched, because the harmonic's own lobe fills them."""
    freqs, amps = spectrum(t, v, f0, cycles, points_per_cycle, t_stop, window="flattop")
    return largest_spur(freqs, amps, f0, fmin, fmax, guard=FLATTOP_LOBE - 1)
