"""The `model_chatter` bench: the behavioural model's slow amplitude ramps at hysteresis code 2,
with a ripple at the filter output equal to the filter's estimated output noise.

Run by signoff as a command bench (one corner a run). The model's parameters come from that
corner's block runs, as in model_agree (euclos_model.agree), with the comparator's static loop
taken at hysteresis code 2. The noise is an ESTIMATE: ngspice's .noise on the squarer (inputs
quiet through 50 ohm), its loads and the filter, integrated at `filt` from NOISE_BAND; devices
are silent in a transient, so the ripple is a seeded random sequence of that rms with the
filter's time constant as its correlation time, and no figure built on it is more than an
estimate.

At each of threshold codes 0, 8 and 15: RAMPS_PER_CODE slow ramps of the amplitude, each from
1 dB below the model's deassert level to 1 dB above its assert level (or back) at RAMP_DB_PER_US,
one crossing each way. Prints extra_transitions (SD edges beyond one a crossing, the largest
over the three codes; the stretch row no_chatter_hyst2), the estimated noise, and each code's
mean and sigma of the amplitudes where SD rose and fell. Writes those amplitudes to
ramp_levels.csv in the run's folder (records/model_hist.py makes the histograms from them).
"""
import csv
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from . import agree, measure, spice
from .model import Model

HYST = 2
CODES = (0, 8, 15)
RAMPS_PER_CODE = 1000            # crossings at each code: 500 up and 500 down
RAMP_DB_PER_US = 0.1
MARGIN_DB = 1.0
SAMPLES_PER_TAU = 4
NOISE_BAND = ("10k", "10G")      # below 10 kHz the noise is a static offset over one ramp
SEED = 20260101                  # fixed: the ripple repeats run to run


def noise_deck(env):
    """.noise at filt: the squarer with its loads and the filter, inputs quiet through 50 ohm."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [agree.header(env, "noise at the filter output"), "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             "Xbias vdd 0 iref nb ncgm vb strbot sq bias",
             "Vinp sp 0 DC 0.9 AC 1", "Vinn sn 0 0.9", "Rsp sp inp 50", "Rsn sn inn 50",
             "Xsq vdd 0 inp inn vb sq zero squarer", "Xfilt vdd 0 sq filt nb filt gmc_filter",
             f"Xstr vdd 0 zero strbot vth {agree.SEL} thr_string", *agree.code_pins(vdd, 8),
             "Cw_sq sq 0 5f", "Cw_zero zero 0 5f", "Cw_filt filt 0 5f",
             ".control", "set noaskquit",
             f"noise v(filt) vinp dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}",
             "setplot noise2", "let noise_filt = onoise_total", "print noise_filt",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ripple(rng, n, rms_mv, dt_ns, tau_ns, state):
    """n samples of first-order (tau_ns) Gaussian noise of rms rms_mv, continuing from state."""
    keep = math.exp(-dt_ns / tau_ns)
    drive = rng.standard_normal(n) * rms_mv * math.sqrt(1 - keep ** 2)
    out = lfilter([1.0], [1.0, -keep], drive, zi=[keep * state])[0]
    return out


def ramp_crossings(model, code, noise_mv, rng, ramps=RAMPS_PER_CODE):
    """The model's SD over `ramps` alternating slow ramps (up first) at threshold code `code`.
    Returns (extra transitions, amplitudes where SD rose, amplitudes where SD fell)."""
    top = model.assert_level_mv(code) * 10 ** (MARGIN_DB / 20)
    bottom = model.deassert_level_mv(code) / 10 ** (MARGIN_DB / 20)
    span_db = 20 * math.log10(top / bottom)
    dt = model.tau_ns / SAMPLES_PER_TAU
    n = int(math.ceil(span_db / RAMP_DB_PER_US * 1e3 / dt)) + 1
    up = bottom * 10 ** (np.linspace(0, span_db, n) / 20)
    drop, sd, noise_state = float(model.drop_mv(bottom)), False, 0.0
    extra, rises, falls = 0, [], []
    for i in range(ramps):
        amps = up if i % 2 == 0 else up[::-1]
        noise = ripple(rng, n, noise_mv, dt, model.tau_ns, noise_state)
        noise_state = float(noise[-1])
        trace, drop = model.sd_trace(amps, dt, code, ripple_mv=noise, sd0=sd, drop0_mv=drop)
        edges = np.flatnonzero(trace[1:] != trace[:-1]) + 1
        if sd != trace[0]:
            edges = np.r_[0, edges]
        want = i % 2 == 0          # an up ramp must end with SD set, a down ramp with it clear
        if bool(trace[-1]) != want or edges.size == 0:
            raise measure.MeasureError(f"ramp {i} at code {code} ends with SD {'low' if want else 'high'}")
        extra += edges.size - 1
        (rises if want else falls).append(float(amps[edges[0]]))
        sd = bool(trace[-1])
    return extra, rises, falls


def main():
    env = spice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    base, _ = agree.build_model(env, folder, hyst=HYST)
    offset, loop = base.offset_mv, base.loop_mv
    noise_mv = spice.need(spice.run(noise_deck(env), folder, "model_noise"), "noise_filt")[0] * 1e3
    model = Model(rest_mv=base.rest_mv, scale_mv=base.scale_mv, char_mv=base.char_mv, tau_ns=base.tau_ns,
                  taps_mv=base.taps_mv, offset_mv=offset, loop_mv=loop, noise_mv=noise_mv)
    rng = np.random.default_rng(SEED)
    figures, extras, rows = {}, [], []
    for code in CODES:
        extra, rises, falls = ramp_crossings(model, code, noise_mv, rng)
        extras.append(extra)
        rows += [(code, "assert", a) for a in rises] + [(code, "deassert", a) for a in falls]
        for name, values in (("assert", rises), ("deassert", falls)):
            figures[f"{name}_c{code}_mean_mv"] = float(np.mean(values))
            figures[f"{name}_c{code}_sigma_est_mv"] = float(np.std(values))
        figures[f"extra_c{code}"] = extra
    with open(folder / "ramp_levels.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "edge", "amplitude_mv"])
        writer.writerows((c, e, f"{a:.5f}") for c, e, a in rows)
    print(f"# model (block runs), hysteresis code {HYST}: offset {offset:.3f} mV, loop {loop:.3f} mV; "
          f"filter output noise {noise_mv:.4f} mV rms, an ESTIMATE from .noise ({NOISE_BAND[0]} to "
          f"{NOISE_BAND[1]}Hz); {RAMPS_PER_CODE} crossings at each of codes {CODES}, "
          f"{RAMP_DB_PER_US} dB/us, seed {SEED}; the sigmas are estimates (built on that noise)")
    figures = {"extra_transitions": measure.worst(extras, "max"), "noise_est_mv": noise_mv,
               "h2_loop_mv": loop, "h2_offset_mv": offset, **figures}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"model_chatter: {error}", file=sys.stderr)
        sys.exit(1)
