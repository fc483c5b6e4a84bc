"""The EUCLOS behavioural model: squarer, filter and comparator as their equations.

Signal path (amplitudes A in mV peak differential at inp/inn; drops in mV below `zero`):

  squarer and filter, settled:  dV(A) = d0 + Vc * (I0(A / Ax) - 1)
      A weak-inversion pair's summed current goes as the modified Bessel function I0 of the
      phase amplitude over n*UT: rectified, it is Vc*(A/Ax)^2/4 at small A (the square law) and
      grows a little faster above. d0 is the drop that stands with no signal (the filter's and
      the replica's own offset). The conversion gain is dV/A^2 at small A, Vc / (4 * Ax^2).
  filter, in time:  d(drop)/dt = (dV(A(t)) - drop) / tau
  threshold taps:   tap_k, the selected tap's drop below `zero` (tap voltages at DC)
  comparator:       e = vth - filt = drop - tap_k; SD rises where e > offset + loop/2 (the upper
                    threshold) and falls where e < offset - loop/2 (the lower threshold)
  noise:            an rms ripple at the filter output, an estimate from .noise

The assert level of code k is the amplitude whose drop, after a burst of length T, reaches
tap_k + the upper threshold: d0 + (dV(A) - d0) * (1 - exp(-T / tau)) = tap_k + h_up.

Each parameter comes from that corner's block benches (euclos_model.agree); the fits here turn
their outputs into parameters, and fail on a missing, garbled or unfittable output.
"""
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, curve_fit
from scipy.signal import lfilter
from scipy.special import i0

from .measure import MeasureError


def _finite(values, what):
    """A 1-D float array of finite numbers, or MeasureError."""
    if isinstance(values, np.ndarray) and values.dtype.kind == "f":
        array = values.astype(float)
        if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError(f"{what}: expected a non-empty list of finite numbers")
        return array
    values = list(np.atleast_1d(values)) if np.ndim(values) <= 1 else values
    if any(isinstance(v, (bool, np.bool_)) or not isinstance(v, (int, float, np.integer, np.floating))
           for v in np.ravel(np.asarray(values, dtype=object))):
        raise MeasureError(f"{what}: holds a value that is not a number")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: not numbers ({error})") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: holds a value that is not a finite number")
    return array


