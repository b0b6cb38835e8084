"""Power-up of the whole circuit from a 1 ns supply ramp, outside CI (make powerup)."""

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import chain_steps  # noqa: E402
import model as model_bench  # noqa: E402
import wake  # noqa: E402
from kaods import chain, measure, raw  # noqa: E402

NS = 1e-9
RUN = "powerup"

# band and vtune of the chain's search in run C15
CHAIN_POINTS = {"tt": (4, 0.603), "ss_cold": (3, 0.647), "ss_hot": (3, 0.569), "ff_cold": (7, 0.491)}

# Every source starts at zero and reaches its level at RAMP, with no operating
# point. The search is held in reset until RESET_AT, so it holds code 15.
RAMP = 1.0 * NS
RESET_AT = 3.0 * NS
STEP = 1e-12

# In place of device noise, five 0.2 uA tones across the tank from 10.9 to
# 13.2 GHz start the VCO once its tail allows. With ngspice's transient noise
# source there instead, the saturated VCO pair or the doubler stopped with a
# vanishing time step at tt and ff_cold.
SEED_TONES = ((10.9e9, 0.0), (11.5e9, 1.1), (12.05e9, 2.3), (12.6e9, 3.7), (13.2e9, 5.3))
SEED_CURRENT = 0.2e-6

# Bias lines and their tolerance, judged on a 1 ns running mean against their
# mean over the last FINAL_SPAN of the run.
BIAS_NODES = ("xtop.xbias.pg", "xtop.ref_tail", "xtop.xtail.pb", "xtop.xtail.line", "xtop.ref_det",
              "xtop.ref_core", "xtop.vvar", "xtop.gtail", "xtop.dbct", "xtop.vrep")
TOLERANCE_V = 5e-3
TAIL_TOLERANCE = 0.02
MEAN_SPAN = 1.0 * NS
FINAL_SPAN = 5.0 * NS
DRIFT_SPAN = 50.0 * NS

VECTORS = ("v(tp) v(tn) v(rfout) v(vcc) v(en) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(xtop.out) "
           + " ".join(f"v({node})" for node in BIAS_NODES)
           + " @q.xtop.xvco.xq1.qnpn13g2[ie] @q.xtop.xvco.xq2.qnpn13g2[ie]")


class PowerupError(Exception):
    pass


def ramped(wave_level):
    return [(0.0, 0.0), (RAMP, wave_level), (1.0, wave_level)]


def sources(band, tune, vdd, en_at, from_op=False):
    level = chain.held if from_op else ramped
    waves = {"vtune": level(tune), "vpd": chain.held(0.0), "vrst": chain.step_wave([vdd], [RESET_AT], 0.0),
             "ven": chain.held(0.0) if en_at is None else chain.step_wave([vdd], [en_at], 0.0)}
    for bit, bit_level in enumerate(chain.band_bits(band)):
        waves[f"vb{bit}"] = level(vdd * bit_level)
    return waves


def seed_expression():
    tones = "+".join(f"sin({6.283185307 * frequency:.9g}*time+{phase:g})" for frequency, phase in SEED_TONES)
    return f"{SEED_CURRENT:g}*({tones})"


def ramp_circuit(env, from_op=False):
    """The chain deck's circuit with the logic, its supply, reference,
    thresholds and clock ramped from zero and the kick replaced by the seed
    tones. From the operating point only the kick is replaced."""
    text = model_bench.expand((ROOT / "benches/chain.sp").read_text(), env)
    circuit = "\n".join(chain_steps.circuit_lines(text))
    ramp = f"{RAMP:.6g}"
    seed = (r"^Ikick tp tn .*$", f"Bseed tp tn i = {seed_expression()}")
    ramps = [(r"^(Vsup vsup 0) \{vdd\}$", rf"\1 pwl(0 0 {ramp} {{vdd}})"),
             (r"^(Vref vref 0) \{vdd\}$", rf"\1 pwl(0 0 {ramp} {{vdd}})"),
             (r"^(Iref vref iref) 50u$", rf"\1 pwl(0 0 {ramp} 50u)"),
             (r"^(Vthp thp_src 0) \{thr_n\+thr_peak\}$", rf"\1 pwl(0 0 {ramp} {{thr_n+thr_peak}})"),
             (r"^(Vthn thn_src 0) \{thr_n\}$", rf"\1 pwl(0 0 {ramp} {{thr_n}})"),
             (r"^(Bclk clk_src 0 v = .*)$", rf"\1*min(time/{ramp},1)")]
    for pattern, replacement in ([seed] if from_op else ramps + [seed]):
        circuit, count = re.subn(pattern, replacement, circuit, flags=re.M)
        if count != 1:
            raise PowerupError(f"the chain deck has no line matching {pattern}")
    return circuit + "\n"


def control(waves, stop, from_op=False, step=STEP):
    lines = ["option method=gear"]
    lines += [f"alter @{source}[pwl] = [ {chain_steps.wave_text(wave)} ]" for source, wave in waves.items()]
    lines += [f"save {VECTORS}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}" + ("" if from_op else " uic"), f"write {RUN}.raw {VECTORS}"]
    return model_bench.halted(lines, stop)


