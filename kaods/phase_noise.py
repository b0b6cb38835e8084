"""Leeson estimate of the VCO's phase noise from the tank's small-signal Q and .noise."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
# the push-push doubler doubles every phase excursion
DOUBLER_DB = 20.0 * math.log10(2.0)
OFFSETS_HZ = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}


class PhaseNoiseError(Exception):
    pass


def leeson_dbc(offset_hz, f0_hz, loaded_q, noise_factor, signal_w, temp_c, flicker_hz=0.0):
    """Single-sideband phase noise in dBc/Hz at one offset, by Leeson's formula."""
    values = {"offset": offset_hz, "f0": f0_hz, "Q": loaded_q, "F": noise_factor, "Ps": signal_w}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise PhaseNoiseError(f"{name} = {value!r} must be a positive number")
    if not (math.isfinite(flicker_hz) and flicker_hz >= 0):
        raise PhaseNoiseError(f"flicker corner {flicker_hz!r} must be zero or positive")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise PhaseNoiseError(f"temperature {temp_c} C is below absolute zero")

    floor = 2.0 * noise_factor * BOLTZMANN * kelvin / signal_w
    resonator = 1.0 + (f0_hz / (2.0 * loaded_q * offset_hz)) ** 2
    flicker = 1.0 + flicker_hz / offset_hz
    return 10.0 * math.log10(floor * resonator * flicker)


def tank_power(amplitude_v, rp_ohm):
    """Power in the tank's loss at a differential peak amplitude."""
    if not (amplitude_v > 0 and rp_ohm > 0):
        raise PhaseNoiseError(f"amplitude {amplitude_v!r} V and Rp {rp_ohm!r} ohm must be positive")
    return amplitude_v ** 2 / (2.0 * rp_ohm)


