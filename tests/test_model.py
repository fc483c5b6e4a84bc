"""The behavioural model (euclos_model.model) and its agreement bench's own code (euclos_model.agree):
known answers for each equation, both orders where a sign or a side is chosen, and missing or
garbled bench outputs, which must fail."""
import math

import numpy as np
import pytest
from scipy.special import i0

from euclos_model import agree, spice
from euclos_model.measure import MeasureError
from euclos_model.model import Model, comparator_thresholds, err_db, fit_time_constant, fit_transfer

TAPS = tuple(10.0 + 5.0 * k for k in range(16))


def model(**change):
    base = dict(rest_mv=0.0, scale_mv=1000.0, char_mv=100.0, tau_ns=40.0, taps_mv=TAPS,
                offset_mv=1.0, loop_mv=8.0)
    base.update(change)
    return Model(**base)


# --- the equations
def test_drop_is_bessel_of_amplitude_over_ax():
    m = model(rest_mv=2.0)
    assert float(m.drop_mv(100.0)) == pytest.approx(2.0 + 1000.0 * (1.2660658777520082 - 1.0), rel=1e-12)
    assert float(m.drop_mv(0.0)) == pytest.approx(2.0)


def test_small_signal_is_the_square_law_with_the_stated_gain():
    m = model(char_mv=1e4)
    # Vc / (4 Ax^2) = 1000 / 4e8 per mV = 2.5e-3 /V
    assert m.gain_per_v == pytest.approx(2.5e-3, rel=1e-12)
    assert float(m.drop_mv(10.0)) == pytest.approx(m.gain_per_v * 1e-3 * 10.0 ** 2, rel=1e-6)
    assert model().gain_per_v == pytest.approx(25.0)


def test_thresholds_are_offset_plus_and_minus_half_the_loop():
    m = model(offset_mv=1.0, loop_mv=8.0)
    assert (m.upper_mv, m.lower_mv) == (5.0, -3.0)
    m = model(offset_mv=-1.0, loop_mv=8.0)
    assert (m.upper_mv, m.lower_mv) == (3.0, -5.0)


def test_assert_level_reaches_tap_plus_upper_threshold():
    # Choose tap 8 so that the settled drop at 50 mV is exactly tap 8 + upper (5 mV).
    taps = list(TAPS)
    taps[8] = 1000.0 * (i0(0.5) - 1.0) - 5.0
    m = model(taps_mv=tuple(taps))
    assert m.assert_level_mv(8) == pytest.approx(50.0, rel=1e-9)
    # the lower threshold (-3 mV) sits 8 mV lower: the deassert level is below 50 mV
    lower = m.deassert_level_mv(8)
    assert float(m.drop_mv(lower)) == pytest.approx(taps[8] - 3.0, rel=1e-9)
    assert lower < 50.0


def test_assert_level_with_a_short_burst_needs_more_amplitude():
    m = model(rest_mv=1.0)
    settled = m.assert_level_mv(8)
    one_tau = m.assert_level_mv(8, burst_ns=40.0)
    target = TAPS[8] + 5.0
    share = 1 - math.exp(-1)
    assert 1.0 + (float(m.drop_mv(one_tau)) - 1.0) * share == pytest.approx(target, rel=1e-9)
    assert one_tau > settled
    assert m.assert_level_mv(8, burst_ns=1e6) == pytest.approx(settled, rel=1e-12)


def test_a_threshold_met_with_no_signal_fails():
    with pytest.raises(MeasureError):
        model(rest_mv=TAPS[0] + 6.0).assert_level_mv(0)


def test_sd_trace_filters_with_tau_and_switches_with_hysteresis():
    m = model(tau_ns=40.0)
    # Filter: a held step of amplitude reaches 1 - 1/e of its drop after one tau.
    amps = np.r_[np.zeros(1), np.full(40, 80.0)]
    trace_drop = float(m.drop_mv(80.0)) * (1 - math.exp(-40 / 40))
    # Comparator: set the tap so that the step crosses the upper threshold between samples.
    level = m.assert_level_mv(3)
    down = m.deassert_level_mv(3)
    ramp = np.r_[np.linspace(0, 1.2 * level, 2000), np.linspace(1.2 * level, 0.5 * down, 2000)]
    sd, _ = m.sd_trace(ramp, 50.0, 3)
    assert int(np.sum(sd[1:] != sd[:-1])) == 2
    rise = np.argmax(sd)
    assert ramp[rise] > level                    # after the assert level (the filter lags)
    assert ramp[rise] < level * 1.05
    fall = rise + np.argmin(sd[rise:])
    assert ramp[fall] < down and ramp[fall] > 0.95 * down
    # one-tau point of the filter, through a threshold placed there
    taps = list(TAPS)
    taps[0] = trace_drop - m.upper_mv - 1e-6
    sd, last = model(taps_mv=tuple(taps)).sd_trace(amps, 1.0, 0)
    assert int(np.argmax(sd)) == 40              # crosses at t = 40 ns, sample 40
    assert last == pytest.approx(float(m.drop_mv(80.0)) * (1 - math.exp(-1)), rel=1e-9)
    # a trace continued from that state goes on where it stopped
    sd, _ = model(taps_mv=tuple(taps)).sd_trace(np.full(3, 80.0), 1.0, 0, sd0=True, drop0_mv=last)
    assert sd.all()


