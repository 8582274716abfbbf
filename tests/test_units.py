import math

import pytest

from ebecell import units
from ebecell.units import format_length, length_um, parse


@pytest.mark.parametrize("text, si", [
    ("1t", 1e12), ("2g", 2e9), ("3meg", 3e6), ("3MEG", 3e6), ("4k", 4e3),
    ("20m", 0.02), ("0.45u", 0.45e-6), ("450n", 450e-9), ("5p", 5e-12), ("6f", 6e-15),
    ("3.3", 3.3), ("1e-6", 1e-6), (".5U", 0.5e-6), ("-2m", -0.002),
])
def test_each_suffix(text, si):
    assert math.isclose(parse(text), si, rel_tol=1e-12)


@pytest.mark.parametrize("value, um", [
    ("0.45", 0.45), ("0.45u", 0.45), ("450n", 0.45), ("1e-6", 1e-6), ("2.5e1", 25.0),
    (0.45, 0.45), (3, 3.0), (" 0.3u ", 0.3), ("1m", 1000.0),
])
def test_lengths_in_um(value, um):
    assert length_um(value) == um


@pytest.mark.parametrize("value", [
    "abc", "", " ", "1.2.3", "5x", "nan", "inf", "-inf", "1e", "u", "0.45 u", "1e999",
    float("nan"), float("inf"), None, True,
])
def test_garbage_is_refused(value):
    with pytest.raises(ValueError) as caught:
        length_um(value)
    message = str(caught.value)
    assert "\n" not in message
    assert repr(value) in message


@pytest.mark.parametrize("um, text", [
    (0.45, "0.45u"), (0.1 + 0.2, "0.3u"), (1, "1.0u"), (10.0, "10.0u"),
    (12.345, "12.345u"), ("450n", "0.45u"), (0.005, "0.005u"),
])
def test_pcell_strings(um, text):
    assert format_length(um) == text
    assert length_um(text) == pytest.approx(length_um(um), abs=1e-12)


@pytest.mark.parametrize("um", [0.452, 0.3001, 0, -0.3, "abc"])
def test_pcell_strings_refuse_off_grid_and_garbage(um):
    with pytest.raises(ValueError):
        format_length(um)


@pytest.mark.parametrize("value, exponent, expected", [
    ("20f", -15, 20.0), (20, -15, 20.0), ("0.02p", -15, 20.0), ("20m", 0, 0.02), ("0.02", 0, 0.02), (3, 0, 3.0),
])
def test_value_in_a_unit(value, exponent, expected):
    assert units.value_in(value, exponent) == pytest.approx(expected)


@pytest.mark.parametrize("value", ["20mm", "20 fF", "", "f", None, float("inf")])
def test_value_in_a_unit_refuses_garbled_values(value):
    with pytest.raises(ValueError):
        units.value_in(value, -15)
