"""Reading ngspice raw files."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


class Raw:
    def __init__(self, vectors, title=""):
        self.vectors = vectors
        self.title = title

    @property
    def time(self):
        return self.vectors["time"]

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"no vector {name!r}; have {sorted(self.vectors)}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")

    # spicelib checks the binary section's length against the header, so a
    # truncated file raises here rather than giving short vectors
    try:
        data = RawRead(str(path), verbose=False)
        names = data.get_trace_names()
        vectors = {}
        for name in names:
            wave = data.get_wave(name)
            if np.iscomplexobj(wave) and not np.any(np.imag(wave)):
                wave = np.real(wave)
            vectors[name.lower()] = np.asarray(wave)
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: {error}") from error

    if not vectors:
        raise RawFileError(f"{path}: no vectors")
    lengths = {len(v) for v in vectors.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawFileError(f"{path}: vectors of unequal or zero length {sorted(lengths)}")
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise RawFileError(f"{path}: {name} holds NaN or infinity")
    if "time" in vectors:
        time = np.abs(vectors["time"])
        vectors["time"] = time
        if np.any(np.diff(time) < 0):
            raise RawFileError(f"{path}: time runs backwards")
    return Raw(vectors)
