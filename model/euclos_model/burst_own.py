"""The `sd_burst_own` bench: the burst of sd_burst at 1.5 times the corner's own code-8 level.

Run by signoff as a command bench (one corner a run). It finds the corner's code-8 assert level as
the levels bench does, from the settled squarer-and-filter transfer near that level, the code-8
tap and the comparator's upper threshold at hysteresis code 4, and the source's EMF over the pin
amplitude from the same transfer runs. It then runs benches/sd_burst.sp itself, with only its
level and EMF ratio replaced, and prints t_assert_ns, t_deassert_ns and edges as that bench's
post script does. Benches share no results, so every run finds its level again.
"""
import math
import re
import sys
from pathlib import Path

from . import cpu, levels, measure, spice
from .agree import read_wave

CODE = 8
OVERDRIVE = 1.5
# EMF amplitudes (mV peak differential) that bracket the code-8 level at the four corners
# (72.8-95.8 mV at the pins); one more point a third further out is run while the level lies
# outside them.
START_EMF_MV = (64, 85, 113)
WIDEN = 4 / 3
MAX_WIDEN = 3
BURST_DECK = "benches/sd_burst.sp"


def transfer_points(values, amplitudes_mv):
    """(pin amplitude mV, drop mV, EMF over pin amplitude) of each transfer run."""
    points = []
    for i, emf in enumerate(amplitudes_mv):
        arms, zero, filt = spice.need(values, f"arms{i}", f"zero{i}", f"filt{i}")
        pin = math.sqrt(2) * arms * 1e3
        if not pin > 0:
            raise measure.MeasureError(f"no signal at the pins for {emf:g} mV EMF")
        points.append((pin, (zero - filt) * 1e3, emf / pin))
    return points


def own_level(points, tap_mv, h_up_mv):
    """The assert level at the pins (mV) and the EMF over pin amplitude at that level, from
    (pin amplitude, drop, EMF ratio) points: the level is the amplitude whose drop reaches the tap
    plus the upper threshold, and the ratio is interpolated between the two points around it."""
    pairs = [(amp, drop) for amp, drop, _ in points]
    level = measure.amplitude_for_drop(pairs, tap_mv + h_up_mv)
    ordered = sorted(points)
    for (a0, _, r0), (a1, _, r1) in zip(ordered, ordered[1:]):
        if a0 <= level <= a1:
            return level, r0 + (r1 - r0) * (level - a0) / (a1 - a0)
    raise measure.MeasureError("unreachable")  # pragma: no cover


def needs_widening(points, target_mv):
    """-1 while the target drop lies below the smallest drop, +1 above the largest, else 0."""
    drops = [drop for _, drop, _ in points]
    if target_mv < min(drops):
        return -1
    if target_mv > max(drops):
        return 1
    return 0


def burst_deck(text, head, level_mv, emf_per_pin):
    """sd_burst.sp for a command bench: signoff's header and netlist in place of its include and
    its own supply parameter, its code-8 level and EMF ratio replaced. Returns the deck and the
    burst's start and end in seconds."""
    lines = text.splitlines()
    found = {"include": 0, "vdd": 0, "level": 0, "ratio": 0}
    out = []
    for line in lines:
        if re.match(r"^shell\s", line):
            # the deck's own CPU record names $ROOT, which only signoff fills in; this command
            # records its CPU time, its simulators' with it, as it exits
            continue
        if re.match(r"^\.include\s+\S*design/euclos\.spice\s*$", line):
            found["include"] += 1
            out.append(head.rstrip("\n"))
        elif re.match(r"^\.param\s+vdd\s*=", line):
            found["vdd"] += 1
        elif re.match(r"^\.param\s+a_c8_mv\s*=", line):
            found["level"] += 1
            out.append(f".param a_c8_mv={level_mv:.6g}")
        elif re.match(r"^\.param\s+emf_per_pin\s*=", line):
            found["ratio"] += 1
            out.append(f".param emf_per_pin={emf_per_pin:.6g}")
        else:
            out.append(line)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise measure.MeasureError(f"{BURST_DECK}: expected one line each of {', '.join(wrong)}")
    times = {}
    for name in ("t_on", "t_off"):
        match = re.search(rf"^\.param\s.*\b{name}\s*=\s*([0-9.]+)n\b", text, re.M)
        if not match:
            raise measure.MeasureError(f"{BURST_DECK}: no {name} in ns")
        times[name] = float(match[1]) * 1e-9
    if not times["t_off"] > times["t_on"]:
        raise measure.MeasureError(f"{BURST_DECK}: the burst ends before it starts")
    return "\n".join(out) + "\n", times["t_on"], times["t_off"]


