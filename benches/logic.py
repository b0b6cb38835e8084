"""Search logic: Icarus reset test and search time over every outcome, and the cocotb bench around the model."""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kaods_search.sv"
COCOTB = ROOT / "benches" / "search_cocotb"
PARAMS = ROOT / "tests" / "cases" / "search_params.json"
SEED = 7


def icarus_bench(folder):
    image = folder / "search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL),
                    str(ROOT / "tests/cases/search_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, check=True)
    (folder / "search_tb.log").write_text(run.stdout)

    names = {"failures", "unknown_outputs", "search_ns"}
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    if not names <= set(found):
        sys.exit(f"the Icarus bench printed no {sorted(names - set(found))}")

    # a wrong code or fail flag voids the timing
    if float(found["failures"]) != 0:
        sys.exit(f"the Icarus bench failed {found['failures']} outcomes; see {folder / 'search_tb.log'}")
    return found


def cocotb_bench(folder, params):
    """Failed checks of the cocotb bench, from the result file that it writes."""
    from cocotb_tools.runner import get_runner

    result = folder / "cocotb_result.json"
    result.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="kaods_search", build_dir=folder / "cocotb_build",
                 always=True, log_file=folder / "cocotb_build.log")
    # the runner hands its own sys.path and environment to the simulator's Python
    sys.path[:0] = [str(COCOTB), str(ROOT)]
    os.environ.update(KAODS_SEARCH_PARAMS=str(params), KAODS_COCOTB_RESULT=str(result))
    runner.test(test_module="search_bench", hdl_toplevel="kaods_search", build_dir=folder / "cocotb_build",
                test_dir=folder, seed=SEED, results_xml=str(folder / "cocotb_results.xml"),
                log_file=folder / "cocotb.log")

    if not result.is_file():
        sys.exit(f"the cocotb bench wrote no result; see {folder / 'cocotb.log'}")
    found = json.loads(result.read_text())
    if not isinstance(found.get("cases"), int) or not isinstance(found.get("failures"), int):
        sys.exit(f"unreadable cocotb result {result}")
    if found["cases"] == 0:
        sys.exit("the cocotb bench ran no case")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()).resolve()
    params = Path(os.environ.get("KAODS_SEARCH_PARAMS", PARAMS)).resolve()
    if not params.is_file():
        sys.exit(f"missing search table {params}")

    icarus = icarus_bench(folder)
    model = cocotb_bench(folder, params)

    print(f"# cocotb bench: {model['cases']} searches, {model['checks']} checks", file=sys.stderr)
    print(f"failures = {model['failures']}")
    for name in ("unknown_outputs", "search_ns"):
        print(f"{name} = {icarus[name]}")


if __name__ == "__main__":
    main()
