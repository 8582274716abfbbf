"""SPICE-style values and the length strings the kit PCells take."""

from __future__ import annotations

import math
import re
from decimal import Decimal

from . import kit

# SPICE scale suffixes as powers of ten; as in SPICE, m is milli and meg is mega
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)

GRID_NM = round(kit.GRID * 1000)


def _split(value) -> tuple[Decimal, int | None]:
    if isinstance(value, bool) or not isinstance(value, (str, int, float)):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    if not isinstance(value, str):
        return Decimal(repr(value)), None

    match = NUMBER.fullmatch(value.strip())
    if match is None:
        raise ValueError(f"{value!r} is not a number or a SPICE value such as 0.45u")
    suffix = match.group(2)
    return Decimal(match.group(1)), None if suffix is None else SCALES[suffix.lower()]


def _finite(number: Decimal, value) -> float:
    result = float(number)
    if not math.isfinite(result):
        raise ValueError(f"{value!r} is out of the range of a float")
    return result


def parse(value) -> float:
    """The value in SI units: "20m" is 0.02, "3.3" is 3.3."""
    mantissa, power = _split(value)
    return _finite(mantissa if power is None else mantissa.scaleb(power), value)


def length_um(value) -> float:
    """A length in um; a plain number is already in um, a suffixed one is in metres."""
    mantissa, power = _split(value)
    return _finite(mantissa if power is None else mantissa.scaleb(power + 6), value)


def value_in(value, exponent: int) -> float:
    """A value in the unit 10**exponent of its SI unit; a plain number is already in that unit,
    so value_in("20f", -15) and value_in(20, -15) are both 20 (fF)."""
    mantissa, power = _split(value)
    return _finite(mantissa if power is None else mantissa.scaleb(power - exponent), value)


def format_length(um) -> str:
    """The PCell form of a length on the 5 nm grid: 0.45 is "0.45u", 1 is "1.0u"."""
    value = length_um(um)
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"length {um!r} is off the {GRID_NM} nm grid")
    if nm <= 0:
        raise ValueError(f"length {um!r} is not positive")
    whole, fraction = divmod(nm, 1000)
    return f"{whole}.{f'{fraction:03d}'.rstrip('0') or '0'}u"