@dataclass(frozen=True)
class Model:
    """The model's parameters at one corner (mV and ns)."""
    rest_mv: float          # d0: drop of filt below zero with no signal
    scale_mv: float         # Vc: conversion scale
    char_mv: float          # Ax: characteristic amplitude (2 n UT over the gate coupling)
    tau_ns: float           # filter time constant
    taps_mv: tuple          # tap drops below zero, threshold codes 0..15
    offset_mv: float        # comparator offset, in e = vth - filt
    loop_mv: float          # comparator hysteresis loop width at the measured hysteresis code
    noise_mv: float = 0.0   # rms ripple at the filter output (estimate from .noise)

    def __post_init__(self):
        for name in ("rest_mv", "scale_mv", "char_mv", "tau_ns", "offset_mv", "loop_mv", "noise_mv"):
            _finite([getattr(self, name)], name)
        if self.scale_mv <= 0 or self.char_mv <= 0 or self.tau_ns <= 0:
            raise MeasureError("the conversion scale, characteristic amplitude and tau must be positive")
        if self.loop_mv < 0 or self.noise_mv < 0:
            raise MeasureError("a hysteresis loop or a noise cannot be negative")
        if len(_finite(self.taps_mv, "tap drops")) != 16:
            raise MeasureError("the model needs the 16 tap drops")

    # --- the equations
    def drop_mv(self, amp_mv):
        """Settled drop of filt below zero at amplitude amp_mv (mV peak differential)."""
        return self.rest_mv + self.scale_mv * (i0(np.asarray(amp_mv, dtype=float) / self.char_mv) - 1.0)

    @property
    def gain_per_v(self):
        """Conversion gain at small amplitude, dV / A^2, in 1/V."""
        return self.scale_mv / (4.0 * self.char_mv ** 2) * 1e3

    @property
    def upper_mv(self):
        return self.offset_mv + self.loop_mv / 2.0

    @property
    def lower_mv(self):
        return self.offset_mv - self.loop_mv / 2.0

    def _amplitude_for(self, target_mv, share=1.0):
        """The amplitude at which rest + share * (dV(A) - rest) = target_mv."""
        need = (target_mv - self.rest_mv) / share
        if need <= 0:
            raise MeasureError(f"a drop of {target_mv:g} mV is reached with no signal (rest {self.rest_mv:g} mV)")
        # I0(x) - 1 grows monotonically in x >= 0: bracket, then solve.
        hi = self.char_mv
        while self.scale_mv * (i0(hi / self.char_mv) - 1.0) < need:
            hi *= 2.0
            if hi > 1e3 * self.char_mv:
                raise MeasureError(f"no amplitude reaches a drop of {target_mv:g} mV")
        return brentq(lambda a: self.scale_mv * (i0(a / self.char_mv) - 1.0) - need, 0.0, hi, xtol=1e-9)

    def assert_level_mv(self, code, burst_ns=math.inf):
        """The amplitude that sets SD at threshold code `code` within a burst of burst_ns."""
        share = 1.0 - math.exp(-burst_ns / self.tau_ns)
        return self._amplitude_for(self.taps_mv[code] + self.upper_mv, share)

    def deassert_level_mv(self, code):
        """The settled amplitude below which SD clears at threshold code `code`."""
        return self._amplitude_for(self.taps_mv[code] + self.lower_mv)

    def sd_trace(self, amps_mv, dt_ns, code, ripple_mv=None, sd0=False, drop0_mv=None):
        """SD over time for an amplitude waveform sampled every dt_ns: the filter's first-order
        step (exact for an input held over each step), then the comparator's two thresholds.
        ripple_mv, if given, adds to the drop at each sample (the filter's output noise). The
        filter starts at drop0_mv (default: settled at the first amplitude) and SD at sd0.
        Returns (SD as a boolean array, the filter's last drop without ripple)."""
        amps = _finite(amps_mv, "amplitudes")
        if not dt_ns > 0:
            raise MeasureError("the time step must be positive")
        target = self.drop_mv(amps)
        keep = math.exp(-dt_ns / self.tau_ns)
        start = float(target[0]) if drop0_mv is None else float(_finite([drop0_mv], "drop")[0])
        drop = lfilter([1.0 - keep], [1.0, -keep], target, zi=[keep * start])[0]
        last = float(drop[-1])
        if ripple_mv is not None:
            ripple = _finite(ripple_mv, "ripple")
            if ripple.size != drop.size:
                raise MeasureError("the ripple and the amplitudes differ in length")
            drop = drop + ripple
        e = drop - self.taps_mv[code]
        # The comparator: set above the upper threshold, cleared below the lower, held between.
        mark = np.where(e > self.upper_mv, 1, np.where(e < self.lower_mv, 0, -1))
        index = np.maximum.accumulate(np.where(mark >= 0, np.arange(mark.size), -1))
        sd = np.where(index >= 0, mark[np.maximum(index, 0)] == 1, bool(sd0))
        return sd, last


