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
loops at hysteresis codes 0-7 (euclos_model.loops) at the code-0 tap's level. As a check, the
chain from its blocks (no mismatch) is released after the code-0 burst at hysteresis code 4 with
its margin lowered by a source in series with the comparator's tap input, bisected to the margin
at which SD clears just as the window opens: chain_shift_mv is how far that lies above the
model's threshold (the squarer's recovery and the comparator's delay, which the model leaves out).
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

# The check on the chain: its own release at one hysteresis code, bisected
CHECK_HYST = 4
CHECK_STEP_MV = 0.05
BURST_START_NS = 200.0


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


def chain_release_deck(env, shift_mv, hyst=CHECK_HYST, amp_mv=None):
    """The chain from its blocks at threshold code 0 with a source in series with the comparator's
    tap input, so that the comparator sees the rest margin less shift_mv; one burst of amp_mv at
    the pins (default: the release rows' code-0 burst). Prints the margin that the comparator
    sees at rest and SD before the burst, at its end and when the window opens."""
    vdd = float(env["SIGNOFF_VDD"])
    amp_mv = BURST_FACTOR * TYPICAL_LEVELS_MV[0] if amp_mv is None else amp_mv
    emf = amp_mv * 1e-3 * agree.EMF_PER_PIN
    on, off = BURST_START_NS, BURST_START_NS + BURST_NS
    opens = off + WINDOW_NS
    lines = [agree.header(env, f"chain release, margin less {shift_mv:.3f} mV"),
             "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             "Xbias vdd 0 iref nb ncgm vb strbot sq hold nh bias",
             f"Venv env 0 PWL(0 0 {on:g}n 0 {on + 1:g}n 1 {off:g}n 1 {off + 1:g}n 0)",
             f"Bp srcp 0 V = 0.9 + 0.5*{emf:.8g}*v(env)*sin(2*pi*500e6*time)",
             f"Bn srcn 0 V = 0.9 - 0.5*{emf:.8g}*v(env)*sin(2*pi*500e6*time)",
             "Rsp srcp inp 50", "Rsn srcn inn 50",
             "Xsq vdd 0 inp inn vb sq zero squarer", "Xfilt vdd 0 sq filt nb filt gmc_filter",
             f"Xstr vdd 0 zero strbot vth {agree.SEL} hold thr_string", *agree.code_pins(vdd, 0),
             "Xbuf vdd 0 vth vthf nb hold vthf tap_buffer",
             f"Vshift vthc vthf {shift_mv:.4f}m", *agree.hyst_pins(vdd, hyst),
             "Xcmp vdd 0 vthc filt hyst0 hyst1 hyst2 nh ncgm sd comparator",
             "Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2",
             "* estimated inter-block wire loads, as in design/euclos.spice",
             *[f"Cw_{net} {net} 0 5f" for net in ("sq", "zero", "filt", "vth", "vthf", "vb", "nb", "ncgm", "strbot")],
             ".control", "set noaskquit", "save v(filt) v(vthc) v(sd)", f"tran 0.37n {opens + 10:g}n",
             "let m = v(filt) - v(vthc)", f"meas tran mrest avg m from=100n to={on:g}n",
             f"meas tran sd_pre max v(sd) from=10n to={on:g}n",
             f"meas tran sd_burst find v(sd) at={off:g}n",
             f"meas tran sd_window find v(sd) at={opens:g}n",
             "print mrest sd_pre sd_burst sd_window", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_release_threshold(env, folder, guess_margin_mv, model_threshold_mv, hyst=CHECK_HYST):
    """The rest margin at which the chain, from its blocks and with no mismatch, clears SD just as
    the window opens after the code-0 burst: the comparator's margin is lowered by a series source
    and bisected to CHECK_STEP_MV, starting from the model's threshold. Returns (threshold, runs)."""
    vdd = float(env["SIGNOFF_VDD"])
    runs = []
    nominal = [guess_margin_mv]

    def late(margin_mv):
        # The first run measures the chain's own rest margin; later shifts are taken from it.
        shift = nominal[0] - margin_mv
        values = spice.run(chain_release_deck(env, shift, hyst), folder, f"chain_release_{len(runs)}")
        rest, pre, burst, window = spice.need(values, "mrest", "sd_pre", "sd_burst", "sd_window")
        if pre > vdd / 2 or burst < vdd / 2:
            raise spice.SimulationError(f"SD is not low at rest and set by the burst (margin {rest * 1e3:.3f} mV)")
        nominal[0] = rest * 1e3 + shift
        runs.append((rest * 1e3, window > vdd / 2))
        return rest * 1e3, window > vdd / 2

    low, high = model_threshold_mv, model_threshold_mv + 2.5
    for _ in range(4):
        low_seen, is_late = late(low)
        if is_late:
            break
        low -= 2.0
    else:
        raise measure.MeasureError("the chain clears in time well below the model's threshold")
    for _ in range(4):
        high_seen, is_late = late(high)
        if not is_late:
            break
        high += 2.5
    else:
        raise measure.MeasureError("the chain stays set well above the model's threshold")
    while high_seen - low_seen > CHECK_STEP_MV:
        seen, is_late = late((low_seen + high_seen) / 2)
        if is_late:
            low_seen = seen
        else:
            high_seen = seen
    return (low_seen + high_seen) / 2, runs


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
    model_threshold = thresholds(model, model.taps_mv, {CHECK_HYST: found[CHECK_HYST]},
                                 {0: TYPICAL_LEVELS_MV[0]})[CHECK_HYST, 0]
    chain_threshold, runs = chain_release_threshold(env, folder, model.taps_mv[0] - model.rest_mv,
                                                    model_threshold)
    for margin_mv, is_late in runs:
        print(f"# chain, hysteresis code {CHECK_HYST}: margin {margin_mv:.3f} mV, "
              f"{'still set' if is_late else 'cleared'} {WINDOW_NS:g} ns after the burst")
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
    figures[f"chain_release_h{CHECK_HYST}_mv"] = chain_threshold
    figures["chain_shift_mv"] = chain_threshold - model_threshold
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
