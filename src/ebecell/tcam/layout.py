"""Layout of the 19-transistor ternary cell: latch A below, latch B above, one NWell between them."""

from __future__ import annotations

from dataclasses import dataclass

from ..draw import HALF_CONT, HALF_VIA, metal_pad, mos, poly_contact, snap, snap_up, um, via
from ..kit import Rules as R
from ..placement import Device, Label, Pin, Placement

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PORTS = ["SH", "SL", "WLA", "WLB", "ML", "MG", "VDD", "VSS"]

# contact strip of a finger: half width of the Activ around one contact column
STRIP = HALF_CONT + R.activ_over_cont
# Metal1 pad for a contact with a Via1 on it: via width plus enclosure, and long enough for the area rule
PAD_X = HALF_VIA + R.m1_over_via
PAD_Y = snap_up(R.m1_area / (2 * PAD_X))
# Metal2 pad for a Via1 under a Via2: width of the metal, long enough for the area rule
M2_X = R.mn_width / 2
M2_Y = snap_up(R.mn_area / R.mn_width)
VIA_END = HALF_VIA + R.via_endcap


@dataclass(frozen=True)
class Grid:
    """Columns and tracks of one cell, in um."""

    l: float
    wn: float
    wp: float
    # MS may be wider than the other NMOS; its Activ then stands above the row, and the NWell with it
    ms_w: float = 0.30

    @property
    def pitch(self):
        return snap(R.cont + 2 * R.activ_cont_to_poly + self.l)

    @property
    def width(self):
        return snap_up(self.ms_contact(1) + STRIP + R.activ_space / 2)

    def ms_contact(self, k):
        """Contacts of MS, on its own diffusion right of the hold stack's VSS contact."""
        return snap(self.contact(7) + 2 * STRIP + R.activ_space + k * self.pitch)

    def contact(self, k):
        return snap(STRIP + R.activ_space / 2 + k * self.pitch)

    def gate(self, k):
        return snap(self.contact(k) + self.pitch / 2)

    # lower half, from the VSS rail up
    @property
    def row(self):
        return snap(STRIP + R.psd_over_ptap + R.psd_to_ngate)

    @property
    def row_top(self):
        return snap(self.row + self.wn)

    @property
    def ms_top(self):
        """Top of MS's Activ, on the row's bottom edge like the other NMOS."""
        return snap(self.row + self.ms_w)

    @property
    def ms_co_track(self):
        """CO into the MS gate contact, clear of MS's Activ and of the MG pad below it."""
        return max(self.co_track, snap(self.ms_top + R.m1_space + R.m1_width / 2))

    @property
    def wl_track(self):
        return snap(self.row_top + R.poly_cont_to_activ + HALF_CONT)

    @property
    def wl_pad_top(self):
        return snap(self.wl_track + VIA_END)

    @property
    def co_track(self):
        return snap(self.row_top + R.m1_space + R.m1_width / 2)

    @property
    def cross_track(self):
        return snap(self.wl_pad_top + R.m1_space + R.m1_width / 2)

    @property
    def store_track(self):
        return snap(self.cross_track + R.m1_width + R.m1_space)

    @property
    def pmos_row(self):
        by_well = max(self.row_top, self.ms_top) + R.nwell_to_nactiv + R.nwell_over_pactiv
        by_metal = self.store_track + R.m1_width / 2 + R.m1_space
        return snap_up(max(by_well, by_metal))

    @property
    def pmos_top(self):
        return snap(self.pmos_row + self.wp)

    @property
    def middle(self):
        return snap(self.pmos_top + R.poly_endcap + R.poly_space / 2)

    @property
    def height(self):
        return snap(2 * self.middle)

    def mirror(self, y):
        return snap(self.height - y)


