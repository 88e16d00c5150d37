from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ubex import handcalc

ROOT = Path(__file__).parent.parent

# The Liberty averages edges with and without the output switching, so Miller charge moves it either way.
LOWEST, HIGHEST = 0.75, 1.33


def liberty_capacitance(pin):
    library = parse_liberty((ROOT / "views/lib/ubex_typ.lib").read_text())
    return float(library.get_group("cell", "C2").get_group("pin", pin)["capacitance"]) * 1e-12


@pytest.mark.parametrize("pin", ["A", "B"])
def test_c2_input_capacitance_against_hand_calculation(pin):
    gate, wiring = handcalc.expected_input_capacitance(pin)
    ratio = liberty_capacitance(pin) / (gate + wiring)
    assert LOWEST < ratio < HIGHEST, f"{pin}: Liberty over hand calculation is {ratio:.3f}"


def test_bounds_catch_a_factor_of_two():
    assert 2 * LOWEST > HIGHEST and 0.5 * HIGHEST < LOWEST
