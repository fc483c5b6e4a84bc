"""Tests of the EUCLOS measurement code: known answers, both orders of a worst, garbled input."""
import math

import pytest

from euclos_model import measure as m

# A square-law transfer: dV = 20 mV * (A / 40 mV)^2, from 20 to 200 mV.
SQUARE = [(a, 20.0 * (a / 40.0) ** 2) for a in (20, 30, 40, 60, 80, 120, 160, 200)]


def test_inverting_a_square_law_is_exact():
    assert m.amplitude_for_drop(SQUARE, 20.0) == pytest.approx(40.0, rel=1e-9)
    # A factor of 2 in drop is sqrt(2) in amplitude: catches a slip to linear or to a power of 4.
    assert m.amplitude_for_drop(SQUARE, 40.0) == pytest.approx(40.0 * math.sqrt(2), rel=1e-9)


def test_assert_levels_add_the_upper_threshold_to_the_tap():
    taps = [20.0 * (10 ** (0.8 * k / 20)) ** 2 - 4.0 for k in range(16)]
    levels = m.assert_levels(SQUARE, taps, 4.0)
    assert levels[0] == pytest.approx(40.0, rel=1e-9)
    assert m.span_db(levels) == pytest.approx(12.0, abs=1e-9)
    assert m.monotonic(levels) == 1
    assert m.step_deviation_db(levels) == pytest.approx(0.0, abs=1e-9)
    # The sign of h_up matters: subtracting it would lower every level.
    lower = m.assert_levels(SQUARE, taps, -4.0)
    assert lower[0] < levels[0]


def test_monotonic_and_step_deviation_see_a_swapped_pair():
    levels = [40 * 10 ** (0.8 * k / 20) for k in range(16)]
    levels[5], levels[6] = levels[6], levels[5]
    assert m.monotonic(levels) == 0
    assert m.step_deviation_db(levels) == pytest.approx(1.6, abs=1e-6)


def test_law_error_of_a_square_law_is_zero_and_of_a_cube_law_is_not():
    assert m.law_error_db(SQUARE, 40, 160) == pytest.approx(0.0, abs=1e-9)
    cube = [(a, 20.0 * (a / 40.0) ** 3) for a, _ in SQUARE]
    # dV grows by 64 instead of 16: the square law needs 40 * 8 = 320 mV, 160 mV is 6.02 dB short.
    assert m.law_error_db(cube, 40, 160) == pytest.approx(6.0206, abs=1e-3)


def test_signal_part_takes_off_the_drop_at_rest():
    assert m.signal_part([(10, 5.0), (20, 8.0)], 2.0) == [(10, 3.0), (20, 6.0)]


def test_count_edges():
    times = list(range(8))
    assert m.count_edges(times, [0, 0, 1.8, 1.8, 0, 0, 1.8, 0], 0.9) == 4
    assert m.count_edges(times, [0] * 8, 0.9) == 0


@pytest.mark.parametrize("values, pick, answer", [([1.0, 3.0, 2.0], "max", 3.0), ([2.0, 3.0, 1.0], "max", 3.0),
                                                  ([1.0, 3.0, 2.0], "min", 1.0), ([3.0, 1.0, 2.0], "min", 1.0)])
def test_worst_in_both_orders(values, pick, answer):
    assert m.worst(values, pick) == answer


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], [1.0, None], ["1.0"]])
def test_worst_refuses_missing_or_garbled(bad):
    with pytest.raises(m.MeasureError):
        m.worst(bad, "max")


def test_a_drop_outside_the_table_fails():
    with pytest.raises(m.MeasureError):
        m.amplitude_for_drop(SQUARE, 1000.0)


def test_a_transfer_that_does_not_rise_fails():
    with pytest.raises(m.MeasureError):
        m.amplitude_for_drop([(20, 5.0), (40, 5.0), (80, 9.0)], 6.0)


def test_wrong_number_of_taps_fails():
    with pytest.raises(m.MeasureError):
        m.assert_levels(SQUARE, [10.0] * 15, 4.0)


def test_rises_and_time_high_in_a_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 0.0]
    assert m.count_rises(times, values, 0.9, 0.0, 6.0) == 2
    assert m.count_rises(times, values, 0.9, 2.0, 6.0) == 1
    # High from t=1 to t=3 and from t=5 to t=6: 3 s in all, 1 s of it after t=4.
    assert m.time_high(times, values, 0.9, 0.0, 6.0) == pytest.approx(3.0)
    assert m.time_high(times, values, 0.9, 4.0, 6.0) == pytest.approx(1.0)
    assert m.time_high(times, [0.0] * 7, 0.9, 0.0, 6.0) == 0.0


def test_a_window_outside_the_run_fails():
    with pytest.raises(m.MeasureError):
        m.time_high([0.0, 1.0], [0.0, 0.0], 0.9, 0.5, 2.0)
    with pytest.raises(m.MeasureError):
        m.count_rises([0.0, 1.0], [0.0, 0.0], 0.9, 0.8, 0.2)


