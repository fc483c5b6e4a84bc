"""The late-release arithmetic (euclos_model.late_release), the margin's statistics
(euclos_model.margin) and the static loops' trips (euclos_model.loops): known answers, both
orders where a worst or a side is picked, and garbled inputs, which must fail."""
import math

import numpy as np
import pytest

from euclos_model import late_release, loops, margin
from euclos_model.measure import MeasureError
from euclos_model.model import Model

TAPS = tuple(10.0 + 4.0 * k for k in range(16))


def model(**change):
    base = dict(rest_mv=0.0, scale_mv=1000.0, char_mv=100.0, tau_ns=40.0, taps_mv=TAPS,
                offset_mv=1.0, loop_mv=8.0)
    base.update(change)
    return Model(**base)


# --- the Gaussian tail and the count
def test_tail_at_3_719_sigma_is_100_ppm():
    assert late_release.gaussian_tail(0.0, 1.0, -3.719) == pytest.approx(1.0e-4, rel=0.01)
    assert late_release.gaussian_tail(15.0, 4.0, 15.0 - 4.0 * 3.719) == pytest.approx(1.0e-4, rel=0.01)
    assert late_release.gaussian_tail(15.0, 4.0, 15.0) == pytest.approx(0.5)


def test_tail_catches_a_doubled_sigma_and_a_swapped_side():
    assert late_release.gaussian_tail(0.0, 2.0, -3.719) == pytest.approx(0.03146, rel=0.01)
    assert late_release.gaussian_tail(0.0, 1.0, 3.719) == pytest.approx(1 - 1.0e-4, rel=1e-6)
    assert late_release.gaussian_tail(0.0, 1.0, -2.0) < late_release.gaussian_tail(0.0, 1.0, -1.0)


@pytest.mark.parametrize("mean, sigma, threshold", [
    (0.0, 0.0, 1.0), (0.0, -1.0, 1.0), (float("nan"), 1.0, 0.0), ("14", 4.0, 5.0), (0.0, 1.0, None)])
def test_tail_refuses_garbled_inputs(mean, sigma, threshold):
    with pytest.raises(MeasureError):
        late_release.gaussian_tail(mean, sigma, threshold)


def test_count_below_in_either_order():
    assert late_release.count_below([6.2, 9.0, 4.1], 6.3) == 2
    assert late_release.count_below([4.1, 9.0, 6.2], 6.3) == 2
    assert late_release.count_below([4.1, 9.0, 6.2], 4.1) == 0
    with pytest.raises(MeasureError):
        late_release.count_below([], 1.0)
    with pytest.raises(MeasureError):
        late_release.count_below([1.0, float("nan")], 1.0)


# --- the release threshold
def test_release_threshold_is_lower_threshold_plus_what_is_left_of_the_burst():
    m = model(rest_mv=2.0, tau_ns=40.0, offset_mv=1.0, loop_mv=8.0)   # lower threshold -3 mV
    excess = 1000.0 * (1.2660658777520082 - 1.0) * (1 - math.exp(-300 / 40))
    assert late_release.burst_excess_mv(m, 100.0) == pytest.approx(excess, rel=1e-9)
    assert late_release.release_threshold_mv(m, 100.0) == pytest.approx(3.0 + excess * math.exp(-250 / 40), rel=1e-9)
    # a margin at the threshold clears exactly when the window opens
    threshold = late_release.release_threshold_mv(m, 100.0)
    assert late_release.clear_time_ns(40.0, m.lower_mv, excess, threshold) == pytest.approx(250.0, rel=1e-9)
    assert late_release.clear_time_ns(40.0, m.lower_mv, excess, 3.0) == math.inf


def test_release_threshold_moves_the_right_way():
    base = late_release.release_threshold_mv(model(), 100.0)
    assert late_release.release_threshold_mv(model(loop_mv=10.0), 100.0) == pytest.approx(base + 1.0, rel=1e-9)
    assert late_release.release_threshold_mv(model(offset_mv=2.0), 100.0) == pytest.approx(base - 1.0, rel=1e-9)
    assert late_release.release_threshold_mv(model(), 100.0, window_ns=300.0) < base
    assert late_release.release_threshold_mv(model(), 200.0) > base
    assert late_release.release_threshold_mv(model(tau_ns=80.0), 100.0) > base


def test_release_threshold_refuses_a_bad_burst():
    for amp, burst, window in ((0.0, 300.0, 250.0), (100.0, -1.0, 250.0), (100.0, 300.0, -5.0),
                               (float("nan"), 300.0, 250.0)):
        with pytest.raises(MeasureError):
            late_release.release_threshold_mv(model(), amp, burst, window)


