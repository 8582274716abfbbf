"""Layout of a segment link as a row cell of the ternary cell's height."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields, units
from ..draw import HALF_CONT, HALF_VIA, snap, snap_up, um
from ..kit import Rules as R
from ..placement import Device, Label, Pin, Placement
from .cell import TcamCell
from .layout import STRIP, Grid, thick_oxide

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PCELLS = {NMOS: "nmosHV", PMOS: "pmosHV"}

# gate tap past the end of a finger: poly contact with Via1 stacked on it
GATE_VIA = snap(R.poly_cont_to_activ + HALF_CONT)
GATE_POLY = snap(GATE_VIA + HALF_CONT + R.poly_over_cont)
GATE_PAD_Y = snap(HALF_CONT + R.m1_endcap)
GATE_PAD_IN = snap(GATE_VIA - HALF_VIA - R.via_endcap)
GATE_PAD_OUT = snap(GATE_PAD_IN + snap_up(R.m1_area / (2 * GATE_PAD_Y)))

# Via1 pad on a contact row, long enough for the Metal1 area rule on a short finger
BAR = HALF_CONT
ROW_PAD_Y = snap(HALF_VIA + R.m1_over_via)
ROW_PAD_X = snap_up(max(HALF_VIA + R.via_endcap, R.m1_area / (4 * ROW_PAD_Y)))

VIA_END = snap(HALF_VIA + R.via_endcap)
LINE = R.mn_width / 2
LINE_MIN = snap_up(R.mn_area / R.mn_width)
TRACK = snap(R.mn_width + R.mn_space)
# the PCell's gate runs this far past the finger; two free ends face each other across GAP
ENDCAP = R.poly_endcap
GAP = snap(2 * ENDCAP + R.poly_space)
# a free gate end facing a gate tapped on the left of the next device
FREE_TO_TAP = snap(ENDCAP + R.poly_space + GATE_POLY)
# A PMOS finger is drawn no longer than PIECE, and ends within TAP_REACH of a well tap, which keeps LU.a (20 um)
# with room for the tap's own width. The PCell's pSD runs 0.4 um past a finger's end.
PIECE = 16.0
TAP_REACH = 18.0
PSD_TO_TAP = snap(R.psd_to_pgate + R.psd_to_nactiv)
TAP_TO_GATE = snap(max(PSD_TO_TAP, R.m1_space + GATE_PAD_OUT))
# the deck's buried layer under a wide well: the well shrunk by BURIED_SHRINK and grown back to BURIED_INSET
BURIED_SHRINK = 1.495
BURIED_INSET = 1.0
# p-Activ to n-Activ across the edge of the well
WELL_GAP = snap(R.nwell_over_pactiv + R.nwell_to_nactiv)


@dataclass(frozen=True)
class Turned:
    """A kit device turned a quarter turn: its fingers run along x and its contact rows are stacked in y."""

    x0: float
    x1: float
    y0: float
    pitch: float
    ng: int

    def row(self, k):
        return snap(self.y0 + STRIP + k * self.pitch)

    def gate(self, k):
        return snap(self.row(k) + self.pitch / 2)

    @property
    def top(self):
        return snap(self.y0 + 2 * STRIP + self.ng * self.pitch)

    @property
    def middle(self):
        return snap((self.x0 + self.x1) / 2)


class Frame:
    """Rails, tracks and well band of the cell's row, read from the cell's own placement."""

    def __init__(self, link):
        cell = TcamCell(l=link.l, wn=link.wn, wp=link.wp, ms_w=link.ms_w).place()
        self.pitch = Grid(link.l, link.wn, link.wp).pitch
        self.height = cell.boundary[3]
        pins = {}
        for pin in cell.pins:
            pins.setdefault(pin.name, []).append(pin)
        self.vss = sorted(pin.box for pin in pins["VSS"])
        self.vdd = pins["VDD"][0].box
        self.ml, self.mg = pins["ML"][0].box, pins["MG"][0].box
        self.wla, self.wlb = pins["WLA"][0].box, pins["WLB"][0].box
        # buried layer of the cell's well tap, from its right edge
        taps = [device for device in cell.devices if device.pcell == "ntap1"]
        self.tap_margin = min(snap(cell.boundary[2] - device.origin[0] - units.length_um(device.params["w"])
                                   - R.ntap_nbulay) for device in taps)
        wells = [shape.box for shape in cell.shapes if shape.layer == "NWell"]
        self.well = (min(box[1] for box in wells), max(box[3] for box in wells))

        # free Metal3 between the word lines, which the word draws straight over the link
        low = snap(pins["WLA"][0].box[3] + R.mn_space)
        high = snap(pins["WLB"][0].box[1] - R.mn_space)
        # CH runs between the two lines that move in opposite directions during a search
        self.ml_return, self.ch, self.out = (snap(low + LINE + k * TRACK) for k in (0, 1, 2))
        if self.out + LINE > high:
            raise ValueError(f"{cell.name}: {high - low:.3f} um between WLA and WLB is too little for the link's three tracks")

        # Metal4 above the VDD strip: SE leaves the timing cell one track up, and the replica's TAP runs one
        # track higher, so that it keeps a full track from CH along the row
        self.vdd_y = snap((self.vdd[1] + self.vdd[3]) / 2)
        self.se = snap(self.vdd_y + TRACK)
        self.tap = snap(self.se + TRACK)
        if self.tap + LINE + R.mn_space / 2 > self.height:
            raise ValueError(f"{cell.name}: the row is too low for the TAP track above SE")

        # NMOS rows start a space above the tap strip and stop short of the VDD strip
        psd_top = STRIP + R.psd_over_ptap
        self.lane = snap_up(max(STRIP + R.activ_space, psd_top + R.psd_to_nactiv,
                                psd_top + R.psd_to_ngate - STRIP - R.activ_cont_to_poly))
        self.lane_fingers = self.fingers_in_lane(self.pitch)

        # PMOS source row on the VDD strip, a drain row below it and, with two fingers, one above
        self.pmos_y0 = snap(self.vdd_y - self.pitch - STRIP)
        if self.pmos_y0 - R.nwell_over_pactiv < STRIP + R.nwell_to_ptap:
            raise ValueError(f"{cell.name}: the row is too low for the link's PMOS rows inside their well")

    def fingers_in_lane(self, pitch):
        room = self.vdd[1] - R.m1_space - ROW_PAD_Y - (self.lane + STRIP)
        return max(1, int(room / pitch + 1e-6))

    @property
    def ml_y(self):
        return snap((self.ml[1] + self.ml[3]) / 2)

    @property
    def mg_y(self):
        return snap((self.mg[1] + self.mg[3]) / 2)


def pitch_of(l):
    return snap(R.cont + 2 * R.activ_cont_to_poly + l)


def fingers(model, w, most):
    """The most fingers, up to most, into which w splits on the grid."""
    for ng in range(most, 1, -1):
        try:
            fields.check_fingers(model, w, ng)
            return ng
        except ValueError:
            continue
    fields.check_fingers(model, w, 1)
    return 1


class Drawing:
    def __init__(self, link):
        self.link = link
        self.frame = Frame(link)
        self.place = Placement(name=link.name, ports=list(link.ports), boundary=(0.0, 0.0, 1.0, 1.0), comment=repr(link))

    def add(self, layer, x0, y0, x1, y1, net):
        self.place.add(layer, (snap(x0), snap(y0), snap(x1), snap(y1)), net)

    def turned(self, name, model, w, ng, x0, y0, drain, gate, source, bulk, l=None) -> Turned:
        l = l or self.link.l
        finger = fields.check_fingers(model, w, ng)
        x1 = snap(x0 + finger)
        params = {"w": um(w), "l": um(l), "ng": str(ng)}
        # R90 puts the PCell's Activ left of its origin, so the origin is the finger's right end
        self.place.devices.append(Device(name, PCELLS[model], params, (x1, snap(y0)),
                                         {"d": drain, "g": gate, "s": source, "b": bulk}, model, "R90"))
        return Turned(snap(x0), x1, snap(y0), pitch_of(l), ng)

    def nmos(self, name, w, x0, lane, nets, l=None):
        """An NMOS in the lower or upper lane; its outer rows face the rail."""
        pitch = pitch_of(l or self.link.l)
        ng = fingers(NMOS, w, self.frame.fingers_in_lane(pitch))
        length = 2 * STRIP + ng * pitch
        y0 = self.frame.lane if lane == "lower" else snap(self.frame.height - self.frame.lane - length)
        return self.turned(name, NMOS, w, ng, x0, y0, *nets, "VSS", l)

    def pmos(self, name, w, x0, nets, bulk="VDD"):
        ng = fingers(PMOS, w, 2)
        return self.turned(name, PMOS, w, ng, x0, self.frame.pmos_y0, *nets, bulk)

    def well_tap(self, tap_gap, net):
        """The well tap near the left edge, on the VDD strip, its buried layer NBL.b clear of the one in the cell on
        the left; returns where the PMOS may start."""
        frame = self.frame
        tap_x = snap_up(max(R.nwell_over_ntap, R.nbulay_space - frame.tap_margin + R.ntap_nbulay))
        tap_y = snap(frame.vdd_y - R.tap_min / 2)
        self.place.devices.append(Device("WELL", "ntap1", {"w": um(R.tap_min), "l": um(R.tap_min)}, (tap_x, tap_y), {"tie": net}))
        return snap(tap_x + R.tap_min + R.ntap_nbulay + tap_gap)

    def finish(self, width, p_start, well_right, pmos_top, well_net, strip, stub):
        """Boundary, wells, tap strips, rails and the VSS strap; strip lists the pieces of the VDD strip as
        (x0, x1, net). Returns the strap's x."""
        frame, place = self.frame, self.place
        height = frame.height
        place.boundary = (0.0, 0.0, width, height)
        place.thick_oxide = thick_oxide(place.boundary)

        # wells: the band from the left edge over the PMOS, a bulge around their rows, and a stub at the right edge
        band = frame.well
        self.add("NWell", 0.0, band[0], well_right, band[1], well_net)
        self.add("NWell", p_start - R.nwell_over_pactiv, frame.pmos_y0 - R.nwell_over_pactiv, well_right,
                 pmos_top + R.nwell_over_pactiv, well_net)
        if stub:
            self.add("NWell", snap(width - R.nwell_to_nactiv), band[0], width, band[1], "VDD")

        # tap strips and rails as in the cell, and a Metal2 strap that ties the two VSS rails
        length = snap(width - R.activ_space)
        for index, y in enumerate((0.0, height)):
            place.devices.append(Device(f"TAP{index}", "ptap1", {"w": um(length), "l": um(2 * STRIP)},
                                        (snap(R.activ_space / 2), snap(y - STRIP)), {"tie": "VSS"}))
            self.add("pSD", 0.0, y - STRIP - R.psd_over_ptap, width, y + STRIP + R.psd_over_ptap, "VSS")
        strap = snap(width - R.mn_space / 2 - LINE)
        low, high = snap(R.mn_space / 2 + VIA_END), snap(height - R.mn_space / 2 - VIA_END)
        for y, rail in ((low, 0.0), (high, height)):
            self.add("Metal1", strap - ROW_PAD_Y, min(rail, y - VIA_END), strap + ROW_PAD_Y, max(rail, y + VIA_END), "VSS")
            self.via(1, strap, y, "VSS")
        self.riser(strap, [low, high], "VSS")
        for box in frame.vss:
            place.pins.append(Pin("VSS", "Metal1", (0.0, box[1], width, box[3]), use="GROUND"))
        for x0, x1, net in strip:
            box = (x0, frame.vdd[1], x1, frame.vdd[3])
            if net == "VDD":
                place.pins.append(Pin("VDD", "Metal1", box, use="POWER"))
            else:
                place.add("Metal1", box, net)
        return strap

    def gate_tap(self, device: Turned, k, side, net):
        """Poly contact and Via1 on gate k past the left (side -1) or right (side +1) end, the gates joined by poly."""
        edge = device.x0 if side < 0 else device.x1
        y = device.gate(k)
        x = snap(edge + side * GATE_VIA)
        half_poly = HALF_CONT + R.poly_over_cont
        self.add("GatPoly", min(edge, edge + side * GATE_POLY), y - half_poly, max(edge, edge + side * GATE_POLY),
                 y + half_poly, net)
        if device.ng > 1:
            inner, outer = edge + side * R.poly_to_activ, edge + side * GATE_POLY
            self.add("GatPoly", min(inner, outer), device.gate(0) - half_poly, max(inner, outer),
                     device.gate(device.ng - 1) + half_poly, net)
        self.add("Cont", x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT, net)
        inner, outer = edge + side * GATE_PAD_IN, edge + side * GATE_PAD_OUT
        self.add("Metal1", min(inner, outer), y - GATE_PAD_Y, max(inner, outer), y + GATE_PAD_Y, net)
        self.via(1, x, y, net)
        return x

    def row_via(self, device: Turned, k, x, net):
        y = device.row(k)
        self.add("Metal1", x - ROW_PAD_X, y - ROW_PAD_Y, x + ROW_PAD_X, y + ROW_PAD_Y, net)
        if x < device.x0 or x > device.x1:
            self.add("Metal1", min(x, device.x0), y - BAR, max(x, device.x1), y + BAR, net)
        self.via(1, x, y, net)

    def via(self, level, x, y, net):
        self.add(f"Via{level}", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA, net)

    def riser(self, x, ys, net, vias=()):
        """A Metal2 line at x over the given heights, with Via2 at each of vias."""
        low, high = snap(min(ys) - VIA_END), snap(max(ys) + VIA_END)
        if high - low < LINE_MIN:
            grow = snap_up((LINE_MIN - (high - low)) / 2)
            low, high = low - grow, high + grow
        self.add("Metal2", x - LINE, low, x + LINE, high, net)
        for y in vias:
            self.via(2, x, y, net)

    def track(self, y, x_from, x_to, net, layer="Metal3"):
        self.add(layer, min(x_from, x_to) - VIA_END, y - LINE, max(x_from, x_to) + VIA_END, y + LINE, net)

    def joint(self, device: Turned, rows, x, net):
        """Metal1 at x joining the given rows past the device's right end."""
        ys = [device.row(k) for k in rows]
        self.add("Metal1", x, min(ys) - BAR, x + R.m1_width, max(ys) + BAR, net)
        for y in ys:
            self.add("Metal1", device.x1, y - BAR, x + R.m1_width, y + BAR, net)
        return snap(x + R.m1_width)

    def to_rail(self, device: Turned, k, net):
        y = device.row(k)
        if y < self.frame.height / 2:
            self.add("Metal1", device.x0, 0.0, device.x1, y, net)
        else:
            self.add("Metal1", device.x0, y, device.x1, self.frame.height, net)


