"""Tests of the transition and offset measurement."""

import pytest

from isar.transition import (TransitionError, code_from_bits, first_flip, ideal_code, offset_na,
                             worst_by_magnitude)


def test_flip_known_answer():
    print("transition: known answer")
    inputs = [31.90, 31.95, 32.00, 32.05, 32.10]
    assert first_flip(inputs, [0, 0, 0, 1, 1]) == pytest.approx(32.025)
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


@pytest.mark.parametrize("inputs, decisions, why", [
    ([31.9, 32.0, 32.1], [0, 0, 0], "never turns"),
    ([31.9, 32.0, 32.1], [1, 1, 1], "already 1"),
    ([31.9, 32.0], [0, 1, 1], "inputs but"),
    ([32.0, 31.9, 32.1], [0, 0, 1], "rise strictly"),
    ([31.9, 32.0], [0, 2], "0 or 1"),
    ([], [], "at least two"),
])
def test_bad_ramp_fails(inputs, decisions, why):
    print(f"transition: bad ramp ({why})")
    with pytest.raises(TransitionError, match=why):
        first_flip(inputs, decisions)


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
