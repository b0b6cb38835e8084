"""Icarus reset test and search time of the search logic, over every outcome."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    image = folder / "search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "rtl/kaods_search.sv"), str(ROOT / "tests/cases/search_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, check=True)
    (folder / "search_tb.log").write_text(run.stdout)

    names = {"failures", "unknown_outputs", "search_ns"}
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    if not names <= set(found):
        sys.exit(f"the Icarus bench printed no {sorted(names - set(found))}")

    # a wrong code or fail flag voids the timing; the bench's failure count is
    # not printed, because the logic_bench row wants the bench around the model
    if float(found["failures"]) != 0:
        sys.exit(f"the Icarus bench failed {found['failures']} outcomes; see {folder / 'search_tb.log'}")
    for name in ("unknown_outputs", "search_ns"):
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()
