"""The `zero_sigma` record: which devices set the zero level's mismatch, seen at the filter output.

With no input, the filter output `filt` rests near `zero`, and SD's margins at threshold code 0 are
measured from the selected tap `vth`: margin = v(filt) - v(vth). Its spread under mismatch is the
sum of each device's own random shift S_i * sigma_i, taken as independent (root sum of squares):

    S_i      d(margin)/d(Vt_i) for a MOS (its threshold moved by 1 mV through the BSIM4 instance
             parameter delvto), d(margin)/d(R_i/R_i) for a resistor (its body moved by 1 %), from
             operating points of the whole chain at threshold code 0, hysteresis code 4, no input;
    sigma_i  the spread of that device's own gate-source voltage at its own drain current (MOS), or
             of its resistance (resistors), over fixed-seed mismatch samples of the device alone,
             drawn by the kit's mismatch models (MC_MM_SWITCH = 1, `.option seed` = 1..N).

It prints each contribution (contrib_LABEL_mv), sigma_total_mv (the root sum of squares), and the
sensitivities and sigmas behind them. Run by signoff as a command bench at one corner (no samples:
the mismatch draws are its own); `make zero-sigma` writes records/zero_sigma.md from its output.
The comparator's own offset is a separate row (cmp_offset) and is not counted here.
"""
import math
import sys
from pathlib import Path

from . import measure, spice

SAMPLES = 40          # fixed seeds 1..40 for each device's own spread
DVT_V = 1e-3          # threshold step for the MOS sensitivities
DR_REL = 0.01         # relative resistance step for the resistor sensitivities