def resonance(freq, impedance):
    """Peak, loaded Q from the -3 dB width, and Q from the phase slope of a
    differential impedance sweep. The peak must lie inside the sweep with both
    -3 dB points."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.size < 5 or freq.size != impedance.size:
        raise PhaseNoiseError("the impedance sweep has too few or unequal points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))):
        raise PhaseNoiseError("the impedance sweep holds values that are not finite")
    if np.any(np.diff(freq) <= 0):
        raise PhaseNoiseError("the impedance sweep's frequencies do not rise")

    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        raise PhaseNoiseError(f"the impedance peak lies at the sweep's edge ({freq[peak]:.4g} Hz)")

    # parabola through the three points at the peak
    y0, y1, y2 = magnitude[peak - 1:peak + 2]
    step = freq[peak + 1] - freq[peak]
    bend = y0 - 2.0 * y1 + y2
    shift = 0.5 * (y0 - y2) / bend if bend < 0 else 0.0
    f_peak = freq[peak] + shift * step
    z_peak = y1 - 0.25 * (y0 - y2) * shift
    level = z_peak / math.sqrt(2.0)

    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise PhaseNoiseError("the sweep does not hold both -3 dB points of the peak")
    low = below[-1]
    f_low = np.interp(level, magnitude[low:low + 2], freq[low:low + 2])
    high = peak + above[0]
    f_high = np.interp(level, magnitude[high - 1:high + 1][::-1], freq[high - 1:high + 1][::-1])
    q_width = f_peak / (f_high - f_low)

    phase = np.unwrap(np.angle(impedance))
    slope = (phase[peak + 1] - phase[peak - 1]) / (freq[peak + 1] - freq[peak - 1])
    q_phase = 0.5 * f_peak * abs(slope)

    rp = float(np.interp(f_peak, freq, impedance.real))
    return {"f_peak_hz": float(f_peak), "z_peak_ohm": float(z_peak), "rp_ohm": rp,
            "q_width": float(q_width), "q_phase": float(q_phase)}


def noise_factor(total_v2, rp_ohm, temp_c):
    """Output noise against the thermal noise of the tank's loss at the same
    temperature. A passive tank gives exactly 1."""
    if not (total_v2 > 0 and rp_ohm > 0):
        raise PhaseNoiseError(f"output noise {total_v2!r} V2/Hz and Rp {rp_ohm!r} ohm must be positive")
    return total_v2 / (4.0 * BOLTZMANN * (temp_c + 273.15) * rp_ohm)


def flicker_corner(freq, flicker_v2, white_v2):
    """Frequency where the flicker part of a noise spectrum equals the rest.
    Zero when flicker stays below the rest over the whole sweep."""
    freq = np.asarray(freq, dtype=float)
    flicker = np.asarray(flicker_v2, dtype=float)
    white = np.asarray(white_v2, dtype=float)
    if freq.size < 10 or not freq.size == flicker.size == white.size:
        raise PhaseNoiseError("the low-frequency noise sweep has too few or unequal points")
    if not (np.all(np.isfinite(flicker)) and np.all(np.isfinite(white)) and np.all(white > 0)):
        raise PhaseNoiseError("the low-frequency noise spectrum holds values that are not finite or positive")
    if np.any(flicker < 0) or np.any(np.diff(freq) <= 0):
        raise PhaseNoiseError("negative flicker noise, or frequencies that do not rise")

    ratio = flicker / white
    if ratio[-1] >= 1.0:
        raise PhaseNoiseError("flicker noise still dominates at the sweep's top")
    above = np.nonzero(ratio >= 1.0)[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    # log-log between the two points around the crossing
    x = np.log(freq[last:last + 2])
    y = np.log(np.maximum(ratio[last:last + 2], 1e-300))
    return float(np.exp(np.interp(0.0, y[::-1], x[::-1])))


def read_raw(path):
    """Vectors of an ngspice binary raw file of one plot. Unlike kaods.raw it
    keeps the first of two vectors of one name, because a .noise plot lists
    some PSP generators twice."""
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PhaseNoiseError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
        flags = re.search(r"^Flags:\s*(.*)$", header, re.M).group(1)
    except AttributeError:
        raise PhaseNoiseError(f"{path}: header lacks its counts or flags") from None
    names = re.findall(r"^\t\d+\t([^\t]+)\t", header.split("Variables:\n", 1)[-1], re.M)
    if len(names) != count or points < 1:
        raise PhaseNoiseError(f"{path}: {len(names)} names for {count} variables, {points} points")

    complex_data = "complex" in flags
    width = 16 if complex_data else 8
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * width:
        raise PhaseNoiseError(f"{path}: {len(body)} bytes of data, not {count * points * width}")
    table = np.frombuffer(body, dtype="<c16" if complex_data else "<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise PhaseNoiseError(f"{path}: data holds NaN or infinity")

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name.lower(), table[:, index])
    if "frequency" in vectors:
        vectors["frequency"] = np.real(vectors["frequency"])
    return vectors


FLICKER = re.compile(r"flicker|1overf|1/f")


def _generators(vectors, prefix):
    """Device totals and, for each device, its generators' names."""
    names = {name for name in vectors if name.startswith(prefix) and name != prefix + "spectrum"}
    devices = {}
    owners = {}
    for name in names:
        # a generator is its device's name with a suffix, e.g. "_ic" or "_body thermal noise"
        head = name
        while "_" in head[len(prefix):]:
            head = head.rsplit("_", 1)[0]
            if head in names:
                owners[name] = head
                break
        else:
            devices[name] = []
    for name, head in owners.items():
        if head in devices:
            devices[head].append(name)
    if not devices:
        raise PhaseNoiseError("the noise plot holds no device contributions")
    return devices


def device_totals(vectors, prefix="onoise_"):
    """Each device's total output noise density (V/rtHz) from a noise plot."""
    return {name[len(prefix):]: np.real(vectors[name]) for name in _generators(vectors, prefix)}


