#!/usr/bin/env python3
"""Type out benches/hyst.sp and benches/cmp_offset.sp (regular decks: one ramp per code pair).

Usage: python3 benches/make_hyst.py   (from the repository root; rewrites both decks)

Both decks hold the comparator in its place in the chain: bias, the squarer (for `zero`), the
threshold string through the decoder (vth from the real tap, D9), and the filter, whose input is
driven by a slow triangle about the selected tap in place of the squarer's output. The comparator
input difference is read as vth - filt where SD rises (upper threshold, > 0) and falls (lower
threshold, < 0); the loop is their difference and the offset their mean.
"""
from pathlib import Path

RATE_MV_PER_NS = 0.01
HALF_SPAN_MV = 20.0
T0_NS = 300.0                    # settle first
# Largest step 4 ns (0.04 mV of ramp): at ss_hot every one of the 24 loops came within 0.1 mV of a
# 2 ns run, the 2 ns run's own scatter from code to code, for half the CPU time (docs/failures.md).
MAX_STEP_NS = 4
T_HALF_NS = 2 * HALF_SPAN_MV / RATE_MV_PER_NS
THR_CODES = (0, 8, 15)
CPU_LINE = "shell $ROOT/build/venv/bin/python -m euclos_model.cpu"

COMMON = """\
.include ../design/euclos.spice
.param vdd=1.8
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
* code pins: logic levels from the supply, set by the bit sources (0 or 1) that the runs alter
Vt0 t0 0 {t0}
Vt1 t1 0 {t1}
Vt2 t2 0 {t2}
Vt3 t3 0 {t3}
Vh0 h0 0 {h0}
Vh1 h1 0 {h1}
Vh2 h2 0 {h2}
Ethr0 thr0 0 t0 0 {{vdd}}
Ethr1 thr1 0 t1 0 {{vdd}}
Ethr2 thr2 0 t2 0 {{vdd}}
Ethr3 thr3 0 t3 0 {{vdd}}
Ehyst0 hyst0 0 h0 0 {{vdd}}
Ehyst1 hyst1 0 h1 0 {{vdd}}
Ehyst2 hyst2 0 h2 0 {{vdd}}
Xbias vdd 0 iref nb ncgm vb strbot sq hold nh bias
* the squarer at rest gives zero (its inputs held at common mode through 50 ohm)
Vin0 sp 0 0.9
Rsp sp inp 50
Rsn sp inn 50
Xsq vdd 0 inp inn vb sq zero squarer
Xdec vdd 0 thr0 thr1 thr2 thr3 {sel} {seln} thr_decoder
Xstr vdd 0 zero strbot vth {sel} {seln} hold thr_string
* the stimulus in place of the squarer output: the buffered tap level plus a triangle, through 10 kohm
Vtri tri 0 PWL(0 {span}m {t0n}n {span}m {t1n}n -{span}m {t2n}n {span}m)
Bfin fdrv 0 V = v(vthf) + v(tri)
Rfin fdrv fin 10k
Xfilt vdd 0 fin filt nb filt gmc_filter
Xbuf vdd 0 vth vthf nb hold vthf tap_buffer
Xcmp vdd 0 vthf filt hyst0 hyst1 hyst2 nh ncgm sd comparator
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
* half the supply: the logic threshold at which SD is read
Ehalf hv 0 vdd 0 0.5
"""


def bits(value, count):
    return [value >> b & 1 for b in range(count)]


def common(thr, hyst, mismatch=False):
    sel = " ".join(f"sel{k}" for k in range(16))
    seln = " ".join(f"seln{k}" for k in range(16))
    t, h = bits(thr, 4), bits(hyst, 3)
    text = COMMON.format(t0=t[0], t1=t[1], t2=t[2], t3=t[3], h0=h[0], h1=h[1], h2=h[2], sel=sel, seln=seln,
                         span=f"{HALF_SPAN_MV:g}", t0n=f"{T0_NS:g}", t1n=f"{T0_NS + T_HALF_NS:g}",
                         t2n=f"{T0_NS + 2 * T_HALF_NS:g}")
    return (".param mc_mm_switch=1\n" if mismatch else "") + text


def ramp_lines(tag):
    """One down/up ramp. It halts at SD's first rise, then runs on to its first fall and ends
    there: the rest of the ramp holds no trip."""
    stop = T0_NS + 2 * T_HALF_NS
    # delete all drops the save list with the stops, so each ramp names its vectors again
    return ["save sd vthf filt hv",
            "stop when v(sd) > v(hv)",
            f"tran 1n {stop:g}n 0 {MAX_STEP_NS}n",
            f"if time[length(time) - 1] lt {(stop - 0.001) * 1e-9:.9g}",
            "  delete all",
            "  stop when v(sd) < v(hv)",
            "  resume",
            "end",
            "delete all",
            "let e = v(vthf) - v(filt)",
            f"meas tran tr_{tag} when v(sd)=v(hv) rise=1",
            f"meas tran tf_{tag} when v(sd)=v(hv) fall=1",
            f"meas tran up_{tag} find e at=tr_{tag}",
            f"meas tran dn_{tag} find e at=tf_{tag}",
            f"let loop_{tag}_mv = (up_{tag} - dn_{tag}) * 1e3",
            f"let mid_{tag}_mv = (up_{tag} + dn_{tag}) / 2 * 1e3"]


def hyst_deck():
    out = ["* hyst: the comparator's hysteresis at its input, in its place in the chain (typed out by",
           "* benches/make_hyst.py; rerun it rather than editing). Up/down ramps at 0.01 mV/ns at",
           "* hysteresis codes 0-7, at the tap levels of threshold codes 0, 8 and 15. Prints the loop",
           "* width at each pair of codes (loop_THR_HYST_mv); benches/hyst_steps.py then prints",
           "* step_min_mv / step_max_mv, the smallest and largest widening of the loop per code step,",
           "* and mean_step_min_mv / mean_step_max_mv, the widening from code 0 to 7 over seven steps.",
           common(THR_CODES[0], 0).rstrip(),
           ".control",
           "save sd vthf filt hv"]
    for thr in THR_CODES:
        for b, bit in enumerate(bits(thr, 4)):
            out.append(f"alter vt{b} dc={bit}")
        for hyst in range(8):
            for b, bit in enumerate(bits(hyst, 3)):
                out.append(f"alter vh{b} dc={bit}")
            tag = f"{thr}_{hyst}"
            out += ramp_lines(tag)
            out += [f"print loop_{tag}_mv", "destroy all"]
    out += [CPU_LINE, ".endc", ".end"]
    return "\n".join(out) + "\n"


def offset_deck():
    out = ["* cmp_offset: the comparator's input offset under mismatch (one sample a run; the row draws",
           "* 30), in its place in the chain as in the hyst bench (typed out by benches/make_hyst.py).",
           "* Threshold code 8, hysteresis code 4: one down/up ramp at 0.01 mV/ns about the tap; the",
           "* offset is the mean of the upper and lower thresholds in vthf - filt, in mV.",
           common(8, 4, mismatch=True).rstrip(),
           ".control", "save sd vthf filt hv"]
    out += ramp_lines("8_4")
    out += ["let offset_mv = mid_8_4_mv", "let loop_mv = loop_8_4_mv", "print offset_mv", "print loop_mv",
            CPU_LINE, ".endc", ".end"]
    return "\n".join(out) + "\n"


def main():
    here = Path(__file__).parent
    (here / "hyst.sp").write_text(hyst_deck())
    (here / "cmp_offset.sp").write_text(offset_deck())


if __name__ == "__main__":
    main()
