"""The match-line sense amplifier: a clocked latch comparator with the word's own reference node."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import fields, kit
from ..draw import snap_up
from ..placement import Placement
from ..prim.ring import check_name
from . import sizing

PORTS = ["ML", "VREF", "CH", "SE", "MATCH", "VDD", "VSS"]
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# Gate capacitance of sg13_hv_nmos at 3.2 V in strong inversion, 18.96 fF for 4 um2 at tt
# (scratch AC run, see docs/mlsa.md); the reference capacitor is sized with it.
CAP_PER_UM2 = 4.74
CAP_L = 2.0
# The capacitor differs from c_ref by a trim that balances the two inputs of the extracted stand-alone at tt.
# It grows with the input pair, whose kick at SE meets the wiring's imbalance: fitted to the offset bench's
# nominal offset of the 30 mV and 20 mV builds of 2 um fingers (mlsa_offset and mlsa_offset_20m, -0.49 and
# +0.09 mV at tt; 1 fF more on REF moves them by +17.6 and +22.3 mV), and set again whenever the floorplan
# changes, as it was when the MATCH NMOS went to 2 um.
REF_TRIM = -5.79
REF_TRIM_PER_UM2 = -0.1415
LOGIC_L = 0.45
# tail, reset, output inverters and hold latch, sized for speed by schematic runs of mlsa_decision; the MATCH
# driver's NMOS is sized for a falling MATCH into 20 fF in the extracted macro
TAIL_W = 2.0
TAIL_NF = 2
RESET_W = 1.0
BUFFER_N_W = 0.5
BUFFER_P_W = 2.0
HOLD_N_W = 2.0
HOLD_P_W = 2.0
OUTPUT_N_W = 2.0
OUTPUT_P_W = 1.0


@dataclass(frozen=True)
class Transistor:
    """One device of the comparator: fingers of finger_w at l, its nets, and the matched group it belongs to,
    whose members are interdigitated with dummies."""

    name: str
    model: str
    finger_w: float
    fingers: int
    l: float
    drain: str
    gate: str
    source: str
    group: str = ""


@dataclass
class MatchLineSA:
    """Comparator of ML against the word's reference node REF, fired by SE, with its result held on MATCH.

    REF is charged to VREF through a PMOS on CH, the same kind of switch that precharges the line, and
    carries c_ref of gate capacitance so that both inputs give up the same share of their charge at SE."""

    offset_target: float = fields.voltage(0.03, 0.008, 0.04, "3-sigma input-referred offset of the comparator")
    w_in: float = fields.length(0.0, 0.0, 5.0, "finger width of the input devices; 0 lets the sizing choose")
    c_ref: float = fields.capacitance(20.0, 12.0, 200.0, "capacitance of the last segment, its precharge device excluded")
    w_switch: float = fields.length(2.0, 0.6, 10.0, "width of the reference switch, in two fingers")
    reference: str = fields.choice("internal", ("internal", "external"),
                                   "internal draws REF's switch and capacitor; external makes REF a port that the word drives")
    name: str = "mlsa"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        check_name(self.name)
        if 0 < self.w_in < sizing.FINGER_MIN - fields.SLACK:
            raise ValueError(f"w_in = {self.w_in:g} um is below the {sizing.FINGER_MIN:g} um finger minimum, "
                             f"allowed 0 or {sizing.FINGER_MIN:g} to 5 um")
        if (self.w_switch / 2) < sizing.FINGER_MIN - fields.SLACK or not kit.on_grid(self.w_switch / 2):
            raise ValueError(f"w_switch = {self.w_switch:g} um does not split into two fingers on the grid")
        self.sizes = sizing.size(self.offset_target, self.w_in)

    @property
    def ports(self) -> list[str]:
        if self.reference == "external":
            return ["ML", "REF", "SE", "MATCH", "VDD", "VSS"]
        return list(PORTS)

    def report(self) -> str:
        return self.sizes.report()

    def transistors(self) -> list[Transistor]:
        """Every device, the reference switch and capacitor included when the reference is internal."""
        s = self.sizes
        found = [
            Transistor("MINA", NMOS, s.pair_w, s.pair_nf, s.pair_l, "X1", "ML", "T", "pair"),
            Transistor("MINB", NMOS, s.pair_w, s.pair_nf, s.pair_l, "X2", "REF", "T", "pair"),
            Transistor("MTAIL", NMOS, TAIL_W, TAIL_NF, LOGIC_L, "T", "SE", "VSS"),
            Transistor("MLNA", NMOS, s.latch_w, 2 * s.latch_nf, s.latch_l, "OUTN", "OUTP", "X1", "latchn"),
            Transistor("MLNB", NMOS, s.latch_w, 2 * s.latch_nf, s.latch_l, "OUTP", "OUTN", "X2", "latchn"),
            Transistor("MLPA", PMOS, s.latch_p_w, s.latch_p_nf, s.latch_p_l, "OUTN", "OUTP", "VDD", "latchp"),
            Transistor("MLPB", PMOS, s.latch_p_w, s.latch_p_nf, s.latch_p_l, "OUTP", "OUTN", "VDD", "latchp"),
            Transistor("MRON", PMOS, RESET_W, 1, LOGIC_L, "OUTN", "SE", "VDD"),
            Transistor("MROP", PMOS, RESET_W, 1, LOGIC_L, "OUTP", "SE", "VDD"),
            Transistor("MRX1", PMOS, RESET_W, 1, LOGIC_L, "X1", "SE", "VDD"),
            Transistor("MRX2", PMOS, RESET_W, 1, LOGIC_L, "X2", "SE", "VDD"),
            Transistor("MBNN", NMOS, BUFFER_N_W, 1, LOGIC_L, "SN", "OUTN", "VSS"),
            Transistor("MBNP", PMOS, BUFFER_P_W, 2, LOGIC_L, "SN", "OUTN", "VDD"),
            Transistor("MBPN", NMOS, BUFFER_N_W, 1, LOGIC_L, "SP", "OUTP", "VSS"),
            Transistor("MBPP", PMOS, BUFFER_P_W, 2, LOGIC_L, "SP", "OUTP", "VDD"),
            # NOR latch holding the answer: Q = NOR(SP, QB), QB = NOR(SN, Q), MATCH = not QB
            Transistor("MHN1", NMOS, HOLD_N_W, 1, LOGIC_L, "Q", "SP", "VSS"),
            Transistor("MHN2", NMOS, HOLD_N_W, 1, LOGIC_L, "Q", "QB", "VSS"),
            Transistor("MHN3", NMOS, HOLD_N_W, 1, LOGIC_L, "QB", "SN", "VSS"),
            Transistor("MHN4", NMOS, HOLD_N_W, 1, LOGIC_L, "QB", "Q", "VSS"),
            Transistor("MHP1", PMOS, HOLD_P_W, 2, LOGIC_L, "NA", "SP", "VDD"),
            Transistor("MHP2", PMOS, HOLD_P_W, 2, LOGIC_L, "Q", "QB", "NA"),
            Transistor("MHP3", PMOS, HOLD_P_W, 2, LOGIC_L, "NB", "SN", "VDD"),
            Transistor("MHP4", PMOS, HOLD_P_W, 2, LOGIC_L, "QB", "Q", "NB"),
            Transistor("MON", NMOS, OUTPUT_N_W, 1, LOGIC_L, "MATCH", "QB", "VSS"),
            Transistor("MOP", PMOS, OUTPUT_P_W, 2, LOGIC_L, "MATCH", "QB", "VDD"),
        ]
        if self.reference == "internal":
            trim = REF_TRIM + REF_TRIM_PER_UM2 * self.sizes.pair_area
            cap_w = (self.c_ref + trim) / CAP_PER_UM2 / CAP_L
            cap_nf = max(1, math.ceil(cap_w / sizing.FINGER_MAX))
            found += [Transistor("MSW", PMOS, self.w_switch / 2, 2, LOGIC_L, "REF", "CH", "VREF"),
                      Transistor("MCREF", NMOS, max(sizing.FINGER_MIN, snap_up(cap_w / cap_nf)), cap_nf, CAP_L, "VSS", "REF", "VSS")]
        return found

    def place(self, ring: bool = True) -> Placement:
        """The block on two rows of the cell; ring=False gives the row form that the word abuts."""
        from .mlsa_layout import placement

        return placement(self, ring)
