from dataclasses import dataclass

import pytest

from ebecell import fields, kit


@dataclass
class Sample:
    l: float = fields.length(0.45, 0.45, 10.0, "gate length")
    w: float = fields.length(0.3, 0.3, None, "total width")
    nf: int = fields.integer(1, 1, 16, "fingers")
    device: str = fields.choice("sg13_hv_nmos", ("sg13_hv_nmos", "sg13_hv_pmos"), "device")

    def __post_init__(self):
        fields.check(self)


@dataclass(frozen=True)
class FrozenSample:
    l: float = fields.length(0.45, 0.45, 10.0)

    def __post_init__(self):
        fields.check(self)


def test_spice_strings_become_numbers():
    sample = Sample(l="0.5u", w="600n", nf="2")
    assert (sample.l, sample.w, sample.nf) == (0.5, 0.6, 2)
    assert FrozenSample(l="1u").l == 1.0


@pytest.mark.parametrize("name, value", [
    ("l", 0.45), ("l", "10u"), ("w", 0.3), ("w", 100), ("nf", 1), ("nf", "16"), ("device", "sg13_hv_pmos"),
])
def test_at_each_limit(name, value):
    Sample(**{name: value})


@pytest.mark.parametrize("name, value, words", [
    ("l", 0.445, "0.45 to 10 um"),
    ("l", "10.005u", "0.45 to 10 um"),
    ("w", "295n", "at least 0.3 um"),
    ("nf", 0, "1 to 16"),
    ("nf", 17, "1 to 16"),
])
def test_just_past_each_limit(name, value, words):
    with pytest.raises(ValueError) as caught:
        Sample(**{name: value})
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{name} = ")
    assert str(value) in message and words in message


@pytest.mark.parametrize("name, value", [
    ("l", "abc"), ("l", ""), ("l", "0.452u"), ("nf", "two"), ("nf", 2.5), ("nf", True), ("device", "nokit_nmos"),
])
def test_garbled_or_unknown_values(name, value):
    with pytest.raises(ValueError, match=f"^{name}"):
        Sample(**{name: value})


def test_choice_default_must_be_an_option():
    with pytest.raises(ValueError):
        fields.choice("nokit_nmos", ("sg13_hv_nmos",))


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
class TestFingers:
    def test_at_the_minimum(self, device):
        assert fields.check_fingers(device, 0.3, 1) == pytest.approx(0.3)
        assert fields.check_fingers(device, "0.9u", 3) == pytest.approx(0.3)

    def test_just_below_the_minimum(self, device):
        with pytest.raises(ValueError, match="0.295 um a finger, below the 0.3 um minimum"):
            fields.check_fingers(device, 0.295, 1)
        with pytest.raises(ValueError, match="0.295 um a finger"):
            fields.check_fingers(device, 0.59, 2)

    def test_review_case_of_four_fingers(self, device):
        with pytest.raises(ValueError, match="0.25 um a finger"):
            fields.check_fingers(device, 1.0, 4)

    def test_three_fingers_off_the_grid(self, device):
        with pytest.raises(ValueError, match="off the 5 nm grid"):
            fields.check_fingers(device, 1.0, 3)

    def test_no_fingers(self, device):
        with pytest.raises(ValueError, match="nf = 0"):
            fields.check_fingers(device, 1.0, 0)


def test_fingers_of_an_unknown_device():
    with pytest.raises(ValueError, match="unknown device 'nokit_nmos'"):
        fields.check_fingers("nokit_nmos", 0.3, 1)


def test_unknown_kit():
    assert kit.check_kit("ihp-sg13g2") == "ihp-sg13g2"
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        kit.check_kit("nokit")
