"""Dataclass fields that carry a unit and a checked range."""

from __future__ import annotations

from dataclasses import Field, field, fields

from . import kit, units

# slack for comparing lengths parsed from different spellings
SLACK = 1e-9


def length(default: float, lo: float | None = None, hi: float | None = None, doc: str = ""):
    return field(default=default, metadata={"kind": "length", "unit": "um", "lo": lo, "hi": hi, "doc": doc})


# unit-carrying kinds besides length: their unit and its power of ten in SI
QUANTITIES = {"voltage": ("V", 0), "capacitance": ("fF", -15)}


def voltage(default: float, lo: float | None = None, hi: float | None = None, doc: str = ""):
    return field(default=default, metadata={"kind": "voltage", "unit": "V", "lo": lo, "hi": hi, "doc": doc})


def capacitance(default: float, lo: float | None = None, hi: float | None = None, doc: str = ""):
    return field(default=default, metadata={"kind": "capacitance", "unit": "fF", "lo": lo, "hi": hi, "doc": doc})


def integer(default: int, lo: int | None = None, hi: int | None = None, doc: str = ""):
    return field(default=default, metadata={"kind": "integer", "unit": "", "lo": lo, "hi": hi, "doc": doc})


def flag(default: bool = False, doc: str = ""):
    return field(default=default, metadata={"kind": "flag", "doc": doc})


def choice(default: str, options, doc: str = ""):
    options = tuple(options)
    if default not in options:
        raise ValueError(f"default {default!r} is not one of {', '.join(options)}")
    return field(default=default, metadata={"kind": "choice", "options": options, "doc": doc})


def span(item: Field) -> str:
    """The allowed values of a field in words, such as "0.45 to 10 um"."""
    meta = item.metadata
    if meta.get("kind") == "choice":
        return "one of " + ", ".join(meta["options"])
    if meta.get("kind") == "flag":
        return "on or off"
    unit = f" {meta['unit']}" if meta.get("unit") else ""
    lo, hi = meta.get("lo"), meta.get("hi")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{unit}"
    if lo is not None:
        return f"at least {lo:g}{unit}"
    if hi is not None:
        return f"at most {hi:g}{unit}"
    return f"any value{unit}"


def whole_number(value) -> int:
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a whole number")
    if isinstance(value, int):
        return value
    if isinstance(value, float) and value.is_integer():
        return int(value)
    if isinstance(value, str):
        try:
            return int(value.strip(), 10)
        except ValueError:
            pass
    raise ValueError(f"{value!r} is not a whole number")


def convert(item: Field, value):
    """The value of one field as a number in its unit, checked against its range."""
    meta = item.metadata
    kind = meta.get("kind")
    if kind is None:
        return value

    if kind == "choice":
        if value not in meta["options"]:
            raise ValueError(f"{item.name} = {value!r} is not {span(item)}")
        return value

    if kind == "flag":
        if not isinstance(value, bool):
            raise ValueError(f"{item.name} = {value!r} is not True or False")
        return value

    try:
        if kind == "length":
            number = units.length_um(value)
        elif kind in QUANTITIES:
            number = units.value_in(value, QUANTITIES[kind][1])
        else:
            number = whole_number(value)
    except ValueError as error:
        raise ValueError(f"{item.name}: {error}") from None
    unit = f" {meta['unit']}" if meta["unit"] else ""
    shown = f"{number:g}{unit}" if value == number else f"{value!r} ({number:g}{unit})"
    lo, hi = meta["lo"], meta["hi"]
    if (lo is not None and number < lo - SLACK) or (hi is not None and number > hi + SLACK):
        raise ValueError(f"{item.name} = {shown} is out of range, allowed {span(item)}")
    if kind == "length" and not kit.on_grid(number):
        raise ValueError(f"{item.name} = {shown} is off the {units.GRID_NM} nm grid")
    return number


def check(obj):
    """Converts every unit-carrying field of obj in place and checks its range."""
    for item in fields(obj):
        if "kind" in item.metadata:
            # object.__setattr__ so that frozen dataclasses are converted too
            object.__setattr__(obj, item.name, convert(item, getattr(obj, item.name)))
    return obj


def check_fingers(device_name: str, w_um, nf) -> float:
    """The width of one finger, after checking it against the kit minimum and the grid."""
    mos = kit.device(device_name)
    width = units.length_um(w_um)
    count = whole_number(nf)
    if count < 1:
        raise ValueError(f"{device_name}: nf = {count} is out of range, allowed at least 1")

    # The PCells widen a narrow finger or snap it to the grid without a word, so
    # GDS and SPICE would disagree; we refuse both cases instead.
    finger = width / count
    drawn = f"{device_name}: w = {width:g} um in {count} finger{'s' if count > 1 else ''} is {finger:.6g} um a finger"
    if finger < mos.finger_min - SLACK:
        raise ValueError(f"{drawn}, below the {mos.finger_min:g} um minimum")
    if not kit.on_grid(finger):
        raise ValueError(f"{drawn}, off the {units.GRID_NM} nm grid")
    return finger
