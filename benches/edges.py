#!/usr/bin/env python3
"""Post script of the whole-chain benches: figures from the SD waveform that the deck wrote.

Reads sd_wave.txt (ngspice wrdata: time, v(sd)) in $SIGNOFF_DIR; the logic threshold is half the
corner's supply. Each argument asks for one figure:
  edges                       SD transitions over the whole run
  rises:NAME:FROM:TO          rising transitions with FROM <= t < TO (seconds), printed as NAME
  high:NAME:FROM:TO           time SD is high within [FROM, TO], in ns, printed as NAME
  low:NAME:FROM:TO            time SD is low within [FROM, TO], in ns, printed as NAME
  delay:NAME:rise|fall:T0     time from T0 to SD's first rise (or fall) after it, in ns
A missing or garbled file or argument fails.
"""
import os
import sys
from pathlib import Path

from euclos_model.measure import MeasureError, count_edges, count_rises, first_crossing, time_high, time_low


def main(args):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = [line.split() for line in (folder / "sd_wave.txt").read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 for row in rows):
        raise MeasureError("sd_wave.txt is empty or not two columns")
    times, values = zip(*((float(t), float(v)) for t, v in rows))
    if not args:
        raise MeasureError("no figure asked for")
    for arg in args:
        kind, *rest = arg.split(":")
        if kind == "edges" and not rest:
            print(f"edges = {count_edges(times, values, vdd / 2)}")
        elif kind in ("rises", "high", "low") and len(rest) == 3:
            name, start, stop = rest[0], float(rest[1]), float(rest[2])
            if kind == "rises":
                print(f"{name} = {count_rises(times, values, vdd / 2, start, stop)}")
            elif kind == "high":
                print(f"{name} = {time_high(times, values, vdd / 2, start, stop) * 1e9:.4g}")
            else:
                print(f"{name} = {time_low(times, values, vdd / 2, start, stop) * 1e9:.4g}")
        elif kind == "delay" and len(rest) == 3 and rest[1] in ("rise", "fall"):
            start = float(rest[2])
            when = first_crossing(times, values, vdd / 2, start, rising=rest[1] == "rise")
            print(f"{rest[0]} = {(when - start) * 1e9:.5g}")
        else:
            raise MeasureError(f"cannot read the argument {arg!r}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, KeyError, ValueError) as error:
        print(f"edges: {error}", file=sys.stderr)
        sys.exit(1)
