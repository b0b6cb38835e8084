"""CPU and wall time of the ngspice that runs this script from its deck's control block."""

import os
import sys

# The line is not in the form `name = number`, so the sign-off does not read it as a figure.
LINE = "ngspice time: cpu {cpu:.1f} s, wall {wall:.1f} s"


def stat_fields(pid):
    """Fields of /proc/PID/stat from the state on, so that index 0 is field 3."""
    with open(f"/proc/{pid}/stat") as handle:
        return handle.read().rsplit(")", 1)[1].split()


def ngspice_pid():
    # ngspice runs `shell` through sh, which may or may not exec python itself
    pid = os.getppid()
    for _ in range(3):
        with open(f"/proc/{pid}/comm") as handle:
            if handle.read().strip() == "ngspice":
                return pid
        pid = int(stat_fields(pid)[1])
    raise OSError("no ngspice among this script's parents")


def cpu_seconds(fields):
    """utime, stime, cutime and cstime, fields 14 to 17 of stat: the process
    and every child that it has waited for."""
    return sum(int(field) for field in fields[11:15]) / os.sysconf("SC_CLK_TCK")


def main():
    try:
        fields = stat_fields(ngspice_pid())
        with open("/proc/uptime") as handle:
            uptime = float(handle.read().split()[0])
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"ngspice time: not known, {error}")

    # starttime is field 22
    cpu = cpu_seconds(fields)
    wall = uptime - int(fields[19]) / os.sysconf("SC_CLK_TCK")
    print(LINE.format(cpu=cpu, wall=wall))


if __name__ == "__main__":
    main()
