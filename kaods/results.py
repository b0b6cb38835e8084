"""Results table for the README from a sign-off run's spec/values.csv.

`python3 -m kaods.results build/signoff/kaods/spec/values.csv RUN` prints a
Markdown table, the worst value of each row at each corner.
"""

import csv
import sys
import tomllib
from pathlib import Path

from kaods import measure

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SOURCE = {"schematic": "schematic", "configured": "logic (Icarus)"}


def rows():
    specs = []
    for name in ("signoff/kaods.limits.toml", "signoff/kaods.toml"):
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


def table(values_path, run):
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    lines = [f"| Row | Limit | Unit | {' | '.join(CORNERS)} | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for spec in rows():
        found = values.get(spec["name"], [])
        kind = "min" if "min" in spec else "max"
        cells = []
        for corner in CORNERS:
            here = [float(r["value"]) for r in found if r["where"] == corner]
            cells.append(f"{measure.worst(here, kind):.4g}" if here else "")
        special = [r for r in found if r["where"] not in CORNERS]
        if special:
            cells[0] = f"{float(special[0]['value']):.4g} ({special[0]['where']})"
        source = SOURCE.get(found[0]["netlist"], found[0]["netlist"]) + f", {run}" if found else "no figure in this run"
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1], sys.argv[2]))
