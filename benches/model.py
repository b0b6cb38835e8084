"""Model bench: block runs at one corner, the model fitted to them, one
whole-circuit run at the model's band, Vtune and code to hold it against, and
the VCO's start-up at code 0.

Every run is the chain deck's circuit with the code held through the kit
buffers (benches/chain_steps.py makes it), so each block sees its own loads,
except the conversion run, which is the core bench's circuit with its drive
stepped. Everything is written in $SIGNOFF_DIR.
"""

import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import chain_steps  # noqa: E402
from kaods import chain, measure, model, raw, spectrum  # noqa: E402

NS = 1e-9
# Three ngspice at a time, never more than the CPUs this process may use. This
# halves the tail-bit fault's rerun at typical, which runs alone after the
# sign-off runs, but the extra runs share the cores with the chains during the
# sign-off, so CI's wall time stayed about the same.
WORKERS = chain_steps.workers(3)
# every analysis runs this far past the last time it needs, and is halted before
HALT_PAST = 20e-12
TANK_VECTORS = "v(tp) v(tn)"

# Tuning: one run a Vtune, every band in turn at code 15, in Gray order. When
# every band bit moves at once (3 to 4) the tank passes through band 7 and
# takes 0.3 ns longer to settle. A 50 mV kick starts the tank within the first
# segment.
BAND_ORDER = (0, 1, 3, 2, 6, 7, 5, 4)
TUNES = tuple(round(0.2 + 0.1 * k, 2) for k in range(8))
TUNE_GROUPS = (TUNES[0:3], TUNES[3:6], TUNES[6:8])
TUNE_KICK = 50
TUNE_FIRST = 1.2 * NS
TUNE_SEGMENT = 0.8 * NS
TUNE_WINDOW = 0.35 * NS
TUNE_STOP = TUNE_FIRST + (chain.BANDS - 1) * TUNE_SEGMENT

# Amplitude: two runs at the band and code-15 Vtune that the tuning curves
# give, codes 0 to 7 and 8 to 15. Each starts its first code from a 50 mV
# kick and then steps up a code every two clock cycles, at the rising edge as
# the search does, so every code is reached from below (the detector droops
# slowly after a step down). Each code's decision is read at the end of its
# segment, its amplitude and the detector's overdrive in the reset half
# before. The second run then holds the comparator in reset and steps the
# code down and up again for the detector's response.
AMP_HALVES = (tuple(range(0, 8)), tuple(range(8, 16)))
AMP_KICK = 50
AMP_FIRST = 3.5 * NS
AMP_SEGMENT = 2.0 * NS
AMP_WINDOW = (0.9 * NS, 0.5 * NS)
AMP_QUIET = (0.75 * NS, 0.52 * NS)
AMP_DECISION = 0.02 * NS
AMP_CODES_END = AMP_FIRST + 7 * AMP_SEGMENT
AMP_CLOCK_HELD = AMP_CODES_END + 0.25 * NS
AMP_DOWN_AT = AMP_CODES_END + 0.5 * NS
AMP_DOWN_CODE = 7
AMP_UP_AT = AMP_DOWN_AT + 4.0 * NS
AMP_STOP = AMP_UP_AT + 2.0 * NS
AMP_VECTORS = "v(tp) v(tn) v(xtop.vdet) v(xtop.vrep) v(dec)"

# Start-up: code 0 from the 1 mV kick at the amplitude runs' band and tune,
# where the search starts. The final amplitude is read over the last 0.75 ns,
# and the run is long enough that a start-up of 3 ns would have settled by then.
START_RUN = "model_start"
START_STOP = 6.0 * NS
START_WINDOW = 0.75 * NS
# a tank that has not started holds little more than the kick's 1 mV
START_LEAST = 0.1

# Conversion: the core bench's circuit, its drive moved from level to level
# over a whole number of cycles. The stand-in tank rings for about 2 ns after
# a step, so each level is held for 4 ns and the change is ramped over 1 ns.
F_DRIVE = 12.0625e9
DRIVE_SOURCE = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5)
DRIVE_FIRST_CYCLES = 48
DRIVE_CYCLES = 48
DRIVE_RAMP_CYCLES = 12
DRIVE_WINDOW_CYCLES = 16
CORE_VECTORS = "v(tp) v(tn) v(rfout)"

