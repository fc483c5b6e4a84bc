"""Tests of reading ngspice's printed values in the project's command benches."""
import pytest

from euclos_model import spice


def test_values_from_print_and_meas_lines():
    text = ("arms0               =  9.80311e-03 from=  5.00000e-07 to=  7.00000e-07\n"
            "tap3 = 3.4e-02\n"
            "Reference value :  0.00000e+00\n")
    values = spice.parse_values(text)
    assert values == {"arms0": pytest.approx(9.80311e-3), "tap3": pytest.approx(3.4e-2)}


def test_a_failed_measure_is_missing_and_need_fails():
    values = spice.parse_values("h_up = failed\nvth8 = 1.25\n")
    assert "h_up" not in values
    with pytest.raises(spice.SimulationError):
        spice.need(values, "vth8", "h_up")


def test_the_last_of_two_values_wins():
    assert spice.parse_values("x = 1\nx = 2\n")["x"] == 2.0
