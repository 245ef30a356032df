"""Tests of the transition and offset measurement."""

import pytest

from isar.transition import (TransitionError, bisect_transition, code_from_bits, ideal_code,
                             offset_na, worst_by_magnitude)


def test_offset_known_answer():
    print("transition: known answer")
    assert offset_na(32.025) == pytest.approx(25.0)


def test_flip_sign_and_scale():
    print("transition: sign and scale of the offset")
    assert offset_na(31.85) == pytest.approx(-150.0)
    assert offset_na(32.0625) == pytest.approx(62.5)


@pytest.mark.parametrize("values, worst", [
    ([-150.0, 40.0], -150.0),
    ([40.0, -150.0], -150.0),
    ([150.0, -40.0], 150.0),
    ([-40.0, 150.0], 150.0),
])
def test_worst_by_magnitude_both_orders(values, worst):
    print(f"transition: worst of {values}")
    assert worst_by_magnitude(values) == worst


def test_empty_worst_fails():
    with pytest.raises(TransitionError):
        worst_by_magnitude([])


def test_ideal_codes():
    print("transition: ideal codes")
    assert [ideal_code(lsb * 0.25) for lsb in (0.4, 127.99, 128.0, 254.6, 300.0)] == [0, 127, 128, 254, 255]


def test_code_from_bits_msb_first():
    print("transition: bit order")
    assert code_from_bits([1.8, 0, 0, 0, 0, 0, 0, 0.1], 0.9) == 128
    assert code_from_bits([0, 0, 0, 0, 0, 0, 0, 1.8], 0.9) == 1


def comparator(threshold_ua, levels):
    """A decision that turns to 1 above the threshold, logging every level it is asked."""
    def decide(level_ua):
        levels.append(level_ua)
        return int(level_ua > threshold_ua)
    return decide


@pytest.mark.parametrize("threshold_ua", [31.9137, 32.0, 32.4551, 31.3612])
def test_bisection_known_answer(threshold_ua):
    print(f"transition: bisection to a threshold at {threshold_ua} uA")
    levels = []
    found = bisect_transition(comparator(threshold_ua, levels), 31.36, 32.64, 0.003)
    assert found == pytest.approx(threshold_ua, abs=0.00125)
    # both ends, then nine halvings of the 1.28 uA window down to 2.5 nA, the first width under 3 nA
    assert levels[:2] == [31.36, 32.64]
    assert len(levels) == 2 + 9


def test_bisection_resolution_sets_the_steps():
    print("transition: bisection to 5 pA")
    levels = []
    found = bisect_transition(comparator(63.7499731, levels), 63.11, 64.39, 6e-6)
    assert found == pytest.approx(63.7499731, abs=2.5e-6)
    # 1.28 uA over 2 to the 18th is 4.9 pA
    assert len(levels) == 2 + 18


@pytest.mark.parametrize("decide, why", [
    (lambda level: int(level > 33.0), "never turns"),
    (lambda level: int(level > 31.0), "already 1"),
    (lambda level: int(level < 32.0), "already 1"),
    (lambda level: 2, "0 or 1"),
])
def test_bad_bisection_fails(decide, why):
    print(f"transition: bad bisection ({why})")
    with pytest.raises(TransitionError, match=why):
        bisect_transition(decide, 31.36, 32.64, 0.0025)


@pytest.mark.parametrize("low, high, resolution, why", [
    (32.64, 31.36, 0.0025, "empty"),
    (31.36, 32.64, 0.0, "positive"),
])
def test_bad_window_fails(low, high, resolution, why):
    with pytest.raises(TransitionError, match=why):
        bisect_transition(lambda level: int(level > 32.0), low, high, resolution)
