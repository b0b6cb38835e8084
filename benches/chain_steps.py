"""Circuits and control scripts for the chain deck's steps, run by the deck
itself through ngspice's `shell` in the run folder.

ngspice's Icarus co-simulation runs only once in a session, so the band table,
the points at the first search's code and the start-up runs use copies of the
deck's circuit without the logic, with the code held through the same standard
cells, and the first search runs in an ngspice of its own. Every time and
setting comes from kaods/chain.py, which the post script reads too.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from kaods import chain, measure, raw  # noqa: E402

DECK = "run.sp"
POINT_VECTORS = "v(tp) v(tn) v(tune_src) v(b0) v(b1) v(b2) v(code0) v(code1) v(code2) v(code3)"
FIRST_VECTORS = "v(done) v(fail) v(en) v(code0) v(code1) v(code2) v(code3) v(tune_src) v(b0) v(b1) v(b2)"
SEARCH_VECTORS = ("v(tp) v(tn) v(rfout) i(vsup) v(vcc) v(en) v(done) v(fail) v(pd) "
                  "v(code0) v(code1) v(code2) v(code3) v(tune_src) v(b0) v(b1) v(b2) "
                  "v(xtop.tail) v(xtop.vdet) v(xtop.vrep) "
                  "@q.xtop.xvco.xq1.qnpn13g2[ie] @q.xtop.xvco.xq2.qnpn13g2[ie]")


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


def write_circuit(path, code):
    with open(DECK) as handle:
        write(path, held_code_circuit(handle.read(), code))


def read(name):
    return raw.read(f"{name}.raw")


def table(vdd):
    write_circuit("chain_table.cir", chain.TABLE_CODE)
    lines = []
    for index, tune in enumerate(chain.TUNE_RANGE):
        lines += run_lines(chain.table_run(tune), chain.table_sources(tune, vdd), "table_step",
                           chain.TABLE_STOP, POINT_VECTORS, first=index == 0)
    write_script("chain_table.ctl", lines)


def curve(vdd):
    band = chain.read_band(read, vdd)
    print(f"chain: band {band} holds {chain.TARGET / 1e9:.3f} GHz with the most margin")
    lines = []
    for tune in chain.CURVE_TUNES:
        lines += run_lines(chain.curve_run(tune), chain.point_sources(band, tune, vdd), "table_step",
                           chain.POINT_STOP, POINT_VECTORS)
    write_script("chain_curve.ctl", lines)


def first(vdd):
    """The first search, in an ngspice of its own: the co-simulation runs once a
    session, and the deck's own circuit keeps it for the search."""
    band = chain.read_band(read, vdd)
    _, tune = chain.read_tune(read, band, vdd)
    print(f"chain: first search at band {band}, vtune {tune:.4f} V")
    control = run_lines(chain.FIRST_RUN, chain.first_sources(band, tune, vdd), "first_step",
                        chain.FIRST_STOP, FIRST_VECTORS, first=True)
    # the code alone is wanted here, and the looser tolerance takes 40% fewer steps
    control[control.index("option method=trap")] = "option method=trap reltol=1e-3"
    control.insert(-2, f"stop when v(done) > {chain.DONE_LEVEL * vdd:.6g}")
    with open(DECK) as handle:
        write("chain_first.cir", logic_circuit(handle.read(), control))
    with open("chain_first.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "chain_first.cir"], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"chain first: ngspice stopped with exit code {result.returncode}, see chain_first.log")
    code = chain.first_code(read(chain.FIRST_RUN), vdd)
    print(f"chain: the first search settles on code {code}")
    write_script("chain_shift.ctl", run_lines(chain.SHIFT_RUNS[0], chain.point_sources(band, tune, vdd), "table_step",
                                              chain.POINT_STOP, POINT_VECTORS, code=code, vdd=vdd))


def shift(vdd):
    band = chain.read_band(read, vdd)
    curve, tune = chain.read_tune(read, band, vdd)
    code, moved, tune_second, _ = chain.read_first(read, band, curve, tune, vdd)
    print(f"chain: code {code} runs {moved / 1e6:.1f} MHz from code 15 at vtune {tune:.4f} V; "
          f"second point at {tune_second:.4f} V")
    write_script("chain_shift_2.ctl", run_lines(chain.SHIFT_RUNS[1], chain.point_sources(band, tune_second, vdd),
                                                "table_step", chain.POINT_STOP, POINT_VECTORS, code=code, vdd=vdd))


def search(vdd):
    band, tune = chain.read_run_tune(read, vdd)
    print(f"chain: search at band {band}, vtune {tune:.4f} V")
    lines = run_lines(chain.SEARCH_RUN, chain.search_sources(band, tune, vdd), "search_step",
                      chain.SEARCH_STOP, SEARCH_VECTORS, first=True)
    write_script("chain_search.ctl", lines)


def edges(vdd):
    band, tune = chain.read_run_tune(read, vdd)
    code = chain.searched_code(read(chain.SEARCH_RUN), vdd)
    print(f"chain: start-up and band edges at code {code}")
    write_circuit("chain_edges.cir", code)
    lines = run_lines(chain.START_RUN, chain.point_sources(band, tune, vdd), "band_step",
                      chain.STARTUP_STOP, POINT_VECTORS, first=True)
    for tune_end in chain.TUNE_RANGE:
        lines += run_lines(chain.edge_run(tune_end), chain.point_sources(band, tune_end, vdd), "band_step",
                           chain.EDGE_STOP, POINT_VECTORS)
    write_script("chain_edges.ctl", lines)


def cpu(vdd):
    """CPU time of the deck's ngspice so far, the first search's included, from
    /proc: the shell that ngspice starts for this script may sit between them."""
    pid = os.getppid()
    for _ in range(3):
        with open(f"/proc/{pid}/comm") as handle:
            if handle.read().strip() == "ngspice":
                break
        with open(f"/proc/{pid}/stat") as handle:
            pid = int(handle.read().rsplit(")", 1)[1].split()[1])
    else:
        raise SystemExit("chain cpu: no ngspice among this script's parents")
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    # utime, stime, cutime and cstime, fields 14 to 17 of stat
    ticks = sum(int(field) for field in fields[11:15])
    print(f"chain: cpu {ticks / os.sysconf('SC_CLK_TCK'):.0f} s in ngspice, the first search included")


STEPS = {"table": table, "curve": curve, "first": first, "shift": shift, "search": search, "edges": edges,
         "cpu": cpu}

# files each step writes for the deck, removed before it runs
OUTPUTS = {
    "table": ("chain_table.cir", "chain_table.ctl"),
    "curve": ("chain_curve.ctl",),
    "first": ("chain_first.cir", "chain_shift.ctl"),
    "shift": ("chain_shift_2.ctl",),
    "search": ("chain_search.ctl",),
    "edges": ("chain_edges.cir", "chain_edges.ctl"),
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
    except (measure.MeasureError, raw.RawFileError) as error:
        raise SystemExit(f"chain {step}: {error}")


if __name__ == "__main__":
    main()