def flicker_split(vectors, prefix="onoise_"):
    """Output noise power density split into its flicker part and the rest.
    A device's flicker power is its total less its other generators, because
    a PSP device lists its flicker generator twice under one name."""
    total = np.real(vectors[prefix + "spectrum"]) ** 2
    flicker = np.zeros_like(total)
    for device, generators in _generators(vectors, prefix).items():
        if not any(FLICKER.search(name[len(device):]) for name in generators):
            continue
        power = np.real(vectors[device]) ** 2
        for name in generators:
            if not FLICKER.search(name[len(device):]):
                power = power - np.real(vectors[name]) ** 2
        flicker += np.clip(power, 0.0, None)
    return flicker, total - flicker


def shares(totals, total_v2, index, pattern):
    """Share of the output noise power at one frequency index from devices
    whose name matches a pattern, and the list of those devices."""
    chosen = [name for name in totals if re.search(pattern, name)]
    power = sum(float(totals[name][index]) ** 2 for name in chosen)
    return power / total_v2, chosen


def estimate(record, temp_c, ac, noise, tail):
    """Figures at one corner from the record's prediction and the three runs:
    the tank's impedance sweep, its .noise sweep, and the low-frequency .noise
    at the pair's emitters."""
    prediction = record.get("prediction") if isinstance(record, dict) else None
    if not isinstance(prediction, dict):
        raise PhaseNoiseError("the record has no prediction")
    for key in ("vco_amp_v", "f_out_ghz"):
        value = prediction.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise PhaseNoiseError(f"prediction {key} = {value!r} is not a positive number")

    freq = ac["frequency"]
    tank = resonance(freq, ac["v(tp)"] - ac["v(tn)"])

    noise_freq = noise["frequency"]
    if noise_freq.size != freq.size or np.any(np.abs(noise_freq - freq) > 1e-6 * freq):
        raise PhaseNoiseError("the AC and noise sweeps are not on one grid")
    total = np.real(noise["onoise_spectrum"]) ** 2
    index = int(np.argmin(np.abs(freq - tank["f_peak_hz"])))
    total_peak = float(np.interp(tank["f_peak_hz"], freq, total))
    factor = noise_factor(total_peak, tank["rp_ohm"], temp_c)

    totals = device_totals(noise)
    negative = [name for name, density in totals.items() if np.any(density < 0)]
    if negative:
        raise PhaseNoiseError(f"negative noise density from {negative[:3]}")
    summed = sum(float(d[index]) ** 2 for d in totals.values())
    if abs(summed / total[index] - 1.0) > 0.01:
        raise PhaseNoiseError(f"the devices' noise adds to {summed / total[index]:.3f} of the total")
    # the kit's poly resistors are r3_cmc devices, named n... in the netlist
    poly, poly_devices = shares(totals, total[index], index, r"^n\..*\.nr1$")
    if not poly_devices or not poly > 0:
        raise PhaseNoiseError("the kit's poly resistors make no noise in this run")
    pair, _ = shares(totals, total[index], index, r"^q\.xvco\.xq[12]\.")

    corner = flicker_corner(tail["frequency"], *flicker_split(tail))

    f_vco = prediction["f_out_ghz"] * 0.5e9
    signal = tank_power(prediction["vco_amp_v"], tank["rp_ohm"])
    figures = {
        "tank_q": tank["q_width"],
        "tank_q_phase": tank["q_phase"],
        "tank_rp_ohm": tank["rp_ohm"],
        "tank_peak_ghz": tank["f_peak_hz"] / 1e9,
        "noise_factor": factor,
        "flicker_corner_khz": corner / 1e3,
        "tank_power_uw": signal * 1e6,
        "poly_noise_pct": 100.0 * poly,
        "pair_noise_pct": 100.0 * pair,
    }
    for label, offset in OFFSETS_HZ.items():
        vco = leeson_dbc(offset, f_vco, tank["q_width"], factor, signal, temp_c, corner)
        figures[f"pn_{label}_dbc"] = vco + DOUBLER_DB
    return figures