def test_thresholds_are_referred_to_the_code_0_margin():
    found = late_release.thresholds(model(), TAPS, {4: (1.0, 8.0), 7: (1.0, 14.0)}, {0: 50.0, 1: 50.0})
    assert found[7, 0] == pytest.approx(found[4, 0] + 3.0, rel=1e-9)
    # the same burst one tap deeper (4 mV) lowers the threshold by the tap step
    assert found[4, 1] == pytest.approx(found[4, 0] - 4.0, rel=1e-9)


# --- the margin's statistics
def test_summary_known_values():
    stats = margin.summary([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert stats["mean"] == pytest.approx(5.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(32 / 7))
    assert (stats["min"], stats["max"]) == (2.0, 9.0)
    assert stats["q0.5"] == pytest.approx(4.5)
    values = list(np.random.default_rng(1).normal(14.0, 4.0, 200))
    assert margin.quantile(values, 0.05) == pytest.approx(np.quantile(values, 0.05), rel=1e-12)
    assert margin.quantile(values[::-1], 0.95) == pytest.approx(np.quantile(values, 0.95), rel=1e-12)
    with pytest.raises(MeasureError):
        margin.summary([3.0])
    with pytest.raises(MeasureError):
        margin.summary([3.0, "4"])


def run_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_read_samples_keeps_misses(tmp_path):
    bench = tmp_path / "spec" / "rest_margin"
    run_log(bench / "ss_hot_sample_1", "drift_mv = 0\nmargin_mv = 1.2e+01\n")
    run_log(bench / "ss_hot_sample_2", "rest_margin: the power-on hold is not released\n")
    run_log(bench / "ss_hot_sample_3", "margin_mv = 6.16\n")
    run_log(bench / "ss_cold_sample_1", "margin_mv = 9.0\n")
    found, blank = margin.read_samples(tmp_path, "ss_hot")
    assert found == {1: 12.0, 3: 6.16}
    assert blank == [2]
    with pytest.raises(MeasureError):
        margin.read_samples(tmp_path, "ff_cold")


# --- the static loops
def test_to_zero_rate_extrapolates_and_refuses_bad_rates():
    assert loops.to_zero_rate(1.0236, 1.1739) == pytest.approx(0.8733, abs=1e-4)
    assert loops.to_zero_rate(-3.0, -3.2, (0.5, 1.0)) == pytest.approx(-2.8)
    with pytest.raises(MeasureError):
        loops.to_zero_rate(1.0, 1.2, (2.0, 1.0))


def synthetic_loops(codes, rate, trips, vdd=1.8):
    """A record that follows the deck's ramps, SD switching at the given (up, down) trips."""
    plan = loops.segments(codes, rate)
    t = np.linspace(0, plan[-1][3], 40001)
    e = np.empty_like(t)
    sd = np.zeros_like(t)
    for code, start, top, end in plan:
        span = loops.span_mv(code)
        inside = (t >= start) & (t <= end)
        rising = inside & (t <= top)
        e[inside] = -span
        ramp = rising & (t >= start + loops.SETTLE_US)
        e[ramp] = -span + (t[ramp] - start - loops.SETTLE_US) * rate
        falling = inside & (t > top)
        e[falling] = span - (t[falling] - top) * rate
        up, down = trips[code]
        sd[ramp & (e > up)] = vdd
        sd[falling & (e > down)] = vdd
    return t * 1e-6, e * 1e-3, sd


def test_trips_recovered_from_a_record_and_a_missing_edge_fails():
    codes = (0, 3)
    trips = {0: (0.2, -0.7), 3: (3.0, -3.4)}
    t, e, sd = synthetic_loops(codes, 1.0, trips)
    found = loops.trips(t, e, sd, 1.8, codes, 1.0)
    for code in codes:
        assert found[code] == pytest.approx(trips[code], abs=0.02)
    with pytest.raises(MeasureError):
        loops.trips(t, e, np.zeros_like(sd), 1.8, codes, 1.0)


def test_read_samples_with_two_figures(tmp_path):
    bench = tmp_path / "spec" / "cmp_offset"
    run_log(bench / "ss_cold_sample_1", "offset_mv = 0.87\nloop_mv = 9.39\n")
    run_log(bench / "ss_cold_sample_2", "offset_mv = 0.5\n")
    run_log(bench / "ss_cold_sample_3", "offset_mv = nan\nloop_mv = 9.0\n")
    found, blank = margin.read_samples(tmp_path, "ss_cold", "cmp_offset", ("offset_mv", "loop_mv"))
    assert found == {1: (0.87, 9.39)}
    assert blank == [2, 3]
