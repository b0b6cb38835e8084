"""kaods_search through the stock OpenROAD flow, then its routing violations and slack at each library corner."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "kaods_search"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 1 -format full -digits 3
"""


def last_count(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise SystemExit(f"no {what} in the flow's log")
    return int(found[-1])


def route_violations(logs, reports):
    """Detailed router's last count plus the antenna checker's nets, from the flow's own log and report."""
    log = logs / "5_2_route.log"
    report = reports / "5_route_drc.rpt"
    for path in (log, report):
        if not path.is_file():
            raise SystemExit(f"missing flow output {path}")
    text = log.read_text()
    drc = last_count(r"Number of violations = (\d+)\.", text, "detailed-route violation count")
    antenna = last_count(r"Found (\d+) net violations\.", text, "antenna count")
    listed = report.read_text().count("violation type:")
    if listed != drc:
        raise SystemExit(f"the router counts {drc} violations but {report.name} lists {listed}")
    return drc + antenna


def corner_slack(corner, results, work):
    """Worst setup and hold slack with one library corner loaded, on the routed netlist and its SPEF."""
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise SystemExit(f"missing flow output {path}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner],
        netlist=netlist, design=DESIGN, sdc=FLOW / "kaods_search.sdc", spef=spef))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=600)
    (work / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
        raise SystemExit(f"OpenSTA failed at the {corner} corner; see {work / f'sta_{corner}.log'}")
    return worst_slack(run.stdout, corner)


def worst_slack(text, corner):
    """The worse of OpenSTA's worst setup (max) and hold (min) slack."""
    found = dict(re.findall(r"^worst slack (max|min) ([-+0-9.eE]+)\s*$", text, re.M))
    if set(found) != {"max", "min"}:
        raise SystemExit(f"OpenSTA printed no setup or hold slack at the {corner} corner")
    return min(float(found["max"]), float(found["min"]))


def main():
    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"KAODS_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    with open(work / "make.log", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    if run.returncode != 0:
        raise SystemExit(f"the flow stopped; see {work / 'make.log'}")

    tail = Path(PLATFORM) / DESIGN / "base"
    results, logs, reports = work / "results" / tail, work / "logs" / tail, work / "reports" / tail
    print(f"violations = {route_violations(logs, reports)}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {corner_slack(corner, results, work):.4f}")

    cells = re.search(r"^\s*(\d+)\s+[-0-9.eE]+\s+cells\s*$", (reports / "synth_stat.txt").read_text(), re.M)
    if cells:
        print(f"# {cells.group(1)} cells after synthesis", file=sys.stderr)


if __name__ == "__main__":
    main()
