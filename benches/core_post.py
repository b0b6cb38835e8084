"""Output spectrum, rejection and collector peak of the core bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from kaods import measure, raw, spectrum  # noqa: E402

F_DRIVE = 12.0625e9
T_STEP = 16e-9
CYCLES = 48
VDD_KEY = "SIGNOFF_VDD"


# The driver's bases and emitters are nets of the drawn top cell and keep their names
# in the extraction, so they are read inside the core instance.
SATURATION_NODES = ("out", "dbp", "dbn", "dcp", "dcn", "xcore.bp", "xcore.bn", "xcore.et")


def saturation(nodes):
    """Lowest collector-emitter and highest forward base-collector voltage of each pair."""
    out = nodes["out"]
    driver_vce = np.minimum(nodes["dcp"], nodes["dcn"]) - nodes["xcore.et"]
    driver_vbc = np.maximum(nodes["xcore.bp"] - nodes["dcp"], nodes["xcore.bn"] - nodes["dcn"])
    return {
        "doubler_vce": float(out.min()),
        "doubler_vbc": float((np.maximum(nodes["dbp"], nodes["dbn"]) - out).max()),
        "driver_vce": float(driver_vce.min()),
        "driver_vbc": float(driver_vbc.max()),
    }


def figures(t, data, stop):
    keep = t <= stop + 1e-15
    tw = t[keep]
    if abs(tw[-1] - stop) > 0.05 / F_DRIVE:
        raise SystemExit(f"no time point near {stop:.4g} s")
    start = stop - CYCLES / F_DRIVE
    inside = tw >= start

    # output tones over the last whole cycles of this drive
    freqs, amps = spectrum.spectrum(tw, data["v(rfout)"][keep], F_DRIVE, CYCLES)
    fund = spectrum.tone(freqs, amps, F_DRIVE)
    second = spectrum.tone(freqs, amps, 2 * F_DRIVE)
    third = spectrum.tone(freqs, amps, 3 * F_DRIVE)
    fourth = spectrum.tone(freqs, amps, 4 * F_DRIVE)
    sixth = spectrum.tone(freqs, amps, 6 * F_DRIVE)
    _, spur = spectrum.spur(tw, data["v(rfout)"][keep], F_DRIVE, CYCLES, 1e9, 60e9)

    # drive at the tank and at one doubler base
    vin = data["v(tp)"][keep] - data["v(tn)"][keep]
    base_freqs, base_amps = spectrum.spectrum(tw, data["v(dbp)"][keep], F_DRIVE, CYCLES)

    # both pairs' saturation over the same cycles
    nodes = {name: data[f"v({name})"][keep][inside] for name in SATURATION_NODES}

    # supply current as the DC bin, so the uneven time steps carry no weight
    _, supply = spectrum.spectrum(tw, -data["i(vcore)"][keep], F_DRIVE, CYCLES)

    return {
        "pout": spectrum.dbm(second),
        "fund_rej": spectrum.db_below(second, fund),
        "h3_rej": spectrum.db_below(second, third),
        "h4_rej": spectrum.db_below(second, fourth),
        "h6_rej": spectrum.db_below(second, sixth),
        "spur": -spectrum.db_below(second, spur),
        "vce": float(data["v(out)"][keep][inside].max()),
        "vin": measure.peak_amplitude(tw, vin, start, stop),
        "base": spectrum.tone(base_freqs, base_amps, F_DRIVE),
        "idc": float(supply[0]),
        **saturation(nodes),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = raw.read(os.path.join(folder, "core.raw"))
    t = data.time
    low = figures(t, data, T_STEP)
    high = figures(t, data, t[-1])
    both = (low, high)

    if VDD_KEY not in os.environ:
        raise SystemExit(f"{VDD_KEY} is not set")
    vdd = float(os.environ[VDD_KEY])

    results = {
        "pout_dbm": measure.worst([d["pout"] for d in both], "min"),
        "fund_rej_db": measure.worst([d["fund_rej"] for d in both], "min"),
        "h3_rej_db": measure.worst([d["h3_rej"] for d in both], "min"),
        "h4_rej_db": measure.worst([d["h4_rej"] for d in both], "min"),
        "h6_rej_db": measure.worst([d["h6_rej"] for d in both], "min"),
        "spur_dbc": measure.worst([d["spur"] for d in both], "max"),
        "pdc_mw": vdd * high["idc"] * 1e3,
        "vce_peak_v": measure.worst([d["vce"] for d in both], "max"),
        "doubler_vce_min_v": measure.worst([d["doubler_vce"] for d in both], "min"),
        "doubler_vbc_fwd_v": measure.worst([d["doubler_vbc"] for d in both], "max"),
        "driver_vce_min_v": measure.worst([d["driver_vce"] for d in both], "min"),
        "driver_vbc_fwd_v": measure.worst([d["driver_vbc"] for d in both], "max"),
        "vin_lo_v": low["vin"],
        "vin_hi_v": high["vin"],
        "vbase_lo_v": low["base"],
        "vbase_hi_v": high["base"],
        "pout_lo_dbm": low["pout"],
        "pout_hi_dbm": high["pout"],
    }
    measure.print_figures(results)


if __name__ == "__main__":
    main()
