"""CPU time of one bench run, written into its run folder for records/ci_cost.py.

signoff keeps no CPU time of its own. A deck ends its .control with
`shell $ROOT/build/venv/bin/python -m euclos_model.cpu`, which reads the CPU time of the ngspice
process that called it from /proc; a command bench calls record_command() as it exits, which adds
its own CPU time to that of the simulators it ran. Either way the run folder gets cpu_time.txt
holding `cpu_s = N`.
"""
import os
import resource
import sys
from pathlib import Path

FILE = "cpu_time.txt"
PROC = Path("/proc")
SIMULATOR = "ngspice"


class CpuError(RuntimeError):
    """The CPU time could not be read."""


def _stat(pid, proc):
    text = (proc / str(pid) / "stat").read_text()
    # the command name in parentheses may hold spaces: split after its closing bracket
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 1:].split()


def process_seconds(pid, proc=PROC, ticks=None):
    """User plus system CPU seconds of a running process."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    _, fields = _stat(pid, proc)
    # utime and stime are the 14th and 15th fields of stat, the 12th and 13th after the name
    return (int(fields[11]) + int(fields[12])) / ticks


def simulator_above(pid, proc=PROC, depth=4):
    """The nearest ngspice process among pid and its ancestors (ngspice's shell command runs
    through sh, which may or may not stay between them)."""
    for _ in range(depth):
        name, fields = _stat(pid, proc)
        if name == SIMULATOR:
            return pid
        pid = int(fields[1])
        if pid <= 1:
            break
    raise CpuError(f"no {SIMULATOR} process above this one")


def children_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write(folder, seconds, source):
    (Path(folder) / FILE).write_text(f"cpu_s = {seconds:.2f}\nsource = {source}\n")


def record_command():
    """For a command bench on its way out: its CPU time and its simulators', into SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and Path(folder).is_dir():
        write(folder, children_seconds(), "command")


def main():
    write(Path.cwd(), process_seconds(simulator_above(os.getppid())), SIMULATOR)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, IndexError, CpuError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
