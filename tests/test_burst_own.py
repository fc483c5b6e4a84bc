"""Tests of the sd_burst_own bench's own steps: the corner's level, the deck, and SD's times."""
import math
from pathlib import Path

import pytest

from euclos_model import burst_own as b
from euclos_model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# A square law at the pins, dV = 20 mV (A / 40 mV)^2, with a source loss that grows with A.
POINTS = [(a, 20.0 * (a / 40.0) ** 2, 1.0 + a * 1e-4) for a in (60.0, 80.0, 100.0)]


def test_own_level_inverts_the_transfer_at_tap_plus_threshold():
    level, ratio = b.own_level(POINTS, 76.0, 4.0)
    assert level == pytest.approx(80.0, rel=1e-9)
    assert ratio == pytest.approx(1.008, rel=1e-9)
    # The upper threshold adds to the tap: taking it off would give a lower level.
    assert b.own_level(POINTS, 76.0, -4.0)[0] < level
    # Twice the drop is sqrt(2) in amplitude, not 2.
    assert b.own_level(POINTS, 90.0, 0.0)[0] == pytest.approx(60.0 * math.sqrt(2), rel=1e-9)


def test_own_level_interpolates_the_ratio_in_either_order():
    level, ratio = b.own_level(list(reversed(POINTS)), 56.0, 0.0)
    assert level == pytest.approx(40 * math.sqrt(56 / 20), rel=1e-9)
    assert ratio == pytest.approx(1.0 + level * 1e-4, rel=1e-9)


def test_own_level_outside_the_points_fails():
    with pytest.raises(MeasureError):
        b.own_level(POINTS, 126.0, 4.0)
    with pytest.raises(MeasureError):
        b.own_level(POINTS, 38.0, 4.0)


def test_widening_points_to_the_side_that_misses():
    assert b.needs_widening(POINTS, 30.0) == -1
    assert b.needs_widening(POINTS, 80.0) == 0
    assert b.needs_widening(POINTS, 130.0) == 1


def test_transfer_points_from_printed_values():
    values = {"arms0": 0.05 / math.sqrt(2), "zero0": 1.2, "filt0": 1.15}
    (pin, drop, ratio), = b.transfer_points(values, [50.5])
    assert pin == pytest.approx(50.0)
    assert drop == pytest.approx(50.0)
    assert ratio == pytest.approx(1.01)
    with pytest.raises(Exception):
        b.transfer_points({"arms0": 0.03, "zero0": 1.2}, [50.0])


def test_burst_deck_replaces_only_the_level_ratio_include_and_supply():
    text = (ROOT / "benches" / "sd_burst.sp").read_text()
    deck, t_on, t_off = b.burst_deck(text, "* head\n.include h.spice\n", 95.5, 1.0123)
    assert (t_on, t_off) == (pytest.approx(200e-9), pytest.approx(700e-9))
    assert ".param a_c8_mv=95.5\n" in deck and ".param emf_per_pin=1.0123\n" in deck
    assert ".include h.spice\n" in deck
    assert "design/euclos.spice" not in deck and ".param vdd" not in deck
    # the CPU record names $ROOT, which only signoff fills in: ngspice would stop on it
    assert "$ROOT" in text and "$ROOT" not in deck
    # Everything else is the deck as it stands, line for line.
    kept = [line for line in text.splitlines()
            if not line.startswith((".include", ".param vdd", ".param a_c8_mv", ".param emf_per_pin", "shell "))]
    assert [line for line in deck.splitlines() if line in kept] == kept


@pytest.mark.parametrize("start", [".param a_c8_mv=", ".param emf_per_pin=", ".include ../design/euclos.spice",
                                   ".param t_on="])
def test_burst_deck_without_a_line_it_replaces_fails(start):
    text = (ROOT / "benches" / "sd_burst.sp").read_text()
    lines = [line for line in text.splitlines(keepends=True) if line.startswith(start)]
    assert len(lines) == 1
    cut = lines[0]
    with pytest.raises(MeasureError):
        b.burst_deck(text.replace(cut, ""), "* head\n", 90.0, 1.01)


def test_burst_deck_with_a_level_twice_fails():
    text = (ROOT / "benches" / "sd_burst.sp").read_text()
    with pytest.raises(MeasureError):
        b.burst_deck(text + ".param a_c8_mv=1\n", "* head\n", 90.0, 1.01)


def sd_wave(rise_ns, fall_ns, vdd=1.8):
    times = [k * 1e-9 for k in range(0, 1701)]
    return times, [vdd if rise_ns <= k < fall_ns else 0.0 for k in range(0, 1701)]


def test_burst_times_known_answer():
    t_assert, t_deassert, edges = b.burst_times(*sd_wave(273, 774), 1.8, 200e-9, 700e-9)
    # Crossings interpolate half way between the samples either side.
    assert t_assert == pytest.approx(72.5)
    assert t_deassert == pytest.approx(73.5)
    assert edges == 2


def test_burst_times_fail_when_sd_misses_the_burst_or_never_falls():
    with pytest.raises(MeasureError):
        b.burst_times(*sd_wave(720, 900), 1.8, 200e-9, 700e-9)
    with pytest.raises(MeasureError):
        b.burst_times(*sd_wave(273, 5000), 1.8, 200e-9, 700e-9)
