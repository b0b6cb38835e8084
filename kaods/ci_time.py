"""Wall and CPU time of every sign-off run, read from its run folder, and CI's estimate for two cores."""

import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CI_SECONDS = 120 * 60
CORES = 2
SETUP_STEPS = ("install", "build", "pytest")

# lines that the runs print about their own time
NGSPICE_LINE = re.compile(r"^ngspice time: cpu (\S+) s, wall (\S+) s$")
CHAIN_LINE = re.compile(r"^chain: cpu (\S+) s in ngspice")
CPU_FIGURE = re.compile(r"^cpu_s = (\S+)$")

# /usr/bin/time -f "%C: wall %e s, cpu %U s user and %S s system", or "STEP: wall N s"
TIME_FILE_LINE = re.compile(r"wall (\S+) s(?:, cpu (\S+) s user and (\S+) s system)?$")


@dataclass
class Reading:
    """Seconds, or None with the reason why they are not known."""
    seconds: float | None
    reason: str = ""
    lower_bound: bool = False

    def text(self, unit=""):
        if self.seconds is None:
            return "not known"
        return f"{self.seconds:.0f}{unit}" + (" or more" if self.lower_bound else "")


@dataclass
class Run:
    bench: str
    name: str
    wall: Reading
    cpu: Reading
    source: str


def number(text):
    value = float(text)
    if not value >= 0 or value == float("inf"):
        raise ValueError(f"{text} is not a time")
    return value


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def log_of(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def log_span(log):
    """Seconds from the log's creation to its last write, that is from the start of
    the run's process to its last line. Creation time needs statx, through stat(1)."""
    try:
        output = subprocess.run(["stat", "-c", "%W %Y", str(log)], capture_output=True, text=True,
                                check=True).stdout.split()
        born, written = int(output[0]), int(output[1])
    except (OSError, subprocess.CalledProcessError, ValueError, IndexError) as error:
        return Reading(None, f"stat gave no times for {log.name} ({error})")
    if born <= 0:
        return Reading(None, f"the file system keeps no creation time for {log.name}")
    return Reading(float(written - born))


def read_run(bench, folder):
    log = log_of(folder)
    if log is None:
        missing = Reading(None, "no run.log or command.log")
        return Run(bench, folder.name, missing, missing, "")

    lines = log.read_text(errors="replace").splitlines()
    own = [line for line in lines if line.startswith("ngspice time:")]
    chain = [match for match in map(CHAIN_LINE.match, lines) if match]
    figure = [match for match in map(CPU_FIGURE.match, lines) if match]

    # a plain deck prints both from its own ngspice
    if own:
        if len(own) > 1:
            unknown = Reading(None, f"{len(own)} time lines in {log.name}")
            return Run(bench, folder.name, unknown, unknown, "ngspice")
        match = NGSPICE_LINE.match(own[0])
        try:
            if not match:
                raise ValueError(own[0])
            cpu, wall = number(match[1]), number(match[2])
        except ValueError:
            unknown = Reading(None, f"unreadable time line in {log.name}: {own[0]!r}")
            return Run(bench, folder.name, unknown, unknown, "ngspice")
        return Run(bench, folder.name, Reading(wall), Reading(cpu), "ngspice")

    # the chain prints its CPU, and the model bench its children's as a figure
    if len(chain) + len(figure) > 1:
        cpu = Reading(None, f"{len(chain) + len(figure)} CPU lines in {log.name}")
    elif chain or figure:
        match = (chain or figure)[0]
        try:
            cpu = Reading(number(match[1]))
        except ValueError:
            cpu = Reading(None, f"unreadable CPU line in {log.name}: {match[0]!r}")
    elif log.name == "run.log":
        cpu = Reading(None, "run.log has no time line (the deck stopped before it, or prints none)")
    else:
        cpu = Reading(None, "the command prints no CPU time")

    # A deck that stopped early ran on past its last line, so its span is a lower bound.
    wall = log_span(log)
    if wall.seconds is not None and log.name == "run.log" and not chain:
        wall.lower_bound = True
    source = "ngspice cpu, log wall" if chain else "cpu_s, log wall" if figure else "log wall"
    return Run(bench, folder.name, wall, cpu, source)


def read_runs(configuration):
    spec = configuration / "spec"
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else ():
        for folder in sorted((path for path in bench.iterdir() if path.is_dir()), key=lambda p: natural_key(p.name)):
            runs.append(read_run(bench.name, folder))
    return runs


def total(readings):
    """Sum of known times, as a Reading with the count of runs left out in its reason."""
    known = [reading.seconds for reading in readings if reading.seconds is not None]
    missing = len(readings) - len(known)
    reading = Reading(sum(known), lower_bound=any(reading.lower_bound for reading in readings))
    if missing:
        reading.lower_bound = True
        reading.reason = f"{missing} of {len(readings)} runs not known"
    if not known:
        return Reading(None, f"no run of {len(readings)} known")
    return reading


def read_time_file(path):
    """Wall and CPU (user and system) of one /usr/bin/time file, or of a step that
    .ci/run timed itself (wall only)."""
    if not path.is_file():
        missing = Reading(None, f"no {path}")
        return missing, missing
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    match = TIME_FILE_LINE.search(lines[-1]) if lines else None
    if not match:
        unknown = Reading(None, f"unreadable {path}")
        return unknown, unknown
    try:
        wall = Reading(number(match[1]))
        cpu = Reading(number(match[2]) + number(match[3])) if match[2] else Reading(None, f"{path} gives wall only")
    except ValueError:
        unknown = Reading(None, f"unreadable {path}")
        return unknown, unknown
    return wall, cpu


def check_seconds(configuration):
    """Wall seconds of each check from report.json, or the reason they are not known."""
    report = configuration / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: Reading(number(str(check["seconds"]))) for name, check in checks.items()}, ""
    except (OSError, ValueError, KeyError, TypeError) as error:
        return {}, f"{report} not read ({error.__class__.__name__}: {error})"


