"""The `late_release` bench: each hysteresis code's release threshold from the model, and the
share of parts whose code-0 rest margin lies below it.

A part releases late when SD is still set WINDOW_NS after a burst at BURST_FACTOR times the
threshold code's typical assert level ends, as in the release rows. After the burst the filter's
drop decays with tau from its level at the burst's end toward rest, so in terms of the rest
margin m = filt - vthf (the tap above filt with no input) the comparator's input is

    e(t) = vthf - filt = -m + X exp(-t / tau),   X = (dV(A) - d0) (1 - exp(-T_burst / tau))

and SD clears once e falls below the lower threshold L. SD is still set at WINDOW_NS when

    m < -L + X exp(-WINDOW_NS / tau),

the release threshold. At threshold code k the tap sits tap_k - tap_0 lower than at code 0, so
referred to the code-0 margin the threshold is that much lower. The fraction of parts late is
the Gaussian tail of the code-0 margin below it, and the count of recorded samples below it.

Run by signoff as a command bench (records/late_release.toml, one corner a run): the model's
taps, transfer and tau from the block runs of euclos_model.agree, and the comparator's static
loops at hysteresis codes 0-7 (euclos_model.loops) at the code-0 tap's level.
"""
import math
import sys
from pathlib import Path

from . import agree, loops, measure, spice
from .model import Model, fit_time_constant, fit_transfer, working_range

WINDOW_NS = 250.0
BURST_NS = 300.0
BURST_FACTOR = 1.5
HYST_CODES = tuple(range(8))

# Typical assert levels at the pins, threshold codes 0-2 (levels bench at tt on 5968b0c), the
# levels that the release benches burst at.
TYPICAL_LEVELS_MV = {0: 39.34, 1: 43.28, 2: 47.61}

TARGET_PPM = 100.0


def burst_excess_mv(model, amp_mv, burst_ns=BURST_NS):
    """X: the filter's drop above rest at the end of a burst of amp_mv (mV peak differential at
    the pins) that lasted burst_ns."""
    (amp_mv, burst_ns) = measure._checked([amp_mv, burst_ns], "burst")
    if amp_mv <= 0 or burst_ns <= 0:
        raise measure.MeasureError("the burst needs a positive amplitude and length")
    share = 1.0 - math.exp(-burst_ns / model.tau_ns)
    return (float(model.drop_mv(amp_mv)) - model.rest_mv) * share


def release_threshold_mv(model, amp_mv, burst_ns=BURST_NS, window_ns=WINDOW_NS):
    """The rest margin (mV) below which SD is still set window_ns after the burst ends, at the
    model's own tap and hysteresis code."""
    (window_ns,) = measure._checked([window_ns], "window")
    if window_ns < 0:
        raise measure.MeasureError("the window cannot start before the burst's end")
    excess = burst_excess_mv(model, amp_mv, burst_ns)
    return -model.lower_mv + excess * math.exp(-window_ns / model.tau_ns)


def clear_time_ns(tau_ns, lower_mv, excess_mv, margin_mv):
    """When SD clears after the burst's end for a part with rest margin margin_mv; infinite when
    the margin does not reach past the lower threshold."""
    (tau_ns, lower_mv, excess_mv, margin_mv) = measure._checked([tau_ns, lower_mv, excess_mv, margin_mv],
                                                                 "release")
    if tau_ns <= 0 or excess_mv <= 0:
        raise measure.MeasureError("tau and the burst's excess must be positive")
    room = margin_mv + lower_mv
    if room <= 0:
        return math.inf
    return max(0.0, tau_ns * math.log(excess_mv / room))


def gaussian_tail(mean, sigma, threshold):
    """P(x < threshold) for x normal with the given mean and sigma."""
    (mean, sigma, threshold) = measure._checked([mean, sigma, threshold], "distribution")
    if sigma <= 0:
        raise measure.MeasureError(f"sigma must be positive, not {sigma:g}")
    return 0.5 * math.erfc((mean - threshold) / (sigma * math.sqrt(2.0)))


