"""Comparator static loops at several hysteresis codes in one transient."""
from pathlib import Path

import numpy as np

from . import agree, measure, spice
from .model import comparator_thresholds

# Two ramp rates, each trip extrapolated linearly to a rate of zero. The trips lag the ramp by
# the comparator's delay (about 75 ns at ss_hot), which widens the loop by 0.15 mV at 1 mV/us;
# one ramp at agree's 0.2 mV/us would cost five times as much for seven codes.
RATES_MV_PER_US = (1.0, 2.0)
SETTLE_US = 1.0


def span_mv(hyst):
    """Half the ramp's span at a hysteresis code: the loop's half width at the widest step the
    corners give (about 1.4 mV a code), plus room for the offset."""
    return 2.5 + 1.4 * hyst


def segments(codes, rate):
    """(code, start, top, end) in us for each code: SETTLE_US at -span while the pins switch,
    then a ramp up to +span and back down to -span."""
    out, start = [], 0.0
    for code in codes:
        ramp = 2 * span_mv(code) / rate
        out.append((code, start, start + SETTLE_US + ramp, start + SETTLE_US + 2 * ramp))
        start = out[-1][3]
    return out


def deck(env, levels, cm_v, codes, rate, wave):
    """The comparator alone with the bias block as a fixture, as agree.comparator_deck, but with
    the hysteresis pins stepped through `codes` and e = vth - filt ramped up and down at each."""
    vdd = float(env["SIGNOFF_VDD"])
    plan = segments(codes, rate)
    ramp = ["0", f"{-span_mv(codes[0]):g}m"]
    pins = {b: ["0", f"{vdd if codes[0] >> b & 1 else 0}"] for b in range(3)}
    for code, start, top, end in plan:
        low, high = -span_mv(code), span_mv(code)
        switch = start + SETTLE_US / 2
        ramp += [f"{switch:g}u", f"{low:g}m", f"{start + SETTLE_US:g}u", f"{low:g}m",
                 f"{top:g}u", f"{high:g}m", f"{end:g}u", f"{low:g}m"]
        # Switch the pins once e sits below the new code's loop, and hold it there a while.
        for b in range(3):
            was = pins[b][-1]
            pins[b] += [f"{switch:g}u", was, f"{switch + 0.001:g}u", f"{vdd if code >> b & 1 else 0}"]
    stop = plan[-1][3]
    lines = [agree.header(env, "comparator static loops"), "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             *agree.fixture(levels),
             *[f"Vhyst{b} hyst{b} 0 PWL({' '.join(pins[b])})" for b in range(3)],
             f"Vcm cm 0 {cm_v:.6f}",
             f"Ve cm ninn PWL({' '.join(ramp)})",
             "Rinp cm inp 50k", "Rinn ninn inn 5k", "Cinp inp vdd 1p", "Cinn inn vdd 1.7p",
             "Xcmp vdd 0 inp inn hyst0 hyst1 hyst2 nh ncgm sd comparator",
             "Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2",
             ".control", "set noaskquit", f"tran 50n {stop:g}u 0 50n",
             "let ein = v(cm) - v(ninn)", "let sdv = v(sd)", f"wrdata {wave} ein sdv",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trips(times_s, e_v, sd_v, vdd, codes, rate):
    """{code: (upper trip, lower trip)} in mV of e: within each segment SD must start low, rise
    once on the way up and fall once on the way down. Anything else is an error."""
    t = np.asarray(times_s, dtype=float) * 1e6
    e = np.asarray(e_v, dtype=float) * 1e3
    sd = np.asarray(sd_v, dtype=float)
    high = sd > vdd / 2
    found = {}
    for code, start, top, end in segments(codes, rate):
        inside = (t >= start + SETTLE_US) & (t <= end)
        if inside.sum() < 10:
            raise measure.MeasureError(f"the loop record holds too few samples at code {code}")
        ts, es, vs, hs = t[inside], e[inside], sd[inside], high[inside]
        edges = np.flatnonzero(hs[1:] != hs[:-1]) + 1
        if hs[0] or edges.size != 2 or not hs[edges[0]] or ts[edges[0]] > top or ts[edges[1]] < top:
            raise measure.MeasureError(f"SD does not make one rise and one fall in the loop at code {code}")
        # e where SD passes half the supply, between the samples on either side
        up, down = (float(es[i - 1] + (vdd / 2 - vs[i - 1]) / (vs[i] - vs[i - 1]) * (es[i] - es[i - 1]))
                    for i in edges)
        found[code] = (up, down)
    return found


def to_zero_rate(slow, fast, rates=RATES_MV_PER_US):
    """A trip measured at two ramp rates, extrapolated linearly to a rate of zero."""
    (slow, fast), (r1, r2) = measure._checked([slow, fast], "trip"), measure._checked(list(rates), "rate")
    if not 0 < r1 < r2:
        raise measure.MeasureError("the rates must be positive and rising")
    return slow - (fast - slow) * r1 / (r2 - r1)


def read_loop_wave(path):
    """Time, e and SD columns of a loop record (wrdata of two vectors); missing or short fails."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no loop record {path.name}")
    try:
        wave = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"garbled loop record {path.name}: {error}") from error
    if wave.shape[1] != 4 or wave.shape[0] < 10 or not np.all(np.isfinite(wave)):
        raise measure.MeasureError(f"{path.name} is not a loop record")
    return wave[:, 0], wave[:, 1], wave[:, 3]


def measure_loops(env, folder, levels, cm_v, codes, rates=RATES_MV_PER_US):
    """{code: (offset, loop)} in mV of the static loop at each hysteresis code in `codes`."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    measured = []
    for rate in rates:
        wave = f"loops_wave_r{rate:g}.txt"
        spice.run(deck(env, levels, cm_v, codes, rate, wave), folder, f"model_loops_r{rate:g}")
        measured.append(trips(*read_loop_wave(folder / wave), vdd, codes, rate))
    found = {}
    for code in codes:
        (up1, down1), (up2, down2) = measured[0][code], measured[1][code]
        found[code] = comparator_thresholds(to_zero_rate(up1, up2, rates), to_zero_rate(down1, down2, rates))
    return found