# (label, instance path in the chain deck, kit device, kind, W or w, L or l, fingers)
# The squarer's pair against its four replica copies, the two Is sinks (string and dummy) under their
# cascodes, the filter's pair and mirror, RL against the four RL' copies, and the string's first segment.
DEVICES = [
    ("sq_m1", "xdut.xsq.xm1", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m2", "xdut.xsq.xm2", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4a", "xdut.xsq.xm4a", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4b", "xdut.xsq.xm4b", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4c", "xdut.xsq.xm4c", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4d", "xdut.xsq.xm4d", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4e", "xdut.xsq.xm4e", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4f", "xdut.xsq.xm4f", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4g", "xdut.xsq.xm4g", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("sq_m4h", "xdut.xsq.xm4h", "sky130_fd_pr__nfet_01v8", "nmos", 200, 0.5, 2),
    ("is_str0", "xdut.xbias.xms0", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_str1", "xdut.xbias.xms1", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_str2", "xdut.xbias.xms2", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_str3", "xdut.xbias.xms3", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_str4", "xdut.xbias.xms4", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_str5", "xdut.xbias.xms5", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_str6", "xdut.xbias.xms6", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_str7", "xdut.xbias.xms7", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_dum0", "xdut.xbias.xmd0", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("is_dum1", "xdut.xbias.xmd1", "sky130_fd_pr__nfet_01v8", "nmos", 8, 2, 1),
    ("filt_m1", "xdut.xfilt.xm1", "sky130_fd_pr__nfet_01v8_lvt", "nmos", 15, 4, 1),
    ("filt_m2", "xdut.xfilt.xm2", "sky130_fd_pr__nfet_01v8_lvt", "nmos", 15, 4, 1),
    ("filt_m3", "xdut.xfilt.xm3", "sky130_fd_pr__pfet_01v8_lvt", "pmos", 24, 3, 1),
    ("filt_m4", "xdut.xfilt.xm4", "sky130_fd_pr__pfet_01v8_lvt", "pmos", 24, 3, 1),
    ("sq_rl", "xdut.xsq.xrl", "sky130_fd_pr__res_high_po", "res", 2, 200, 1),
    ("sq_rlp0", "xdut.xsq.xrlp0", "sky130_fd_pr__res_high_po", "res", 2, 200, 1),
    ("sq_rlp1", "xdut.xsq.xrlp1", "sky130_fd_pr__res_high_po", "res", 2, 200, 1),
    ("sq_rlp2", "xdut.xsq.xrlp2", "sky130_fd_pr__res_high_po", "res", 2, 200, 1),
    ("sq_rlp3", "xdut.xsq.xrlp3", "sky130_fd_pr__res_high_po", "res", 2, 200, 1),
    ("str_r0", "xdut.xstr.xr0_0", "sky130_fd_pr__res_high_po", "res", 1, 23.111, 1),
]


def mos_probe(path, device):
    return f"@m.{path}.m{device}"


def res_probe(path):
    return f"@r.{path}.rbody"


def chain_deck(env, root):
    """Operating points of the chain at rest: nominal, then each device moved alone."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* EUCLOS zero_sigma sensitivities at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {root}/design/euclos.spice",
             "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             *[f"Vthr{b} thr{b} 0 0" for b in range(4)],
             "Vhyst0 hyst0 0 0", "Vhyst1 hyst1 0 0", f"Vhyst2 hyst2 0 {vdd}",
             "Vcm cm 0 0.9", "Rsp cm inp 50", "Rsn cm inn 50",
             "Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos",
             "Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2",
             ".control", "set noaskquit", "op",
             "let margin_0 = v(xdut.filt) - v(xdut.vthf)", "print margin_0"]
    for label, path, device, kind, *_ in DEVICES:
        if kind == "res":
            probe = res_probe(path)
            lines += [f"let r0_{label} = {probe}[resistance]", f"let r1_{label} = r0_{label} * {1 + DR_REL:g}",
                      f"set r0s_{label} = $&r0_{label}",
                      f"alter {probe}[resistance] = $&r1_{label}", "op",
                      f"let margin_{label} = v(xdut.filt) - v(xdut.vthf)", f"print margin_{label}",
                      f"alter {probe}[resistance] = $r0s_{label}"]
        else:
            probe = mos_probe(path, device)
            lines += ["op", f"let id_{label} = abs({probe}[id])", f"print id_{label}",
                      f"let d0_{label} = {probe}[delvto]", f"let d1_{label} = d0_{label} + {DVT_V:g}",
                      f"set d0s_{label} = $&d0_{label}",
                      f"alter {probe}[delvto] = $&d1_{label}", "op",
                      f"let margin_{label} = v(xdut.filt) - v(xdut.vthf)", f"print margin_{label}",
                      f"alter {probe}[delvto] = $d0s_{label}"]
    lines += ["op", "let margin_end = v(xdut.filt) - v(xdut.vthf)", "print margin_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch switched on and the given seed (the first
    definition of a .param is the one that holds, so the header's own lines are rewritten)."""
    lines, switched, seeded = [], False, False
    for line in header_text.splitlines():
        key = line.strip().lower().replace(" ", "")
        if key.startswith(".parammc_mm_switch="):
            line, switched = ".param MC_MM_SWITCH=1", True
        elif key.startswith(".optionseed="):
            line, seeded = f".option seed={seed}", True
        lines.append(line)
    if not (switched and seeded):
        raise spice.SimulationError("the corner header has no MC_MM_SWITCH or seed line to set")
    return "\n".join(lines) + "\n"


def device_deck(header_text, seed, currents, vdd):
    """Each device alone, as a diode at its own chain current (MOS) or carrying 10 uA (resistor),
    with the kit's mismatch on and a fixed seed: prints its gate-source voltage or resistance."""
    lines = [f"* EUCLOS zero_sigma device spreads, seed {seed}", mismatch_header(header_text, seed).rstrip(),
             f"Vdd vdd 0 {vdd:g}"]
    prints = []
    for label, _, device, kind, w, l, nf in DEVICES:
        if kind == "nmos":
            lines += [f"I{label} vdd g_{label} {currents[label]:.6g}",
                      f"X{label} g_{label} g_{label} 0 0 {device} W={w:g} L={l:g} nf={nf}"]
            prints.append(f"let v_{label} = v(g_{label})")
        elif kind == "pmos":
            lines += [f"I{label} g_{label} 0 {currents[label]:.6g}",
                      f"X{label} g_{label} g_{label} vdd vdd {device} W={w:g} L={l:g} nf={nf}"]
            prints.append(f"let v_{label} = v(vdd) - v(g_{label})")
        else:
            lines += [f"I{label} vdd r_{label} 10u", f"X{label} r_{label} 0 0 {device} w={w:g} l={l:g}"]
            prints.append(f"let v_{label} = v(r_{label}) / 10u")
    lines += [".control", "set noaskquit", "op", *prints, *[f"print v_{label}" for label, *_ in DEVICES],
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sigma(values):
    """Sample standard deviation (n - 1)."""
    values = measure._checked(values, "sample")
    if len(values) < 2:
        raise measure.MeasureError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def contributions(sensitivities, sigmas, kinds):
    """Each device's share of the margin's sigma, in mV: |S| * sigma, with S per volt (MOS) or per
    unit of relative resistance (resistors, whose sigma is relative)."""
    out = {}
    for label, s in sensitivities.items():
        if label not in sigmas or label not in kinds:
            raise measure.MeasureError(f"no spread or kind for {label}")
        out[label] = abs(s) * sigmas[label] * 1e3
    return out


def root_sum_square(values):
    values = measure._checked(list(values), "contribution")
    if not values:
        raise measure.MeasureError("nothing to sum")
    return math.sqrt(sum(v * v for v in values))


def main():
    env = spice.environment()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    chain = spice.run(chain_deck(env, root), folder, "zero_sigma_chain")
    margin0, margin_end = spice.need(chain, "margin_0", "margin_end")
    if abs(margin_end - margin0) > 1e-6:
        raise spice.SimulationError(f"a device was not restored: margin {margin0:g} V, then {margin_end:g} V")
    kinds = {label: kind for label, _, _, kind, *_ in DEVICES}
    sens, currents = {}, {}
    for label, kind in kinds.items():
        (moved,) = spice.need(chain, f"margin_{label}")
        sens[label] = (moved - margin0) / (DR_REL if kind == "res" else DVT_V)
        if kind != "res":
            (currents[label],) = spice.need(chain, f"id_{label}")
            if not currents[label] > 0:
                raise measure.MeasureError(f"{label} carries no current")
    draws = {label: [] for label in kinds}
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    for seed in range(1, SAMPLES + 1):
        values = spice.run(device_deck(header_text, seed, currents, vdd), folder, f"zero_sigma_dev{seed}")
        for label in kinds:
            draws[label].append(spice.need(values, f"v_{label}")[0])
    sigmas = {}
    for label, kind in kinds.items():
        spread = sigma(draws[label])
        sigmas[label] = spread / (sum(draws[label]) / len(draws[label])) if kind == "res" else spread
    parts = contributions(sens, sigmas, kinds)
    print(f"margin_mv = {margin0 * 1e3:.6g}")
    for label in kinds:
        unit = "per_unit" if kinds[label] == "res" else "v_per_v"
        sig = f"sigma_{label}_pct = {sigmas[label] * 100:.4g}" if kinds[label] == "res" \
            else f"sigma_{label}_mv = {sigmas[label] * 1e3:.4g}"
        print(f"sens_{label}_{unit} = {sens[label]:.5g}")
        print(sig)
        print(f"contrib_{label}_mv = {parts[label]:.4g}")
    print(f"sigma_total_mv = {root_sum_square(parts.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"zero_sigma: {error}", file=sys.stderr)
        sys.exit(1)
