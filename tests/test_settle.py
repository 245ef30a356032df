"""Tests of the settle testbench's conversion paths and its reading of ngspice output."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
from tester import SimulationError  # noqa: E402


@pytest.mark.parametrize("result, trials", [
    (255, [128, 192, 224, 240, 248, 252, 254, 255]),
    (0, [128, 64, 32, 16, 8, 4, 2, 1]),
    (85, [128, 64, 96, 80, 88, 84, 86, 85]),
    (170, [128, 192, 160, 176, 168, 172, 170, 171]),
])
def test_trial_codes_known_answer(result, trials):
    print(f"settle: trial codes on the way to {result}")
    assert settle.sar_trials(result) == trials


def test_every_result_is_reached():
    print("settle: the last trial and its decision give every result")
    for result in range(256):
        last = settle.sar_trials(result)[-1]
        assert last - (0 if result & 1 else 1) == result


def test_chain_holds_every_case():
    print("settle: the chain holds both ends and both histories")
    codes, labels = settle.conversion_codes()
    assert len(codes) == len(labels) == settle.HOLD_STROBES + 10 * len(settle.RESULTS)
    cases = {(label.split(" to ")[1].split(",")[0]) for label in labels if label}
    wanted = {"255 after 0", "0 after 255", "85 after 0", "85 after 255", "170 after 0", "170 after 255"}
    assert wanted <= cases


def test_chain_holds_each_result_for_two_strobes():
    print("settle: each result is held through DONE and LOAD")
    codes, _ = settle.conversion_codes()
    for index, result in enumerate(settle.RESULTS):
        end = settle.HOLD_STROBES + 10 * (index + 1)
        assert codes[end - 2:end] == [result, result]


def test_number_reads_a_value():
    print("settle: reads a printed value")
    assert settle.number("strobe12 = 8.98e-01\n", r"^strobe12\s*=\s*(\S+)", "strobe 12") == pytest.approx(0.898)


@pytest.mark.parametrize("text", ["", "strobe12 = \n", "strobe12 = 1000\n", "strobe12 = nan-ish\n"])
def test_number_refuses_garbled_output(text):
    print(f"settle: refuses {text!r}")
    with pytest.raises(SimulationError):
        settle.number(text, r"^strobe12\s*=\s*(\S+)", "strobe 12")
