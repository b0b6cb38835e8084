"""Behavioural model of KAODS: one function or class a block."""

import math
from dataclasses import dataclass, field

import numpy as np

from kaods.chain import BAND_EDGES, BANDS, TARGET, TUNE_RANGE, margin, tune_for

CODES = 16
NONE_CLEARS = 16


# detector's view of a code step
def detected_amplitude(before, after, since_ns, tau_ns, delay_ns):
    """Amplitude that the detector reports since_ns after a tail code step.

    The tail and tank hold the old amplitude for a dead time, then the envelope
    and the detector follow the new one with a single time constant.
    """
    if since_ns <= delay_ns:
        return before
    return after + (before - after) * math.exp(-(since_ns - delay_ns) / tau_ns)


# search
@dataclass
class SearchResult:
    code: int
    fail: bool
    trials: list = field(default_factory=list)
    cycles: int = 0


def search(clears, settle=7, sync_cycles=2):
    """Binary search of the lowest clearing code over 17 outcomes, as kaods_search runs it.

    clears(code) says whether the comparator decides that the amplitude at that code
    clears the threshold. The kept code is the lowest clearing code plus one, saturated
    at 15; when no code clears, the code is 15 and fail is set. Each decision costs the
    settle count plus the sampling cycle, after the en synchroniser and edge detect.
    """
    low, high = 0, NONE_CLEARS
    trials = []
    while low != high:
        middle = (low + high) // 2
        trials.append(middle)
        if clears(middle):
            high = middle
        else:
            low = middle + 1
    return SearchResult(code=min(low + 1, CODES - 1), fail=low == NONE_CLEARS,
                        trials=trials, cycles=sync_cycles + (settle + 1) * len(trials))


# block models fitted to the block runs


class ModelError(Exception):
    pass


def _curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ModelError(f"{name} needs two points or more, one value each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name} holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name} must rise along its axis")
    return x, y


def _within(value, axis, name):
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise ModelError(f"{name} {value:.4g} lies outside {axis[0]:.4g} to {axis[-1]:.4g}")


class TuningCurves:
    """Output frequency (twice the VCO's) and tank amplitude of every band
    against Vtune, at the code of the block runs. The varactor's curve is
    S-shaped, so the points are joined piecewise and never by one line."""

    def __init__(self, vtune, f_out, amp, code=CODES - 1):
        self.vtune = np.asarray(vtune, dtype=float)
        self.f_out = np.asarray(f_out, dtype=float)
        self.amp = np.asarray(amp, dtype=float)
        self.code = code
        if self.f_out.shape != (BANDS, len(self.vtune)) or self.amp.shape != self.f_out.shape:
            raise ModelError(f"tuning curves need {BANDS} bands of {len(self.vtune)} points each")
        for band in range(BANDS):
            _curve(self.vtune, self.f_out[band], f"band {band}'s curve")
            _curve(self.vtune, self.amp[band], f"band {band}'s amplitude")

    def frequency(self, band, vtune, shift=0.0):
        _within(vtune, self.vtune, "vtune")
        return float(np.interp(vtune, self.vtune, self.f_out[band])) + shift

    def amplitude(self, band, vtune):
        _within(vtune, self.vtune, "vtune")
        return float(np.interp(vtune, self.vtune, self.amp[band]))

    def margin(self, band, shift=0.0, edges=BAND_EDGES):
        """How far the band's whole curve reaches past both band edges."""
        curve = self.f_out[band] + shift
        return margin(curve.min(), curve.max(), edges)

    def vtune_for(self, band, target, shift=0.0):
        return tune_for(self.vtune, self.f_out[band] + shift, target=target, limits=TUNE_RANGE)

    def tuning_range(self, band):
        """Span of the band's whole curve, as a fraction of its middle."""
        low, high = self.f_out[band].min(), self.f_out[band].max()
        return float((high - low) / ((high + low) / 2))


def best_band(curves, shift=0.0, target=TARGET):
    """Band whose curve holds the target with the most margin on both sides."""
    margins = [curves.margin(band, shift, edges=(target, target)) for band in range(BANDS)]
    band = int(np.argmax(margins))
    if margins[band] < 0:
        raise ModelError(f"no band holds {target / 1e9:.3f} GHz")
    return band


