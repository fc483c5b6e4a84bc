"""Measurements on the EUCLOS transfer: assert levels from the squarer transfer and the tap drops.

Terms (the specification's):
- transfer: pairs (A, dV): A is the input amplitude in mV peak differential at inp/inn, dV the settled
  drop of the filter output below `zero` in mV.
- tap drop: how far the selected tap (vth) sits below `zero`, in mV, for each threshold code.
- h_up: the comparator's upper threshold at hysteresis code 4: SD rises once filt < vth - h_up.
- assert level of code k: the amplitude A at which dV(A) = tap_k + h_up.
"""
import math


class MeasureError(ValueError):
    """A measurement that cannot be made from its inputs (missing, garbled or out of range)."""


def _checked(values, what):
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what}: {value!r} is not a finite number")
        out.append(float(value))
    return out


def rising_transfer(points):
    """The transfer as two lists (A, dV), sorted by A, with every A > 0 and dV rising strictly.

    A transfer that does not rise cannot be inverted: that is an error, not something to smooth over.
    """
    if len(points) < 2:
        raise MeasureError("the transfer needs at least two points")
    amps, drops = zip(*sorted(points))
    amps, drops = _checked(amps, "amplitude"), _checked(drops, "drop")
    if min(amps) <= 0:
        raise MeasureError("amplitudes must be positive")
    for (a0, d0), (a1, d1) in zip(zip(amps, drops), zip(amps[1:], drops[1:])):
        if a1 == a0 or d1 <= d0:
            raise MeasureError(f"the transfer does not rise between {a0:g} mV ({d0:g}) and {a1:g} mV ({d1:g})")
    return list(amps), list(drops)


def amplitude_for_drop(points, drop_mv):
    """Invert the transfer: the amplitude whose settled drop is drop_mv.

    Interpolates log A against log dV where both drops are positive (the transfer is close to a
    power law there), else linearly. A drop outside the measured range is an error.
    """
    amps, drops = rising_transfer(points)
    (drop_mv,) = _checked([drop_mv], "drop")
    if not drops[0] <= drop_mv <= drops[-1]:
        raise MeasureError(f"a drop of {drop_mv:g} mV lies outside the measured {drops[0]:g} to {drops[-1]:g} mV")
    for (a0, d0), (a1, d1) in zip(zip(amps, drops), zip(amps[1:], drops[1:])):
        if d0 <= drop_mv <= d1:
            if d0 > 0:
                t = math.log(drop_mv / d0) / math.log(d1 / d0)
                return math.exp(math.log(a0) + t * math.log(a1 / a0))
            return a0 + (drop_mv - d0) * (a1 - a0) / (d1 - d0)
    raise MeasureError("unreachable")  # pragma: no cover


def assert_levels(points, tap_drops_mv, h_up_mv):
    """The assert level of each threshold code, in code order."""
    taps = _checked(tap_drops_mv, "tap drop")
    if len(taps) != 16:
        raise MeasureError(f"expected 16 tap drops, got {len(taps)}")
    (h_up_mv,) = _checked([h_up_mv], "upper threshold")
    return [amplitude_for_drop(points, tap + h_up_mv) for tap in taps]


def db(ratio):
    return 20 * math.log10(ratio)


def span_db(levels):
    return db(levels[-1] / levels[0])


def monotonic(levels):
    """1 when every code step raises the assert level, else 0."""
    return int(all(b > a for a, b in zip(levels, levels[1:])))


def step_deviation_db(levels):
    """Largest departure of one code step from the mean step, in dB."""
    steps = [db(b / a) for a, b in zip(levels, levels[1:])]
    mean = sum(steps) / len(steps)
    return max(abs(step - mean) for step in steps)


def law_error_db(points, low_mv, high_mv):
    """The transfer at high_mv against the square law through low_mv, input-referred, in dB.

    The square law through (low, dV(low)) asks for low * sqrt(dV(high) / dV(low)) to give dV(high); the
    error is how far high_mv lies from that amplitude. dV here is the signal's own part: the drop at
    the smallest measured amplitude is not taken off, so pass points whose drop at zero signal is
    already removed (see signal_part).
    """
    low_drop = drop_for_amplitude(points, low_mv)
    high_drop = drop_for_amplitude(points, high_mv)
    if low_drop <= 0 or high_drop <= 0:
        raise MeasureError("the square law needs positive drops")
    return abs(db(high_mv / (low_mv * math.sqrt(high_drop / low_drop))))


def drop_for_amplitude(points, amp_mv):
    """The settled drop at amplitude amp_mv, interpolating log dV against log A."""
    amps, drops = rising_transfer(points)
    (amp_mv,) = _checked([amp_mv], "amplitude")
    if not amps[0] <= amp_mv <= amps[-1]:
        raise MeasureError(f"{amp_mv:g} mV lies outside the measured {amps[0]:g} to {amps[-1]:g} mV")
    for (a0, d0), (a1, d1) in zip(zip(amps, drops), zip(amps[1:], drops[1:])):
        if a0 <= amp_mv <= a1:
            t = math.log(amp_mv / a0) / math.log(a1 / a0)
            if d0 > 0:
                return math.exp(math.log(d0) + t * math.log(d1 / d0))
            return d0 + t * (d1 - d0)
    raise MeasureError("unreachable")  # pragma: no cover


def signal_part(points, rest_drop_mv):
    """The transfer less the drop that stands with no signal (the chain's own offset)."""
    (rest_drop_mv,) = _checked([rest_drop_mv], "drop at rest")
    return [(a, d - rest_drop_mv) for a, d in points]