# --- fits from the block benches' outputs
def fit_transfer(points, rest_mv):
    """Vc and Ax from the settled drops (A, dV) of the squarer into its filter load.

    The fit weighs each point by its own signal (relative error), so the low amplitudes near the
    lowest taps count as much as the high ones. Needs three points or more with a signal.
    """
    if len(points) < 3:
        raise MeasureError("the transfer fit needs at least three points")
    amps = _finite([a for a, _ in points], "amplitude")
    drops = _finite([d for _, d in points], "drop")
    (rest_mv,) = _finite([rest_mv], "drop at rest")
    signal = drops - rest_mv
    if np.any(amps <= 0) or np.any(signal <= 0):
        raise MeasureError("every point needs a positive amplitude and a drop above the rest drop")
    order = np.argsort(amps)
    if np.any(np.diff(signal[order]) <= 0):
        raise MeasureError("the transfer does not rise with amplitude")
    # Start from the square law through the smallest point, Ax at twice the largest amplitude.
    ax0 = 2.0 * amps.max()
    vc0 = 4.0 * ax0 ** 2 * signal[order][0] / amps[order][0] ** 2
    try:
        (vc, ax), _ = curve_fit(lambda a, vc, ax: vc * (i0(a / ax) - 1.0), amps, signal,
                                p0=[vc0, ax0], sigma=signal, bounds=([0, 1e-3], [np.inf, np.inf]),
                                maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the transfer fit failed: {error}") from error
    return float(vc), float(ax)


def working_range(points, top_drop_mv):
    """The points up to and including the first whose drop reaches top_drop_mv (the highest tap
    plus the upper threshold): the range over which the chain works, and the model with it.
    Above it the filter leaves its input range at the low-supply corners and the transfer bends
    over, which a square-law fit must not follow. No point reaching top_drop_mv is an error."""
    (top,) = _finite([top_drop_mv], "highest threshold drop")
    ordered = sorted(points)
    _finite([d for _, d in ordered], "drop")
    for i, (_, drop) in enumerate(ordered):
        if drop >= top:
            return ordered[:i + 1]
    raise MeasureError(f"no transfer point reaches the highest threshold drop, {top:g} mV")


def fit_time_constant(times_s, values_v, t_step_s):
    """tau in ns of a first-order step response: v = v_end + (v_start - v_end) * exp(-(t - t0)/tau),
    fitted on the samples from t_step_s on. The step must show (at least 1 mV) and settle
    within the record (its last fifth within 5 % of the step of the final value)."""
    t = _finite(times_s, "time")
    v = _finite(values_v, "sample")
    if t.size != v.size:
        raise MeasureError("times and samples differ in length")
    after = t >= t_step_s
    if after.sum() < 10 or (~after).sum() < 1:
        raise MeasureError("the record needs samples before and after the step")
    before = v[~after][-1]
    ta, va = t[after] - t_step_s, v[after]
    step = va[-1] - before
    if abs(step) < 1e-3:
        raise MeasureError(f"the step is {step * 1e3:g} mV: nothing to fit")
    tail = va[ta >= 0.8 * ta[-1]]
    if np.ptp(tail) > 0.05 * abs(step):
        raise MeasureError("the response has not settled within the record")
    span = ta[-1]
    try:
        (v_end, dv, tau), _ = curve_fit(lambda x, v_end, dv, tau: v_end - dv * np.exp(-x / tau),
                                        ta, va, p0=[va[-1], step, span / 10],
                                        bounds=([-np.inf, -np.inf, 1e-12], [np.inf, np.inf, span]))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the time-constant fit failed: {error}") from error
    if not 0 < tau < span / 3:
        raise MeasureError(f"fitted tau {tau * 1e9:g} ns does not settle within the record")
    return float(tau * 1e9)


def comparator_thresholds(up_mv, down_mv):
    """Offset and loop width from the static loop's two trips in e = vth - filt (mV)."""
    up, down = _finite([up_mv, down_mv], "trip")
    if up < down:
        raise MeasureError(f"the upper trip {up:g} mV lies below the lower trip {down:g} mV")
    return float((up + down) / 2.0), float(up - down)


def err_db(model_mv, transistor_mv):
    """20*log10(model / transistors)."""
    model_mv, transistor_mv = _finite([model_mv, transistor_mv], "assert level")
    if model_mv <= 0 or transistor_mv <= 0:
        raise MeasureError("assert levels must be positive")
    return float(20.0 * math.log10(model_mv / transistor_mv))
