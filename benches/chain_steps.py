"""Circuits and control scripts for the chain deck's steps, run by the deck
itself through ngspice's `shell` in the run folder.

ngspice's Icarus co-simulation runs only once in a session, so every run but
the search is an ngspice of its own, in a folder of its own under the run
folder. The band table, the tune curve, the points at the first search's code
and the start-up and edge runs use copies of the deck's circuit without the
logic, with the code held through the same standard cells. The search runs in
the deck's own session, with the start-up and edge runs beside it. Every time
and setting comes from kaods/chain.py, which the post script reads too.
"""

import fcntl
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kaods import chain, measure, raw  # noqa: E402
import run_time  # noqa: E402

DECK = "run.sp"
POINT_VECTORS = "v(tp) v(tn) v(tune_src) v(b0) v(b1) v(b2) v(code0) v(code1) v(code2) v(code3)"
FIRST_VECTORS = "v(done) v(fail) v(en) v(code0) v(code1) v(code2) v(code3) v(tune_src) v(b0) v(b1) v(b2)"
SEARCH_VECTORS = ("v(tp) v(tn) v(rfout) i(vsup) v(vcc) v(en) v(done) v(fail) v(pd) "
                  "v(code0) v(code1) v(code2) v(code3) v(tune_src) v(b0) v(b1) v(b2) "
                  "v(xtop.tail) v(xtop.vdet) v(xtop.vrep) "
                  "@q.xtop.xvco.xq1.qnpn13g2[ie] @q.xtop.xvco.xq2.qnpn13g2[ie]")

def workers(most):
    """At most `most` ngspice at once, and never more than the CPUs this
    process may use."""
    return max(1, min(most, len(os.sched_getaffinity(0))))


WORKERS = workers(3)

# the start-up and edge runs beside the search: their lock, held while they
# run, and their record
BESIDE_LOCK = "chain_beside.lock"
BESIDE_RECORD = "chain_beside.json"


class StepError(Exception):
    pass


def circuit_lines(text):
    """The deck's lines outside its .control block."""
    lines = []
    in_control = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        lines.append(line)
    if in_control:
        raise SystemExit("the deck's .control block is not closed")
    return lines


def control_lines(text):
    """The lines inside a deck's .control block."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".endc")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SystemExit("the deck needs exactly one .control block")
    return lines[starts[0] + 1:ends[0]]


def held_code_circuit(text, code):
    """The deck's circuit with its control block, logic and bridges taken out
    and the code pins held at `code`."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = []
    for line in circuit_lines(text):
        low = line.strip().lower()
        if low.startswith("a") or re.match(r"\.model\s+\S+\s+(adc_bridge|dac_bridge|d_cosim)", low):
            continue
        if re.match(r"rsel\d\s", low):
            continue
        match = re.match(r"(vhold(\d))\s+(\S+)\s+(\S+)\s", line, re.IGNORECASE)
        if match:
            line = f"{match.group(1)} {match.group(3)} {match.group(4)} {{vdd*{bits[int(match.group(2))]}}}"
        line = re.sub(r"^(rhold\d\s+\S+\s+\S+\s+)\S+", r"\g<1>1", line, flags=re.IGNORECASE)
        lines.append(line)
    held = sum(1 for line in lines if re.match(r"vhold\d\s.*\{vdd\*[01]\}$", line, re.IGNORECASE))
    if held != 4:
        raise SystemExit(f"found {held} of the 4 code hold sources in the deck")
    return "\n".join(lines) + "\n"


