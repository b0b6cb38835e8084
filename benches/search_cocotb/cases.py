"""Search cases from the model's amplitude table: thresholds, the detector's view and the expected results."""

import json
import math
from dataclasses import dataclass

from kaods.model import CODES, NONE_CLEARS, detected_amplitude, search

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def load_params(path):
    """The generated table of amplitudes and detector figures, checked for shape and sense."""
    with open(path) as source:
        table = json.load(source)
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict) or set(corners) != set(CORNERS):
        raise ValueError(f"{path}: corners must be exactly {', '.join(CORNERS)}")
    for name, corner in corners.items():
        amplitudes = corner.get("amp_v")
        if not isinstance(amplitudes, list) or len(amplitudes) != CODES:
            raise ValueError(f"{path}: {name} needs {CODES} amplitudes")
        for key in ("trip_v", "tau_ns", "delay_ns"):
            if not isinstance(corner.get(key), (int, float)):
                raise ValueError(f"{path}: {name} has no {key}")
        values = [*amplitudes, corner["trip_v"], corner["tau_ns"], corner["delay_ns"]]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values):
            raise ValueError(f"{path}: {name} holds a value that is not a finite, non-negative number")
        if corner["tau_ns"] <= 0:
            raise ValueError(f"{path}: {name} has a detector time constant of zero")
    return corners


def lowest_clearing(amplitudes, threshold):
    return next((code for code, amplitude in enumerate(amplitudes) if amplitude > threshold), NONE_CLEARS)


def thresholds(amplitudes, trip):
    """Labelled thresholds that give every outcome 0..16 once, then the corner's own trip.

    Each sits halfway between neighbouring amplitudes in sorted order, with one below the
    smallest (code 0 clears) and one above the largest (no code clears).
    """
    levels = sorted(amplitudes)
    cuts = [levels[0] / 2]
    cuts += [(low + high) / 2 for low, high in zip(levels, levels[1:])]
    cuts += [levels[-1] * 1.25 + 0.01]
    named = {0: "code 0 clears", CODES - 1: "only code 15 clears", NONE_CLEARS: "no code clears"}
    cases = [(named.get(lowest_clearing(amplitudes, cut), "sweep"), cut) for cut in cuts]
    cases.append(("corner trip", trip))
    return cases


@dataclass
class Expected:
    code: int
    fail: bool
    cycles: int
    lowest: int


def expected(amplitudes, threshold, settle=7):
    """search() on the settled amplitudes."""
    result = search(lambda code: amplitudes[code] > threshold, settle=settle)
    return Expected(code=result.code, fail=result.fail, cycles=result.cycles,
                    lowest=lowest_clearing(amplitudes, threshold))


class Detector:
    """Detected amplitude of the tank as the tail code steps, after the model's dead time and time constant."""

    def __init__(self, amplitudes, tau_ns, delay_ns, code, now_ns):
        self.amplitudes = amplitudes
        self.tau_ns = tau_ns
        self.delay_ns = delay_ns
        self.code = code
        self.before = amplitudes[code]
        self.changed_ns = now_ns - 1000.0

    def level(self, now_ns):
        return detected_amplitude(self.before, self.amplitudes[self.code], now_ns - self.changed_ns,
                                  self.tau_ns, self.delay_ns)

    def step(self, code, at_ns):
        """The code changed at at_ns; the detector starts from where it stood then."""
        if code != self.code:
            self.before = self.level(at_ns)
            self.code = code
            self.changed_ns = at_ns