def code15_point(curves, target=TARGET):
    """Band and Vtune for the target on the curves alone, as the search starts."""
    band = best_band(curves, target=target)
    return band, curves.vtune_for(band, target)


def fit_swing_shift(amps, freqs):
    """Slope of output frequency against tank amplitude, Hz/V, by least squares."""
    amps, freqs = np.asarray(amps, dtype=float), np.asarray(freqs, dtype=float)
    if amps.shape != freqs.shape or len(amps) < 2 or np.ptp(amps) <= 0:
        raise ModelError("the frequency shift needs two amplitudes or more")
    return float(np.polyfit(amps, freqs, 1)[0])


class TailAmplitude:
    """Differential peak amplitude against tail code at one band and Vtune.
    At another band and Vtune it scales with the code-15 amplitude there: the
    tail current sets the swing through the tank's parallel resistance."""

    def __init__(self, amp_v, reference_v):
        self.amp_v = np.asarray(amp_v, dtype=float)
        if self.amp_v.shape != (CODES,) or not np.all(np.isfinite(self.amp_v)) or np.any(self.amp_v <= 0):
            raise ModelError(f"the amplitude needs {CODES} positive values, one a code")
        if not reference_v > 0:
            raise ModelError("the reference amplitude must be positive")
        self.reference_v = reference_v

    def at(self, code, scale_v=None):
        if not 0 <= code < CODES:
            raise ModelError(f"no code {code}")
        scale = 1.0 if scale_v is None else scale_v / self.reference_v
        return float(self.amp_v[code] * scale)

    def smallest_step(self):
        """Smallest change of amplitude between neighbouring codes (negative where it falls)."""
        return float(np.min(np.diff(self.amp_v)))

    def largest_step(self):
        """Largest change of amplitude between neighbouring codes, as a fraction of the lower code's."""
        return float(np.max(np.abs(np.diff(self.amp_v)) / self.amp_v[:-1]))


def detector_trip(amps, overdrive, reach=0.15):
    """Differential peak at which the detector's output crosses its replica
    (overdrive = vdet - vrep, rising with the amplitude), interpolated between
    the two codes that straddle it. When every code lies on one side, the line
    through the three nearest codes is extended, by `reach` volts at most."""
    amps, overdrive = np.asarray(amps, dtype=float), np.asarray(overdrive, dtype=float)
    if amps.shape != overdrive.shape or len(amps) < 3:
        raise ModelError("the trip needs an overdrive at each of three amplitudes or more")
    if not (np.all(np.isfinite(amps)) and np.all(np.isfinite(overdrive))):
        raise ModelError("the trip's inputs hold a value that is not finite")
    order = np.argsort(amps)
    amps, overdrive = amps[order], overdrive[order]
    above = np.where(overdrive >= 0)[0]
    if len(above) and np.any(overdrive[above[0]:] < 0):
        raise ModelError("the detector's overdrive does not rise with the amplitude")
    if len(above) == 0 or above[0] == 0:
        nearest = slice(0, 3) if len(above) else slice(-3, None)
        slope, offset = np.polyfit(amps[nearest], overdrive[nearest], 1)
        if not slope > 0:
            raise ModelError("the detector's overdrive does not rise with the amplitude")
        trip = -offset / slope
        if not amps[0] - reach <= trip <= amps[-1] + reach:
            raise ModelError(f"the detector's output never crosses its replica within {reach} V of the amplitudes")
        return float(trip)
    k = above[0]
    fraction = -overdrive[k - 1] / (overdrive[k] - overdrive[k - 1])
    return float(amps[k - 1] + fraction * (amps[k] - amps[k - 1]))


