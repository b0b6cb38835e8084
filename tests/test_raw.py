import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kaods import raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sine_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    path = folder / "sine.raw"
    deck = (CASES / "sine_deck.cir").read_text().replace("$rawfile", str(path))
    (folder / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, check=True, capture_output=True)
    return path


def test_reads_sine(sine_raw):
    data = raw.read(sine_raw)
    t, v = data.time, data["V(a)"]
    assert t[-1] == pytest.approx(3e-9)
    assert np.max(v) == pytest.approx(0.5, rel=1e-2)
    assert np.allclose(data["i(v1)"], -v / 1000.0, atol=1e-6)


@pytest.mark.parametrize("cut", [1, 100, 20000])
def test_truncated_file_fails(sine_raw, tmp_path, cut):
    content = sine_raw.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(content[:-cut])
    with pytest.raises(raw.RawFileError):
        raw.read(short)


def test_garbled_file_fails(tmp_path):
    junk = tmp_path / "junk.raw"
    junk.write_bytes(b"not a raw file\n" * 20)
    with pytest.raises(raw.RawFileError):
        raw.read(junk)


def test_header_only_fails(sine_raw, tmp_path):
    content = sine_raw.read_bytes()
    head = tmp_path / "head.raw"
    head.write_bytes(content[: content.index(b"Binary:") + 8])
    with pytest.raises(raw.RawFileError):
        raw.read(head)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError):
        raw.read(tmp_path / "absent.raw")


def test_unknown_vector_fails(sine_raw):
    with pytest.raises(raw.RawFileError):
        raw.read(sine_raw)["v(nowhere)"]