def test_time_low_is_the_rest_of_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 0.0]
    assert m.time_low(times, values, 0.9, 0.0, 6.0) == pytest.approx(3.0)
    assert m.time_low(times, [1.8] * 7, 0.9, 0.0, 6.0) == 0.0


def test_hysteresis_steps_known_answer_and_both_orders():
    loops = {(0, h): 2.0 * h for h in range(8)}
    loops.update({(8, h): 2.2 * h for h in range(8)})
    low, high = m.hysteresis_steps(loops)
    assert (low, high) == (pytest.approx(2.0), pytest.approx(2.2))
    # a narrow step in the other threshold code: the worst is found whichever code holds it
    swapped = {(0, h): 2.2 * h for h in range(8)}
    swapped.update({(8, h): 2.0 * h for h in range(8)})
    assert m.hysteresis_steps(swapped) == (pytest.approx(2.0), pytest.approx(2.2))
    # a loop that shrinks with code gives a negative step, not its size
    falling = {(0, h): -2.0 * h for h in range(8)}
    assert m.hysteresis_steps(falling)[1] == pytest.approx(-2.0)


def test_hysteresis_steps_fail_on_a_missing_code():
    loops = {(0, h): 2.0 * h for h in range(7)}
    with pytest.raises(m.MeasureError):
        m.hysteresis_steps(loops)


def test_hysteresis_mean_steps_known_answer_and_both_orders():
    # code 0 at 0.7 mV, then 2.0 mV a step (threshold 0) and 2.4 mV a step (threshold 8)
    loops = {(0, h): 0.7 + 2.0 * h for h in range(8)}
    loops.update({(8, h): 0.7 + 2.4 * h for h in range(8)})
    assert m.hysteresis_mean_steps(loops) == (pytest.approx(2.0), pytest.approx(2.4))
    swapped = {(0, h): 0.7 + 2.4 * h for h in range(8)}
    swapped.update({(8, h): 0.7 + 2.0 * h for h in range(8)})
    assert m.hysteresis_mean_steps(swapped) == (pytest.approx(2.0), pytest.approx(2.4))
    # a loop that narrows as the code rises (feedback of the wrong sign) gives a negative mean
    narrowing = {(0, h): 0.4 - 0.1 * h for h in range(8)}
    assert m.hysteresis_mean_steps(narrowing) == (pytest.approx(-0.1), pytest.approx(-0.1))


def test_hysteresis_mean_steps_fail_on_a_missing_or_garbled_width():
    with pytest.raises(m.MeasureError):
        m.hysteresis_mean_steps({(0, h): 2.0 * h for h in range(7)})
    with pytest.raises(m.MeasureError):
        m.hysteresis_mean_steps({})
    garbled = {(0, h): 2.0 * h for h in range(8)}
    garbled[0, 7] = float("nan")
    with pytest.raises(m.MeasureError):
        m.hysteresis_mean_steps(garbled)


def test_first_crossing_interpolates_and_tells_rise_from_fall():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert m.first_crossing(times, values, 0.9, 0.0, rising=True) == pytest.approx(1.5)
    assert m.first_crossing(times, values, 0.9, 0.0, rising=False) == pytest.approx(3.5)
    with pytest.raises(m.MeasureError):
        m.first_crossing(times, values, 0.9, 2.0, rising=True)


def test_a_window_may_start_just_before_a_uic_run_but_not_end_after_it():
    times = [3.7e-12, 1e-9, 2e-9]
    assert m.count_rises(times, [0.0, 1.8, 1.8], 0.9, 0.0, 2e-9) == 1
    with pytest.raises(m.MeasureError):
        m.count_rises(times, [0.0, 1.8, 1.8], 0.9, 0.0, 3e-9)


def test_crossings_lists_each_transition_interpolated_in_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.8, 1.8, 0.0, 1.8, 0.0]
    found = m.crossings(times, values, 0.9)
    assert [rising for _, rising in found] == [True, False, True, False]
    assert [t for t, _ in found] == pytest.approx([0.5, 2.5, 3.5, 4.5])
    assert len(found) == m.count_edges(times, values, 0.9)


def test_crossings_counts_a_sample_at_the_threshold_as_below_like_count_edges():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 0.9, 1.8, 0.9]
    found = m.crossings(times, values, 0.9)
    assert found == [(pytest.approx(1.0), True), (pytest.approx(3.0), False)]
    assert len(found) == m.count_edges(times, values, 0.9)


def test_crossings_refuses_garbled_or_unequal_input():
    with pytest.raises(m.MeasureError):
        m.crossings([0.0, 1.0], [0.0, float("nan")], 0.9)
    with pytest.raises(m.MeasureError):
        m.crossings([0.0, 1.0, 2.0], [0.0, 1.8], 0.9)


def test_value_at_interpolates_and_refuses_a_time_outside_the_run():
    times, values = [0.0, 2.0, 4.0], [10.0, 30.0, 10.0]
    assert m.value_at(times, values, 1.0) == pytest.approx(20.0)
    assert m.value_at(times, values, 3.0) == pytest.approx(20.0)
    with pytest.raises(m.MeasureError):
        m.value_at(times, values, 4.5)
    with pytest.raises(m.MeasureError):
        m.value_at(times, values, -0.1)
