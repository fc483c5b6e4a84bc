#!/usr/bin/env python3
"""Post script of the hyst bench: the loop widths it printed (loop_THR_HYST_mv in run.log, in
$SIGNOFF_DIR) give step_min_mv and step_max_mv (each code step), and mean_step_min_mv and
mean_step_max_mv (code 0 to code 7 over seven steps). A missing, failed or garbled width fails."""
import os
import re
import sys
from pathlib import Path

from euclos_model.measure import MeasureError, hysteresis_mean_steps, hysteresis_steps

LINE = re.compile(r"^\s*loop_(\d+)_(\d+)_mv\s*=\s*(\S+)\s*$")


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    loops = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            loops[int(match[1]), int(match[2])] = float(match[3])
    if len(loops) != 24:
        raise MeasureError(f"expected 24 loop widths (threshold codes 0, 8, 15 by hysteresis codes 0-7), found {len(loops)}")
    low, high = hysteresis_steps(loops)
    print(f"step_min_mv = {low:.4g}")
    print(f"step_max_mv = {high:.4g}")
    mean_low, mean_high = hysteresis_mean_steps(loops)
    print(f"mean_step_min_mv = {mean_low:.4g}")
    print(f"mean_step_max_mv = {mean_high:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"hyst_steps: {error}", file=sys.stderr)
        sys.exit(1)
