"""The datasheet's plots, from the model's records and the core bench's run at typical."""

import argparse
import json
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kaods import chain, measure, raw, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
BAND_EDGES_GHZ = (24.00, 24.25)
POUT_LIMIT_DBM = -6.0
AMPLITUDE_LIMITS_V = (0.4, 0.8)
DPI = 80
GENERATOR = {"Software": "python3 -m kaods.plots (generated, do not edit)"}

# the core bench's drive and its two windows (see the core bench's deck)
F_DRIVE = 12.0625e9
CORE_STEP = 16e-9
CORE_CYCLES = 48


class PlotError(Exception):
    pass


def number_list(value, name, length=None):
    if not isinstance(value, list) or not value:
        raise PlotError(f"{name} is not a list of numbers")
    for item in value:
        if not isinstance(item, (int, float)) or isinstance(item, bool) or not math.isfinite(item):
            raise PlotError(f"{name} holds {item!r}")
    if length is not None and len(value) != length:
        raise PlotError(f"{name} has {len(value)} values, not {length}")
    return np.asarray(value, dtype=float)


def load_records(folder):
    records = {}
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.json"
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise PlotError(f"{path}: {error}") from error
        if not isinstance(record, dict):
            raise PlotError(f"{path}: not a record")
        # a corner whose model run failed keeps its record of the failure, and
        # the plots leave it out and say so
        keys = ("run", "source", "failure") if "failure" in record else \
            ("run", "source", "tuning", "amplitude", "trip_v", "band_sweep")
        for key in keys:
            if key not in record:
                raise PlotError(f"{path}: no {key!r}")
        records[corner] = record
    return records


def run_label(records):
    runs = sorted({str(record["run"]) for record in records.values()})
    label = ", ".join(runs)
    failed = [corner for corner in CORNERS if "failure" in records[corner]]
    if failed:
        label += f"\nno figures at {', '.join(failed)}, where the model run failed"
    return label


def plotted(records):
    return [corner for corner in CORNERS if "failure" not in records[corner]]


def output_ghz(values, name):
    """Band frequencies as output frequencies. The agreed record holds the
    VCO's frequency, and some records hold the output's, so each list is
    taken by its range and anything else is refused."""
    if np.all((values > 10) & (values < 15)):
        return 2 * values
    if np.all((values > 20) & (values < 30)):
        return values
    raise PlotError(f"{name} lies neither at 10 to 15 GHz (VCO) nor at 20 to 30 GHz (output)")


