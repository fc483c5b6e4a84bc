"""The `model_chatter` bench: the behavioural model's slow amplitude ramps at hysteresis code 2,
and at every other hysteresis code, with a ripple at the filter output equal to the filter's
estimated output noise.

Run by signoff as a command bench (one corner a run). The model's parameters come from that
corner's block runs, as in model_agree (euclos_model.agree), with the comparator's static loop
taken at hysteresis code 2. The noise is an ESTIMATE: ngspice's .noise on the squarer (inputs
quiet through 50 ohm), its loads and the filter, at `filt`, from NOISE_BAND. Devices are silent
in a transient, so each ramp's ripple is a seeded random record drawn from that spectrum (the
part that one ramp resolves, from 1/ramp to the Nyquist rate of the model's step); no figure
built on it is more than an estimate.

At each of threshold codes 0, 8 and 15: RAMPS_PER_CODE slow ramps of the amplitude, each from
1 dB below the model's deassert level to 1 dB above its assert level (or back) at RAMP_DB_PER_US,
one crossing each way. Prints extra_transitions (SD edges beyond one a crossing, the largest
over the three codes; the stretch row no_chatter_hyst2), the estimated noise, and each code's
mean and sigma of the amplitudes where SD rose and fell. Writes those amplitudes to
ramp_levels.csv in the run's folder (records/model_hist.py makes the histograms from them).

The other hysteresis codes (OTHER_HYST) take their static loops from one comparator transient
that steps the code pins (euclos_model.loops), at the same tap level, and the same ramps with
ripple drawn from the same seed: extra_transitions_hN is the largest count over the three
threshold codes at hysteresis code N, and extra_hN_cK the count at threshold code K.
"""
import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from . import agree, cpu, loops, measure, spice
from .model import Model

HYST = 2
OTHER_HYST = (0, 1, 3, 4, 5, 6, 7)
CODES = (0, 8, 15)
RAMPS_PER_CODE = 1000            # crossings at each code: 500 up and 500 down
RAMP_DB_PER_US = 0.1
MARGIN_DB = 1.0
SAMPLES_PER_TAU = 4
NOISE_BAND = ("10k", "10G")      # below 10 kHz the noise is a static offset over one ramp
SEED = 20260101                  # fixed: the ripple repeats run to run
SPECTRUM = "noise_spectrum.txt"


