import importlib.util
import io
import os
import re
from pathlib import Path

from kaods import ci_time

ROOT = Path(__file__).resolve().parents[1]


def write_run(root, configuration, bench, name, log="run.log", text=""):
    folder = root / "signoff" / configuration / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def report_text(root):
    out = io.StringIO()
    ci_time.report(root / "ci", [root / "signoff" / "kaods", root / "signoff" / "kaods_core"], out)
    return out.getvalue()


def test_deck_line_gives_wall_and_cpu(tmp_path):
    folder = write_run(tmp_path, "kaods", "det", "tt", text="trip = 1\nngspice time: cpu 10.5 s, wall 12.0 s\n")
    run = ci_time.read_run("det", folder)
    assert (run.wall.seconds, run.cpu.seconds) == (12.0, 10.5)


def test_run_time_script_prints_what_is_read():
    spec = importlib.util.spec_from_file_location("run_time", ROOT / "benches" / "run_time.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    line = module.LINE.format(cpu=91.25, wall=93.0)
    assert ci_time.NGSPICE_LINE.match(line).groups() == ("91.2", "93.0")
    # the sign-off reads `name = number` lines as figures
    assert not re.match(r"^\s*\w+\s*=", line)


def test_garbled_line_is_not_known(tmp_path):
    folder = write_run(tmp_path, "kaods", "det", "tt", text="ngspice time: cpu x s, wall 3 s\n")
    run = ci_time.read_run("det", folder)
    assert run.cpu.seconds is None and run.wall.seconds is None
    assert "unreadable" in run.cpu.reason


def test_failed_script_is_not_known(tmp_path):
    text = "ngspice time: not known, no ngspice among this script's parents\n"
    run = ci_time.read_run("det", write_run(tmp_path, "kaods", "det", "tt", text=text))
    assert run.cpu.seconds is None and run.cpu.text() == "not known"


def test_missing_log_is_not_known(tmp_path):
    folder = tmp_path / "signoff" / "kaods" / "spec" / "core" / "tt"
    folder.mkdir(parents=True)
    run = ci_time.read_run("core", folder)
    assert run.wall.seconds is None and run.cpu.seconds is None
    assert run.cpu.reason == "no run.log or command.log"


def test_chain_cpu_and_log_span(tmp_path):
    folder = write_run(tmp_path, "kaods", "chain", "tt", text="chain: cpu 1711 s in ngspice, the first search included\n")
    log = folder / "run.log"
    born = int(os.popen(f"stat -c %W {log}").read())
    os.utime(log, (born + 100, born + 100))
    run = ci_time.read_run("chain", folder)
    assert run.cpu.seconds == 1711
    if born > 0:
        assert run.wall.seconds == 100 and not run.wall.lower_bound
    else:
        assert run.wall.seconds is None and "creation time" in run.wall.reason


def test_deck_without_line_is_a_lower_bound(tmp_path):
    folder = write_run(tmp_path, "kaods", "vco", "tt", text="Initial Transient Solution\n")
    run = ci_time.read_run("vco", folder)
    assert run.cpu.seconds is None and "no time line" in run.cpu.reason
    assert run.wall.seconds is None or run.wall.lower_bound


def test_model_figure(tmp_path):
    folder = write_run(tmp_path, "kaods", "model", "tt", log="command.log", text="pout_err_db = 0.2\ncpu_s = 598.5\n")
    assert ci_time.read_run("model", folder).cpu.seconds == 598.5


def test_time_file(tmp_path):
    path = tmp_path / "kaods.time"
    path.write_text("Command exited with non-zero status 1\n"
                    "signoff run signoff/kaods.toml: wall 3116.20 s, cpu 19000.5 s user and 617.0 s system\n")
    wall, cpu = ci_time.read_time_file(path)
    assert (wall.seconds, cpu.seconds) == (3116.2, 19617.5)
    path.write_text("garbled\n")
    assert ci_time.read_time_file(path)[1].seconds is None
    assert ci_time.read_time_file(tmp_path / "none.time")[0].reason.startswith("no ")


def test_report_sums_and_estimate(tmp_path):
    write_run(tmp_path, "kaods", "det", "tt", text="ngspice time: cpu 10.0 s, wall 12.0 s\n")
    write_run(tmp_path, "kaods", "det", "ss_cold", text="ngspice time: cpu 20.0 s, wall 22.0 s\n")
    write_run(tmp_path, "kaods_core", "core", "tt", text="ngspice time: cpu 90.0 s, wall 93.0 s\n")
    times = tmp_path / "ci"
    times.mkdir()
    (times / "kaods.time").write_text("signoff run: wall 100 s, cpu 1000 s user and 200 s system\n")
    (times / "kaods_core.time").write_text("signoff run: wall 50 s, cpu 300 s user and 0 s system\n")
    (times / "install.time").write_text("install: wall 60 s\n")
    (times / "build.time").write_text("make build: wall 10 s, cpu 9 s user and 1 s system\n")
    (times / "pytest.time").write_text("pytest: wall 30 s, cpu 28 s user and 2 s system\n")

    text = report_text(tmp_path)
    assert re.search(r"kaods +det +sum of 2 runs +34 +30\n", text)
    # (1200 + 300) / 2 + 60 + 10 + 30
    assert "a lower bound with both cores busy throughout" in text
    assert "= 850 s, below CI's 7200 s" in text
    assert "report.json not read" in text

    (times / "pytest.time").unlink()
    assert "Estimate for 2 cores: not known" in report_text(tmp_path)


def test_unknown_run_is_never_zero(tmp_path):
    write_run(tmp_path, "kaods", "det", "tt", text="ngspice time: cpu 10.0 s, wall 12.0 s\n")
    write_run(tmp_path, "kaods", "det", "ss_cold", text="ngspice time: cpu ? s, wall ? s\n")
    text = report_text(tmp_path)
    assert re.search(r"det +ss_cold +not known +not known +ngspice  unreadable", text)
    assert re.search(r"det +sum of 2 runs +12 or more +10 or more  1 of 2 runs not known", text)


def test_missing_configuration_is_not_known(tmp_path):
    write_run(tmp_path, "kaods", "det", "tt", text="ngspice time: cpu 10.0 s, wall 12.0 s\n")
    text = report_text(tmp_path)
    assert re.search(r"kaods_core +not known: no .*kaods_core/spec\n", text)
    assert "report.json not read" in text
