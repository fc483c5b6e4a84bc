#!/usr/bin/env python3
"""Post script of the slow_ramp bench: SD's edges and the amplitude at each.

Usage: ramp_levels.py T_TURN (seconds: where the up ramp ends and the down ramp starts)

Reads ramp_wave.txt (ngspice wrdata: time, v(sd), time, apin) in $SIGNOFF_DIR, where apin is the
pin amplitude in mV peak differential; the logic threshold is half the corner's supply. Prints:
  edges                  SD transitions over the whole run (a sound chain: 2)
  rises, falls           rising and falling transitions
  up_edges, down_edges   transitions before and after T_TURN (a sound chain: 1 and 1)
  up_span_ns, down_span_ns  from the first to the last transition of each ramp (0 for one edge)
  assert_mv, t_assert_us      pin amplitude and time at SD's first rise (left out if none)
  deassert_mv, t_deassert_us  pin amplitude and time at SD's last fall (left out if none after
                              the first rise)
  hyst_db                20 log10(assert_mv / deassert_mv), when both stand
Each edge's time is interpolated between the samples across the threshold. A missing or garbled
file or argument fails.
"""
import math
import os
import sys
from pathlib import Path

from euclos_model.measure import MeasureError, count_edges, crossings, value_at


def main(args):
    if len(args) != 1:
        raise MeasureError("give the turn time of the ramp in seconds")
    turn = float(args[0])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = [line.split() for line in (folder / "ramp_wave.txt").read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise MeasureError("ramp_wave.txt is empty or not four columns")
    times = [float(row[0]) for row in rows]
    sd = [float(row[1]) for row in rows]
    apin = [float(row[3]) for row in rows]
    if any(not math.isfinite(v) for v in sd + apin):
        raise MeasureError("ramp_wave.txt holds a value that is not finite")
    if not times[0] < turn < times[-1]:
        raise MeasureError(f"the turn time {turn:g} s is outside the run")
    edges = crossings(times, sd, vdd / 2)
    if len(edges) != count_edges(times, sd, vdd / 2):
        raise MeasureError("edge count and crossings disagree")
    rises = [t for t, rising in edges if rising]
    print(f"edges = {len(edges)}")
    print(f"rises = {len(rises)}")
    print(f"falls = {len(edges) - len(rises)}")
    for name, part in (("up", [t for t, _ in edges if t < turn]), ("down", [t for t, _ in edges if t >= turn])):
        print(f"{name}_edges = {len(part)}")
        if part:
            print(f"{name}_span_ns = {(part[-1] - part[0]) * 1e9:.4g}")
    if not rises:
        return
    t_rise = rises[0]
    assert_mv = value_at(times, apin, t_rise)
    print(f"t_assert_us = {t_rise * 1e6:.5g}")
    print(f"assert_mv = {assert_mv:.5g}")
    falls = [t for t, rising in edges if not rising and t > t_rise]
    if not falls:
        return
    deassert_mv = value_at(times, apin, falls[-1])
    print(f"t_deassert_us = {falls[-1] * 1e6:.5g}")
    print(f"deassert_mv = {deassert_mv:.5g}")
    print(f"hyst_db = {20 * math.log10(assert_mv / deassert_mv):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, KeyError, ValueError) as error:
        print(f"ramp_levels: {error}", file=sys.stderr)
        sys.exit(1)