def cell(reading, width=12):
    return f"{reading.text():>{width}}"


def note(*readings):
    reasons = [reading.reason for reading in readings if reading.reason]
    return f"  {'; '.join(dict.fromkeys(reasons))}" if reasons else ""


def report(times_root, configurations, out=sys.stdout):
    def say(text=""):
        print(text, file=out)

    say("Wall and CPU time of every run, in seconds")
    say(f"{'configuration':<14}{'bench':<12}{'run':<36}{'wall':>12}{'cpu':>12}  source")
    longest = None
    for configuration in configurations:
        if not (configuration / "spec").is_dir():
            say(f"{configuration.name:<14}not known: no {configuration / 'spec'}")
        runs = read_runs(configuration)
        for run in runs:
            say(f"{configuration.name:<14}{run.bench:<12}{run.name:<36}{cell(run.wall)}{cell(run.cpu)}"
                f"  {run.source}{note(run.wall, run.cpu)}")
            if run.wall.seconds is not None and (longest is None or run.wall.seconds > longest[0].wall.seconds):
                longest = (run, configuration.name)
        for bench in dict.fromkeys(run.bench for run in runs):
            mine = [run for run in runs if run.bench == bench]
            wall, cpu = total([run.wall for run in mine]), total([run.cpu for run in mine])
            say(f"{configuration.name:<14}{bench:<12}{f'sum of {len(mine)} runs':<36}{cell(wall)}{cell(cpu)}"
                f"{note(wall, cpu)}")

    say()
    say("Wall time of each check (report.json)")
    for configuration in configurations:
        seconds, reason = check_seconds(configuration)
        if reason:
            say(f"{configuration.name:<14}not known: {reason}")
        for name, reading in seconds.items():
            say(f"{configuration.name:<14}{name:<12}{cell(reading)}")

    say()
    say("Sign-off runs, with their children (/usr/bin/time)")
    signoff_cpu = []
    for configuration in configurations:
        wall, cpu = read_time_file(times_root / f"{configuration.name}.time")
        signoff_cpu.append(cpu)
        say(f"{configuration.name:<14}wall {wall.text(' s')}, cpu {cpu.text(' s')}{note(wall, cpu)}")

    setup = []
    for step in SETUP_STEPS:
        wall, _ = read_time_file(times_root / f"{step}.time")
        setup.append(wall)
        say(f"{step:<14}wall {wall.text(' s')}{note(wall)}")

    say()
    unknown = [path.name for path, reading in zip(configurations, signoff_cpu) if reading.seconds is None]
    unknown += [step for step, reading in zip(SETUP_STEPS, setup) if reading.seconds is None]
    if unknown:
        say(f"Estimate for {CORES} cores: not known, without the time of {', '.join(unknown)}")
    else:
        cpu, steps = total(signoff_cpu), total(setup)
        # A lower bound: it keeps both cores busy from start to end, while runs
        # that wait on others (the planted faults, after the sign-off runs) leave
        # one idle: run C11 on two cores took 7457 s where this said 6916 s.
        estimate = cpu.seconds / CORES + steps.seconds
        verdict = "below" if estimate <= CI_SECONDS else "over"
        say(f"Estimate for {CORES} cores, a lower bound with both cores busy throughout: {cpu.seconds:.0f} s of "
            f"sign-off CPU / {CORES} + {steps.seconds:.0f} s of install, build and pytest = {estimate:.0f} s, "
            f"{verdict} CI's {CI_SECONDS} s")
    if longest:
        run, name = longest
        say(f"Longest run: {name} {run.bench} {run.name}, {run.wall.text(' s')} of wall, "
            "which no number of cores shortens")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.exit("usage: python3 -m kaods.ci_time TIMES_FOLDER SIGNOFF_FOLDER...")
    try:
        report(Path(argv[0]), [Path(folder) for folder in argv[1:]])
    except OSError as error:
        sys.exit(f"ci_time: {error}")


if __name__ == "__main__":
    main()