def count_below(values, threshold):
    """How many of the values lie below threshold."""
    values = measure._checked(list(values), "margin")
    (threshold,) = measure._checked([threshold], "threshold")
    if not values:
        raise measure.MeasureError("no margins to count")
    return sum(value < threshold for value in values)


def thresholds(model, taps_mv, loops_by_code, levels_mv=TYPICAL_LEVELS_MV, factor=BURST_FACTOR):
    """{(hysteresis code, threshold code): release threshold referred to the code-0 margin}."""
    found = {}
    for hyst, (offset, loop) in sorted(loops_by_code.items()):
        model_h = Model(rest_mv=model.rest_mv, scale_mv=model.scale_mv, char_mv=model.char_mv,
                        tau_ns=model.tau_ns, taps_mv=tuple(taps_mv), offset_mv=offset, loop_mv=loop)
        for code, level in sorted(levels_mv.items()):
            found[hyst, code] = (release_threshold_mv(model_h, factor * level)
                                 - (taps_mv[code] - taps_mv[0]))
    return found


def build(env, folder):
    """The model at the corner (comparator thresholds at hysteresis code 0) and {code: (offset,
    loop)} at every hysteresis code, the loops at the code-0 tap's level."""
    taps_v = spice.run(agree.taps_deck(env), folder, "model_taps")
    taps = [spice.need(taps_v, f"tap{k}")[0] * 1e3 for k in range(16)]
    names = ["lvl_vb", "lvl_strbot", "lvl_sq", "lvl_zero"]
    levels = dict(zip(names, spice.need(taps_v, *names)))
    vth0 = spice.need(taps_v, "vth0")[0]

    found = loops.measure_loops(env, folder, levels, vth0, HYST_CODES)

    points, rest = agree.transfer_points(spice.run(agree.transfer_deck(env), folder, "model_transfer"))
    offset7, loop7 = found[7]
    points = working_range(points, taps[15] + offset7 + loop7 / 2)
    scale, char = fit_transfer(points, rest)

    wave = "tau_wave.txt"
    spice.run(agree.tau_deck(env, levels, wave), folder, "model_tau")
    tau = fit_time_constant(*agree.read_wave(Path(folder) / wave), 200.5e-9)

    offset0, loop0 = found[0]
    model = Model(rest_mv=rest, scale_mv=scale, char_mv=char, tau_ns=tau, taps_mv=tuple(taps),
                  offset_mv=offset0, loop_mv=loop0)
    return model, found


def main():
    env = spice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    model, found = build(env, folder)
    figures = {"tau_ns": model.tau_ns, "rest_mv": model.rest_mv, "scale_mv": model.scale_mv,
               "char_mv": model.char_mv, "nominal_margin_mv": model.taps_mv[0] - model.rest_mv}
    for code, level in TYPICAL_LEVELS_MV.items():
        figures[f"tap{code}_mv"] = model.taps_mv[code]
        figures[f"excess_c{code}_mv"] = burst_excess_mv(model, BURST_FACTOR * level)
    for hyst, (offset, loop) in sorted(found.items()):
        figures[f"h{hyst}_offset_mv"] = offset
        figures[f"h{hyst}_loop_mv"] = loop
        figures[f"h{hyst}_lower_mv"] = offset - loop / 2
    for (hyst, code), value in sorted(thresholds(model, model.taps_mv, found).items()):
        figures[f"release_h{hyst}_c{code}_mv"] = value
    print(f"# model (block runs) at {env['SIGNOFF_CORNER']}: rest {model.rest_mv:.3f} mV, Vc "
          f"{model.scale_mv:.1f} mV, Ax {model.char_mv:.2f} mV, tau {model.tau_ns:.2f} ns; loops at the "
          f"code-0 tap's level; bursts {BURST_NS:g} ns at {BURST_FACTOR} times {TYPICAL_LEVELS_MV} mV, "
          f"window from {WINDOW_NS:g} ns; release thresholds referred to the code-0 rest margin")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"late_release: {error}", file=sys.stderr)
        sys.exit(1)
