"""Model records of each corner (doc/model/CORNER.json) from the model bench's
runs, and the search's table (tests/cases/search_params.json) from the records.

    python3 -m kaods.model_records records RUN SIM_FOLDER OUT_FOLDER
    python3 -m kaods.model_records search-table RUN RECORD_FOLDER OUT_FILE
"""

import json
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = 16
SOURCE = "model fitted to schematic block runs with the extracted core; prediction checked by one whole-circuit run"
RECORDS_COMMAND = "make model-records MODEL_RUN={run}"
TABLE_COMMAND = "make search-table MODEL_RUN={run}"


class RecordError(Exception):
    pass


def bench_folder(sim_folder, corner):
    return Path(sim_folder) / corner / "spec" / "model" / corner


def failure(folder):
    """The bench's own reason, the last line of its log."""
    log = folder / "command.log"
    if not log.is_file():
        return f"no log in {folder}"
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    return lines[-1] if lines else f"{log} is empty"


def corner_record(sim_folder, corner, run):
    folder = bench_folder(sim_folder, corner)
    record = {"generator": RECORDS_COMMAND.format(run=run), "run": run, "source": SOURCE, "corner": corner}
    found = folder / "model_record.json"
    if not found.is_file():
        record["failure"] = failure(folder)
        return record
    record.update(json.loads(found.read_text()))
    return record


def write_records(run, sim_folder, out_folder):
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    failed = []
    for corner in CORNERS:
        record = corner_record(sim_folder, corner, run)
        if "failure" in record:
            failed.append(f"{corner}: {record['failure']}")
        (out_folder / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
    return failed


def corner_table(record):
    corner = record.get("corner", "?")
    if "failure" in record:
        raise RecordError(f"{corner}: the model bench failed ({record['failure']})")
    try:
        amps = [float(value) for value in record["amplitude"]["amp_v"]]
        entry = {"amp_v": amps, "trip_v": float(record["trip_v"]),
                 "tau_ns": float(record["tau_ns"]), "delay_ns": float(record["delay_ns"])}
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{corner}: record lacks {error}") from None
    values = amps + [entry["trip_v"], entry["tau_ns"], entry["delay_ns"]]
    if len(amps) != CODES or not all(math.isfinite(value) for value in values):
        raise RecordError(f"{corner}: needs {CODES} finite amplitudes and finite trip, tau and delay")
    if entry["tau_ns"] <= 0 or entry["delay_ns"] < 0 or entry["trip_v"] <= 0:
        raise RecordError(f"{corner}: trip and tau must be positive and the delay not negative")
    return entry


def search_table(run, record_folder):
    corners = {}
    for corner in CORNERS:
        path = Path(record_folder) / f"{corner}.json"
        if not path.is_file():
            raise RecordError(f"no record {path}")
        corners[corner] = corner_table(json.loads(path.read_text()))
    return {"generator": TABLE_COMMAND.format(run=run), "run": run,
            "source": f"doc/model records of run {run}: amplitudes and trip from the model bench's "
                      "amplitude run, tau and delay fitted to the detector's output after a code step",
            "corners": corners}


def main(argv):
    if len(argv) != 4 or argv[0] not in ("records", "search-table"):
        raise SystemExit(__doc__)
    action, run, source, target = argv
    try:
        if action == "records":
            failed = write_records(run, source, target)
            if failed:
                raise SystemExit("model records hold failures: " + "; ".join(failed))
        else:
            Path(target).write_text(json.dumps(search_table(run, source), indent=1) + "\n")
    except (RecordError, OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"model records: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
