"""Tests of the zero-level mismatch record's arithmetic and its header rewrite."""
import math

import pytest

from euclos_model import zero_sigma as z
from euclos_model.measure import MeasureError
from euclos_model.spice import SimulationError


def test_sigma_is_the_sample_standard_deviation():
    # 1, 3: mean 2, deviations +-1, n - 1 = 1: sigma = sqrt(2); a population sigma would give 1.
    assert z.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2), rel=1e-12)
    assert z.sigma([5.0, 5.0, 5.0]) == 0.0


def test_sigma_refuses_too_few_or_garbled_samples():
    with pytest.raises(MeasureError):
        z.sigma([1.0])
    with pytest.raises(MeasureError):
        z.sigma([1.0, float("nan")])


def test_contributions_take_the_magnitude_in_millivolts():
    # S = -5 V/V on a 0.4 mV device: 2 mV, whatever the sign; a resistor: S per unit times a
    # relative sigma (0.1 % at 0.5 V per unit): 0.5 mV.
    parts = z.contributions({"m": -5.0, "r": 0.5}, {"m": 0.4e-3, "r": 1e-3}, {"m": "nmos", "r": "res"})
    assert parts["m"] == pytest.approx(2.0, rel=1e-12)
    assert parts["r"] == pytest.approx(0.5, rel=1e-12)


def test_contributions_need_a_spread_for_every_device():
    with pytest.raises(MeasureError):
        z.contributions({"m": 1.0}, {}, {"m": "nmos"})


def test_root_sum_square_of_a_3_4_pair_is_5_in_either_order():
    assert z.root_sum_square([3.0, 4.0]) == pytest.approx(5.0, rel=1e-12)
    assert z.root_sum_square([4.0, 3.0]) == pytest.approx(5.0, rel=1e-12)
    with pytest.raises(MeasureError):
        z.root_sum_square([])


def test_mismatch_header_switches_mismatch_on_and_sets_the_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    out = z.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in out and "MC_MM_SWITCH=0" not in out
    assert ".option seed=7" in out and "seed=1" not in out
    assert ".param MC_PR_SWITCH=0" in out  # process variation stays off


def test_mismatch_header_without_its_lines_fails():
    with pytest.raises(SimulationError):
        z.mismatch_header("* tt\n.temp 27\n", 3)
