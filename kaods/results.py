"""Results table for the README from sign-off runs' spec/values.csv.

`python3 -m kaods.results RUN build/signoff/kaods/spec/values.csv
build/signoff/kaods_core/spec/values.csv` prints a Markdown table, the worst
value of each row at each corner, one line for each configuration's row.
"""

import csv
import sys
import tomllib
from pathlib import Path

from kaods import measure

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SOURCE = {"schematic": "schematic", "layout": "extracted", "configured": "logic (Icarus)"}

# Benches that simulate the drawn core's extraction in a configuration where it
# has a layout, with every other block as schematic. signoff labels their
# figures schematic, because the rest of the deck is.
WITH_DRAWN_CORE = {"core", "quiet", "chain", "ratings"}
MIXED = "extracted core, rest schematic"

# Command benches, whose figures signoff labels by the configured netlists
BY_BENCH = {
    "model": "model fitted to block runs, extracted core, rest schematic",
    "logic": "logic (Icarus)",
    "flow": "routed logic, stock OpenROAD flow",
}
CONFIGURATIONS = {
    "kaods": ("signoff/kaods.limits.toml", "signoff/kaods.toml"),
    "kaods_core": ("signoff/kaods_core.limits.toml",),
}


def rows(configuration):
    specs = []
    for name in CONFIGURATIONS[configuration]:
        with open(ROOT / name, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = ", ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return values


def configuration_of(path):
    """Configuration a values.csv belongs to, from its folder build/signoff/NAME/spec."""
    name = Path(path).resolve().parents[1].name
    if name not in CONFIGURATIONS:
        raise SystemExit(f"results: {path} is not under build/signoff/NAME/spec for a known configuration")
    return name


def table(run, paths):
    lines = [f"| Row | Configuration | Limit | Unit | {' | '.join(CORNERS)} | Source |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for path in paths:
        configuration = configuration_of(path)
        values = read_values(path)
        for spec in rows(configuration):
            found = values.get(spec["name"], [])
            kind = "min" if "min" in spec else "max"
            cells = []
            for corner in CORNERS:
                here = [float(r["value"]) for r in found if r["where"] == corner]
                cells.append(f"{measure.worst(here, kind):.4g}" if here else "")
            special = [r for r in found if r["where"] not in CORNERS]
            if special:
                worst = special[measure.worst_index([float(r["value"]) for r in special], kind)]
                cells[0] = f"{float(worst['value']):.4g} ({worst['where']})"
            if found:
                bench = spec.get("figure", "").split(".")[0]
                source = BY_BENCH.get(bench) or SOURCE.get(found[0]["netlist"], found[0]["netlist"])
                if source == "schematic" and bench in WITH_DRAWN_CORE:
                    source = MIXED
                source += f", {run}"
            else:
                source = "no figure in this run"
            lines.append(f"| {spec['name']} | {configuration} | {limit_text(spec)} | {spec.get('unit', '')} | "
                         + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m kaods.results RUN VALUES.csv [VALUES.csv ...]")
    print(table(sys.argv[1], sys.argv[2:]))