def with_control(circuit, control):
    """A circuit's lines, without its .end, closed by a control block."""
    lines = [line for line in circuit.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"


def logic_circuit(text, control):
    """The deck's circuit, logic included, with its control block replaced."""
    lines = [line for line in circuit_lines(text) if line.strip().lower() != ".end"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def wave_text(wave):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in wave)


def run_lines(name, sources, step, stop, vectors, first=False, code=None, vdd=None):
    # a reset brings back the deck's own options and values, so trap and the
    # code holds are set again after it
    lines = [f"* {name}"]
    if not first:
        lines.append("reset")
    lines.append("option method=trap")
    lines += [f"alter @{source}[pwl] = [ {wave_text(wave)} ]" for source, wave in sources.items()]
    if code is not None:
        lines += [f"alter @vhold{bit}[dc] = {vdd * ((code >> bit) & 1):.6g}" for bit in range(4)]
    lines.append(f"save {vectors}")
    lines.append(f"tran $&{step} {stop:.6g} 0 $&{step}")
    lines.append(f"write {name}.raw {vectors}")
    return lines


def write(path, text):
    # written whole or not at all: the deck stops on a file it cannot source
    with open(path + ".part", "w") as handle:
        handle.write(text)
    os.replace(path + ".part", path)


def write_script(path, lines):
    write(path, "*ng_script\n" + "\n".join(lines) + "\n")


def deck_text():
    with open(DECK) as handle:
        return handle.read()


def gear(lines):
    """Run lines in gear. These runs were once scripts sourced into the deck's
    session, where their option line for trapezoidal steps did not take, so
    they ran in the deck's gear, and the chain's figures rest on it."""
    return ["option method=gear" if line == "option method=trap" else line for line in lines]


def held_run(name, code, sources, step, stop, vectors=POINT_VECTORS):
    """One run of the circuit held at `code`, as a deck of its own."""
    control = gear(run_lines(name, sources, step, stop, vectors, first=True))
    return name, with_control(held_code_circuit(deck_text(), code), control)


def simulate(name, text):
    """One ngspice in a folder of its own; its deck, log and raw file are then
    moved up into the run folder. The deck's relative files (cells, the
    co-simulation's logic) are linked into that folder."""
    work = os.path.abspath(name)
    shutil.rmtree(work, ignore_errors=True)
    os.mkdir(work)
    for entry in os.listdir("."):
        if entry == "cells.spice" or entry.startswith("cosim"):
            os.symlink(os.path.abspath(entry), os.path.join(work, entry))
    with open(os.path.join(work, f"{name}.cir"), "w") as handle:
        handle.write(text)
    with open(os.path.join(work, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    for output in (f"{name}.cir", f"{name}.log", f"{name}.raw"):
        if os.path.exists(os.path.join(work, output)):
            os.replace(os.path.join(work, output), output)
    shutil.rmtree(work)
    if result.returncode != 0:
        raise StepError(f"{name}: ngspice stopped with exit code {result.returncode}, see {name}.log")
    return name


def simulate_all(runs, workers=WORKERS):
    """Every (name, deck) in `runs`, at most `workers` at once, longest first
    as given. Every run ends before the first failure is raised."""
    with ThreadPoolExecutor(max(1, workers)) as pool:
        jobs = [pool.submit(simulate, name, text) for name, text in runs]
    failures = [job.exception() for job in jobs if job.exception() is not None]
    if failures:
        raise failures[0]


def read(name):
    return raw.read(f"{name}.raw")


def table(vdd):
    # Trapezoidal, as the first search: the table only chooses the band, and gear
    # at 1 ps took 197 s a run against trapezoidal's 124 s at typical.
    runs = []
    for tune in chain.TUNE_RANGE:
        control = run_lines(chain.table_run(tune), chain.table_sources(tune, vdd), "band_table_step",
                            chain.TABLE_STOP, POINT_VECTORS, first=True)
        runs.append((chain.table_run(tune), with_control(held_code_circuit(deck_text(), chain.TABLE_CODE), control)))
    simulate_all(runs)
    write_script("chain_table.ctl", ["* band table: " + ", ".join(name for name, _ in runs)])


def curve_order(band, vdd):
    """The curve's tunes, nearest first to the tune that the band table's two
    ends give for the target."""
    low, high = (frequencies[band] for frequencies in chain.read_table(read, vdd))
    estimate = chain.tune_for(chain.TUNE_RANGE, [low, high])
    return sorted(chain.CURVE_TUNES, key=lambda tune: abs(tune - estimate))


def bracket_tune(found):
    """The code-15 tune from the lowest two neighbouring curve points in
    `found` ({tune: frequency}) that hold the target between them, computed as
    on the whole curve, or None while no such pair is in."""
    for low, high in zip(chain.CURVE_TUNES[:-1], chain.CURVE_TUNES[1:]):
        if low in found and high in found:
            a, b = found[low] - chain.TARGET, found[high] - chain.TARGET
            if a * b < 0 or a == 0 or b == 0:
                return chain.tune_for((low, high), (found[low], found[high]))
    return None


def first_run(band, tune, vdd):
    control = run_lines(chain.FIRST_RUN, chain.first_sources(band, tune, vdd), "first_search_step",
                        chain.FIRST_STOP, FIRST_VECTORS, first=True)
    # Trapezoidal, and the code alone is wanted here. At reltol 1e-3 the truncation
    # error held the step near 1.7 ps, so a longer step limit took as long.
    control[control.index("option method=trap")] = "option method=trap reltol=1e-2"
    control.insert(-2, f"stop when v(done) > {chain.DONE_LEVEL * vdd:.6g}")
    return chain.FIRST_RUN, logic_circuit(deck_text(), ["set num_threads=1"] + control)


def point_run(index, band, tune, code, vdd):
    """A point at the first search's code on the code-15 copy, its code holds altered."""
    name = chain.SHIFT_RUNS[index]
    control = gear(run_lines(name, chain.point_sources(band, tune, vdd), "table_step", chain.POINT_STOP,
                             POINT_VECTORS, first=True, code=code, vdd=vdd))
    return name, with_control(held_code_circuit(deck_text(), chain.TABLE_CODE), control)


def tuning(vdd):
    """The tune curve at code 15, the first search at the tune that it gives,
    and two points at the first search's code, each an ngspice of its own. The
    first search needs one because the co-simulation runs once a session and
    the deck's own circuit keeps it for the search.

    The curve's points nearest the band table's estimate run first. Once two
    neighbours hold the target between them, the first search starts at the
    tune that they give, ahead of the other points, and the first point at
    its code follows it. The second point needs the whole curve. Where the
    whole curve gives another tune, the first search and the points run
    again at that tune."""
    band = chain.read_band(read, vdd)
    print(f"chain: band {band} holds {chain.TARGET / 1e9:.3f} GHz with the most margin", flush=True)
    waiting = [(tune, held_run(chain.curve_run(tune), chain.TABLE_CODE, chain.point_sources(band, tune, vdd),
                                "table_step", chain.POINT_STOP)) for tune in curve_order(band, vdd)]
    found, failures, running, done = {}, [], {}, set()
    guess = code = None

    def next_run():
        """The first run that can start, first search and points ahead of the curve."""
        if guess is not None and "first" not in done and "first" not in running.values():
            print(f"chain: first search at band {band}, vtune {guess:.4f} V", flush=True)
            return "first", first_run(band, guess, vdd)
        if code is not None and "point 1" not in done and "point 1" not in running.values():
            return "point 1", point_run(0, band, guess, code, vdd)
        if len(found) == len(chain.CURVE_TUNES) and "point 1" in done and "point 2" not in running.values():
            curve = [found[tune] for tune in chain.CURVE_TUNES]
            if chain.tune_for(chain.CURVE_TUNES, curve) == guess and "point 2" not in done:
                _, moved, tune_second, _ = chain.read_first(read, band, curve, guess, vdd)
                print(f"chain: code {code} runs {moved / 1e6:.1f} MHz from code 15 at vtune {guess:.4f} V; "
                      f"second point at {tune_second:.4f} V", flush=True)
                return "point 2", point_run(1, band, tune_second, code, vdd)
        if waiting:
            tune, run = waiting.pop(0)
            return tune, run
        return None

    with ThreadPoolExecutor(WORKERS) as pool:
        while True:
            while len(running) < WORKERS and not failures:
                job = next_run()
                if job is None:
                    break
                key, run = job
                running[pool.submit(simulate, *run)] = key
            if not running:
                break
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for job in finished:
                key = running.pop(job)
                try:
                    job.result()
                    if isinstance(key, float):
                        found[key] = chain.point_frequency(read(chain.curve_run(key)), band, key, vdd,
                                                           chain.TABLE_CODE, f"tune curve at {key} V")
                    elif key == "first":
                        code = chain.first_code(read(chain.FIRST_RUN), vdd)
                        print(f"chain: the first search settles on code {code}", flush=True)
                    done.add(key)
                except (StepError, measure.MeasureError, raw.RawFileError) as error:
                    failures.append(error)
            if guess is None:
                guess = bracket_tune(found)
    if failures:
        raise failures[0]

    # the whole curve's tune, and the first search and points again where it differs
    curve, code15_tune = chain.read_tune(read, band, vdd)
    if guess != code15_tune or "point 2" not in done:
        if guess is not None:
            print(f"chain: the whole curve gives vtune {code15_tune:.4f} V, so the first search and the points "
                  f"run again there", flush=True)
        print(f"chain: first search at band {band}, vtune {code15_tune:.4f} V", flush=True)
        simulate(*first_run(band, code15_tune, vdd))
        code = chain.first_code(read(chain.FIRST_RUN), vdd)
        print(f"chain: the first search settles on code {code}", flush=True)
        simulate(*point_run(0, band, code15_tune, code, vdd))
        _, moved, tune_second, _ = chain.read_first(read, band, curve, code15_tune, vdd)
        print(f"chain: code {code} runs {moved / 1e6:.1f} MHz from code 15 at vtune {code15_tune:.4f} V; "
              f"second point at {tune_second:.4f} V", flush=True)
        simulate(*point_run(1, band, tune_second, code, vdd))
    write_script("chain_tune.ctl", [f"* band {band}: tune curve, first search at vtune {code15_tune:.6g} V, "
                                    f"code {code}, points " + ", ".join(chain.SHIFT_RUNS)])


def edge_runs(band, tune, code, vdd):
    """The start-up run at the search's tune and the two edge runs, longest first."""
    runs = [held_run(chain.START_RUN, code, chain.point_sources(band, tune, vdd), "band_step", chain.STARTUP_STOP)]
    runs += [held_run(chain.edge_run(end), code, chain.point_sources(band, end, vdd), "band_step", chain.EDGE_STOP)
             for end in chain.TUNE_RANGE]
    return runs


def search(vdd):
    """The search's script for the deck's own session, and the start-up and
    edge runs at the first search's code started beside it. They hold a lock
    until they end, and the edges step waits on it."""
    band, tune = chain.read_run_tune(read, vdd)
    code = chain.first_code(read(chain.FIRST_RUN), vdd)
    print(f"chain: search at band {band}, vtune {tune:.4f} V; start-up and band edges at code {code} beside it",
          flush=True)
    lock = os.open(BESIDE_LOCK, os.O_RDWR | os.O_CREAT)
    if WORKERS > 1:
        fcntl.flock(lock, fcntl.LOCK_EX)
        subprocess.Popen([sys.executable, os.path.abspath(__file__), "beside", str(vdd)], pass_fds=(lock,))
    else:
        # one CPU: the edges step runs them after the search
        write(BESIDE_RECORD, json.dumps({"code": None, "error": None, "cpu_s": 0.0}) + "\n")
    os.close(lock)
    lines = gear(run_lines(chain.SEARCH_RUN, chain.search_sources(band, tune, vdd), "search_step",
                           chain.SEARCH_STOP, SEARCH_VECTORS, first=True))
    write_script("chain_search.ctl", lines)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def beside(vdd):
    """The start-up and edge runs at the first search's code, one worker fewer
    than WORKERS while the search runs. The record says which code they hold,
    how they ended and the CPU time of their ngspice."""
    record = {"code": None, "error": None, "cpu_s": 0.0}
    try:
        band, tune = chain.read_run_tune(read, vdd)
        record["code"] = chain.first_code(read(chain.FIRST_RUN), vdd)
        simulate_all(edge_runs(band, tune, record["code"], vdd), WORKERS - 1)
    except (StepError, OSError, measure.MeasureError, raw.RawFileError) as error:
        record["error"] = str(error)
    record["cpu_s"] = children_cpu()
    write(BESIDE_RECORD, json.dumps(record) + "\n")


def edges(vdd):
    """Waits for the runs beside the search, and runs the start-up and edges
    again where the search kept another code than the first search."""
    lock = os.open(BESIDE_LOCK, os.O_RDWR)
    fcntl.flock(lock, fcntl.LOCK_EX)
    os.close(lock)
    if not os.path.exists(BESIDE_RECORD):
        raise StepError("the start-up and edge runs beside the search left no record")
    with open(BESIDE_RECORD) as handle:
        record = json.load(handle)
    if record["error"]:
        raise StepError(f"beside the search: {record['error']}")
    band, tune = chain.read_run_tune(read, vdd)
    code = chain.searched_code(read(chain.SEARCH_RUN), vdd)
    if code == record["code"]:
        print(f"chain: the search kept code {code}, as the first search", flush=True)
    elif record["code"] is None:
        print(f"chain: start-up and band edges at code {code}", flush=True)
        simulate_all(edge_runs(band, tune, code, vdd))
    else:
        print(f"chain: the search kept code {code} against the first search's {record['code']}: "
              f"start-up and band edges again at code {code}", flush=True)
        simulate_all(edge_runs(band, tune, code, vdd))
    write_script("chain_edges.ctl", [f"* start-up and band edges at code {code}"])


# The chain is the longest chain of runs in the sign-off, and with every other
# bench's runs on the same cores its search got half a core. Its ngspice and
# every run that it starts go ahead of the others.
CHAIN_NICE = -5


def ahead(vdd):
    """The deck's ngspice, and so every run that it starts later, ahead of
    the sign-off's other runs, where the user may raise a priority."""
    pid = run_time.ngspice_pid()
    try:
        os.setpriority(os.PRIO_PROCESS, pid, CHAIN_NICE)
        print(f"chain: runs at nice {CHAIN_NICE}, ahead of the other runs", flush=True)
    except PermissionError:
        print("chain: runs at the default priority, because this user may not raise it", flush=True)


def cpu(vdd):
    """CPU time of the deck's ngspice and of every ngspice it started. The
    runs beside the search end outside ngspice's children, so their record
    adds them."""
    seconds = run_time.cpu_seconds(run_time.stat_fields(run_time.ngspice_pid()))
    beside_seconds = 0.0
    if os.path.exists(BESIDE_RECORD):
        with open(BESIDE_RECORD) as handle:
            beside_seconds = json.load(handle)["cpu_s"]
    print(f"chain: cpu {seconds + beside_seconds:.0f} s in ngspice, every run included "
          f"({beside_seconds:.0f} s beside the search)")


STEPS = {"ahead": ahead, "table": table, "tune": tuning, "search": search, "beside": beside,
         "edges": edges, "cpu": cpu}

# files each step writes for the deck, removed before it runs
OUTPUTS = {
    "ahead": (),
    "table": ("chain_table.ctl",),
    "tune": ("chain_tune.ctl",),
    "search": ("chain_search.ctl", BESIDE_RECORD),
    "beside": (),
    "edges": ("chain_edges.ctl",),
    "cpu": (),
}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in STEPS:
        raise SystemExit(f"usage: chain_steps.py {{{','.join(STEPS)}}} VDD")
    step, vdd = sys.argv[1], float(sys.argv[2])
    for name in OUTPUTS[step]:
        if os.path.exists(name):
            os.remove(name)
    if not 0.9 < vdd < 1.5:
        raise SystemExit(f"supply {vdd} V is not a corner's")
    try:
        STEPS[step](vdd)
    except (StepError, OSError, measure.MeasureError, raw.RawFileError) as error:
        raise SystemExit(f"chain {step}: {error}")


if __name__ == "__main__":
    main()