def count_edges(times, values, threshold):
    """Transitions of a sampled logic waveform across threshold (both directions)."""
    values = _checked(values, "sample")
    if len(values) != len(times) or not values:
        raise MeasureError("times and values differ in length, or are empty")
    state = [v > threshold for v in values]
    return sum(a != b for a, b in zip(state, state[1:]))


def worst(values, pick):
    """The worst of several figures: pick is 'max' or 'min'. Any missing value makes it fail."""
    values = _checked(values, "figure")
    if not values:
        raise MeasureError("no figures to pick from")
    if pick not in ("max", "min"):
        raise MeasureError(f"unknown pick {pick!r}")
    return max(values) if pick == "max" else min(values)


def _window(times, values, start, stop):
    values = _checked(values, "sample")
    times = _checked(times, "time")
    if len(values) != len(times) or not values:
        raise MeasureError("times and values differ in length, or are empty")
    # A run written from uic has no sample at t = 0 (its first is one step later): a window may
    # start up to 1 ns before the first sample, but must end within the run.
    if not stop > start or start < times[0] - 1e-9 or stop > times[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty or outside the run")
    return times, values


def count_rises(times, values, threshold, start, stop):
    """Rising transitions across threshold at samples with start <= t < stop."""
    times, values = _window(times, values, start, stop)
    return sum(values[i - 1] <= threshold < values[i] for i in range(1, len(values)) if start <= times[i] < stop)


def time_high(times, values, threshold, start, stop):
    """Seconds within [start, stop] that the waveform spends above threshold (sample and hold)."""
    return _time_where(times, values, start, stop, lambda v: v > threshold)


def time_low(times, values, threshold, start, stop):
    """Seconds within [start, stop] that the waveform spends at or below threshold."""
    return _time_where(times, values, start, stop, lambda v: v <= threshold)


def _time_where(times, values, start, stop, test):
    times, values = _window(times, values, start, stop)
    total = 0.0
    for (t0, v0), t1 in zip(zip(times, values), times[1:]):
        lo, hi = max(t0, start), min(t1, stop)
        if hi > lo and test(v0):
            total += hi - lo
    return total


def _loop_widths(loops_mv, codes):
    """The loop widths of each threshold code, in hysteresis code order: {thr: [w0, ..., w(codes-1)]}.
    Every threshold code present must have all hysteresis codes 0..codes-1, else it fails."""
    if not loops_mv:
        raise MeasureError("no loop widths")
    rows = {}
    for thr in sorted({thr for thr, _ in loops_mv}):
        missing = [h for h in range(codes) if (thr, h) not in loops_mv]
        if missing:
            raise MeasureError(f"threshold code {thr} lacks hysteresis codes {missing}")
        rows[thr] = _checked([loops_mv[thr, h] for h in range(codes)], "loop width")
    return rows


def hysteresis_steps(loops_mv, codes=8):
    """Smallest and largest widening of the loop per hysteresis code step.

    loops_mv maps (threshold code, hysteresis code) to the loop width in mV; every threshold code
    present must have all hysteresis codes 0..codes-1, else the measurement fails.
    """
    steps = [b - a for widths in _loop_widths(loops_mv, codes).values()
             for a, b in zip(widths, widths[1:])]
    return min(steps), max(steps)


def hysteresis_mean_steps(loops_mv, codes=8):
    """Smallest and largest mean widening of the loop per hysteresis code step, from code 0 to the
    top code, over the threshold codes: (loop[top] - loop[0]) / (codes - 1) for each.

    It is the DAC's scale seen at the comparator's input, apart from the first step's departure.
    The same loop widths as hysteresis_steps, with the same checks.
    """
    means = [(widths[-1] - widths[0]) / (codes - 1)
             for widths in _loop_widths(loops_mv, codes).values()]
    return min(means), max(means)


def first_crossing(times, values, threshold, after, rising):
    """Time of the first crossing of threshold (rising or falling) at or after `after`, linearly
    interpolated between samples. None crossing there is an error."""
    values = _checked(values, "sample")
    times = _checked(times, "time")
    if len(values) != len(times) or len(values) < 2:
        raise MeasureError("times and values differ in length, or are too short")
    for i in range(1, len(values)):
        v0, v1 = values[i - 1], values[i]
        crossed = v0 <= threshold < v1 if rising else v0 >= threshold > v1
        if crossed and times[i] >= after:
            t = times[i - 1] + (threshold - v0) * (times[i] - times[i - 1]) / (v1 - v0)
            if t >= after:
                return t
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g} after {after:g} s")


def crossings(times, values, threshold):
    """(time, rising) of every transition of a sampled waveform across threshold, in order, each
    time interpolated between the samples on either side (as first_crossing's). A sample at the
    threshold counts as below it, as in count_edges, so the two agree on the count."""
    values = _checked(values, "sample")
    times = _checked(times, "time")
    if len(values) != len(times) or not values:
        raise MeasureError("times and values differ in length, or are empty")
    found = []
    for i in range(1, len(values)):
        v0, v1 = values[i - 1], values[i]
        if (v0 > threshold) != (v1 > threshold):
            t = times[i - 1] + (threshold - v0) * (times[i] - times[i - 1]) / (v1 - v0)
            found.append((t, v1 > threshold))
    return found


def value_at(times, values, when):
    """The waveform's value at time `when`, interpolated linearly; outside the run is an error."""
    values = _checked(values, "sample")
    times = _checked(times, "time")
    if len(values) != len(times) or len(values) < 2:
        raise MeasureError("times and values differ in length, or are too short")
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} s is outside the run ({times[0]:g} to {times[-1]:g} s)")
    for i in range(1, len(times)):
        if times[i] >= when:
            t0, t1 = times[i - 1], times[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (when - t0) / (t1 - t0)
    raise MeasureError(f"time {when:g} s is past the run")