def test_sd_trace_ripple_adds_to_the_drop_with_its_sign():
    # tap 0 at zero: with no signal e = 0 sits inside the loop (-3 to +5 mV), so SD holds its state
    m = model(taps_mv=(0.0,) + TAPS[1:])
    amps = np.zeros(4)
    assert list(m.sd_trace(amps, 1.0, 0, ripple_mv=[0, 6.0, 0, -4.0])[0]) == [False, True, True, False]
    assert not m.sd_trace(amps, 1.0, 0, ripple_mv=[0, -6.0, 0, 4.0])[0].any()
    assert list(m.sd_trace(amps, 1.0, 0, ripple_mv=[0, 0, -2.0, -4.0], sd0=True)[0]) == [True, True, True, False]
    with pytest.raises(MeasureError):
        m.sd_trace(amps, 1.0, 0, ripple_mv=[0, 0])
    with pytest.raises(MeasureError):
        m.sd_trace([0, float("nan")], 1.0, 0)


def test_model_refuses_garbled_parameters():
    with pytest.raises(MeasureError):
        model(taps_mv=TAPS[:15])
    with pytest.raises(MeasureError):
        model(tau_ns=float("nan"))
    with pytest.raises(MeasureError):
        model(loop_mv=-1.0)
    with pytest.raises(MeasureError):
        model(char_mv=0.0)


# --- fits from the block benches' outputs
def test_fit_transfer_recovers_known_parameters():
    rest = 0.3
    amps = [20, 30, 45, 65, 90, 125, 175, 235]
    points = [(a, rest + 1500.0 * (i0(a / 180.0) - 1.0)) for a in amps]
    vc, ax = fit_transfer(points, rest)
    assert vc == pytest.approx(1500.0, rel=1e-4)
    assert ax == pytest.approx(180.0, rel=1e-4)
    # order of the points does not matter
    assert fit_transfer(points[::-1], rest) == pytest.approx((vc, ax), rel=1e-6)


@pytest.mark.parametrize("points, rest", [
    ([(20, 5.0), (40, 20.0)], 0.0),                          # too few
    ([(20, 5.0), (40, float("nan")), (60, 45.0)], 0.0),     # garbled
    ([(20, 5.0), (40, 20.0), (60, 15.0)], 0.0),              # does not rise
    ([(20, 5.0), (40, 20.0), (60, 45.0)], 6.0),              # a drop below the rest drop
    ([(0, 5.0), (40, 20.0), (60, 45.0)], 0.0),               # zero amplitude
    ([(20, 5.0), (40, "20"), (60, 45.0)], 0.0),              # text
])
def test_fit_transfer_fails_on_bad_points(points, rest):
    with pytest.raises(MeasureError):
        fit_transfer(points, rest)


def test_fit_time_constant_known_answer_both_directions():
    t = np.arange(0, 900e-9, 0.5e-9)
    t0 = 200.5e-9
    for sign in (-1, 1):
        v = 1.2 + sign * 0.01 * np.where(t >= t0, 1 - np.exp(-(t - t0) / 40e-9), 0.0)
        assert fit_time_constant(t, v, t0) == pytest.approx(40.0, rel=1e-3)
    v = 1.2 - 0.01 * np.where(t >= t0, 1 - np.exp(-(t - t0) / 20e-9), 0.0)
    assert fit_time_constant(t, v, t0) == pytest.approx(20.0, rel=1e-3)


def test_fit_time_constant_fails_without_a_step_or_a_settling():
    t = np.arange(0, 900e-9, 0.5e-9)
    t0 = 200.5e-9
    with pytest.raises(MeasureError):
        fit_time_constant(t, np.full(t.size, 1.2), t0)                 # no step
    slow = 1.2 - 0.01 * np.where(t >= t0, 1 - np.exp(-(t - t0) / 2e-6), 0.0)
    with pytest.raises(MeasureError):
        fit_time_constant(t, slow, t0)                                 # not settled
    with pytest.raises(MeasureError):
        fit_time_constant(t[:-1], np.full(t.size, 1.2), t0)            # lengths differ
    with pytest.raises(MeasureError):
        fit_time_constant(t, np.full(t.size, 1.2), 2e-6)               # step after the record