def noise_deck(env):
    """.noise at the comparator's input, filt against the buffered tap vthf: the squarer with its
    loads, the filter, the string and the tap buffer, inputs quiet through 50 ohm. Noise common to
    sq and zero (the squarer's tail, RL's supply) reaches both inputs and is left out."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [agree.header(env, "noise at the filter output"), "Vdd vdd 0 {vdd}", "Iref vdd iref 10u",
             "Xbias vdd 0 iref nb ncgm vb strbot sq hold nh bias",
             "Vinp sp 0 DC 0.9 AC 1", "Vinn sn 0 0.9", "Rsp sp inp 50", "Rsn sn inn 50",
             "Xsq vdd 0 inp inn vb sq zero squarer", "Xfilt vdd 0 sq filt nb filt gmc_filter",
             f"Xstr vdd 0 zero strbot vth {agree.SEL} hold thr_string", *agree.code_pins(vdd, 8),
             "Xbuf vdd 0 vth vthf nb hold vthf tap_buffer",
             "Cw_sq sq 0 5f", "Cw_zero zero 0 5f", "Cw_filt filt 0 5f", "Cw_vthf vthf 0 5f",
             ".control", "set noaskquit",
             f"noise v(filt,vthf) vinp dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}",
             "setplot noise1", f"wrdata {SPECTRUM} onoise_spectrum",
             "setplot noise2", "let noise_filt = onoise_total", "print noise_filt",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ripple_from_psd(rng, n, dt_ns, freqs_hz, density_v):
    """n samples (every dt_ns, in mV) of Gaussian noise with the one-sided spectral density
    density_v (V/sqrt(Hz)) at freqs_hz, interpolated log-log onto the record's frequency grid:
    random phases and amplitudes, each bin of variance S(f) df. The record resolves nothing
    below 1/(n dt), nor above the Nyquist frequency, nor outside the given frequencies."""
    f = measure._checked(list(freqs_hz), "frequency")
    d = measure._checked(list(density_v), "noise density")
    if len(f) != len(d) or len(f) < 2 or min(f) <= 0 or min(d) <= 0 or any(b <= a for a, b in zip(f, f[1:])):
        raise measure.MeasureError("the noise spectrum needs rising positive frequencies and positive densities")
    dt = dt_ns * 1e-9
    grid = np.fft.rfftfreq(n, dt)
    df = 1.0 / (n * dt)
    inside = (grid >= f[0]) & (grid <= f[-1])
    psd = np.zeros(grid.size)
    psd[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(f), 2 * np.log(d)))
    scale = n * np.sqrt(psd * df) / 2.0
    spectrum = scale * (rng.standard_normal(grid.size) + 1j * rng.standard_normal(grid.size))
    spectrum[0] = 0.0
    if n % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2.0)   # the Nyquist bin is real
    return np.fft.irfft(spectrum, n) * 1e3


def band_rms_mv(freqs_hz, density_v, lo_hz, hi_hz):
    """rms in mV of the density between lo_hz and hi_hz (trapezoids on the given points)."""
    f, d = np.asarray(freqs_hz, dtype=float), np.asarray(density_v, dtype=float)
    keep = (f >= lo_hz) & (f <= hi_hz)
    if keep.sum() < 2:
        raise measure.MeasureError("the noise spectrum holds too few points in the band")
    return float(np.sqrt(np.trapezoid(d[keep] ** 2, f[keep])) * 1e3)


def ramp(model, code):
    """One up ramp at threshold code `code`: amplitudes (mV) from MARGIN_DB below the model's
    deassert level to MARGIN_DB above its assert level at RAMP_DB_PER_US, and the time step (ns)."""
    top = model.assert_level_mv(code) * 10 ** (MARGIN_DB / 20)
    bottom = model.deassert_level_mv(code) / 10 ** (MARGIN_DB / 20)
    span_db = 20 * math.log10(top / bottom)
    dt = model.tau_ns / SAMPLES_PER_TAU
    n = int(math.ceil(span_db / RAMP_DB_PER_US * 1e3 / dt)) + 1
    return bottom * 10 ** (np.linspace(0, span_db, n) / 20), dt


def ramp_crossings(model, code, spectrum, rng, ramps=RAMPS_PER_CODE):
    """The model's SD over `ramps` alternating slow ramps (up first) at threshold code `code`,
    each with its own ripple drawn from spectrum = (frequencies, densities), or none if None.
    Returns (extra transitions, amplitudes where SD rose, amplitudes where SD fell)."""
    up, dt = ramp(model, code)
    n = up.size
    drop, sd = float(model.drop_mv(up[0])), False
    extra, rises, falls = 0, [], []
    for i in range(ramps):
        amps = up if i % 2 == 0 else up[::-1]
        noise = None if spectrum is None else ripple_from_psd(rng, n, dt, *spectrum)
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
    spectrum = agree.read_wave(folder / SPECTRUM)
    model = Model(rest_mv=base.rest_mv, scale_mv=base.scale_mv, char_mv=base.char_mv, tau_ns=base.tau_ns,
                  taps_mv=base.taps_mv, offset_mv=offset, loop_mv=loop, noise_mv=noise_mv)
    rng = np.random.default_rng(SEED)
    figures, extras, rows = {}, [], []
    for code in CODES:
        extra, rises, falls = ramp_crossings(model, code, spectrum, rng)
        extras.append(extra)
        rows += [(code, "assert", a) for a in rises] + [(code, "deassert", a) for a in falls]
        for name, values in (("assert", rises), ("deassert", falls)):
            figures[f"{name}_c{code}_mean_mv"] = float(np.mean(values))
            figures[f"{name}_c{code}_sigma_est_mv"] = float(np.std(values))
        figures[f"extra_c{code}"] = extra
        up, dt = ramp(model, code)
        figures[f"ripple_c{code}_est_mv"] = band_rms_mv(*spectrum, 1e9 / (up.size * dt), 1e9 / (2 * dt))
    with open(folder / "ramp_levels.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "edge", "amplitude_mv"])
        writer.writerows((c, e, f"{a:.5f}") for c, e, a in rows)

    # other hysteresis codes: static loops at the code-8 tap's level, as for code 2
    taps_v = spice.run(agree.taps_deck(env), folder, "model_taps_loops")
    names = ["lvl_vb", "lvl_strbot", "lvl_sq", "lvl_zero"]
    levels = dict(zip(names, spice.need(taps_v, *names)))
    cm_v = spice.need(taps_v, f"vth{agree.CODE}")[0]
    others = {}
    for hyst, (offset_h, loop_h) in loops.measure_loops(env, folder, levels, cm_v, OTHER_HYST).items():
        model_h = replace(model, offset_mv=offset_h, loop_mv=loop_h)
        rng_h = np.random.default_rng(SEED)
        counts = [ramp_crossings(model_h, code, spectrum, rng_h)[0] for code in CODES]
        others[f"extra_transitions_h{hyst}"] = measure.worst(counts, "max")
        others.update({f"extra_h{hyst}_c{code}": count for code, count in zip(CODES, counts)})
        others[f"h{hyst}_loop_mv"] = loop_h
        others[f"h{hyst}_offset_mv"] = offset_h

    print(f"# model (block runs), hysteresis code {HYST}: offset {offset:.3f} mV, loop {loop:.3f} mV; "
          f"filter output noise {noise_mv:.4f} mV rms, an ESTIMATE from .noise ({NOISE_BAND[0]} to "
          f"{NOISE_BAND[1]}Hz); {RAMPS_PER_CODE} crossings at each of codes {CODES}, "
          f"{RAMP_DB_PER_US} dB/us, seed {SEED}; the sigmas are estimates (built on that noise)")
    print(f"# hysteresis codes {OTHER_HYST}: static loops from ramps at {loops.RATES_MV_PER_US} mV/us "
          f"extrapolated to zero rate, the same ramps and seed")
    figures = {"extra_transitions": measure.worst(extras, "max"), "noise_est_mv": noise_mv,
               "h2_loop_mv": loop, "h2_offset_mv": offset, **figures, **others}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"model_chatter: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        cpu.record_command()
