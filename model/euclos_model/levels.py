"""The `levels` bench: assert levels of the 16 threshold codes from the transistor chain.

Run by signoff as a command bench (one corner a run). It simulates, on transistors:
1. the squarer and filter transfer: the whole chain at threshold code 15 with a 500 MHz input at a
   set of amplitudes; each point is the settled drop of filt below zero, against the amplitude
   at inp/inn (from the rms of the pin voltage, so the 50 ohm source's loss is counted);
2. the tap drops: zero - vth at each threshold code (operating points of the whole chain);
3. the comparator's upper threshold at hysteresis code 4: the filter is driven by a slow ramp in
   place of the squarer, vth comes from the real tap of code 8, and the threshold is vth - filt
   where SD rises;
4. the same threshold at hysteresis codes 0 and 7: the loop is centred on the tap, so the
   hysteresis code moves the assert level, most at low threshold codes (the datasheet's assert
   levels at hysteresis codes 0, 4 and 7).
It prints the figures of the `levels` rows and the chain's levels and headroom.
"""
import math
import sys
from pathlib import Path

from . import cpu, measure, spice

AMPLITUDES_MV = [0, 14, 20, 27, 36, 48, 64, 85, 113, 150, 200, 265]
FREQ = 500e6
T_END_NS = 700          # the filter settles within 5 tau + its slewing at the largest drop
WINDOW_NS = (500, 700)  # 100 carrier periods

OTHER_HYST_CODES = (0, 7)   # besides code 4, the rows' code: the datasheet's assert levels
BIAS_PINS = "vdd 0 iref nb ncgm vb strbot sq hold nh"
CMP_EXTRA = ""


