#!/usr/bin/env python3
"""CPU time of every process under a folder, sampled from /proc, for records/ci_cost.py.

Usage: python3 records/cpu_sample.py ROOT OUT.json [PERIOD_S]

Runs until it is stopped (SIGTERM or SIGINT) beside a CI run or a `signoff run` whose processes
name ROOT in their command line or working folder. Every PERIOD_S seconds (0.2 by default) it
reads each such process's user and system time, and it rewrites OUT.json with the last reading of
each process (keyed by pid and start time) every ten seconds and as it stops. A process's time
after its last reading is lost, at most one period a process.
"""
import json
import os
import signal
import sys
import time
from pathlib import Path

PROC = Path("/proc")


def read_process(pid, root, ticks):
    """(key, record) of one process under root, or None."""
    try:
        command = (PROC / pid / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
        folder = os.readlink(PROC / pid / "cwd")
        stat = (PROC / pid / "stat").read_text()
    except OSError:
        return None
    if root not in command and root not in folder:
        return None
    fields = stat[stat.rindex(")") + 1:].split()
    cpu = (int(fields[11]) + int(fields[12])) / ticks
    return f"{pid}:{fields[19]}", {"cmd": command[:400], "cwd": folder, "cpu": cpu}


def write(path, seen):
    temporary = Path(f"{path}.tmp")
    temporary.write_text(json.dumps(seen))
    temporary.replace(path)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.split("\n\n")[1])
    root, out = argv[0], argv[1]
    period = float(argv[2]) if len(argv) == 3 else 0.2
    ticks = os.sysconf("SC_CLK_TCK")
    seen, stop = {}, []
    for sig in (signal.SIGTERM, signal.SIGINT):
        signal.signal(sig, lambda *_: stop.append(True))
    last = 0.0
    while not stop:
        for pid in (name for name in os.listdir(PROC) if name.isdigit() and int(name) != os.getpid()):
            found = read_process(pid, root, ticks)
            if found:
                seen[found[0]] = found[1]
        if time.monotonic() - last > 10:
            write(out, seen)
            last = time.monotonic()
        time.sleep(period)
    write(out, seen)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
