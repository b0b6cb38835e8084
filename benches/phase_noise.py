"""Phase-noise estimate at one corner: writes the deck, runs ngspice, prints the Leeson figures."""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kaods import phase_noise  # noqa: E402

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def bits(value, count, name):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 2 ** count:
        raise phase_noise.PhaseNoiseError(f"prediction {name} = {value!r} is not a {count}-bit code")
    return [(value >> bit) & 1 for bit in range(count)]


def read_record(folder, corner):
    path = Path(folder) / f"{corner}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise phase_noise.PhaseNoiseError(f"{path}: {error}") from error
    prediction = record.get("prediction") if isinstance(record, dict) else None
    if not isinstance(prediction, dict):
        raise phase_noise.PhaseNoiseError(f"{path}: no prediction")
    vtune = prediction.get("vtune_v")
    if not isinstance(vtune, (int, float)) or isinstance(vtune, bool) or not 0.2 <= vtune <= 0.9:
        raise phase_noise.PhaseNoiseError(f"{path}: vtune_v = {vtune!r} lies outside 0.2 to 0.9 V")
    return path, record


def write_deck(folder, corner, prediction):
    band = bits(prediction.get("band"), 3, "band")
    code = bits(prediction.get("code"), 4, "code")
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    osdi = "".join(f"osdi '{pdk}/libs.tech/ngspice/osdi/{name}'\n" for name in OSDI)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi)

    lines = [
        f"KAODS phase-noise estimate at {corner}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/top/kaods_coils.spice",
        f".include {ROOT}/cells/top/kaods_outnet.spice",
        f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".param " + " ".join(f"band_b{i}={b}" for i, b in enumerate(band)),
        ".param " + " ".join(f"code_c{i}={c}" for i, c in enumerate(code)),
        f".param vtune={prediction['vtune_v']}",
        f".include {ROOT}/benches/phase_noise.sp",
        ".end",
    ]
    deck = folder / "phase_noise_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: phase_noise.py RECORD_FOLDER")
    corner = os.environ.get("SIGNOFF_CORNER")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not corner or temp is None:
        sys.exit("SIGNOFF_CORNER and SIGNOFF_TEMP are not set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())

    try:
        path, record = read_record(ROOT / sys.argv[1], corner)
        deck = write_deck(folder, corner, record["prediction"])
        for name in ("pn_ac.raw", "pn_noise.raw", "pn_tail.raw"):
            (folder / name).unlink(missing_ok=True)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=600)
        (folder / "phase_noise_ngspice.log").write_text(run.stdout + run.stderr)
        log = run.stdout + run.stderr
        if run.returncode != 0 or "error" in log.lower():
            raise phase_noise.PhaseNoiseError(f"ngspice failed; see {folder / 'phase_noise_ngspice.log'}")
        # KLU gives wrong .noise results, so only the default solver is taken
        if "KLU" in log or "Using SPARSE" not in log:
            raise phase_noise.PhaseNoiseError("ngspice did not run on its default solver (Sparse)")
        figures = phase_noise.estimate(record, float(temp),
                                       phase_noise.read_raw(folder / "pn_ac.raw"),
                                       phase_noise.read_raw(folder / "pn_noise.raw"),
                                       phase_noise.read_raw(folder / "pn_tail.raw"))
    except phase_noise.PhaseNoiseError as error:
        sys.exit(f"phase_noise: {error}")

    print(f"phase_noise: record {path.relative_to(ROOT)}, band {record['prediction']['band']}, "
          f"code {record['prediction']['code']}, vtune {record['prediction']['vtune_v']} V")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