def header(env, root):
    return (f"* EUCLOS levels bench at {env['SIGNOFF_CORNER']}\n"
            f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include {root}/design/euclos.spice\n")


def code_sources(vdd, thr, hyst):
    lines = [f"Vthr{b} thr{b} 0 {vdd if thr >> b & 1 else 0}" for b in range(4)]
    lines += [f"Vhyst{b} hyst{b} 0 {vdd if hyst >> b & 1 else 0}" for b in range(3)]
    return lines


def chain_deck(env, root, amplitudes_mv=AMPLITUDES_MV, codes=range(16)):
    """Whole chain: transfer at code 15, then the tap drops at the given codes."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [header(env, root), ".param amp=0", "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             *code_sources(vdd, 15, 4),
             f"Bp srcp 0 V = 0.9 + 0.5*amp*sin(2*pi*{FREQ:g}*time)",
             f"Bn srcn 0 V = 0.9 - 0.5*amp*sin(2*pi*{FREQ:g}*time)",
             "Rsp srcp inp 50", "Rsn srcn inn 50",
             "Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos",
             "Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2",
             ".control", "set noaskquit"]
    lo, hi = WINDOW_NS
    for i, amp in enumerate(amplitudes_mv):
        # no carrier at zero amplitude: the rest state needs no 0.37 ns steps
        lines += [f"alterparam amp={amp * 1e-3:g}", "reset",
                  "save inp inn xdut.zero xdut.filt",
                  f"tran {'0.37n' if amp else '10n'} {T_END_NS}n",
                  "let din = v(inp) - v(inn)",
                  f"meas tran arms{i} rms din from={lo}n to={hi}n",
                  f"meas tran zero{i} avg v(xdut.zero) from={lo}n to={hi}n",
                  f"meas tran filt{i} avg v(xdut.filt) from={lo}n to={hi}n",
                  "destroy all"]
    lines += ["alterparam amp=0", "reset"]  # reset drops alter's changes, so it comes first
    for code in codes:
        lines += [f"alter vthr{b} dc={vdd if code >> b & 1 else 0}" for b in range(4)]
        lines += ["op",
                  f"let tap{code} = v(xdut.zero) - v(xdut.vth)", f"print tap{code}",
                  f"let vth{code} = v(xdut.vth)", f"print vth{code}",
                  f"let vzero{code} = v(xdut.zero)", f"print vzero{code}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_deck(env, root, vth_volts, hyst=4, rate_mv_per_ns=0.005, span_mv=(12, -15)):
    """Comparator upper threshold: the filter input ramps down past vth; SD rises at vth - h_up."""
    vdd = float(env["SIGNOFF_VDD"])
    start, stop = vth_volts + span_mv[0] * 1e-3, vth_volts + span_mv[1] * 1e-3
    t_ramp = (span_mv[0] - span_mv[1]) / rate_mv_per_ns
    lines = [header(env, root), "Vdd vdd 0 {vdd}", "Iref vdd iref 10u", *code_sources(vdd, 8, hyst),
             f"Xbias {BIAS_PINS} {CMP_EXTRA} bias".replace("  ", " "),
             "Vinp sp 0 0.9", "Vinn sn 0 0.9", "Rsp sp inp 50", "Rsn sn inn 50",
             "Xsq vdd 0 inp inn vb sq zero squarer",
             "* The ramp stands in for the squarer output at the filter's input, through 10 kohm.",
             f"Vramp ramp 0 PWL(0 {start:.6f} 200n {start:.6f} {200 + t_ramp:g}n {stop:.6f})",
             "Rramp ramp fin 10k",
             "Xfilt vdd 0 fin filt nb filt gmc_filter",
             "Xdec vdd 0 thr0 thr1 thr2 thr3 " + " ".join(f"sel{k}" for k in range(16)) + " "
             + " ".join(f"seln{k}" for k in range(16)) + " thr_decoder",
             "Xstr vdd 0 zero strbot vth " + " ".join(f"sel{k}" for k in range(16)) + " "
             + " ".join(f"seln{k}" for k in range(16)) + " hold thr_string",
             "Xbuf vdd 0 vth vthf nb hold vthf tap_buffer",
             f"Xcmp vdd 0 vthf filt hyst0 hyst1 hyst2 nh ncgm {CMP_EXTRA} sd comparator".replace("  ", " "),
             "Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2",
             ".control", "set noaskquit",
             "* nothing after SD's rise is read: the run halts there",
             f"stop when v(sd) > {vdd / 2:g}",
             "save sd vth filt",
             f"tran 1n {200 + t_ramp + 100:g}n 0 2n",
             f"meas tran trip when v(sd)={vdd / 2:g} rise=1",
             "meas tran vthtrip find v(vth) at=trip",
             "meas tran filttrip find v(filt) at=trip",
             "let h_up = vthtrip - filttrip", "print h_up",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Saturation margin (Vds - Vdsat) of the device that bounds each input pair's range: the tail at the
# lowest input level, the diode-side input device at the highest (architecture, Levels; D1, D6).
# The filter stays a schematic, so its devices are probed by name. The comparator is simulated
# extracted, where devices are renumbered (design review, L10): its Vds come from node voltages
# (tail t, diode-side drain d1), and each Vdsat from the bias block's device at the same density
# (XMT is the tail unit's copy, W=16 L=4 on ncgm; XM1 is the constant-gm device at the input pair's
# current density, W=16 L=1).
FILTER_TAIL = "@m.xfilt.xt1.msky130_fd_pr__nfet_01v8"
FILTER_INPUT = "@m.xfilt.xm1.msky130_fd_pr__nfet_01v8_lvt"
CMP_TAIL_REPLICA = "@m.xbias.xmt.msky130_fd_pr__nfet_01v8"
CMP_INPUT_REPLICA = "@m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt"
HEADROOM = {
    "filter_low": f"{FILTER_TAIL}[vds] - {FILTER_TAIL}[vdsat]",
    "filter_high": f"{FILTER_INPUT}[vds] - {FILTER_INPUT}[vdsat]",
    "cmp_low": f"v(xcmp.t) - {CMP_TAIL_REPLICA}[vdsat]",
    "cmp_high": f"v(xcmp.d1) - v(xcmp.t) - {CMP_INPUT_REPLICA}[vdsat]",
}


def headroom_deck(env, root, low_v, high_v):
    """Operating points with both pairs' inputs at the code-15 point (threshold code 15, the filter
    driven to that level) and at zero + 50 mV (threshold code 0): Vds - Vdsat of each bounding device."""
    vdd = float(env["SIGNOFF_VDD"])
    deck = threshold_deck(env, root, 1.0).split(".control")[0]
    deck = deck.replace(deck[deck.index("Vramp"):deck.index("Rramp")], "Vramp ramp 0 DC 1.0\n")
    lines = [deck, ".control", "set noaskquit"]
    for tag, code, level in (("low", 15, low_v), ("high", 0, high_v)):
        lines += [f"alter vthr{b} dc={vdd if code >> b & 1 else 0}" for b in range(4)]
        lines += [f"alter vramp dc={level:.6f}", "op"]
        for name, margin in HEADROOM.items():
            if name.endswith(tag):
                lines += [f"let hr_{name} = ({margin}) * 1e3", f"print hr_{name}"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = spice.environment()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    values = spice.run(chain_deck(env, root), folder, "levels_chain")
    points, rest = [], None
    for i, amp in enumerate(AMPLITUDES_MV):
        arms, zero, filt = spice.need(values, f"arms{i}", f"zero{i}", f"filt{i}")
        drop = (zero - filt) * 1e3
        if amp == 0:
            rest = drop
        else:
            points.append((math.sqrt(2) * arms * 1e3, drop))
    if rest is None:
        raise spice.SimulationError("no point at zero amplitude")
    taps = [spice.need(values, f"tap{k}")[0] * 1e3 for k in range(16)]
    vth = [spice.need(values, f"vth{k}")[0] for k in range(16)]
    zero = spice.need(values, "vzero0")[0]
    h_up = spice.need(spice.run(threshold_deck(env, root, vth[8]), folder, "levels_threshold"), "h_up")[0] * 1e3

    levels = measure.assert_levels(points, taps, h_up)
    signal = measure.signal_part(points, rest)
    for amp, drop in points:
        print(f"# transfer: {amp:8.2f} mV -> {drop:8.3f} mV below zero")
    for k, (tap, level) in enumerate(zip(taps, levels)):
        print(f"# code {k:2d}: tap {tap:8.3f} mV below zero, assert level {level:8.2f} mV")
    figures = {
        "assert_c0_mv": levels[0], "assert_c8_mv": levels[8], "assert_c15_mv": levels[15],
        "span_db": measure.span_db(levels), "monotonic": measure.monotonic(levels),
        "filter_lo_mv": taps[0] + h_up,
        "law_error_db": measure.law_error_db(signal, levels[0], levels[15]),
        "step_dev_db": measure.step_deviation_db(levels),
        "h_up_mv": h_up, "rest_drop_mv": rest,
        "zero_v": zero, "code0_point_v": zero - (taps[0] + h_up) * 1e-3,
        "code15_point_v": zero - (taps[15] + h_up) * 1e-3,
    }
    for hyst in OTHER_HYST_CODES:
        h_other = spice.need(spice.run(threshold_deck(env, root, vth[8], hyst=hyst), folder,
                                       f"levels_threshold_h{hyst}"), "h_up")[0] * 1e3
        other = measure.assert_levels(points, taps, h_other)
        figures[f"h_up_h{hyst}_mv"] = h_other
        for code in (0, 8, 15):
            figures[f"assert_c{code}_h{hyst}_mv"] = other[code]
    hr = spice.run(headroom_deck(env, root, figures["code15_point_v"], zero + 0.05), folder, "levels_headroom")
    for name in HEADROOM:
        figures[f"headroom_{name}_mv"] = spice.need(hr, f"hr_{name}")[0]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        cpu.record_command()
