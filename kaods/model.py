"""Behavioural model of KAODS: one function or class a block."""

import math
from dataclasses import dataclass, field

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