def settle_time(t, v, tolerance, relative=False):
    """Last time the running mean lies outside the tolerance of the final
    mean, and how far the mean moved over the last DRIFT_SPAN."""
    stop = t[-1]
    final = chain.cycle_average(t, v, FINAL_SPAN, stop)
    drift = final - chain.cycle_average(t, v, FINAL_SPAN, stop - DRIFT_SPAN)
    band = tolerance * abs(final) if relative else tolerance
    if abs(drift) > band / 2:
        raise PowerupError(f"still moving by {drift:.3g} over the last {DRIFT_SPAN / NS:.0f} ns")
    grid = np.arange(MEAN_SPAN, stop, 10e-12)
    outside = np.where(np.abs(chain.cycle_average(t, v, MEAN_SPAN, grid) - final) > band)[0]
    return (float(grid[outside[-1]]) if len(outside) else 0.0), float(final), float(drift)


def figures(run, vdd, en_at, stop):
    model_bench.check_span(run, stop, RUN)
    t = run.time
    result = {}
    if en_at is None:
        for node in BIAS_NODES:
            settle, final, drift = settle_time(t, run[f"v({node})"], TOLERANCE_V)
            result[node] = {"settle_ns": settle / NS, "final_v": final, "drift_mv": drift * 1e3}
        tail = -(run["i(@q.xtop.xvco.xq1.qnpn13g2[ie])"] + run["i(@q.xtop.xvco.xq2.qnpn13g2[ie])"])
        settle, final, drift = settle_time(t, tail, TAIL_TOLERANCE, relative=True)
        result["tail"] = {"settle_ns": settle / NS, "final_ma": final * 1e3, "drift_ua": drift * 1e6}
        result["slowest_ns"] = max(entry["settle_ns"] for entry in result.values())

    diff = model_bench.tank(run)
    quiet = en_at if en_at is not None else stop
    window = (quiet - 20 * NS, quiet)
    result["held_amp_v"] = measure.peak_amplitude(t, diff, *window)
    result["held_vce_peak_v"] = float(np.max(run["v(xtop.out)"][(t >= window[0]) & (t <= window[1])]))
    if en_at is not None:
        done = chain.rising_time(t, run["v(done)"], vdd / 2, after=en_at)
        code = sum(chain.logic_level(run, f"v(code{bit})", stop, vdd) << bit for bit in range(4))
        trials = (t >= en_at) & (t <= done)
        result.update({
            "done_after_en_ns": (done - en_at) / NS,
            "code": code,
            "fail": chain.logic_level(run, "v(fail)", stop, vdd),
            "search_vce_peak_v": float(np.max(run["v(xtop.out)"][trials])),
            "amp_after_v": measure.peak_amplitude(t, diff, stop - 3 * NS, stop),
        })
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="tt, ss_cold, ss_hot or ff_cold")
    parser.add_argument("--band", type=int, help="band (default: the chain's in run C15)")
    parser.add_argument("--vtune", type=float, help="vtune in V (default: the chain's in run C15)")
    parser.add_argument("--en", type=float, help="en rises at this time in ns (default: never)")
    parser.add_argument("--stop", type=float, default=300.0, help="end of the run in ns")
    parser.add_argument("--from-op", action="store_true", help="every source at its level from the operating point")
    parser.add_argument("--extracted", action="store_true", help="the drawn core as extracted, as in the chain")
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--out", help="run folder (default build/powerup/CORNER)")
    args = parser.parse_args()

    corner = wake.corner_settings(args.corner)
    band, tune = CHAIN_POINTS.get(args.corner, (None, None))
    band = band if args.band is None else args.band
    tune = tune if args.vtune is None else args.vtune
    if band is None or tune is None:
        raise PowerupError(f"no band and vtune for {args.corner}: give --band and --vtune")
    kit = wake.kit_path()
    vdd = float(corner["vdd"])
    en_at = None if args.en is None else args.en * NS
    stop = args.stop * NS
    if en_at is not None and stop < en_at + 50 * NS:
        raise PowerupError("the run must go on at least 50 ns past en")

    folder = (Path(args.out) if args.out else ROOT / "build/powerup" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (f"{RUN}.raw", f"{RUN}.json"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "header.spice").write_text(wake.header(corner, kit))
    (folder / "cells.spice").write_text(wake.netlist(ROOT, extracted=args.extracted))
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
           "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": str(vdd), "PDK_ROOT": os.environ["PDK_ROOT"]}
    model_bench.spiceinit(env)

    title = ("from the operating point" if args.from_op else "power-up") + f" at band {band}, vtune {tune:.4f} V, " + \
        ("en low" if en_at is None else f"en at {args.en:g} ns")
    text = model_bench.deck(title, ramp_circuit(env, args.from_op),
                            control(sources(band, tune, vdd, en_at, args.from_op), stop, args.from_op, args.step * 1e-12), env)
    model_bench.simulate(RUN, text, folder)
    result = figures(raw.read(folder / f"{RUN}.raw"), vdd, en_at, stop)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    settings = {"corner": args.corner, "band": band, "vtune_v": tune, "en_ns": args.en, "stop_ns": args.stop,
                "from_op": args.from_op, "extracted": args.extracted, "step_ps": args.step}
    (folder / f"{RUN}.json").write_text(json.dumps({**settings, **result}, indent=1) + "\n")
    print(json.dumps({**settings, **result}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (PowerupError, wake.WakeError, model_bench.BenchError, measure.MeasureError, raw.RawFileError, OSError) as error:
        sys.exit(f"powerup: {error}")