def link_placement(link) -> Placement:
    return placed_clear_of_buried_layer(draw, link)


def placed_clear_of_buried_layer(draw_with, block) -> Placement:
    place, buried = draw_with(block, R.nbulay_to_pactiv)
    if buried:
        # The kit's deck grows a buried layer a micron inside a well of this size, which must keep NBL.b from
        # the tap's own buried layer, so the PMOS move right until it does.
        place, _ = draw_with(block, snap(R.nbulay_space - BURIED_INSET + R.nwell_over_pactiv))
    return place


def draw(link, tap_gap):
    """The link with its PMOS tap_gap past the tap's buried layer, and whether the deck grows one under their well."""
    # Every device is a PCell turned a quarter turn, so that one finger can take any width of its field: the row
    # leaves under 2 um for a finger between a rail and the VDD strip, and a width such as 3.335 um splits into no
    # equal fingers on the grid. The NMOS keep 0.62 um from the well, so it covers the PMOS only and a stub of
    # the band meets the cell at the right edge.
    drawing = Drawing(link)
    frame, place = drawing.frame, drawing.place
    ml, mlp, mg, supply = (link.net(role) for role in ("ML", "MLP", "MG", "SUPPLY"))
    p_start = drawing.well_tap(tap_gap, supply)

    # PMOS: the inverter's beside the tap, then the precharge device with its gate facing the NMOS
    if link.first:
        mp = drawing.pmos("MP", link.precharge_w, p_start, (ml, "CH", supply), supply)
        p_left = mp
    else:
        mip = drawing.pmos("MIP", link.inverter_p_w, p_start, ("OUT", mlp, supply), supply)
        mlp_gate = drawing.gate_tap(mip, 0, -1, mlp)
        out_p = max(mip.middle, snap(mlp_gate + TRACK))
        pad_right = snap(out_p + ROW_PAD_X)
        finger = fields.check_fingers(PMOS, link.precharge_w, fingers(PMOS, link.precharge_w, 2))
        offset = min(snap(finger / 2), snap(finger - TRACK + GATE_VIA))
        mp_x0 = max(snap(mip.x1 + GAP), snap(pad_right + R.m1_space),
                    snap(max(pad_right, mip.x1) + R.m1_space + ROW_PAD_X - offset))
        mp = drawing.pmos("MP", link.precharge_w, mp_x0, (ml, "CH", supply), supply)
        p_left = mip
    drains = [0, 2] if mp.ng == 2 else [0]
    ml_p = min(mp.middle, snap(mp.x1 - TRACK + GATE_VIA))
    ch_p = drawing.gate_tap(mp, 0, 1, "CH")
    for k in drains:
        drawing.row_via(mp, k, ml_p, ml)
    well_right = snap(mp.x1 + R.nwell_over_pactiv)
    pmos_top = max(mp.top, p_left.top)
    x_n = snap(mp.x1 + WELL_GAP)

    # NMOS: the first link holds only the footer; the others the inverter and reset device in the lower lane
    # and the footer above them
    if link.first:
        mf = drawing.nmos("MF", link.footer_w, x_n, "lower", (mg, "CH", "VSS"))
        ch_n = drawing.gate_tap(mf, mf.ng - 1, -1, "CH")
        mg_x = max(mf.middle, snap(ch_n + TRACK))
        drawing.row_via(mf, 1, mg_x, mg)
        drawing.riser(mg_x, [mf.row(1), frame.mg_y], mg, [frame.mg_y])
        drawing.to_rail(mf, 0, "VSS")
        n_right = mf.x1
        reach = snap(mg_x + ROW_PAD_X)
        if mf.ng == 2:
            reach = drawing.joint(mf, [0, 2], snap(max(mf.x1, reach) + R.m1_space), "VSS")
        drawing.riser(ch_n, [mf.gate(mf.ng - 1), frame.ch], "CH", [frame.ch])
        drawing.riser(ml_p, [frame.ml_y] + [mp.row(k) for k in drains], ml, [frame.ml_y])
        ml_from = ml_p
    else:
        mn = drawing.nmos("MIN", link.inverter_n_w, x_n, "lower", ("OUT", mlp, "VSS"))
        mlp_n = drawing.gate_tap(mn, 0, -1, mlp)
        out_n = max(mn.middle, snap(mlp_n + TRACK))
        drawing.row_via(mn, 1, out_n, "OUT")
        drawing.to_rail(mn, 0, "VSS")
        wall = max(mn.x1, snap(out_n + ROW_PAD_X))
        if mn.ng == 2:
            wall = drawing.joint(mn, [0, 2], snap(wall + R.m1_space), "VSS")

        # reset device: MG column on its left, ML column near its gate on the right. The two columns stand
        # two tracks apart, because MG falls as evaluation starts and couples into ML at the Metal2 space.
        finger = fields.check_fingers(NMOS, link.reset_w, fingers(NMOS, link.reset_w, frame.lane_fingers))
        mr_x0 = max(snap(mn.x1 + GAP), snap(wall + R.m1_space))
        mr_x1 = max(snap(mr_x0 + finger), snap(out_n + 4 * TRACK - GATE_VIA),
                    snap(wall + R.m1_space + ROW_PAD_X + 3 * TRACK - GATE_VIA))
        mr = drawing.nmos("MR", link.reset_w, snap(mr_x1 - finger), "lower", (ml, "OUT", mg))
        out_r = drawing.gate_tap(mr, 0, 1, "OUT")
        ml_r = snap(out_r - TRACK)
        mg_r = snap(ml_r - 2 * TRACK)
        drawing.row_via(mr, 1, ml_r, ml)
        sources = [0, 2] if mr.ng == 2 else [0]
        for k in sources:
            drawing.row_via(mr, k, mg_r, mg)

        # footer in the upper lane, its MG row reaching the reset device's MG column
        mf = drawing.nmos("MF", link.footer_w, x_n, "upper", (mg, "CH", "VSS"))
        ch_n = drawing.gate_tap(mf, 0, -1, "CH")
        drawing.row_via(mf, mf.ng - 1, mg_r, mg)
        drawing.to_rail(mf, mf.ng, "VSS")
        reach = max(mf.x1, snap(mg_r + ROW_PAD_X))
        if mf.ng == 2:
            reach = drawing.joint(mf, [0, 2], snap(reach + R.m1_space), "VSS")
        n_right = max(mr.x1, mf.x1)
        reach = max(reach, snap(out_r + GATE_PAD_OUT - GATE_VIA))

        # risers and the tracks between the word lines
        drawing.riser(mlp_gate, [frame.ml_y, mip.gate(0)], mlp, [frame.ml_y])
        drawing.riser(mlp_n, [frame.ml_y, mn.gate(0)], mlp, [frame.ml_y])
        inverter_drains = [0, 2] if mip.ng == 2 else [0]
        for k in inverter_drains:
            drawing.row_via(mip, k, out_p, "OUT")
        drawing.riser(out_p, [frame.out] + [mip.row(k) for k in inverter_drains], "OUT", [frame.out])
        drawing.riser(out_n, [mn.row(1), frame.out], "OUT", [frame.out])
        drawing.riser(out_r, [mr.gate(0), frame.out], "OUT", [frame.out])
        drawing.track(frame.out, out_p, out_r, "OUT")
        drawing.riser(ml_r, [frame.ml_y, mr.row(1), frame.ml_return], ml, [frame.ml_y, frame.ml_return])
        drawing.riser(ml_p, [frame.ml_return] + [mp.row(k) for k in drains], ml, [frame.ml_return])
        drawing.track(frame.ml_return, ml_p, ml_r, ml)
        drawing.riser(mg_r, [mr.row(0), frame.mg_y, mf.row(mf.ng - 1)], mg, [frame.mg_y])
        drawing.riser(ch_n, [frame.ch, mf.gate(0)], "CH", [frame.ch])
        mlp_line = (0.0, frame.ml[1], snap(mlp_n + VIA_END), frame.ml[3])
        if link.reference:
            # the inverter's gate pad joins the VREF strip, and VREF leaves on Metal4 from the line's outer end
            edge = snap(mip.x0 - GATE_PAD_OUT)
            drawing.add("Metal1", edge, mip.gate(0), snap(mip.x0 - GATE_PAD_IN), frame.vdd[1], mlp)
            place.add("Metal3", mlp_line, mlp)
            drawing.via(3, VIA_END, frame.ml_y, mlp)
            place.pins.append(Pin("VREF", "Metal4", (0.0, snap(frame.ml_y - LINE), snap_up(max(2 * VIA_END, LINE_MIN)),
                                                      snap(frame.ml_y + LINE)), "INPUT"))
        else:
            place.pins.append(Pin("MLP", "Metal3", mlp_line, "INPUT"))
        place.labels.append(Label("OUT", "Metal2", (out_n, snap((mn.row(1) + frame.out) / 2))))
        if link.tap:
            tap_out(drawing, out_r)
        ml_from = ml_r

    drawing.riser(ch_p, [mp.gate(0), frame.ch], "CH", [frame.ch])
    drawing.track(frame.ch, ch_p, ch_n, "CH")
    for x in (ch_p, ch_n):
        drawing.via(3, x, frame.ch, "CH")

    # width: the well stub at the right edge and its own spacing, and a different-net well gap in the link alone
    width = snap_up(max(n_right + WELL_GAP, reach + R.m1_space / 2, well_right + R.nwell_space_other + R.nwell_to_nactiv))
    # the reference link's strip carries VREF as far as the precharge device's source, and VDD on to the cells
    strip = [(0.0, mp.x1, supply), (snap(mp.x1 + R.m1_space), width, "VDD")] if link.reference else [(0.0, width, "VDD")]
    strap = drawing.finish(width, p_start, well_right, pmos_top, supply, strip, stub=True)

    # row lines: the segment on the right runs in to the link's devices, MG and CH pass straight through. The
    # reference link ties MG and the reference cells' word lines to VSS on its strap.
    place.pins.append(Pin(ml, "Metal3", (snap(ml_from - VIA_END), frame.ml[1], width, frame.ml[3])))
    if link.reference:
        for box in (frame.mg, frame.wla, frame.wlb):
            place.add("Metal3", (0.0, box[1], width, box[3]), "VSS")
            drawing.via(2, strap, snap((box[1] + box[3]) / 2), "VSS")
    else:
        place.pins.append(Pin(mg, "Metal3", (0.0, frame.mg[1], width, frame.mg[3])))
    place.pins.append(Pin("CH", "Metal4", (0.0, snap(frame.ch - LINE), width, snap(frame.ch + LINE)), "INPUT"))
    if link.tap:
        place.pins.append(Pin("OUT", "Metal4", (snap(out_r - LINE), snap(frame.tap - LINE), width, snap(frame.tap + LINE)), "OUTPUT"))
    bulge = (well_right - (p_start - R.nwell_over_pactiv), pmos_top - frame.pmos_y0 + 2 * R.nwell_over_pactiv)
    return place, min(bulge) > 2 * BURIED_SHRINK