def test_comparator_thresholds_both_orders():
    assert comparator_thresholds(4.0, -3.0) == pytest.approx((0.5, 7.0))
    assert comparator_thresholds(3.0, -4.0) == pytest.approx((-0.5, 7.0))
    with pytest.raises(MeasureError):
        comparator_thresholds(-3.0, 4.0)
    with pytest.raises(MeasureError):
        comparator_thresholds(float("nan"), 4.0)


def test_err_db_is_model_over_transistors_in_both_orders():
    assert err_db(100.0, 90.0) == pytest.approx(0.9151498, rel=1e-6)
    assert err_db(90.0, 100.0) == pytest.approx(-0.9151498, rel=1e-6)
    with pytest.raises(MeasureError):
        err_db(0.0, 90.0)
    with pytest.raises(MeasureError):
        err_db(100.0, float("inf"))


def test_a_perturbed_parameter_gives_the_err_db_it_should():
    # Square-law region (Ax far above A: about 45 mV against 1e5): the level goes as sqrt(threshold drop / Vc).
    reference = model(char_mv=1e5, scale_mv=1e9)
    transistors = reference.assert_level_mv(8)
    assert err_db(reference.assert_level_mv(8), transistors) == pytest.approx(0.0, abs=1e-9)
    # twice the conversion: the level falls by sqrt(2), -3.01 dB
    assert err_db(model(char_mv=1e5, scale_mv=2e9).assert_level_mv(8), transistors) == \
        pytest.approx(-10 * math.log10(2), abs=1e-4)
    # the threshold drop 10 % higher (offset raised by 10 % of tap 8 + upper): +0.414 dB
    extra = 0.1 * (TAPS[8] + reference.upper_mv)
    assert err_db(model(char_mv=1e5, scale_mv=1e9, offset_mv=1.0 + extra).assert_level_mv(8), transistors) == \
        pytest.approx(10 * math.log10(1.1), abs=1e-4)
    # a wider loop raises the upper threshold by half its growth: loop 8 -> 8 + 2*extra, same +0.414 dB
    assert err_db(model(char_mv=1e5, scale_mv=1e9, loop_mv=8.0 + 2 * extra).assert_level_mv(8), transistors) == \
        pytest.approx(10 * math.log10(1.1), abs=1e-4)
    # the rest drop adds to the signal: 10 % of the threshold drop standing already, -0.458 dB
    assert err_db(model(char_mv=1e5, scale_mv=1e9, rest_mv=extra).assert_level_mv(8), transistors) == \
        pytest.approx(10 * math.log10(0.9), abs=1e-4)


# --- the bench's own reading of ngspice's outputs
def test_read_wave_reads_two_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("".join(f" {i * 1e-9:.6e}  {1.0 + i * 1e-3:.6e} \n" for i in range(12)))
    times, values = agree.read_wave(path)
    assert times[3] == pytest.approx(3e-9) and values[3] == pytest.approx(1.003)


