"""Offset-driven sizing of the comparator: the 3-sigma target split between input pair and latch."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..draw import snap, snap_up

# Threshold coefficients in mV um, measured by benches/pelgrom.sp over 1000 samples at tt (the largest
# of the three gate areas, rounded up), the kit's current-factor coefficient in % um, and the kit's
# spread of drawn length and width in um. The extracted netlist draws all of them once a finger.
AVT = {"n": 7.3, "p": 4.8}
FACTUO = {"n": 0.5, "p": 0.4}
SPREAD = 0.003

L_MIN = 0.45
# gate lengths on 10 nm, so that a gate's centre line stays on the 5 nm grid
L_STEP = 0.01
FINGER_MIN = 0.30
FINGER_MAX = 2.0
# gate width over length of the pair and of the latch NMOS, and fingers a device, so that every term
# falls with the root of the area
PAIR_ASPECT = 4
LATCH_ASPECT = 8
FINGERS = 4

# share of the target kept for the systematic offset that the trim of the reference capacitor leaves
RESERVE = 0.10

LATCH_P_ASPECT = 4
LATCH_P_L_MIN = 0.40


@dataclass(frozen=True)
class Sensitivity:
    """Input-referred offset in mV when every finger of one device of a matched pair changes: per mV of
    threshold, and per % of current factor, gate length and gate width."""

    threshold: float
    factor: float
    length: float
    width: float


# From benches/mlsa_sensitivity.sp on the extracted default build at tt (see docs/mlsa.md).
PAIR = Sensitivity(threshold=0.963, factor=11.6, length=20.0, width=3.89)
LATCH = Sensitivity(threshold=1.23, factor=5.94, length=10.3, width=1.42)
LATCH_P = Sensitivity(threshold=0.437, factor=2.17, length=4.76, width=1.34)


def device_sigma(kind: str, s: Sensitivity, finger: float, fingers: int, l: float) -> float:
    """Offset sigma in mV from one device of fingers fingers of width finger and length l, in um,
    each finger with its own draw."""
    area = finger * fingers * l
    root = math.sqrt(fingers)
    terms = [
        s.threshold * AVT[kind] / math.sqrt(area),
        s.factor * FACTUO[kind] / math.sqrt(area),
        s.length * 100 * SPREAD / l / root,
        s.width * 100 * SPREAD / finger / root,
    ]
    return math.sqrt(sum(term * term for term in terms))


def pair_sigma(kind: str, s: Sensitivity, finger: float, fingers: int, l: float) -> float:
    return math.sqrt(2) * device_sigma(kind, s, finger, fingers, l)


def coefficient(kind: str, s: Sensitivity, aspect: float, fingers: int) -> float:
    """Sigma times the root of the gate area for a pair of the given W/L and fingers a device."""
    l = 1 / math.sqrt(aspect)
    return pair_sigma(kind, s, math.sqrt(aspect) / fingers, fingers, l)


def length_up(value: float) -> float:
    return round(math.ceil(value / L_STEP - 1e-6) * L_STEP, 4)


@dataclass(frozen=True)
class Sizes:
    target_mv: float
    pair_w: float
    pair_nf: int
    pair_l: float
    latch_w: float
    latch_nf: int
    latch_l: float
    tail_w: float
    tail_nf: int
    tail_units: int
    tail_l: float
    latch_p_w: float
    latch_p_nf: int
    latch_p_l: float
    pair_sigma_mv: float
    latch_sigma_mv: float
    latch_p_sigma_mv: float

    @property
    def sigma_mv(self) -> float:
        return math.sqrt(self.pair_sigma_mv ** 2 + self.latch_sigma_mv ** 2 + self.latch_p_sigma_mv ** 2)

    @property
    def pair_area(self) -> float:
        return self.pair_w * self.pair_nf * self.pair_l

    @property
    def latch_area(self) -> float:
        return 2 * self.latch_w * self.latch_nf * self.latch_l

    def report(self) -> str:
        return (f"input pair {self.pair_nf} x {self.pair_w:g} um / {self.pair_l:g} um ({self.pair_area:.2f} um2 a device), "
                f"sigma {self.pair_sigma_mv:.2f} mV; latch NMOS {2 * self.latch_nf} x {self.latch_w:g} um / {self.latch_l:g} um "
                f"({self.latch_area:.2f} um2), sigma {self.latch_sigma_mv:.2f} mV; latch PMOS {self.latch_p_nf} x {self.latch_p_w:g} um "
                f"/ {self.latch_p_l:g} um, sigma {self.latch_p_sigma_mv:.2f} mV; "
                f"predicted {self.sigma_mv:.2f} mV sigma, {3 * self.sigma_mv:.1f} mV at 3 sigma against {self.target_mv:g} mV")


def size(target_v: float, w_in: float = 0.0) -> Sizes:
    """Sizes whose predicted 3-sigma offset is at most target_v less the reserve; w_in fixes the
    finger width of the input devices."""
    target_mv = target_v * 1000
    sigma = (1 - RESERVE) * target_mv / 3

    # the split of sigma that gives the least total gate area, grown until the drawn sizes meet it
    roles = [coefficient("n", PAIR, PAIR_ASPECT, FINGERS), coefficient("n", LATCH, LATCH_ASPECT, FINGERS),
             coefficient("p", LATCH_P, LATCH_P_ASPECT, 2)]
    grow = 1.0
    while grow < 4:
        areas = [grow * c * sum(roles) / sigma ** 2 for c in roles]
        sizes = draw_sizes(target_mv, w_in, *areas)
        if sizes.sigma_mv <= sigma:
            return sizes
        grow *= 1.05
    raise ValueError(f"offset target {target_mv:g} mV cannot be met with {w_in:g} um input fingers")


def draw_sizes(target_mv: float, w_in: float, pair_area: float, latch_area: float, latch_p_area: float) -> Sizes:
    """Drawable sizes near the given gate areas, with the offset they predict."""
    # input pair, four units of nf / 4 fingers in ABBA
    if w_in:
        finger = w_in
        nf = FINGERS * max(1, math.ceil(math.sqrt(pair_area * PAIR_ASPECT) / (FINGERS * finger)))
        pair_l = max(L_MIN, length_up(pair_area / (nf * finger)))
    else:
        pair_l = max(L_MIN, length_up(math.sqrt(pair_area / PAIR_ASPECT)))
        width = pair_area / pair_l
        nf = FINGERS * max(1, math.ceil(width / (FINGERS * FINGER_MAX)))
        finger = max(FINGER_MIN, snap_up(width / nf))

    # latch NMOS, each device two units of latch_nf fingers
    latch_l = max(L_MIN, length_up(math.sqrt(latch_area / LATCH_ASPECT)))
    width = latch_area / latch_l
    latch_nf = max(1, math.ceil(width / (2 * FINGER_MAX)))
    latch_w = max(FINGER_MIN, snap_up(width / (2 * latch_nf)))

    # latch PMOS, one unit of an even number of fingers each
    latch_p_l = max(LATCH_P_L_MIN, length_up(math.sqrt(latch_p_area / LATCH_P_ASPECT)))
    width = latch_p_area / latch_p_l
    latch_p_nf = 2 * max(1, math.ceil(width / (2 * FINGER_MAX)))
    latch_p_w = max(FINGER_MIN, snap_up(width / latch_p_nf))

    # tail at one square of width for every 4 um2 of the pair, at 1 um, in units of at most 4 fingers
    tail_width = max(0.5, snap(nf * finger * pair_l / 4))
    tail_units = max(1, math.ceil(tail_width / (4 * FINGER_MAX)))
    tail_nf = max(1, math.ceil(tail_width / tail_units / FINGER_MAX))
    tail_w = max(FINGER_MIN, snap_up(tail_width / tail_units / tail_nf))

    return Sizes(
        target_mv=target_mv,
        pair_w=finger, pair_nf=nf, pair_l=pair_l,
        latch_w=latch_w, latch_nf=latch_nf, latch_l=latch_l,
        tail_w=tail_w, tail_nf=tail_nf, tail_units=tail_units, tail_l=1.0,
        latch_p_w=latch_p_w, latch_p_nf=latch_p_nf, latch_p_l=latch_p_l,
        pair_sigma_mv=pair_sigma("n", PAIR, finger, nf, pair_l),
        latch_sigma_mv=pair_sigma("n", LATCH, latch_w, 2 * latch_nf, latch_l),
        latch_p_sigma_mv=pair_sigma("p", LATCH_P, latch_p_w, latch_p_nf, latch_p_l),
    )