def tap_out(drawing, x):
    """OUT up to Metal4 over the reset device's gate riser, and a jog up to the TAP track."""
    frame = drawing.frame
    drawing.via(3, x, frame.out, "OUT")
    drawing.add("Metal4", x - VIA_END, frame.out - LINE, x + VIA_END, frame.out + LINE, "OUT")
    drawing.add("Metal4", x - LINE, frame.out - LINE, x + LINE, frame.tap + LINE, "OUT")


def pieces_of(model, width, most):
    """The fewest equal PCells into which width splits with no finger longer than PIECE."""
    for count in range(1, 65):
        piece = width / count
        if abs(snap(piece) - piece) > 1e-6:
            continue
        try:
            finger = fields.check_fingers(model, snap(piece), fingers(model, snap(piece), most))
        except ValueError:
            continue
        if finger <= PIECE:
            return count
    raise ValueError(f"{width:g} um of {model} splits into no pieces with fingers of at most {PIECE:g} um")


def timing_placement(timing) -> Placement:
    return placed_clear_of_buried_layer(draw_timing, timing)


def draw_timing(timing, tap_gap):
    """The replica's SE timing: the PMOS of both stages in one well on the VDD strip and their NMOS in the upper
    lane. SEB, SE and TAP run on Metal3 tracks between the lanes, and TAP comes in and SE leaves on Metal4."""
    drawing = Drawing(timing)
    frame, place = drawing.frame, drawing.place
    sizes = {name: (width, drain, gate, source) for name, _, width, drain, gate, source in timing.devices()}
    tracks = {"SEB": frame.vdd_y, "SE": frame.se, "TAP": frame.tap}
    landings: dict[str, list[float]] = {net: [] for net in tracks}

    def to_track(x, ys, net):
        drawing.riser(x, [tracks[net], *ys], net, [tracks[net]])
        landings[net].append(x)

    # PMOS side by side, each gate tapped on its left, the two drain rows joined by a riser. A wide device is
    # drawn in pieces, and a well tap goes in wherever a piece would end too far from the last one.
    x = drawing.well_tap(tap_gap, "VDD")
    p_start = x
    tap_end = snap(x - R.ntap_nbulay - tap_gap)
    taps = 1
    pmos = []
    for name in ("MBP", "MSP"):
        width, drain, gate, source = sizes[name]
        pieces = pieces_of(PMOS, width, 2)
        for index in range(pieces):
            piece = snap(width / pieces)
            finger = fields.check_fingers(PMOS, piece, fingers(PMOS, piece, 2))
            if x + finger - tap_end > TAP_REACH:
                tap_x = snap(x - FREE_TO_TAP + PSD_TO_TAP)
                place.devices.append(Device(f"WELL{taps}", "ntap1", {"w": um(R.tap_min), "l": um(R.tap_min)},
                                            (tap_x, snap(frame.vdd_y - R.tap_min / 2)), {"tie": "VDD"}))
                taps += 1
                tap_end = snap(tap_x + R.tap_min)
                x = snap(tap_end + TAP_TO_GATE)
            device = drawing.pmos(name if pieces == 1 else f"{name}{index}", piece, x, (drain, gate, source))
            gate_x = drawing.gate_tap(device, 0, -1, gate)
            drain_x = max(device.middle, snap(gate_x + TRACK))
            drains = [0, 2] if device.ng == 2 else [0]
            for k in drains:
                drawing.row_via(device, k, drain_x, drain)
            to_track(gate_x, [device.gate(0)], gate)
            to_track(drain_x, [device.row(k) for k in drains], drain)
            pmos.append(device)
            x = snap(device.x1 + FREE_TO_TAP)
    well_right = snap(pmos[-1].x1 + R.nwell_over_pactiv)
    pmos_top = max(device.top for device in pmos)
    x_n = snap(pmos[-1].x1 + WELL_GAP)

    # NMOS in the upper lane, sources on the top rail and joined at their right ends
    x = x_n
    reach = x_n
    for name in ("MBN", "MSN"):
        width, drain, gate, source = sizes[name]
        device = drawing.nmos(name, width, x, "upper", (drain, gate, source))
        gate_x = drawing.gate_tap(device, 0, -1, gate)
        drain_x = max(device.middle, snap(gate_x + TRACK))
        drawing.row_via(device, device.ng - 1, drain_x, drain)
        drawing.to_rail(device, device.ng, "VSS")
        reach = max(device.x1, snap(drain_x + ROW_PAD_X))
        if device.ng == 2:
            reach = drawing.joint(device, [0, 2], snap(reach + R.m1_space), "VSS")
        to_track(gate_x, [device.gate(0)], gate)
        to_track(drain_x, [device.row(device.ng - 1)], drain)
        x = max(snap(device.x1 + FREE_TO_TAP), snap(reach + R.m1_space + GATE_PAD_OUT))
    se_x = landings["SE"][-1]
    tap_in = landings["TAP"][0]

    # the strap's pads at the rails keep a Metal1 space from the last devices
    width = snap_up(max(reach + R.m1_space + ROW_PAD_Y + LINE + R.mn_space / 2, se_x + VIA_END + R.mn_space))

    # tracks, TAP in from the left edge and SE out to the right edge on Metal4
    for net, y in tracks.items():
        drawing.track(y, min(landings[net]), max(landings[net]), net)
    place.labels.append(Label("SEB", "Metal3", (landings["SEB"][0], tracks["SEB"])))
    drawing.via(3, tap_in, tracks["TAP"], "TAP")
    place.pins.append(Pin("TAP", "Metal4", (0.0, snap(tracks["TAP"] - LINE), snap(tap_in + VIA_END), snap(tracks["TAP"] + LINE)),
                          "INPUT"))
    drawing.via(3, se_x, tracks["SE"], "SE")
    place.pins.append(Pin("SE", "Metal4", (snap(se_x - VIA_END), snap(tracks["SE"] - LINE), width, snap(tracks["SE"] + LINE)),
                          "OUTPUT"))

    drawing.finish(width, p_start, well_right, pmos_top, "VDD", [(0.0, width, "VDD")], stub=False)
    bulge = (well_right - (p_start - R.nwell_over_pactiv), pmos_top - frame.pmos_y0 + 2 * R.nwell_over_pactiv)
    return place, min(bulge) > 2 * BURIED_SHRINK
