"""The `model_agree` bench: the behavioural model's assert level against the transistor chain's.

Run by signoff as a command bench (one corner a run). Model side, from block runs only:
1. taps: the string hung from the squarer's replica level `zero`, with the bias block, at DC; the
   tap selects driven from the rails (the decoder is logic). Tap drops zero - vth at the 16
   codes, and the levels that the other block benches fix their fixtures at.
2. transfer: the squarer into its loads (the filter on `sq`, the string on `zero`), 500 MHz
   through 50 ohm a phase as in benches/sd_burst.sp, the settled drop of `filt` below `zero`
   at a few amplitudes: fitted to dV(A) = d0 + Vc (I0(A/Ax) - 1) (euclos_model.model) over the
   working range, up to the first point whose drop reaches tap 15 plus the upper threshold.
3. tau: the filter alone, on the bias block as a fixture, a 10 mV step at its input at the
   squarer's rest level: a first-order fit.
4. comparator: alone (extracted where its layout is set), the bias block as a fixture as in
   benches/cmp_hyst.sp, its inputs at the code-8 tap's level through the chain's source
   resistances; a static ramp of e = vth - filt at hysteresis code 4 up and down gives the
   upper and lower trips: offset and loop width.
The model's assert level at code k is the amplitude whose modelled drop reaches tap_k plus the
upper threshold.

Transistor side: the whole chain (design/euclos.spice over the cells, comparator extracted), at
threshold code 8 and hysteresis code 4, SD loading an inv_2; a burst of BURST_NS, and its
amplitude bisected to BISECT_DB between a burst that leaves SD low and one that sets it. The
pin amplitude is measured (rms of v(inp) - v(inn)), as on the model side.

Prints err_db = |20 log10(model / transistors)| at code 8 (the locked row's figure, a magnitude
held to a lone max), err_signed_db with its sign, and the model's figures: assert levels at codes
0, 8 and 15, tau, the conversion gain, the comparator's offset and upper threshold.
"""
import math
import sys
from pathlib import Path

from . import cpu, measure, spice
from .model import Model, comparator_thresholds, err_db, fit_time_constant, fit_transfer, working_range

FREQ = 500e6
TRANSFER_EMF_MV = [0, 20, 30, 45, 65, 90, 125, 150, 175, 205, 235]
T_END_NS = 700
WINDOW_NS = (500, 700)
TAU_STEP_MV = 10.0
CODE = 8
HYST = 4
BURST_START_NS = 50        # the chain starts from its operating point: no settling is needed
BURST_NS = 1500
BISECT_DB = 0.05
START_DB = 0.2          # the first bracket: the model's level +/- this, widened while it misses
EMF_PER_PIN = 1.0401    # first guess only (README); each run measures its pin amplitude
RAMP_MV = 12.0          # the comparator's ramp runs from -RAMP_MV to +RAMP_MV and back
RAMP_MV_PER_US = 0.2

SEL = " ".join(f"sel{k}" for k in range(16)) + " " + " ".join(f"seln{k}" for k in range(16))