# whole circuit at the model's point, read over whole cycles at the end
FINAL_STOP = 5.0 * NS
FINAL_WINDOW = 1.5 * NS
FINAL_VECTORS = "v(tp) v(tn) v(rfout)"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def spiceinit(env):
    """The kit's OSDI lines, with its paths spelt out, for every ngspice run here."""
    kit = Path(env["PDK_ROOT"]) / "ihp-sg13g2"
    text = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    lines = [line.replace("$PDK_ROOT/$PDK", str(kit)).replace("'", "")
             for line in text.splitlines() if line.strip().startswith("osdi")]
    if not lines:
        raise BenchError("the kit's .spiceinit names no OSDI model")
    (Path(env["SIGNOFF_DIR"]) / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(text, env):
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", env["PDK_ROOT"])


def deck(title, circuit, control, env):
    body = [line for line in circuit.splitlines()[1:] if line.strip().lower() != ".end"]
    lines = [f"KAODS model: {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += body + ["Bhalt halt 0 v = time", ".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_circuit(code, env, hold_clock=None):
    """The chain deck's circuit, code held; from hold_clock on, the clock
    stays high and the comparator in reset, so the detector carries no kickback."""
    text = expand((ROOT / "benches/chain.sp").read_text(), env)
    circuit = chain_steps.held_code_circuit(text, code)
    if hold_clock is not None:
        # held at the middle of a high half, where the clock is already at vdd
        circuit, count = re.subn(r"^(Bclk clk_src 0 v = )(.*)$", rf"\g<1>time < {hold_clock:.6g} ? \g<2> : {{vdd}}",
                                 circuit, flags=re.M | re.I)
        if count != 1:
            raise BenchError("the chain deck's clock source was not found")
    return circuit


def code_steps(codes, starts, vdd):
    """Code pins held by piecewise-linear sources, a code from each start time."""
    sources = {}
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        sources[f"vhold{bit}"] = chain.step_wave(levels[1:], starts[1:], levels[0])
    return sources


def with_code_waves(circuit, waves):
    for bit in range(4):
        wave = chain_steps.wave_text(waves[f"vhold{bit}"])
        circuit, count = re.subn(rf"^(Vhold{bit} \S+ \S+) .*$", rf"\g<1> pwl({wave})", circuit, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"code hold source {bit} was not found")
    return circuit


# decks


def halted(lines, stop):
    """A run's control lines ended by a halt once v(halt), the time, passes
    `stop`, 20 ps before the end of its analysis. Stepping onto a breakpoint a
    few fs away, ngspice took ever smaller steps on the saturated VCO pair and
    stopped with a time step too small (the end of the ff_cold tuning run at
    0.4 V, and a halt at that time); a halt on a node's value sets no breakpoint."""
    lines = list(lines)
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    save = next(k for k, line in enumerate(lines) if line.startswith("save "))
    words = lines[tran].split()
    words[2] = f"{stop + HALT_PAST:.9g}"
    lines[tran] = " ".join(words)
    lines[save] += " v(halt)"
    lines.insert(tran, f"stop when v(halt) > {stop:.9g}")
    return lines + ["delete all"]


def tune_run(tune):
    return f"model_tune_{chain.tune_label(tune)}"


def band_starts():
    """Start of each segment, in BAND_ORDER."""
    return [0.0] + [TUNE_FIRST + (k - 1) * TUNE_SEGMENT for k in range(1, chain.BANDS)]


def tune_sources(tune, vdd):
    sources = {"vtune": chain.held(tune), "ikick": [(t, TUNE_KICK * i) for t, i in chain.kick()]}
    starts = band_starts()
    for bit in range(3):
        levels = [vdd * chain.band_bits(band)[bit] for band in BAND_ORDER]
        sources[f"vb{bit}"] = chain.step_wave(levels[1:], starts[1:], levels[0])
    return sources


def tune_deck(tunes, env, vdd):
    control = []
    for index, tune in enumerate(tunes):
        control += halted(chain_steps.run_lines(tune_run(tune), tune_sources(tune, vdd), "first_step", TUNE_STOP,
                                                TANK_VECTORS, first=index == 0), TUNE_STOP)
    return deck(f"tuning at vtune {', '.join(map(str, tunes))} V", whole_circuit(chain.TABLE_CODE, env), control, env)


def amp_run(half):
    return f"model_amp_{half}"


def amp_codes(half):
    codes = list(AMP_HALVES[half])
    starts = [0.0] + [amp_ends()[k - 1] for k in range(1, len(codes))]
    if half == len(AMP_HALVES) - 1:
        codes += [AMP_DOWN_CODE, 15]
        starts += [AMP_DOWN_AT, AMP_UP_AT]
    return codes, starts


def amp_ends():
    """End of each code's segment in its run, a rising clock edge."""
    return [AMP_FIRST + k * AMP_SEGMENT for k in range(len(AMP_HALVES[0]))]


def amp_stop(half):
    return AMP_STOP if half == len(AMP_HALVES) - 1 else AMP_CODES_END


def amp_deck(half, band, tune, env, vdd):
    last = half == len(AMP_HALVES) - 1
    circuit = whole_circuit(chain.TABLE_CODE, env, hold_clock=AMP_CLOCK_HELD if last else None)
    circuit = with_code_waves(circuit, code_steps(*amp_codes(half), vdd))
    sources = chain.point_sources(band, tune, vdd)
    sources["ikick"] = [(t, AMP_KICK * i) for t, i in chain.kick()]
    control = halted(chain_steps.run_lines(amp_run(half), sources, "first_step", amp_stop(half), AMP_VECTORS,
                                           first=True), amp_stop(half))
    return deck(f"amplitude against code, codes {AMP_HALVES[half][0]} to {AMP_HALVES[half][-1]}", circuit, control,
                env)


def start_deck(band, tune, env, vdd):
    control = halted(chain_steps.run_lines(START_RUN, chain.point_sources(band, tune, vdd), "first_step", START_STOP,
                                           TANK_VECTORS, first=True), START_STOP)
    return deck(f"start-up at code 0, band {band}", whole_circuit(0, env), control, env)


def drive_ends():
    cycles = [DRIVE_FIRST_CYCLES + k * DRIVE_CYCLES for k in range(len(DRIVE_SOURCE))]
    return [n / F_DRIVE for n in cycles]


def core_deck(env):
    text = expand((ROOT / "benches/core.sp").read_text(), env)
    lines = []
    for line in chain_steps.circuit_lines(text):
        low = line.strip().lower()
        # the listed cells come from the netlist, and the drive is replaced
        if low.startswith(".include") and "/cells/kaods_" in low:
            continue
        if re.match(r"v(sp|sn)\d\s", low):
            continue
        lines.append(line)
    points = []
    for level, end in zip(DRIVE_SOURCE, drive_ends()):
        start = end - (DRIVE_CYCLES if points else DRIVE_FIRST_CYCLES) / F_DRIVE
        points += [(start + DRIVE_RAMP_CYCLES / F_DRIVE if points else 0.0, level), (end, level)]
    lines += [f"Vdrive drive 0 pwl({chain_steps.wave_text(points)})",
              f"Bsp sp vcc v = v(drive)/2*sin(6.283185307*{F_DRIVE:.6g}*time)",
              f"Bsn sn vcc v = -v(drive)/2*sin(6.283185307*{F_DRIVE:.6g}*time)"]
    stop = drive_ends()[-1]
    control = halted([f"save {CORE_VECTORS}", f"tran 0.5p {stop:.9g} 0 1p", f"write model_core.raw {CORE_VECTORS}"],
                     stop)
    return deck("conversion of the core", "\n".join(lines), control, env)


def final_deck(prediction, env, vdd):
    code = prediction.code
    control = halted(chain_steps.run_lines("model_final", chain.point_sources(prediction.band, prediction.vtune_v, vdd),
                                           "table_step", FINAL_STOP, FINAL_VECTORS, first=True), FINAL_STOP)
    return deck(f"whole circuit at band {prediction.band}, code {code}", whole_circuit(code, env), control, env)


def simulate(name, text, folder):
    """One ngspice in a folder of its own; its deck, log and raw files are
    then moved up into the bench's folder."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    path = work / f"{name}.cir"
    path.write_text(text)
    with open(work / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    for output in [path, work / f"{name}.log"] + sorted(work.glob("*.raw")):
        output.replace(folder / output.name)
    (work / ".spiceinit").unlink()
    work.rmdir()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice stopped with exit code {result.returncode}, see {name}.log")
    return name


# fits


def tank(run):
    return run["v(tp)"] - run["v(tn)"]


def check_span(run, stop, name):
    if run.time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {run.time[-1] / NS:.3f} ns, short of {stop / NS:.3f} ns")


def read_tuning(folder):
    f_out = np.zeros((chain.BANDS, len(TUNES)))
    amp = np.zeros_like(f_out)
    ends = band_starts()[1:] + [TUNE_STOP]
    for column, tune in enumerate(TUNES):
        run = raw.read(folder / f"{tune_run(tune)}.raw")
        check_span(run, TUNE_STOP, tune_run(tune))
        for band, end in zip(BAND_ORDER, ends):
            f_out[band, column] = 2 * measure.frequency(run.time, tank(run), end - TUNE_WINDOW, end)
            amp[band, column] = measure.peak_amplitude(run.time, tank(run), end - TUNE_WINDOW, end)
    return model.TuningCurves(TUNES, f_out, amp)


def cycle_mean(t, v, period, at):
    return chain.cycle_average(t, v, period, np.asarray(at, dtype=float))


def read_codes(run, vdd):
    """Amplitude, output frequency, quiet overdrive and decision at each code of one run."""
    t, diff = run.time, tank(run)
    overdrive = run["v(xtop.vdet)"] - run["v(xtop.vrep)"]
    found = []
    for end in amp_ends():
        window = (end - AMP_WINDOW[0], end - AMP_WINDOW[1])
        quiet = measure.window(t, overdrive, end - AMP_QUIET[0], end - AMP_QUIET[1])[1]
        found.append((measure.peak_amplitude(t, diff, *window), 2 * measure.frequency(t, diff, *window),
                      float(np.mean(quiet)), chain.logic_level(run, "v(dec)", end - AMP_DECISION, vdd)))
    return found


def read_amplitude(folder, vdd):
    found = []
    for half in range(len(AMP_HALVES)):
        run = raw.read(folder / f"{amp_run(half)}.raw")
        check_span(run, amp_stop(half), amp_run(half))
        found += read_codes(run, vdd)
    amps, freqs, levels, decisions = (np.array(column) for column in zip(*found))

    # detector's step response, its output averaged over one tank period
    t = run.time
    period = 2 / np.mean(freqs)
    grid = np.arange(AMP_DOWN_AT - 0.3 * NS, AMP_STOP, 1e-12)
    smooth = cycle_mean(t, run["v(xtop.vdet)"], period, grid)
    steps = []
    for at, stop in ((AMP_DOWN_AT, AMP_UP_AT), (AMP_UP_AT, AMP_STOP)):
        before = float(np.mean(smooth[(grid > at - 0.3 * NS) & (grid <= at)]))
        after = float(np.mean(smooth[(grid > stop - 0.3 * NS) & (grid <= stop)]))
        inside = (grid >= at) & (grid <= stop)
        steps.append(model.fit_step_response(grid[inside], smooth[inside], at, before, after))
    delay, tau = model.slower_step(steps)
    return amps, freqs, levels, decisions, delay, tau


def read_startup(folder):
    """Time from the kick to 90% of the final amplitude, and that amplitude."""
    run = raw.read(folder / f"{START_RUN}.raw")
    check_span(run, START_STOP, "start-up run")
    final = measure.peak_amplitude(run.time, tank(run), START_STOP - START_WINDOW, START_STOP)
    if final < START_LEAST:
        raise BenchError(f"the VCO has not started at code 0: {final * 1e3:.3g} mV at the end of the start-up run")
    return measure.startup_time(run.time, tank(run), chain.KICK_AT, final), final


def read_conversion(folder):
    run = raw.read(folder / "model_core.raw")
    ends = drive_ends()
    check_span(run, ends[-1], "conversion run")
    drives, powers = [], []
    for end in ends:
        keep = run.time <= end + 0.05 / F_DRIVE
        t = run.time[keep]
        freqs, amps = spectrum.spectrum(t, run["v(rfout)"][keep], F_DRIVE, DRIVE_WINDOW_CYCLES, t_stop=end)
        powers.append(spectrum.dbm(spectrum.tone(freqs, amps, 2 * F_DRIVE)))
        drives.append(measure.peak_amplitude(t, tank(run)[keep], end - DRIVE_WINDOW_CYCLES / F_DRIVE, end))
    return model.Conversion(drives, powers)


def read_final(folder):
    run = raw.read(folder / "model_final.raw")
    check_span(run, FINAL_STOP, "whole-circuit run")
    t, diff = run.time, tank(run)
    start = FINAL_STOP - FINAL_WINDOW
    f_vco = measure.frequency(t, diff, start, FINAL_STOP)
    cycles = int(FINAL_WINDOW * f_vco)
    freqs, amps = spectrum.spectrum(t, run["v(rfout)"], f_vco, cycles, points_per_cycle=64, t_stop=FINAL_STOP)
    return {"pout_dbm": spectrum.dbm(spectrum.tone(freqs, amps, 2 * f_vco)),
            "vco_amp_v": measure.peak_amplitude(t, diff, start, FINAL_STOP),
            "f_out_ghz": 2 * f_vco / 1e9}


def run_all(jobs, folder):
    with ThreadPoolExecutor(WORKERS) as pool:
        done = [pool.submit(simulate, name, text, folder) for name, text in jobs.items()]
        failed = [str(job.exception()) for job in done if job.exception() is not None]
    if failed:
        raise BenchError("; ".join(failed))


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    spiceinit(env)

    # tuning curves, then the amplitude at the band and tune they give, and the conversion
    run_all({f"model_tune_{k}": tune_deck(group, env, vdd) for k, group in enumerate(TUNE_GROUPS)}, folder)
    curves = read_tuning(folder)
    band, tune = model.code15_point(curves)
    jobs = {amp_run(half): amp_deck(half, band, tune, env, vdd) for half in range(len(AMP_HALVES))}
    jobs["model_core"] = core_deck(env)
    jobs[START_RUN] = start_deck(band, tune, env, vdd)
    run_all(jobs, folder)

    # the model
    amps, freqs, overdrive, decisions, delay, tau = read_amplitude(folder, vdd)
    reference = curves.amplitude(band, tune)
    tail = model.TailAmplitude(amps, reference)
    trip = model.detector_trip(amps, overdrive)
    mismatches = int(np.count_nonzero(decisions != (amps >= trip)))
    # the slope where the search lands, printed for the record
    hz_per_volt = model.fit_swing_shift(amps[:8], freqs[:8])
    conversion = read_conversion(folder)
    startup, startup_final = read_startup(folder)
    whole = model.Model(curves, tail, trip, freqs, conversion)
    prediction = whole.predict()
    sweep = whole.band_sweep(prediction)

    # the whole circuit at the model's point
    simulate("model_final", final_deck(prediction, env, vdd), folder)
    run = read_final(folder)

    figures = {
        "band": prediction.band,
        "vtune_v": prediction.vtune_v,
        "code": prediction.code,
        "fail": int(prediction.fail),
        "vco_amp_v": prediction.vco_amp_v,
        "f_out_ghz": prediction.f_out_ghz,
        "band_margin_mhz": prediction.band_margin_mhz,
        "pout_dbm": prediction.pout_dbm,
        "run_pout_dbm": run["pout_dbm"],
        "run_vco_amp_v": run["vco_amp_v"],
        "run_f_out_ghz": run["f_out_ghz"],
        "pout_err_db": abs(prediction.pout_dbm - run["pout_dbm"]),
        "trip_v": trip,
        "decision_mismatches": mismatches,
        "tau_ns": tau / NS,
        "delay_ns": delay / NS,
        "amp_full_v": amps[-1],
        "amp_step_min_mv": tail.smallest_step() * 1e3,
        "shift_mhz_per_mv": hz_per_volt / 1e9,
        "amp_reference_v": reference,
        "amp_band": band,
        "amp_vtune_v": tune,
        "amp_step_max_pct": tail.largest_step() * 100,
        "tune_range_min_pct": min(curves.tuning_range(each) for each in range(chain.BANDS)) * 100,
        "startup_code0_ns": startup / NS,
        "startup_code0_final_v": startup_final,
    }

    record = {
        "tuning": {"vtune_v": list(TUNES), "code": chain.TABLE_CODE,
                   "bands": {str(band): list(curves.f_out[band] / 1e9) for band in range(chain.BANDS)},
                   "amp_v": {str(band): list(curves.amp[band]) for band in range(chain.BANDS)}},
        "amplitude": {"code": list(range(model.CODES)), "amp_v": list(amps), "band": band, "vtune_v": tune,
                      "f_out_ghz": list(freqs / 1e9), "overdrive_v": list(overdrive),
                      "decision": [int(decision) for decision in decisions]},
        "trip_v": trip,
        "tau_ns": tau / NS,
        "delay_ns": delay / NS,
        "shift_mhz_per_mv": hz_per_volt / 1e9,
        "conversion": {"drive_v": list(conversion.drive_v), "pout_dbm": list(conversion.pout_dbm)},
        "band_sweep": {"f_out_ghz": list(sweep[0] / 1e9), "pout_dbm": list(sweep[1])},
        "prediction": {key: value for key, value in prediction.__dict__.items()},
        "whole_circuit": run,
        "pout_err_db": figures["pout_err_db"],
    }
    (folder / "model_record.json").write_text(json.dumps(record, indent=1) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, measure.MeasureError, spectrum.SpectrumError, raw.RawFileError,
            OSError) as error:
        sys.exit(f"model: {error}")
