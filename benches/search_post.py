"""Code, fail and search time of the d_cosim search bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from kaods import measure, raw  # noqa: E402

# (en rises, sample time, expected code, expected fail) for the two searches
SEARCHES = [(5.3e-9, 59e-9, 8, 0), (65.3e-9, 111e-9, 15, 1)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = raw.read(folder / "search.raw")
    t = data.time
    half = vdd / 2
    en_edges = measure.crossings(t, data["v(en)"], half, rising=True)
    done_edges = measure.crossings(t, data["v(done)"], half, rising=True)

    errors = 0
    times = []
    for number, (en_time, sample, want_code, want_fail) in enumerate(SEARCHES, 1):
        index = np.searchsorted(t, sample)
        bits = [data[f"v(c{bit})"][index] > half for bit in range(4)]
        code = sum(int(bit) << position for position, bit in enumerate(bits))
        fail = int(data["v(fail)"][index] > half)
        en_edge = en_edges[(en_edges > en_time - 1e-9) & (en_edges < en_time + 1e-9)][0]
        done_edge = done_edges[(done_edges > en_edge) & (done_edges < sample)]
        if len(done_edge) != 1:
            raise measure.MeasureError(f"search {number}: done rose {len(done_edge)} times")
        search_ns = 1e9 * (done_edge[0] - en_edge)
        times.append(search_ns)
        errors += int(code != want_code) + int(fail != want_fail)
        print(f"code_{number} = {code}")
        print(f"fail_{number} = {fail}")
        print(f"search_ns_{number} = {search_ns:.3f}")

    print(f"errors = {errors}")
    print(f"search_ns = {measure.worst(times, 'max'):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawFileError, measure.MeasureError, KeyError, IndexError) as error:
        sys.exit(f"search_post: {error}")
