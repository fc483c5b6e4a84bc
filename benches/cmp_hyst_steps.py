#!/usr/bin/env python3
"""Post script of the cmp_hyst bench: the trip points it printed (up_CM_K and dn_CM_K in run.log,
in $SIGNOFF_DIR, volts of e = v(inp) - v(inn)) give the static loop widths loop_CM_K_mv and
centres mid_CM_K_mv, and step_dev_mv: the largest departure of any code step (code k-1 to k,
k = 1..7, at any of the three common modes) from the nominal 2 mV. A missing or garbled trip
fails."""
import os
import re
import sys
from pathlib import Path

NOMINAL_STEP_MV = 2.0
LINE = re.compile(r"^\s*(up|dn)_(\d)_(\d)\s*=\s*(\S+)\s*$")


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    trips = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            trips[match[1], int(match[2]), int(match[3])] = float(match[4])
    if len(trips) != 48:
        raise ValueError(f"expected 48 trip points (up and down, 3 common modes, codes 0-7), found {len(trips)}")
    worst = 0.0
    for cm in range(3):
        loops = [(trips["up", cm, k] - trips["dn", cm, k]) * 1e3 for k in range(8)]
        for k in range(8):
            print(f"loop_{cm}_{k}_mv = {loops[k]:.4f}")
            print(f"mid_{cm}_{k}_mv = {(trips['up', cm, k] + trips['dn', cm, k]) / 2 * 1e3:.4f}")
        steps = [b - a for a, b in zip(loops, loops[1:])]
        print(f"# common mode {cm}: steps " + " ".join(f"{s:.3f}" for s in steps) + " mV")
        worst = max(worst, *(abs(s - NOMINAL_STEP_MV) for s in steps))
    print(f"step_dev_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"cmp_hyst_steps: {error}", file=sys.stderr)
        sys.exit(1)
