#!/usr/bin/env python3
"""Type out benches/cmp_hyst.sp: the comparator's static hysteresis loop, the block alone.

Usage: python3 benches/make_cmp_hyst.py   (from the repository root; rewrites the deck)

The deck holds the comparator (extracted wherever its layout is set) biased by the bias block's
own netlist as a fixture, and ramps e = v(inp) - v(inn) slowly up then down, at hysteresis codes
0 to 7 and three input common modes. The ramp is slow against the comparator's regeneration (it
trips within a few hundred ns of its fold even at code 0), so the trips are those of the static
loop: halving the rate (tt, commit 64f47f4) moved the loop widths at codes 1-7 by 0.014 mV at most
and took the code-0 loop from 0.055 mV to zero. (A DC sweep was tried first: it
fell back on gmin stepping at nearly every point and lost the output's state.) benches/cmp_hyst_steps.py reads the trips and prints the loop widths
and step_dev_mv.
"""
from pathlib import Path

RATE_MV_PER_US = 0.1   # ramp rate of e; halved, the loops at codes 1-7 moved by 0.014 mV at most
TMAX_NS = 50           # largest time step: 5 uV of e at this rate
SETTLE_US = 3          # held at the start of the ramp
MARGIN_MV = 3.0        # ramp half span: the expected half loop (1 mV a code) plus this
BASE_CODE = 0.5        # the comparator's fixed half unit: the loop is that of code + 1/2

# Common modes of the comparator's inputs at each corner: the code-0 point (the highest tap less
# the upper threshold), the code-15 point (the lowest) and their middle, from the levels run
# (README, "Levels and headroom"). The deck tells the corner from vdd and the temperature.
POINTS = {  # corner: (code-0 point, code-15 point), volts; levels at the four corners on 5968b0c
    "tt": (1.1815, 0.8864),
    "ss_hot": (0.8587, 0.5902),
    "ss_cold": (1.1424, 0.8672),
    "ff_cold": (1.4397, 1.1284),
}

HEAD = """\
* cmp_hyst: the comparator's STATIC hysteresis loop, the comparator alone (extracted wherever its
* layout is set), at hysteresis codes 0 to 7 and three input common modes (typed out by
* benches/make_cmp_hyst.py; rerun it rather than editing).
* Fixture: the bias block's own netlist (xschem's, from make netlists), fed 10 uA into iref as in
* the chain; it makes nb (DAC units) and ncgm (tail units); its squarer and string outputs end on
* sources at their chain levels. Inputs through source resistances like the chain's: inp from the
* string tap (~50 kohm of string and transmission gate, Cv 1 pF), inn from the filter's follower
* output (a few kohm, Cf 1.7 pF to vdd).
* Method: e = v(inp) - v(inn) (the source's, ahead of the resistors) ramps at {rate} mV/us from
* below the loop to above it and back; the output's state is carried, and at this rate the trips
* are those of the static loop (halving the rate moved the widths at codes 1-7 by 0.014 mV at most,
* and the code-0 loop from 0.055 mV to zero, at tt). Prints
* up_CM_K and dn_CM_K (V), the upper and lower trips in e at common mode CM (0: the code-0 point, 1: the middle, 2: the code-15 point) and code K;
* benches/cmp_hyst_steps.py then prints the loop widths and step_dev_mv.
* Each ramp halts at out's first rise (stop when), then runs on to out's first fall and ends
* there: the rest of the ramp holds no trip. A comparator with no positive feedback left chatters
* at its trip for as long as the ramp stays near it (with the hysteresis pair's drains swapped,
* a run without the halt had done 6 of the 24 ramps in 13 minutes at tt); halted at its first
* fall, its loop reads about zero, and that run takes 2 minutes.
.include ../build/xschem/bias.spice
.param vdd=1.8
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Xbias vdd 0 iref nb ncgm id_sq is_str is_dum hold nh bias
Vsq id_sq 0 0.55
Vstr is_str 0 0.9
Vdum is_dum 0 0.9
* code pins (0 or vdd)
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Eh0 hyst0 0 h0 0 {{vdd}}
Eh1 hyst1 0 h1 0 {{vdd}}
Eh2 hyst2 0 h2 0 {{vdd}}
* common mode: the corner told from vdd and temper (levels run, README), the point by vsel
Vsel sel 0 0
Btemp tk 0 V = temper
Bcm cm 0 V = {cm}
* inp = the tap level; inn = cm - e
Ve cm ninn PWL(0 0)
Rinp cm inp 50k
Rinn ninn inn 5k
Cinp inp vdd 1p
Cinn inn vdd 1.7p
Xcmp vdd 0 inp inn hyst0 hyst1 hyst2 nh ncgm out comparator
* out drives one inverter gate in the chain
Cout out 0 5f
Ehalf hv 0 vdd 0 0.5
.control
set noaskquit
"""


def corner_expr():
    """B-source expression of the common mode: v(sel) 0, 1, 2 picks the code-0 point, the middle
    or the code-15 point of the corner that vdd and temper name."""
    def pick(corner):
        hi, lo = POINTS[corner]
        mid = (hi + lo) / 2
        return f"(v(sel) < 0.5 ? {hi:.4f} : (v(sel) < 1.5 ? {mid:.4f} : {lo:.4f}))"
    return (f"v(vdd) > 1.9 ? {pick('ff_cold')} : (v(vdd) > 1.7 ? {pick('tt')} : "
            f"(v(tk) > 50 ? {pick('ss_hot')} : {pick('ss_cold')}))")


def main():
    lines = [HEAD.format(rate=f"{RATE_MV_PER_US:g}", cm=corner_expr())]
    for cm in range(3):
        for code in range(8):
            tag = f"{cm}_{code}"
            span = (code + BASE_CODE + MARGIN_MV) * 1e-3
            lines += [f"alter vsel dc={cm}"]
            lines += [f"alter vh{b} dc={code >> b & 1}" for b in range(3)]
            t_half = 2 * span * 1e3 / RATE_MV_PER_US          # us
            t1, t2 = SETTLE_US, SETTLE_US + t_half
            lines += [f"alter @ve[pwl] = [ 0 {-span:g} {t1:g}e-6 {-span:g} {t2:g}e-6 {span:g} {t2 + t_half:g}e-6 {-span:g} ]",
                      "stop when v(out) > v(hv)",
                      f"tran {TMAX_NS}n {t2 + t_half:g}u 0 {TMAX_NS}n",
                      f"if time[length(time) - 1] lt {t2 + t_half - 0.001:g}e-6",
                      "  delete all",
                      "  stop when v(out) < v(hv)",
                      "  resume",
                      "end",
                      "let e = v(cm) - v(ninn)",
                      f"meas tran tu_{tag} when v(out)=v(hv) rise=1",
                      f"meas tran td_{tag} when v(out)=v(hv) fall=1",
                      f"meas tran up_{tag} find e at=tu_{tag}",
                      f"meas tran dn_{tag} find e at=td_{tag}",
                      f"print up_{tag}", f"print dn_{tag}",
                      "destroy all", "delete all"]
    lines += [".endc", ".end", ""]
    Path("benches/cmp_hyst.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