def cell_placement(l: float, wn: float, wp: float, name: str = "tcam_cell", ms_w: float = 0.30) -> Placement:
    g = Grid(l, wn, wp, ms_w)
    width, height = g.width, g.height
    boundary = (0.0, 0.0, width, height)
    place = Placement(name=name, ports=list(PORTS), boundary=boundary, comment="ternary cell, 19 transistors",
                      thick_oxide=thick_oxide(boundary))
    c, gx = g.contact, g.gate
    half_l = l / 2

    # kit devices: lower NMOS row, PMOS of latch A, PMOS of latch B, upper NMOS row
    lower = [("A1", "WLA", "SH", "QA"), ("NA1", "QAB", "QA", "VSS"), ("NA2", "QA", "VSS", "QAB"),
             ("A2", "WLA", "QAB", "SL"), ("NA", "QA", "SL", "CO"), ("H1", "QAB", "CO", "NH"),
             ("H2", "QBB", "NH", "VSS")]
    for k, (device, gate, left, right) in enumerate(lower):
        mos(place, device, NMOS, c(k), g.row, wn, l, gate, left, right, "VSS")
    # MS sits on a diffusion of its own, its source on the row's match ground
    mos(place, "MS", NMOS, g.ms_contact(0), g.row, ms_w, l, "CO", "MG", "ML", "VSS")
    # PMOS beside each pass device, so that CO follows its search line all the way up
    mos(place, "PNA", PMOS, c(4), g.pmos_row, wp, l, "QAB", "SL", "CO", "VDD")
    mos(place, "PA1", PMOS, c(1), g.pmos_row, wp, l, "QAB", "QA", "VDD", "VDD")
    mos(place, "PA2", PMOS, c(2), g.pmos_row, wp, l, "QA", "VDD", "QAB", "VDD")
    upper_pmos = g.mirror(g.pmos_top)
    mos(place, "PB2", PMOS, c(1), upper_pmos, wp, l, "QB", "QBB", "VDD", "VDD")
    mos(place, "PB1", PMOS, c(2), upper_pmos, wp, l, "QBB", "VDD", "QB", "VDD")
    mos(place, "PNB", PMOS, c(5), upper_pmos, wp, l, "QBB", "CO", "SH", "VDD")
    upper_row = g.mirror(g.row_top)
    upper = {0: ("B2", "WLB", "SH", "QBB"), 1: ("NB2", "QB", "QBB", "VSS"), 2: ("NB1", "QBB", "VSS", "QB"),
             3: ("B1", "WLB", "QB", "SL"), 5: ("NB", "QB", "CO", "SH")}
    for k, (device, gate, left, right) in upper.items():
        mos(place, device, NMOS, c(k), upper_row, wn, l, gate, left, right, "VSS")

    # taps: ptap strips on both rails, one ntap in the middle of the NWell, right of the PMOS
    strip = width - R.activ_space
    for y in (0.0, height):
        place.devices.append(Device(name=f"TAP{int(y > 0)}", pcell="ptap1", origin=(snap(R.activ_space / 2), snap(y - STRIP)),
                                    params={"w": um(strip), "l": um(2 * STRIP)}, nets={"tie": "VSS"}))
        # pSD runs to both sides, so that the strips of neighbouring cells merge instead of leaving a gap under pSD.b
        place.add("pSD", (0, y - STRIP - R.psd_over_ptap, width, y + STRIP + R.psd_over_ptap), "VSS")
    # right of PNB, the PMOS that reaches furthest right; the ntap's nBuLay clears MS below it by NBL.e, as the
    # PMOS rows stand above the taller of the NMOS row and MS
    ntap_x = snap_up(c(6) + STRIP + R.nbulay_to_pactiv + R.ntap_nbulay)
    place.devices.append(Device(name="WELL", pcell="ntap1", origin=(ntap_x, snap(g.middle - R.tap_min / 2)),
                                params={"w": um(R.tap_min), "l": um(R.tap_min)}, nets={"tie": "VDD"}))
    place.add("NWell", (0, g.pmos_row - R.nwell_over_pactiv, width, g.mirror(g.pmos_row) + R.nwell_over_pactiv), "VDD")
    # one pSD over every PMOS, so that the PCells' own pSD leaves no gap under pSD.b between latch A and PNA
    psd_x = (c(1) - STRIP - R.psd_over_pactiv, c(6) + STRIP + R.psd_over_pactiv)
    place.add("pSD", (psd_x[0], g.pmos_row - R.psd_to_pgate, psd_x[1], g.mirror(g.pmos_row) + R.psd_to_pgate), "VDD")

    def both(layer, box, net_low, net_high):
        """A shape in the lower half and its mirror image in the upper half."""
        x0, y0, x1, y1 = box
        if net_low:
            place.add(layer, box, net_low)
        if net_high:
            place.add(layer, (x0, g.mirror(y1), x1, g.mirror(y0)), net_high)

    def both_contact(x, y, net_low, net_high, pad=True):
        for net, at in ((net_low, y), (net_high, g.mirror(y))):
            if net:
                poly_contact(place, x, at, net) if pad else poly_contact(place, x, at, net, pad=None)

    # rails
    rail = R.m1_width
    place.pins.append(Pin("VSS", "Metal1", (0, -rail, width, rail), use="GROUND"))
    place.pins.append(Pin("VSS", "Metal1", (0, height - rail, width, height + rail), use="GROUND"))
    vdd_low, vdd_high = snap(g.pmos_top + R.m1_space), g.mirror(snap(g.pmos_top + R.m1_space))
    place.pins.append(Pin("VDD", "Metal1", (0, vdd_low, width, vdd_high), use="POWER"))
    place.add("Metal1", (c(2) - R.m1_width / 2, g.pmos_row, c(2) + R.m1_width / 2, g.mirror(g.pmos_row)), "VDD")
    for k in (2, 7):
        place.add("Metal1", (c(k) - R.m1_width / 2, 0, c(k) + R.m1_width / 2, g.row), "VSS")
    place.add("Metal1", (c(2) - R.m1_width / 2, g.mirror(g.row), c(2) + R.m1_width / 2, height), "VSS")

    # latch gates: poly from the NMOS row to the PMOS row
    for k, (low, high) in ((1, ("QAB", "QB")), (2, ("QA", "QBB"))):
        both("GatPoly", (gx(k) - half_l, g.row_top, gx(k) + half_l, g.pmos_row), low, high)

    # storage nodes from NMOS to PMOS, and the cross-coupling jogs
    half_m1 = R.m1_width / 2
    both("Metal1", (c(1) - half_m1, g.row_top, c(1) + half_m1, g.pmos_row), "QA", "QBB")
    both("Metal1", (c(3) - half_m1, g.row_top, c(3) + half_m1, g.pmos_row), "QAB", "QB")
    end = HALF_CONT + R.m1_endcap
    both("Metal1", (c(1) - half_m1, g.store_track - half_m1, gx(2) + end, g.store_track + half_m1), "QA", "QBB")
    both_contact(gx(2), g.store_track, "QA", "QBB")
    both("Metal1", (gx(1) - end, g.cross_track - half_m1, gx(5) + end, g.cross_track + half_m1), "QAB", "QB")
    both_contact(gx(1), g.cross_track, "QAB", "QB")
    both_contact(gx(5), g.cross_track, "QAB", "QB")
    both("GatPoly", (gx(5) - half_l, g.row_top, gx(5) + half_l, g.cross_track + HALF_CONT + R.poly_over_cont), "QAB", "QB")

    # word lines: contact and Via1 stacked on one pad, Metal2 up to the Metal3 line
    wl_pad = (g.wl_pad_top - PAD_Y, g.wl_pad_top)
    wl_m3 = snap(g.wl_track - VIA_END + M2_Y - VIA_END)
    for k in (0, 3):
        both("GatPoly", (gx(k) - half_l, g.row_top, gx(k) + half_l, g.wl_track + HALF_CONT + R.poly_over_cont), "WLA", "WLB")
        both_contact(gx(k), g.wl_track, "WLA", "WLB", pad=False)
        # the pad sits low on its contact to clear the cross-coupling track above
        both("Metal1", (gx(k) - PAD_X, wl_pad[0], gx(k) + PAD_X, wl_pad[1]), "WLA", "WLB")
        both("Metal2", (gx(k) - M2_X, g.wl_track - VIA_END, gx(k) + M2_X, g.wl_track - VIA_END + M2_Y), "WLA", "WLB")
        for net, y1, y2 in (("WLA", g.wl_track, wl_m3), ("WLB", g.mirror(g.wl_track), g.mirror(wl_m3))):
            via(place, 1, gx(k), y1, net)
            via(place, 2, gx(k), y2, net)
    half_m3 = R.mn_width / 2
    place.pins.append(Pin("WLA", "Metal3", (0, wl_m3 - half_m3, width, wl_m3 + half_m3), direction="INPUT"))
    place.pins.append(Pin("WLB", "Metal3", (0, g.mirror(wl_m3) - half_m3, width, g.mirror(wl_m3) + half_m3), direction="INPUT"))

    # NA gate: a poly jog from the QA column over A2's gate
    jog = snap(g.wl_track + HALF_CONT + R.poly_over_cont + R.poly_space)
    place.add("GatPoly", (gx(2) - half_l, jog, gx(4) + half_l, jog + R.m1_width), "QA")
    place.add("GatPoly", (gx(4) - half_l, g.row_top, gx(4) + half_l, jog + R.m1_width), "QA")

    # row contacts that carry a Via1 up to Metal2
    via_y = snap(g.row + wn / 2)
    pad_top = snap(g.row + max(wn, snap_up(R.m1_area / (2 * PAD_X))))
    for x, low, high in ((c(0), "SH", "SH"), (c(4), "SL", "SL"), (c(5), None, "CO"), (c(6), None, "SH")):
        both("Metal1", (x - PAD_X, g.row, x + PAD_X, pad_top), low, high)
        for net, y in ((low, via_y), (high, g.mirror(via_y))):
            if net:
                via(place, 1, x, y, net)
    place.add("Metal1", (c(5) - PAD_X, g.row, c(5) + PAD_X, g.co_track + R.m1_width / 2), "CO")
    via(place, 1, c(5), via_y, "CO")
    # the stack node has no wire, so its pad is widened to the area rule
    half_nh = snap_up(R.m1_area / wn / 2)
    place.add("Metal1", (c(6) - half_nh, g.row, c(6) + half_nh, g.row_top), "NH")

    # MS contacts: MG on the left, ML on the right, each with a Via1 at the middle of MS's Activ. The ML pad
    # stands a Metal1 space right of the MS gate contact; the MG pad is no taller than MS, so that CO passes over it.
    ms_mg, ms_ml = g.ms_contact(0), g.ms_contact(1)
    ms_via = snap(g.row + ms_w / 2)
    place.add("Metal1", (ms_ml - PAD_X, g.row, ms_ml + PAD_X, snap(g.row + max(ms_w, PAD_Y))), "ML")
    half_mg = max(PAD_X, snap_up(R.m1_area / ms_w / 2))
    place.add("Metal1", (ms_mg - half_mg, g.row, ms_mg + half_mg, g.ms_top), "MG")
    via(place, 1, ms_ml, ms_via, "ML")
    via(place, 1, ms_mg, ms_via, "MG")

    # PNA (lower PMOS row, column 4) and PNB (upper PMOS row, column 5). Their pads stand below and above the
    # VDD strip; SL and CO go down on Via1 to their Metal2 columns, PNB's SH goes up to NB's SH pad on Metal1.
    pmos_via = snap(g.pmos_row + wp / 2)
    pmos_pad = (min(g.pmos_row, snap(g.pmos_top - PAD_Y)), g.pmos_top)
    for x, net in ((c(4), "SL"), (c(5), "CO")):
        place.add("Metal1", (x - PAD_X, pmos_pad[0], x + PAD_X, pmos_pad[1]), net)
        via(place, 1, x, pmos_via, net)
    place.add("Metal1", (c(5) - PAD_X, g.mirror(pmos_pad[1]), c(5) + PAD_X, g.mirror(pmos_pad[0])), "CO")
    via(place, 1, c(5), g.mirror(pmos_via), "CO")
    place.add("Metal1", (c(6) - half_m1, g.mirror(g.pmos_top), c(6) + half_m1, g.mirror(pad_top)), "SH")

    # PNA's gate: QAB from H1's gate column on a poly strap between the NA jog and the PMOS row
    strap = R.m1_width
    pna_strap = snap(jog + R.m1_width + R.poly_space)
    place.add("GatPoly", (gx(5) - half_l, g.cross_track, gx(5) + half_l, pna_strap + strap), "QAB")
    place.add("GatPoly", (gx(4) - half_l, pna_strap, gx(5) + half_l, pna_strap + strap), "QAB")
    place.add("GatPoly", (gx(4) - half_l, pna_strap, gx(4) + half_l, g.pmos_row), "QAB")
    # PNB's gate: QBB from the upper latch gate at column 2 on a poly strap just above the upper PMOS row,
    # below NB's gate contact
    pnb_strap = snap(g.mirror(g.pmos_row) + R.poly_to_activ)
    place.add("GatPoly", (gx(2) - half_l, pnb_strap, gx(5) + half_l, pnb_strap + strap), "QBB")

    # SH and SL columns on Metal2
    half_m2 = R.mn_width / 2
    place.pins.append(Pin("SH", "Metal2", (c(0) - half_m2, 0, c(0) + half_m2, height), direction="INPUT"))
    place.pins.append(Pin("SL", "Metal2", (c(4) - half_m2, 0, c(4) + half_m2, height), direction="INPUT"))

    # ML: row contact up to Metal3 below the word line
    ml_m3 = snap(via_y + 2 * VIA_END - M2_Y)
    m2_run(place, ms_ml, ml_m3, ms_via, "ML")
    via(place, 2, ms_ml, ml_m3, "ML")
    place.pins.append(Pin("ML", "Metal3", (0, ml_m3 - half_m3, width, ml_m3 + half_m3), direction="INOUT"))

    # SH of NB in the upper row joins the SH column on Metal3
    sh_m3 = g.mirror(ml_m3)
    place.add("Metal2", (c(6) - M2_X, g.mirror(via_y) - VIA_END, c(6) + M2_X, g.mirror(via_y) - VIA_END + M2_Y), "SH")
    via(place, 2, c(6), sh_m3, "SH")
    via(place, 2, c(0), sh_m3, "SH")
    place.add("Metal3", (c(0) - VIA_END, sh_m3 - half_m3, c(6) + VIA_END, sh_m3 + half_m3), "SH")

    # MG runs between WLB and the SH jog, which hold still during a search, and not beside ML, because the
    # footers pull MG down as evaluation starts and that edge would couple into every matching segment.
    mg_m3 = snap((g.mirror(wl_m3) + sh_m3) / 2)
    m2_run(place, ms_mg, ms_via, mg_m3, "MG")
    via(place, 2, ms_mg, mg_m3, "MG")
    place.pins.append(Pin("MG", "Metal3", (0, mg_m3 - half_m3, width, mg_m3 + half_m3), direction="INOUT"))

    # CO: lower contact up to the MS gate over the MG pad, and a Metal2 column to NB and the PMOS
    place.add("Metal1", (c(5) - half_m1, g.row_top, c(5) + half_m1, g.co_track + half_m1), "CO")
    ms_gate = snap(ms_mg + g.pitch / 2)
    co_ms = g.ms_co_track
    if co_ms == g.co_track:
        place.add("Metal1", (c(5) - half_m1, g.co_track - half_m1, ms_gate + end, g.co_track + half_m1), "CO")
    else:
        # MS is taller than the row: CO steps up at column 6, clear of H1's gate contact, to pass over the MG pad
        place.add("Metal1", (c(5) - half_m1, g.co_track - half_m1, c(6) + half_m1, g.co_track + half_m1), "CO")
        place.add("Metal1", (c(6) - half_m1, g.co_track - half_m1, c(6) + half_m1, co_ms + half_m1), "CO")
        place.add("Metal1", (c(6) - half_m1, co_ms - half_m1, ms_gate + end, co_ms + half_m1), "CO")
    poly_contact(place, ms_gate, co_ms, "CO")
    place.add("GatPoly", (ms_gate - half_l, g.ms_top, ms_gate + half_l, co_ms + HALF_CONT + R.poly_over_cont), "CO")
    place.add("Metal2", (c(5) - half_m2, via_y - VIA_END, c(5) + half_m2, g.mirror(via_y) + VIA_END), "CO")

    # QBB to H2: Via1 on the upper QBB column, Metal2 down to a Metal3 run across the middle, Metal2 down to H2
    qbb_via = g.mirror(g.cross_track)
    # the pad runs down into the QBB jog, so that no notch is left between them
    place.add("Metal1", (c(1) - PAD_X, g.mirror(g.store_track) - R.m1_width / 2, c(1) + PAD_X, qbb_via + VIA_END), "QBB")
    via(place, 1, c(1), qbb_via, "QBB")
    place.add("Metal2", (c(1) - half_m2, g.middle - VIA_END, c(1) + half_m2, qbb_via + VIA_END), "QBB")
    via(place, 2, c(1), g.middle, "QBB")
    place.add("Metal3", (c(1) - VIA_END, g.middle - half_m3, gx(6) + VIA_END, g.middle + half_m3), "QBB")
    via(place, 2, gx(6), g.middle, "QBB")
    place.add("Metal2", (gx(6) - half_m2, g.store_track - VIA_END, gx(6) + half_m2, g.middle + VIA_END), "QBB")
    place.add("GatPoly", (gx(6) - half_l, g.row_top, gx(6) + half_l, g.store_track + HALF_CONT + R.poly_over_cont), "QBB")
    poly_contact(place, gx(6), g.store_track, "QBB", pad=None)
    place.add("Metal1", (gx(6) - PAD_X, g.store_track - VIA_END, gx(6) + PAD_X, g.store_track - VIA_END + PAD_Y), "QBB")
    via(place, 1, gx(6), g.store_track, "QBB")

    # probe labels on inner nets
    gap = snap((g.row_top + g.pmos_row) / 2)
    for text, x, y in (("QA", c(1), gap), ("QAB", c(3), gap), ("QBB", c(1), g.mirror(gap)), ("QB", c(3), g.mirror(gap)),
                       ("NH", c(6), via_y)):
        place.labels.append(Label(text, "Metal1", (x, y)))
    place.labels.append(Label("CO", "Metal2", (c(5), g.middle)))
    return place


def m2_run(place, x, y0, y1, net):
    """Metal2 between two vias at x, with their end caps, lengthened at the top to the area rule."""
    low, high = min(y0, y1) - VIA_END, max(y0, y1) + VIA_END
    place.add("Metal2", (x - M2_X, low, x + M2_X, max(high, low + M2_Y)), net)


def thick_oxide(boundary):
    """One ThickGateOx box over the cell, far enough past every Activ for TGO.a."""
    x0, y0, x1, y1 = boundary
    margin = snap_up(R.tgo_over_activ - R.activ_space / 2)
    return (x0 - margin, y0 - STRIP - R.tgo_over_activ, x1 + margin, y1 + STRIP + R.tgo_over_activ)
