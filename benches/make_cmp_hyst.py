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
and step_dev_mv. Codes 1-7 ramp slowly only near the trips that the code below foretells.
"""
from pathlib import Path

RATE_MV_PER_US = 0.1   # ramp rate of e; halved, the loops at codes 1-7 moved by 0.014 mV at most
TMAX_NS = 50           # largest time step: 5 uV of e at this rate
SETTLE_US = 3          # held at the start of the ramp
MARGIN_MV = 3.0        # ramp half span: the expected half loop (1 mV a code) plus this
BASE_CODE = 0.5        # the comparator's fixed half unit: the loop is that of code + 1/2
# Codes 1-7 ramp slowly only near the trips: a trip is expected 1 mV beyond the code below's
# (half a nominal step), and the ramp runs at FAST_MV_PER_US up to WINDOW_MV short of it, then
# at RATE_MV_PER_US to WINDOW_MV past it. A trip less than GUARD_MV into its slow stretch, or
# outside it, sends the code back to the whole slow ramp.
HALF_STEP_MV = 1.0
WINDOW_MV = 0.5
GUARD_MV = 0.25
FAST_MV_PER_US = 1.0
CPU_LINE = "shell $ROOT/build/venv/bin/python -m euclos_model.cpu"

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
* Codes 1-7 take the slow rate only within 0.5 mV of each trip that the code below foretells (its
* trip moved out by half a 2 mV step), and 1 mV/us elsewhere, at least 2.5 us of slow ramp ahead
* of each trip. A trip outside those stretches sends that code back to the whole slow ramp. At
* ss_cold the 48 trips moved by 6 uV at most against the whole ramp (step_dev_mv 0.2110 against
* 0.2097 mV on 1730f4a), in a quarter of the CPU time.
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


def full_ramp(cm, code):
    """The whole slow ramp from below the loop to above it and back, halted at out's first fall."""
    span = (code + BASE_CODE + MARGIN_MV) * 1e-3
    t_half = 2 * span * 1e3 / RATE_MV_PER_US          # us
    t1, t2 = SETTLE_US, SETTLE_US + t_half
    return [f"alter @ve[pwl] = [ 0 {-span:g} {t1:g}e-6 {-span:g} {t2:g}e-6 {span:g} {t2 + t_half:g}e-6 {-span:g} ]",
            "save out hv cm ninn",
            "stop when v(out) > v(hv)",
            f"tran {TMAX_NS}n {t2 + t_half:g}u 0 {TMAX_NS}n",
            f"if time[length(time) - 1] lt {t2 + t_half - 0.001:g}e-6",
            "  delete all",
            "  stop when v(out) < v(hv)",
            "  resume",
            "end",
            "delete all"]


def next_window(code):
    """From this code's trips (vectors up_CM_K and dn_CM_K of the current plot), the times and
    levels of the next code's windowed ramp, kept as plain variables, which outlive the plot that
    destroy removes."""
    span = (code + 1 + BASE_CODE + MARGIN_MV) * 1e-3
    fast, slow = FAST_MV_PER_US * 1e3, RATE_MV_PER_US * 1e3       # V/s
    window, guard = WINDOW_MV * 1e-3, GUARD_MV * 1e-3
    values = [("up_x", f"up_trip + {HALF_STEP_MV * 1e-3:g}"),
              ("dn_x", f"dn_trip - {HALF_STEP_MV * 1e-3:g}"),
              ("e_0", f"dn_x - {2 * window:g}"),
              ("e_1", f"up_x - {window:g}"), ("e_2", f"up_x + {window:g}"),
              ("e_3", f"dn_x + {window:g}"), ("e_4", f"dn_x - {window:g}"),
              ("t_1", f"{SETTLE_US:g}e-6 + (e_1 - e_0) / {fast:g}"),
              ("t_2", f"t_1 + {2 * window / slow:g}"),
              ("t_3", f"t_2 + (e_2 - e_3) / {fast:g}"),
              ("t_4", f"t_3 + {2 * window / slow:g}"),
              ("t_5", f"t_4 + ({span:g} - e_4) / {fast:g}"),
              ("t_6", f"t_5 + {2 * span:g} / {fast:g}"),
              ("t_1g", f"t_1 + {guard / slow:g}"), ("t_3g", f"t_3 + {guard / slow:g}"),
              ("t_6s", "t_6 - 1e-9")]
    lines = []
    for name, expression in values:
        lines += [f"let {name} = {expression}", f"set {name} = \"$&{name}\""]
    return lines


def windowed_ramp(cm, code):
    """Fast, then slow through the expected upper trip, fast back, then slow through the expected
    lower trip; the whole slow ramp again if either trip is not well inside its slow stretch.
    After the last slow stretch the ramp runs fast past the full span both ways, so that out
    rises and falls in every run and no measure fails."""
    tag = f"{cm}_{code}"
    span = (code + BASE_CODE + MARGIN_MV) * 1e-3
    return ["alter @ve[pwl] = [ 0 $e_0 " + f"{SETTLE_US:g}e-6" + " $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 "
            f"$t_4 $e_4 $t_5 {span:g} $t_6 {-span:g} ]",
            "save out hv cm ninn",
            "stop when v(out) > v(hv)",
            f"tran {TMAX_NS}n $t_6 0 {TMAX_NS}n",
            "if time[length(time) - 1] lt $t_6s",
            "  delete all",
            "  stop when v(out) < v(hv)",
            "  resume",
            "end",
            "delete all",
            f"meas tran tu_{tag} when v(out)=v(hv) rise=1",
            f"meas tran td_{tag} when v(out)=v(hv) fall=1",
            f"let in_window = (tu_{tag} ge $t_1g) & (tu_{tag} le $t_2) & (td_{tag} ge $t_3g) & (td_{tag} le $t_4)",
            "if in_window",
            f"  echo windowed ramp at common mode {cm}, code {code}",
            "else",
            f"  echo whole ramp at common mode {cm}, code {code}: a trip fell outside its window",
            "  destroy all",
            *["  " + line for line in full_ramp(cm, code)],
            "end"]


def main():
    lines = [HEAD.format(rate=f"{RATE_MV_PER_US:g}", cm=corner_expr())]
    for cm in range(3):
        for code in range(8):
            tag = f"{cm}_{code}"
            lines += [f"alter vsel dc={cm}"]
            lines += [f"alter vh{b} dc={code >> b & 1}" for b in range(3)]
            lines += full_ramp(cm, code) if code == 0 else windowed_ramp(cm, code)
            lines += ["let e = v(cm) - v(ninn)",
                      f"meas tran tu_{tag} when v(out)=v(hv) rise=1",
                      f"meas tran td_{tag} when v(out)=v(hv) fall=1",
                      f"meas tran up_{tag} find e at=tu_{tag}",
                      f"meas tran dn_{tag} find e at=td_{tag}",
                      f"print up_{tag}", f"print dn_{tag}"]
            if code < 7:
                lines += [f"let up_trip = up_{tag}", f"let dn_trip = dn_{tag}", *next_window(code)]
            lines += ["destroy all", "delete all"]
    lines += [CPU_LINE, ".endc", ".end", ""]
    Path("benches/cmp_hyst.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