def fit_step_response(t, x, t_step, before, after):
    """Dead time and time constant of a step response, from its 10% and 63%
    crossings: a dead time d and a single pole tau cross 10% at
    d + tau ln(1/0.9) and 63.2% at d + tau."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if after == before:
        raise ModelError("the step has no size")
    progress = (x - before) / (after - before)
    keep = t >= t_step
    t, progress = t[keep], progress[keep]
    times = []
    for level in (0.1, 1 - math.exp(-1)):
        reached = np.where(progress >= level)[0]
        if len(reached) == 0:
            raise ModelError(f"the response never reaches {level:.0%} of its step")
        k = reached[0]
        if k == 0:
            times.append(t[0])
            continue
        fraction = (level - progress[k - 1]) / (progress[k] - progress[k - 1])
        times.append(t[k - 1] + fraction * (t[k] - t[k - 1]))
    t10, t63 = times
    tau = (t63 - t10) / (1 - math.log(1 / 0.9))
    delay = max(t10 - tau * math.log(1 / 0.9) - t_step, 0.0)
    return delay, tau


def slower_step(steps):
    """Of several (dead time, time constant) pairs, the one that takes longest to reach 95%."""
    if not steps:
        raise ModelError("no step to choose from")
    return max(steps, key=lambda step: step[0] + 3 * step[1])


class Conversion:
    """Output power of the driver and doubler into 50 ohm against the drive
    (differential peak at the tank), joined piecewise in dB."""

    def __init__(self, drive_v, pout_dbm):
        order = np.argsort(np.asarray(drive_v, dtype=float))
        self.drive_v, self.pout_dbm = _curve(np.asarray(drive_v, dtype=float)[order],
                                             np.asarray(pout_dbm, dtype=float)[order], "conversion")

    def pout(self, drive_v):
        _within(drive_v, self.drive_v, "drive")
        return float(np.interp(drive_v, self.drive_v, self.pout_dbm))


@dataclass
class Prediction:
    band: int
    vtune_v: float
    code: int
    fail: bool
    vco_amp_v: float
    f_out_ghz: float
    pout_dbm: float
    band_margin_mhz: float


class Model:
    """The whole source: band and Vtune chosen as the chain chooses them, the
    search's code at that point, the frequency shifted by the searched swing,
    and the output power from the conversion."""

    def __init__(self, curves, tail, trip_v, code_shift, conversion):
        self.curves = curves
        self.tail = tail
        self.trip_v = trip_v
        self.code_shift = np.asarray(code_shift, dtype=float)
        if self.code_shift.shape != (CODES,) or not np.all(np.isfinite(self.code_shift)):
            raise ModelError(f"the frequency shift needs {CODES} values, one a code")
        self.conversion = conversion

    def amplitude(self, code, band, vtune):
        return self.tail.at(code, self.curves.amplitude(band, vtune))

    def shift(self, code, band, vtune):
        """Frequency at the code against the curves' own code, as the amplitude run shows it."""
        return float(self.code_shift[code] - self.code_shift[self.curves.code])

    def searched(self, band, vtune):
        return search(lambda code: self.amplitude(code, band, vtune) >= self.trip_v)

    def predict(self, target=TARGET):
        band, vtune = code15_point(self.curves, target)
        # the code moves the frequency and the tune moves the amplitude, so
        # the pair is settled in turn; it has settled in two rounds in every run
        for _ in range(4):
            result = self.searched(band, vtune)
            shift = self.shift(result.code, band, vtune)
            moved = self.curves.vtune_for(band, target, shift)
            if abs(moved - vtune) < 1e-4:
                break
            vtune = moved
        result = self.searched(band, vtune)
        shift = self.shift(result.code, band, vtune)
        amp = self.amplitude(result.code, band, vtune)
        return Prediction(band=band, vtune_v=vtune, code=result.code, fail=result.fail, vco_amp_v=amp,
                          f_out_ghz=self.curves.frequency(band, vtune, shift) / 1e9,
                          pout_dbm=self.conversion.pout(amp),
                          band_margin_mhz=self.curves.margin(band, shift) / 1e6)

    def band_sweep(self, prediction, points=11):
        """Output power across the band at the searched band and code, Vtune set for each frequency."""
        freqs = np.linspace(*BAND_EDGES, points)
        powers = []
        for f in freqs:
            vtune = self.curves.vtune_for(prediction.band, f, self.shift(prediction.code, prediction.band,
                                                                         prediction.vtune_v))
            powers.append(self.conversion.pout(self.amplitude(prediction.code, prediction.band, vtune)))
        return freqs, np.array(powers)