def burst_times(times, values, vdd, t_on, t_off):
    """SD's assert and deassert times (ns) after the burst's start and end, and its edge count."""
    rise = measure.first_crossing(times, values, vdd / 2, t_on, rising=True)
    if rise >= t_off:
        raise measure.MeasureError("SD did not rise during the burst")
    fall = measure.first_crossing(times, values, vdd / 2, t_off, rising=False)
    return (rise - t_on) * 1e9, (fall - t_off) * 1e9, measure.count_edges(times, values, vdd / 2)


def main():
    env = spice.environment()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # Find the corner's code-8 level
    amplitudes = list(START_EMF_MV)
    values = spice.run(levels.chain_deck(env, root, amplitudes, [CODE]), folder, "own_transfer")
    points = transfer_points(values, amplitudes)
    tap = spice.need(values, f"tap{CODE}")[0] * 1e3
    vth = spice.need(values, f"vth{CODE}")[0]
    h_up = spice.need(spice.run(levels.threshold_deck(env, root, vth), folder, "own_threshold"),
                      "h_up")[0] * 1e3
    for extra in range(MAX_WIDEN + 1):
        side = needs_widening(points, tap + h_up)
        if not side:
            break
        if extra == MAX_WIDEN:
            raise measure.MeasureError(f"no transfer point brackets a drop of {tap + h_up:.3f} mV")
        emf = (max(amplitudes) * WIDEN) if side > 0 else (min(amplitudes) / WIDEN)
        print(f"# widening the transfer to {emf:.2f} mV EMF")
        more = spice.run(levels.chain_deck(env, root, [emf], []), folder, f"own_transfer_{extra}")
        amplitudes.append(emf)
        points += transfer_points(more, [emf])
    level, ratio = own_level(points, tap, h_up)
    for amp, drop, emf_ratio in sorted(points):
        print(f"# transfer: {amp:8.2f} mV -> {drop:8.3f} mV below zero (EMF / pins {emf_ratio:.4f})")
    print(f"# code {CODE}: tap {tap:.3f} mV, upper threshold {h_up:.3f} mV, level {level:.3f} mV, "
          f"burst {OVERDRIVE * level:.3f} mV at the pins")

    # Drive sd_burst's own deck at 1.5 times that level
    head = levels.header(env, root).replace("EUCLOS levels bench", "EUCLOS sd_burst_own")
    deck, t_on, t_off = burst_deck((root / BURST_DECK).read_text(), head, level, ratio)
    wave = folder / "sd_wave.txt"
    wave.unlink(missing_ok=True)
    burst = spice.run(deck, folder, "own_burst")
    arms = spice.need(burst, "arms")[0]
    t_assert, t_deassert, edges = burst_times(*read_wave(wave), vdd, t_on, t_off)
    figures = {
        "t_assert_ns": t_assert, "t_deassert_ns": t_deassert, "edges": edges,
        "own_assert_c8_mv": level, "burst_pin_mv": math.sqrt(2) * arms * 1e3,
        "emf_per_pin": ratio, "h_up_mv": h_up, "tap_c8_mv": tap,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"sd_burst_own: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        cpu.record_command()