def tuning(records, target):
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        if corner not in plotted(records):
            axis.set_title(f"{corner}: no record", fontsize=10)
            continue
        table = records[corner]["tuning"]
        if not isinstance(table, dict) or not isinstance(table.get("bands"), dict):
            raise PlotError(f"{corner}: tuning has no bands")
        vtune = number_list(table.get("vtune_v"), f"{corner} tuning vtune_v")
        for band in range(8):
            freq = number_list(table["bands"].get(str(band)), f"{corner} band {band}", len(vtune))
            axis.plot(vtune, output_ghz(freq, f"{corner} band {band}"), label=str(band))
        axis.axhspan(*BAND_EDGES_GHZ, color="0.8", zorder=0)
        code = table.get("code")
        axis.set_title(corner if code is None else f"{corner}, code {code}", fontsize=10)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("vtune (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("output frequency (GHz)")
    axes[0, 1].legend(title="band", fontsize=7, ncol=2)
    figure.suptitle(f"Tuning curves, model run {run_label(records)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI, metadata=GENERATOR)
    plt.close(figure)


def output_power(records, target):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in plotted(records):
        sweep = records[corner]["band_sweep"]
        if not isinstance(sweep, dict):
            raise PlotError(f"{corner}: band_sweep is not a table")
        f_out = number_list(sweep.get("f_out_ghz"), f"{corner} band_sweep f_out_ghz")
        pout = number_list(sweep.get("pout_dbm"), f"{corner} band_sweep pout_dbm", len(f_out))
        axis.plot(f_out, pout, color=COLOURS[corner], marker=".", label=corner)
    axis.axhline(POUT_LIMIT_DBM, color="0.4", linestyle="--", label="limit")
    axis.set_xlim(BAND_EDGES_GHZ[0] - 0.01, BAND_EDGES_GHZ[1] + 0.01)
    axis.set_xlabel("output frequency (GHz)")
    axis.set_ylabel("output power into 50 ohm (dBm)")
    axis.set_title(f"Output power across the band, model run {run_label(records)}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI, metadata=GENERATOR)
    plt.close(figure)


def amplitude(records, target):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in plotted(records):
        table = records[corner]["amplitude"]
        if not isinstance(table, dict):
            raise PlotError(f"{corner}: amplitude is not a table")
        code = number_list(table.get("code"), f"{corner} amplitude code")
        amp = number_list(table.get("amp_v"), f"{corner} amplitude amp_v", len(code))
        trip = number_list([records[corner]["trip_v"]], f"{corner} trip_v")[0]
        axis.plot(code, amp, color=COLOURS[corner], marker=".", label=corner)
        axis.axhline(trip, color=COLOURS[corner], linestyle=":", linewidth=1)
    for limit in AMPLITUDE_LIMITS_V:
        axis.axhline(limit, color="0.4", linestyle="--", linewidth=1)
    axis.set_xlabel("tail code")
    axis.set_ylabel("VCO differential peak amplitude (V)")
    axis.set_title(f"Amplitude against tail code, model run {run_label(records)}\n"
                   "dotted: detector trip, dashed: limits after the search", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI, metadata=GENERATOR)
    plt.close(figure)


def core_spectra(path):
    """Output spectra in dBm over the last whole cycles of each drive of the core bench."""
    data = raw.read(path)
    t = data.time
    spectra = {}
    for label, stop in (("0.4 V drive", CORE_STEP), ("0.8 V drive", t[-1])):
        keep = t <= stop + 1e-15
        freqs, amps = spectrum.spectrum(t[keep], data["v(rfout)"][keep], F_DRIVE, CORE_CYCLES)
        floor = np.maximum(amps, 1e-9)
        spectra[label] = (freqs, 10 * np.log10(floor ** 2 / (2 * 50.0) / 1e-3))
    return spectra


def chain_spectrum(path):
    """Output spectrum in dBm of the chain's search run, over the whole cycles
    between the end of the search and power-down, and the VCO frequency."""
    run = raw.read(path)
    t = run.time
    vdd = float(np.median(run["v(vcc)"]))
    en_time = chain.rising_time(t, run["v(en)"], vdd / 2)
    start = chain.rising_time(t, run["v(done)"], vdd / 2, after=en_time) + chain.SETTLE_AFTER_DONE
    diff = chain.differential(run)
    f_vco = measure.frequency(t, diff, start, chain.PD_AT)
    cycles = int((chain.PD_AT - start) * f_vco)
    freqs, amps = spectrum.spectrum(t, run["v(rfout)"], f_vco, cycles, t_stop=chain.PD_AT)
    return f_vco, freqs, 10 * np.log10(np.maximum(amps, 1e-9) ** 2 / (2 * 50.0) / 1e-3)


def harmonic_points(freqs, dbm, f0, top=80e9):
    harmonics = np.arange(1, int(top / f0) + 1) * f0
    index = [int(np.argmin(np.abs(freqs - f))) for f in harmonics]
    return freqs[index] / 1e9, dbm[index]


def output_spectrum(chain_raw, chain_run, core_raw, core_run, target):
    figure, axis = plt.subplots(figsize=(6, 4.8))
    f_vco, freqs, dbm = chain_spectrum(chain_raw)
    x, y = harmonic_points(freqs, dbm, f_vco)
    axis.vlines(x, -120, y, color="black")
    axis.plot(x, y, "o", color="black", label=f"whole circuit after the search ({chain_run})")
    for (label, (core_freqs, core_dbm)), colour in zip(core_spectra(core_raw).items(), ("tab:blue", "tab:red")):
        x, y = harmonic_points(core_freqs, core_dbm, F_DRIVE)
        axis.plot(x, y, "_", markersize=14, markeredgewidth=2, color=colour, label=f"core bench, {label} ({core_run})")
    axis.set_ylim(-100, 10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power into 50 ohm (dBm)")
    axis.set_title(f"Output spectrum at tt, harmonics of the VCO at {f_vco / 1e9:.3f} GHz\n"
                   "extracted core, rest schematic", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI, metadata=GENERATOR)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", help="folder of the model's records, one CORNER.json each")
    parser.add_argument("chain_raw", help="chain_search.raw of the chain at tt")
    parser.add_argument("chain_run", help="label of that chain run")
    parser.add_argument("core_raw", help="core.raw of the core bench at tt")
    parser.add_argument("core_run", help="label of that core bench run")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        records = load_records(arguments.records)
        tuning(records, out / "tuning.png")
        output_power(records, out / "output_power.png")
        amplitude(records, out / "amplitude.png")
        output_spectrum(arguments.chain_raw, arguments.chain_run, arguments.core_raw, arguments.core_run,
                        out / "output_spectrum.png")
    except (PlotError, raw.RawFileError, measure.MeasureError, spectrum.SpectrumError) as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