def test_read_wave_fails_missing_short_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        agree.read_wave(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-9 1\n")
    with pytest.raises(MeasureError):
        agree.read_wave(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(f"{i}e-9 1.0\n" for i in range(12)) + "1.3e-8 nan?\n")
    with pytest.raises(MeasureError):
        agree.read_wave(garbled)
    one = tmp_path / "one.txt"
    one.write_text("".join(f"{i}e-9\n" for i in range(12)))
    with pytest.raises(MeasureError):
        agree.read_wave(one)


def transfer_values(drop_mv=5.0):
    values = {}
    for i, emf in enumerate(agree.TRANSFER_EMF_MV):
        values[f"arms{i}"] = emf * 1e-3 / math.sqrt(2) / 1.01
        values[f"zero{i}"] = 1.2
        values[f"filt{i}"] = 1.2 - (0.1 + drop_mv * i) * 1e-3
    return values


def test_transfer_points_take_pin_amplitude_and_drop_below_zero():
    points, rest = agree.transfer_points(transfer_values())
    assert rest == pytest.approx(0.1)
    assert points[0] == pytest.approx((agree.TRANSFER_EMF_MV[1] / 1.01, 5.1))
    assert len(points) == len(agree.TRANSFER_EMF_MV) - 1


def test_transfer_points_fail_on_a_missing_value():
    values = transfer_values()
    del values["filt3"]
    with pytest.raises(spice.SimulationError):
        agree.transfer_points(values)


def test_parse_values_reads_ngspice_prints_and_fails_garbled():
    text = "tap8 = 8.404e-02\nup                  =  3.697654e-03 at=  4.0e-09\nnoise\n"
    assert spice.parse_values(text) == {"tap8": pytest.approx(0.08404), "up": pytest.approx(3.697654e-3)}
    with pytest.raises(MeasureError):
        spice.parse_values("tap8 = 1.2.3e-3\n")


# --- the bisection of the transistor side
def bisect(threshold, start):
    calls = []

    def sets(amp):
        calls.append(amp)
        return amp >= threshold, None

    lo, hi = agree.bisect_level(sets, start)
    return lo, hi, calls


@pytest.mark.parametrize("threshold, start", [(85.0, 85.0), (85.0, 80.0), (85.0, 90.0),
                                              (85.0, 60.0), (85.0, 120.0)])
def test_bisection_brackets_the_threshold_to_its_tolerance(threshold, start):
    lo, hi, _ = bisect(threshold, start)
    assert lo < threshold <= hi
    assert 20 * math.log10(hi / lo) <= agree.BISECT_DB


def test_bisection_fails_when_nothing_sets_or_everything_sets():
    with pytest.raises(MeasureError):
        bisect(1e6, 85.0)
    with pytest.raises(MeasureError):
        bisect(0.0, 85.0)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        agree.main()


# --- the chatter bench's ramps
def test_ramps_without_noise_cross_once_each_at_the_model_levels():
    from euclos_model import chatter
    m = model()
    extra, rises, falls = chatter.ramp_crossings(m, 8, None, np.random.default_rng(1), ramps=6)
    assert extra == 0 and len(rises) == 3 and len(falls) == 3
    # the slow ramp lags by the filter: within 0.01 dB of the settled levels, on the far side
    for a in rises:
        assert 0 <= 20 * math.log10(a / m.assert_level_mv(8)) < 0.01
    for a in falls:
        assert 0 <= 20 * math.log10(m.deassert_level_mv(8) / a) < 0.01


def flat(rms_mv, lo=1e5, hi=1e7):
    """A flat spectrum of the given rms between lo and hi."""
    density = rms_mv * 1e-3 / math.sqrt(hi - lo)
    return [lo, hi], [density, density]


def test_ramps_with_noise_beyond_the_loop_chatter_and_within_it_do_not():
    from euclos_model import chatter
    narrow = model(loop_mv=0.5)
    extra, _, _ = chatter.ramp_crossings(narrow, 8, flat(1.0), np.random.default_rng(1), ramps=4)
    assert extra > 0
    wide = model(loop_mv=8.0)
    extra, _, _ = chatter.ramp_crossings(wide, 8, flat(0.3), np.random.default_rng(1), ramps=4)
    assert extra == 0


def test_ripple_has_the_spectrum_rms_and_repeats_with_its_seed():
    from euclos_model import chatter
    f, d = flat(0.5)
    a = chatter.ripple_from_psd(np.random.default_rng(7), 400000, 5.0, f, d)
    b = chatter.ripple_from_psd(np.random.default_rng(7), 400000, 5.0, f, d)
    assert np.std(a) == pytest.approx(0.5, rel=0.02)
    assert np.array_equal(a, b)
    # twice the density, twice the rms (not sqrt 2, not 4)
    c = chatter.ripple_from_psd(np.random.default_rng(7), 400000, 5.0, f, [2 * x for x in d])
    assert np.std(c) == pytest.approx(1.0, rel=0.02)
    # a band the record does not reach holds nothing
    z = chatter.ripple_from_psd(np.random.default_rng(7), 1000, 5.0, [1e9, 1e10], d)
    assert not z.any()
    assert chatter.band_rms_mv(f, d, 1e5, 1e7) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("f, d", [([1e5], [1e-7]), ([1e7, 1e5], [1e-7, 1e-7]), ([0.0, 1e5], [1e-7, 1e-7]),
                                  ([1e5, 1e7], [1e-7, float("nan")]), ([1e5, 1e7], [1e-7])])
def test_ripple_fails_on_a_garbled_spectrum(f, d):
    from euclos_model import chatter
    with pytest.raises(MeasureError):
        chatter.ripple_from_psd(np.random.default_rng(7), 1000, 5.0, f, d)


def test_working_range_keeps_the_points_up_to_the_first_past_the_top_drop():
    from euclos_model.model import working_range
    points = [(237.0, 739.0), (20.0, 8.8), (89.0, 125.0), (173.0, 495.0), (124.0, 244.0)]
    assert working_range(points, 350.0) == [(20.0, 8.8), (89.0, 125.0), (124.0, 244.0), (173.0, 495.0)]
    assert working_range(points, 244.0) == [(20.0, 8.8), (89.0, 125.0), (124.0, 244.0)]
    with pytest.raises(MeasureError):
        working_range(points, 800.0)                 # code 15 out of the measured range
    with pytest.raises(MeasureError):
        working_range([(20.0, float("nan")), (89.0, 125.0)], 100.0)
