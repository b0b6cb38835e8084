"""Block benches at the crossings of supply, temperature and passives (`make crossings`)."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/kaods_crossings.toml"
OUT = ROOT / "build" / "crossings"

# name: corner, settings on top of it
CROSSINGS = {
    "slow_cold_high": ("ss_cold", ["vdd=1.32"]),
    "fast_hot_low": ("ff_cold", ["temp=85", "vdd=1.08"]),
    "slow_bcs": ("ss_cold_bcs", []),
    "fast_wcs": ("ff_cold_wcs", []),
}

# the figures each bench shows in the table
FIGURES = {
    "core": ["pout_dbm", "fund_rej_db", "h3_rej_db", "h4_rej_db", "vce_peak_v", "spur_dbc"],
    "quiet": ["decay_db"],
    "vco": ["amp_code0_v", "amp_full_v", "amp_step_max_pct", "startup_code0_ns",
            "band_margin_mhz", "tune_range_min_pct"],
    "tail_step": ["settle_ns", "itail_code0_ma", "itail_up_ma"],
    "det": ["trip_mv", "cm_v", "ripple_mv", "droop_ns"],
    "cmp": ["pass_count", "decision_ps", "well_ua"],
    "threshold": ["trip_mv", "offset_mv"],
}

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def log_path(bench, crossing):
    return OUT / f"{bench}_{crossing}.log"


def run(bench, crossing):
    corner, settings = CROSSINGS[crossing]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", f"build/crossings/{bench}_{crossing}", "-j", "1"]
    for setting in settings:
        command += ["--at", setting]
    with open(log_path(bench, crossing), "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def read(bench, crossing):
    """Figures of one run from its post scripts' output, and row verdicts from its log.
    A bench with rows of its own at other settings runs there too, and its
    figures join with a slash."""
    path = log_path(bench, crossing)
    posts = sorted((OUT / f"{bench}_{crossing}" / "spec" / bench).glob("*/post.log"))
    if not path.is_file() or not posts:
        return {}, {}
    figures, rows = {}, {}
    for post in posts:
        for line in post.read_text().splitlines():
            found = FIGURE_LINE.match(line)
            if found:
                name, value = found.groups()
                figures[name] = f"{figures[name]} / {value}" if name in figures else value
    for line in path.read_text().splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows[row.group(1)] = (row.group(2), row.group(3))
    return figures, rows


def verdict(rows):
    missed = [f"{name} ({detail.split(' (')[0]})" for name, (status, detail) in rows.items()
              if not status.startswith("met")]
    if missed:
        return "missed: " + "; ".join(missed)
    return "met" if rows else "no row"


def table(benches):
    lines = ["| Crossing | Corner | Bench | Figures | Verdict |", "|---|---|---|---|---|"]
    broken = []
    for crossing, (corner, settings) in CROSSINGS.items():
        where = " ".join([corner] + settings)
        for bench in benches:
            figures, rows = read(bench, crossing)
            if not figures:
                broken.append(f"{bench} at {crossing}")
                text, judged = "no figures", "run failed or missing"
            else:
                text = ", ".join(f"{name} {figures[name]}" for name in FIGURES[bench]
                                 if name in figures)
                judged = verdict(rows)
            lines.append(f"| {crossing} | {where} | {bench} | {text} | {judged} |")
    return "\n".join(lines), broken


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", help="benches to run (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="print the table from the logs")
    options = parser.parse_args()
    unknown = set(options.benches) - set(FIGURES)
    if unknown:
        sys.exit(f"crossings: unknown bench {sorted(unknown)}")

    if not options.table_only:
        OUT.mkdir(parents=True, exist_ok=True)
        jobs = [(bench, crossing) for bench in (options.benches or FIGURES) for crossing in CROSSINGS]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(lambda job: run(*job), jobs))

    text, broken = table(list(FIGURES))
    print(text)
    if broken:
        sys.exit("crossings: no figures from " + ", ".join(broken))


if __name__ == "__main__":
    main()