def header(env, title):
    return (f"* EUCLOS model_agree: {title}, at {env['SIGNOFF_CORNER']}\n"
            f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")


def code_pins(vdd, code, prefix="sel"):
    """Tap selects from the rails: sel_k high and seln_k low for the chosen code only."""
    lines = []
    for k in range(16):
        on = k == code
        lines.append(f"V{prefix}{k} {prefix}{k} 0 {vdd if on else 0}")
        lines.append(f"V{prefix}n{k} {prefix}n{k} 0 {0 if on else vdd}")
    return lines


def hyst_pins(vdd, hyst):
    return [f"Vhyst{b} hyst{b} 0 {vdd if hyst >> b & 1 else 0}" for b in range(3)]


QUIET_INPUTS = ["Vinp sp 0 0.9", "Vinn sn 0 0.9", "Rsp sp inp 50", "Rsn sn inn 50"]


def taps_deck(env):
    """String, bias block and the squarer's replica (inputs quiet) at DC: the 16 tap drops."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [header(env, "tap voltages"), "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             "Xbias vdd 0 iref nb ncgm vb strbot sq hold nh bias", *QUIET_INPUTS,
             "Xsq vdd 0 inp inn vb sq zero squarer",
             f"Xstr vdd 0 zero strbot vth {SEL} hold thr_string", *code_pins(vdd, 0),
             "Xbuf vdd 0 vth vthf nb hold vthf tap_buffer",
             ".control", "set noaskquit"]
    for code in range(16):
        for k in {code, code - 1} - {-1}:
            on = k == code
            lines += [f"alter vsel{k} dc={vdd if on else 0}", f"alter vseln{k} dc={0 if on else vdd}"]
        lines += ["op", f"let tap{code} = v(zero) - v(vthf)", f"print tap{code}",
                  f"let vth{code} = v(vthf)", f"print vth{code}"]
        if code == 0:
            lines += ["let lvl_vb = v(vb)", "let lvl_strbot = v(strbot)", "let lvl_sq = v(sq)",
                      "let lvl_zero = v(zero)", "print lvl_vb", "print lvl_strbot",
                      "print lvl_sq", "print lvl_zero"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer_deck(env):
    """The squarer into its filter (and string) load: settled drop of filt below zero against the
    burst amplitude, 500 MHz through 50 ohm a phase."""
    vdd = float(env["SIGNOFF_VDD"])
    lo, hi = WINDOW_NS
    lines = [header(env, "squarer transfer into the filter"), ".param amp=0", "Vdd vdd 0 {vdd}",
             "Iref vdd iref 10u", "Xbias vdd 0 iref nb ncgm vb strbot sq hold nh bias",
             f"Bp srcp 0 V = 0.9 + 0.5*amp*sin(2*pi*{FREQ:g}*time)",
             f"Bn srcn 0 V = 0.9 - 0.5*amp*sin(2*pi*{FREQ:g}*time)",
             "Rsp srcp inp 50", "Rsn srcn inn 50",
             "Xsq vdd 0 inp inn vb sq zero squarer",
             "Xfilt vdd 0 sq filt nb filt gmc_filter",
             f"Xstr vdd 0 zero strbot vth {SEL} hold thr_string", *code_pins(vdd, CODE),
             "* estimated inter-block wire loads, as in design/euclos.spice",
             "Cw_sq sq 0 5f", "Cw_zero zero 0 5f", "Cw_filt filt 0 5f",
             ".control", "set noaskquit"]
    for i, amp in enumerate(TRANSFER_EMF_MV):
        # no carrier at zero amplitude: the rest state needs no 0.37 ns steps
        lines += [f"alterparam amp={amp * 1e-3:g}", "reset", "save inp inn zero filt",
                  f"tran {'0.37n' if amp else '10n'} {T_END_NS}n",
                  "let din = v(inp) - v(inn)",
                  f"meas tran arms{i} rms din from={lo}n to={hi}n",
                  f"meas tran zero{i} avg v(zero) from={lo}n to={hi}n",
                  f"meas tran filt{i} avg v(filt) from={lo}n to={hi}n", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fixture(levels):
    """The bias block as a fixture: its squarer and string outputs end on sources at their levels."""
    return ["Xbias vdd 0 iref nb ncgm fx_vb fx_strbot fx_sq fx_hold nh bias",
            f"Vfx_vb fx_vb 0 {levels['lvl_vb']:.6f}",
            f"Vfx_strbot fx_strbot 0 {levels['lvl_strbot']:.6f}",
            f"Vfx_sq fx_sq 0 {levels['lvl_sq']:.6f}"]


def tau_deck(env, levels, wave):
    """The filter alone: a 10 mV falling step at its input, at the squarer's rest level."""
    start = levels["lvl_sq"]
    stop = start - TAU_STEP_MV * 1e-3
    lines = [header(env, "filter time constant"), "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             *fixture(levels),
             f"Vin fin 0 PWL(0 {start:.6f} 200n {start:.6f} 201n {stop:.6f})",
             "Xfilt vdd 0 fin filt nb filt gmc_filter", "Cw_filt filt 0 5f",
             ".control", "set noaskquit", "save filt", "tran 0.5n 900n 0 0.5n",
             f"wrdata {wave} v(filt)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(env, levels, cm_v, hyst=HYST):
    """The comparator alone, static loop at one hysteresis code: e = vth - filt ramps from
    -RAMP_MV to +RAMP_MV and back; the trips are e where SD rises and where it falls."""
    vdd = float(env["SIGNOFF_VDD"])
    span_us = 2 * RAMP_MV / RAMP_MV_PER_US
    t1, t2 = 3 + span_us, 3 + 2 * span_us
    lines = [header(env, "comparator static loop"), "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             *fixture(levels), *hyst_pins(vdd, hyst),
             "* inp (vth side) at the code-8 tap's level through the string's ~50 kohm and Cv;",
             "* inn (filt side) = cm - e through the filter's output (a few kohm, Cf to vdd)",
             f"Vcm cm 0 {cm_v:.6f}",
             f"Ve cm ninn PWL(0 {-RAMP_MV}m 3u {-RAMP_MV}m {t1:g}u {RAMP_MV}m {t2:g}u {-RAMP_MV}m)",
             "Rinp cm inp 50k", "Rinn ninn inn 5k", "Cinp inp vdd 1p", "Cinn inn vdd 1.7p",
             "Xcmp vdd 0 inp inn hyst0 hyst1 hyst2 nh ncgm sd comparator",
             "Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2",
             ".control", "set noaskquit", "save cm ninn sd", f"tran 50n {t2:g}u 0 50n",
             "let e = v(cm) - v(ninn)",
             f"meas tran tu when v(sd)={vdd / 2:g} rise=1",
             f"meas tran td when v(sd)={vdd / 2:g} fall=1",
             "meas tran up find e at=tu", "meas tran dn find e at=td",
             "meas tran sd_start max v(sd) from=0 to=2u",
             "print up", "print dn", "print sd_start", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_deck(env, root, emf_mv):
    """The whole chain at threshold code 8 and hysteresis code 4, one burst of emf_mv (EMF,
    peak differential) from BURST_START_NS for BURST_NS; SD loads an inv_2."""
    vdd = float(env["SIGNOFF_VDD"])
    on, end = BURST_START_NS, BURST_START_NS + BURST_NS
    lines = [header(env, f"whole chain, burst {emf_mv:.4f} mV EMF"),
             f".include {root}/design/euclos.spice", "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             *[f"Vthr{b} thr{b} 0 {vdd if CODE >> b & 1 else 0}" for b in range(4)],
             *hyst_pins(vdd, HYST),
             f"Venv env 0 PWL(0 0 {on}n 0 {on + 1}n 1)",
             f"Bp srcp 0 V = 0.9 + 0.5*{emf_mv * 1e-3:.8g}*v(env)*sin(2*pi*{FREQ:g}*time)",
             f"Bn srcn 0 V = 0.9 - 0.5*{emf_mv * 1e-3:.8g}*v(env)*sin(2*pi*{FREQ:g}*time)",
             "Rsp srcp inp 50", "Rsn srcn inn 50",
             "Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos",
             "Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2",
             ".control", "set noaskquit",
             "* once SD is set and the pin amplitude read, the rest of the burst is not needed",
             f"stop when v(sd) > {vdd / 2:g} when time > {on + 800}n",
             "save inp inn sd",
             f"tran 0.37n {end}n",
             "let din = v(inp) - v(inn)",
             f"meas tran arms rms din from={on + 500}n to={on + 800}n",
             f"meas tran sd_pre max v(sd) from=10n to={on}n",
             f"meas tran sd_burst max v(sd) from={on}n",
             "print arms", "print sd_pre", "print sd_burst", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """Two columns (time, value) written by wrdata; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no waveform file {path}")
    times, values = [], []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        try:
            t, v = float(fields[0]), float(fields[1])
        except (IndexError, ValueError) as error:
            raise measure.MeasureError(f"garbled line in {path.name}: {line!r}") from error
        times.append(t)
        values.append(v)
    if len(times) < 10:
        raise measure.MeasureError(f"{path.name} holds {len(times)} samples")
    return times, values


def transfer_points(values):
    """(pin amplitude mV, drop mV) of each signal point, and the drop with no signal."""
    points, rest = [], None
    for i, emf in enumerate(TRANSFER_EMF_MV):
        arms, zero, filt = spice.need(values, f"arms{i}", f"zero{i}", f"filt{i}")
        drop = (zero - filt) * 1e3
        if emf == 0:
            rest = drop
        else:
            points.append((math.sqrt(2) * arms * 1e3, drop))
    if rest is None:
        raise spice.SimulationError("no point at zero amplitude")
    return points, rest


def build_model(env, folder, hyst=HYST):
    """The model's parameters from the corner's block runs (the comparator's loop at hysteresis
    code `hyst`), and the transfer points that it was fitted to."""
    taps_v = spice.run(taps_deck(env), folder, "model_taps")
    taps = [spice.need(taps_v, f"tap{k}")[0] * 1e3 for k in range(16)]
    names = ["lvl_vb", "lvl_strbot", "lvl_sq", "lvl_zero"]
    levels = dict(zip(names, spice.need(taps_v, *names)))
    vth8 = spice.need(taps_v, f"vth{CODE}")[0]

    cmp_v = spice.run(comparator_deck(env, levels, vth8, hyst), folder, f"model_comparator_h{hyst}")
    up, down, sd_start = spice.need(cmp_v, "up", "dn", "sd_start")
    if sd_start > float(env["SIGNOFF_VDD"]) / 2:
        raise spice.SimulationError("the comparator's output starts high below its loop")
    offset, loop = comparator_thresholds(up * 1e3, down * 1e3)

    points, rest = transfer_points(spice.run(transfer_deck(env), folder, "model_transfer"))
    points = working_range(points, taps[15] + offset + loop / 2)
    scale, char = fit_transfer(points, rest)

    wave = "tau_wave.txt"
    spice.run(tau_deck(env, levels, wave), folder, "model_tau")
    tau = fit_time_constant(*read_wave(Path(folder) / wave), 200.5e-9)

    model = Model(rest_mv=rest, scale_mv=scale, char_mv=char, tau_ns=tau, taps_mv=tuple(taps),
                  offset_mv=offset, loop_mv=loop)
    return model, points


def sd_sets(env, root, folder, emf_mv, tag):
    """One whole-chain burst: (SD set during the burst, pin amplitude in mV)."""
    vdd = float(env["SIGNOFF_VDD"])
    values = spice.run(chain_deck(env, root, emf_mv), folder, f"chain_{tag}")
    arms, pre, burst = spice.need(values, "arms", "sd_pre", "sd_burst")
    if pre > vdd / 2:
        raise spice.SimulationError(f"SD is high before the burst ({pre:g} V)")
    return burst > vdd / 2, math.sqrt(2) * arms * 1e3


def bisect_level(sets, start_mv, start_db=START_DB, tol_db=BISECT_DB, widen=4):
    """The amplitude at which sets(amplitude) turns true, to tol_db: a bracket around start_mv,
    widened (at most `widen` times each way, each step twice the last in dB) until its low end
    stays low and its high end sets, then halved in dB. sets returns (bool, anything); returns
    (low, high) of the last bracket."""
    first = 10 ** (start_db / 20)
    lo, hi = start_mv / first, start_mv * first
    step = first
    for _ in range(widen + 1):
        if sets(hi)[0]:
            break
        step *= step
        lo, hi = hi, hi * step
    else:
        raise measure.MeasureError(f"no burst up to {hi:g} mV sets SD")
    step = first
    for _ in range(widen + 1):
        if not sets(lo)[0]:
            break
        step *= step
        hi, lo = lo, lo / step
    else:
        raise measure.MeasureError(f"a burst of {lo:g} mV still sets SD")
    while 20 * math.log10(hi / lo) > tol_db:
        mid = math.sqrt(lo * hi)
        if sets(mid)[0]:
            hi = mid
        else:
            lo = mid
    return lo, hi


def main():
    env = spice.environment()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    model, points = build_model(env, folder)
    model_c8 = model.assert_level_mv(CODE, BURST_NS)
    for amp, drop in points:
        print(f"# transfer (block runs): {amp:8.2f} mV -> {drop:8.3f} mV below zero; "
              f"model {float(model.drop_mv(amp)):8.3f}")
    print(f"# model: rest {model.rest_mv:.3f} mV, Vc {model.scale_mv:.1f} mV, Ax {model.char_mv:.2f} mV, "
          f"tau {model.tau_ns:.2f} ns, offset {model.offset_mv:.3f} mV, loop {model.loop_mv:.3f} mV, "
          f"tap {CODE} {model.taps_mv[CODE]:.3f} mV")

    runs = []

    def sets(emf_mv):
        result = sd_sets(env, root, folder, emf_mv, len(runs))
        runs.append((emf_mv, *result))
        print(f"# chain: burst {emf_mv:8.3f} mV EMF, {result[1]:8.3f} mV at the pins: "
              f"SD {'set' if result[0] else 'low'}")
        return result

    lo, hi = bisect_level(sets, model_c8 * EMF_PER_PIN)
    # The pin amplitude is linear in the EMF: take the ratio from the runs at the bracket's ends.
    ratio = [pin / emf for emf, _, pin in runs if emf in (lo, hi)]
    transistor_c8 = math.sqrt(lo * hi) * sum(ratio) / len(ratio)
    signed = err_db(model_c8, transistor_c8)
    figures = {
        "err_db": abs(signed), "err_signed_db": signed,
        "model_assert_c8_mv": model_c8, "chain_assert_c8_mv": transistor_c8,
        "chain_bracket_db": 20 * math.log10(hi / lo),
        "model_assert_c0_mv": model.assert_level_mv(0, BURST_NS),
        "model_assert_c15_mv": model.assert_level_mv(15, BURST_NS),
        "model_tau_ns": model.tau_ns, "model_gain_per_v": model.gain_per_v,
        "model_offset_mv": model.offset_mv, "model_h_up_mv": model.upper_mv,
        "model_loop_mv": model.loop_mv, "model_rest_mv": model.rest_mv,
    }
    print("# model_*: the behavioural model from block runs (schematic blocks, comparator extracted "
          "where its layout is set); chain_*: the whole transistor chain, comparator extracted")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        cpu.record_command()
