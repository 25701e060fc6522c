import os
import sys

import klayout.db as db

# LAYERS
# GDS layer and datatype of the kit
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "poly.res": (66, 13),
    "diff.res": (65, 13),
    "lvtn": (125, 44),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met4.label": (71, 5),
}

# RULES
# Dimensions that pass both the KLayout and the Magic decks of the kit, in um
CUT = 0.17               # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
DIFF_ENCLOSE_END = 0.06
LICON_TO_GATE = 0.055
SD_END = DIFF_ENCLOSE_END + CUT + LICON_TO_GATE   # 0.285
SD_MID = 2 * LICON_TO_GATE + CUT                  # 0.28
POLY_ENDCAP = 0.13
LI_WIDTH = 0.17
LI_END = 0.08
MET1_SIDE = 0.03
MET1_END = 0.06
MET1_MIN_LENGTH = 0.37
VIA = 0.15
VIA_LANDING = (0.26, 0.32)
MET1_SPACE = 0.14
MET2_SPACE = 0.14
IMPLANT_ENCLOSE = 0.125
NWELL_ENCLOSE = 0.18
TAP_WIDTH = 0.41
GATE_PAD = (0.33, 0.27)
GATE_PAD_GAP = 0.2
NPC_ENCLOSE = 0.1
DIFF_SPACE = 0.27
COLUMN_GAP = 0.2         # licon columns more than 0.17 apart stay separate contacts in Magic
VIA2 = 0.2
VIA2_LANDING = 0.37      # met2 around via2, 0.085 on every side
TRACK = 0.3              # met2 line width
STRAP = CUT + 2 * MET1_SIDE
PAD_WIDE, PAD_HIGH = 0.27, 0.33
SWITCH_LENGTH = 0.15


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[f"{layer}.label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cuts(self, layer, xc, y1, y2, space):
        """A column of square cuts centred on xc, filling y1 to y2; at least one."""
        count = max(1, int((y2 - y1 + space) // (CUT + space)))
        span = count * CUT + (count - 1) * space
        start = (y1 + y2) / 2 - span / 2
        for k in range(count):
            bottom = start + k * (CUT + space)
            self.box(layer, xc - CUT / 2, bottom, xc + CUT / 2, bottom + CUT)
        return start, start + span

    def stack(self, xc, y1, y2):
        """licon, li, mcon and met1 over a contact column of diffusion or tap from y1 to y2.
        Returns the met1 strip."""
        bottom, top = self.cuts("licon", xc, y1 + DIFF_ENCLOSE_END, y2 - DIFF_ENCLOSE_END, LICON_SPACE)
        self.box("li", xc - LI_WIDTH / 2, bottom - LI_END, xc + LI_WIDTH / 2, top + LI_END)
        bottom, top = self.cuts("mcon", xc, bottom, top, MCON_SPACE)
        low, high = bottom - MET1_END, top + MET1_END
        if high - low < MET1_MIN_LENGTH:
            grow = (MET1_MIN_LENGTH - (high - low)) / 2
            low, high = low - grow, high + grow
        return self.box("met1", xc - CUT / 2 - MET1_SIDE, low, xc + CUT / 2 + MET1_SIDE, high)

    def via(self, xc, yc):
        """met1 to met2 at a point, with landings on both."""
        self.box("via", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        wide, high = VIA_LANDING
        self.box("met1", xc - wide / 2, yc - high / 2, xc + wide / 2, yc + high / 2)
        self.box("met2", xc - high / 2, yc - wide / 2, xc + high / 2, yc + wide / 2)

    def poly_contact(self, xc, yc):
        """Poly pad with licon, npc, li, mcon and a met1 landing, centred on a point."""
        wide, high = GATE_PAD
        self.box("poly", xc - wide / 2, yc - high / 2, xc + wide / 2, yc + high / 2)
        self.box("licon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
        self.box("npc", xc - CUT / 2 - NPC_ENCLOSE, yc - CUT / 2 - NPC_ENCLOSE,
                 xc + CUT / 2 + NPC_ENCLOSE, yc + CUT / 2 + NPC_ENCLOSE)
        self.box("li", xc - CUT / 2 - LI_END, yc - LI_WIDTH / 2, xc + CUT / 2 + LI_END, yc + LI_WIDTH / 2)
        self.box("mcon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
        return self.box("met1", xc - MET1_MIN_LENGTH / 2, yc - CUT / 2 - MET1_SIDE,
                        xc + MET1_MIN_LENGTH / 2, yc + CUT / 2 + MET1_SIDE)


# DEVICES

def implant(canvas, x1, y1, x2, y2, p_type, well=False):
    """Implant around a diffusion or tap box, and an nwell where asked."""
    canvas.box("psdm" if p_type else "nsdm", x1 - IMPLANT_ENCLOSE, y1 - IMPLANT_ENCLOSE,
               x2 + IMPLANT_ENCLOSE, y2 + IMPLANT_ENCLOSE)
    if well:
        canvas.box("nwell", x1 - NWELL_ENCLOSE, y1 - NWELL_ENCLOSE, x2 + NWELL_ENCLOSE, y2 + NWELL_ENCLOSE)


def mos_length(length, fingers):
    """Diffusion length of a device with contacted source and drain between its gates."""
    return 2 * SD_END + fingers * length + (fingers - 1) * SD_MID


def mos(canvas, x, y, width, length, fingers, pmos=False, gate="top"):
    """A MOS device with vertical gates over a horizontal diffusion whose lower-left corner is
    at (x, y). Every source and drain is contacted up to met1; the gates are joined by a poly
    bar above (or below) the diffusion with one contact at its middle.
    Returns the met1 strips of the contacted columns, left to right (source first), the gate's
    met1 landing and the diffusion box."""
    total = mos_length(length, fingers)
    diffusion = canvas.box("diff", x, y, x + total, y + width)
    implant(canvas, x, y, x + total, y + width, pmos, pmos)

    columns = []
    left = x + DIFF_ENCLOSE_END + CUT / 2
    columns.append(canvas.stack(left, y, y + width))
    gate_left = x + SD_END
    gates = []
    for k in range(fingers):
        g1 = gate_left + k * (length + SD_MID)
        gates.append((g1, g1 + length))
        xc = g1 + length + LICON_TO_GATE + CUT / 2
        columns.append(canvas.stack(xc, y, y + width))

    high, wide = GATE_PAD[1], GATE_PAD[0]
    if gate == "top":
        bar_low, bar_high = y + width + GATE_PAD_GAP, y + width + GATE_PAD_GAP + high
    else:
        bar_low, bar_high = y - GATE_PAD_GAP - high, y - GATE_PAD_GAP
    for g1, g2 in gates:
        if gate == "top":
            canvas.box("poly", g1, y - POLY_ENDCAP, g2, bar_high)
        else:
            canvas.box("poly", g1, bar_low, g2, y + width + POLY_ENDCAP)
    bar_left = min(gates[0][0], (gates[0][0] + gates[-1][1]) / 2 - wide / 2)
    bar_right = max(gates[-1][1], (gates[0][0] + gates[-1][1]) / 2 + wide / 2)
    canvas.box("poly", bar_left, bar_low, bar_right, bar_high)
    landing = canvas.poly_contact((gates[0][0] + gates[-1][1]) / 2, (bar_low + bar_high) / 2)
    return columns, landing, diffusion


def tap(canvas, x, y, length, pmos_body=False):
    """A horizontal body tap strip, TAP_WIDTH high, contacted along its length to met1.
    pmos_body draws an n-tap in its own nwell."""
    canvas.box("tap", x, y, x + length, y + TAP_WIDTH)
    implant(canvas, x, y, x + length, y + TAP_WIDTH, not pmos_body, pmos_body)
    # The contact row is a contact column laid on its side.
    x1, y1, x2, y2 = Transposed(canvas).stack(y + TAP_WIDTH / 2, x, x + length)
    return y1, x1, y2, x2


class Transposed(Canvas):
    """Draws into another canvas with x and y exchanged, so that fingers() lays a device on its
    side with horizontal gates."""

    def __init__(self, canvas):
        self.layout, self.cell, self.index = canvas.layout, canvas.cell, canvas.index

    def box(self, layer, x1, y1, x2, y2):
        drawn = Canvas.box(self, layer, y1, x1, y2, x2)
        return drawn[1], drawn[0], drawn[3], drawn[2]


# FINGERS AND GATES

def fingers(canvas, x, y, width, length, count, pmos=False):
    """count gates over one diffusion from (x, y), every column contacted up to met1, gates left
    open at both ends for gate_bar. Returns the column centres and the gates."""
    total = mos_length(length, count)
    canvas.box("diff", x, y, x + total, y + width)
    implant(canvas, x, y, x + total, y + width, pmos, pmos)
    columns, gates = [], []
    for k in range(count + 1):
        xc = x + DIFF_ENCLOSE_END + CUT / 2 + k * (length + SD_MID)
        canvas.stack(xc, y, y + width)
        columns.append(xc)
    for k in range(count):
        g1 = x + SD_END + k * (length + SD_MID)
        canvas.box("poly", g1, y - POLY_ENDCAP, g1 + length, y + width + POLY_ENDCAP)
        gates.append((g1, g1 + length))
    return columns, gates


def gate_contact(canvas, xc, yc):
    """Poly contact with a narrow met1 landing that fits between two source straps."""
    canvas.box("poly", xc - PAD_WIDE / 2, yc - PAD_HIGH / 2, xc + PAD_WIDE / 2, yc + PAD_HIGH / 2)
    canvas.box("licon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
    canvas.box("npc", xc - CUT / 2 - NPC_ENCLOSE, yc - CUT / 2 - NPC_ENCLOSE,
               xc + CUT / 2 + NPC_ENCLOSE, yc + CUT / 2 + NPC_ENCLOSE)
    canvas.box("li", xc - CUT / 2, yc - MET1_MIN_LENGTH / 2, xc + CUT / 2, yc + MET1_MIN_LENGTH / 2)
    canvas.box("mcon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
    return canvas.box("met1", xc - STRAP / 2, yc - MET1_MIN_LENGTH / 2, xc + STRAP / 2,
                      yc + MET1_MIN_LENGTH / 2)


def gate_bar(canvas, gates, edge, below, contacts, gap=GATE_PAD_GAP):
    """Poly bar PAD_HIGH high joining gates at gap beyond the diffusion edge, with a contact at each x
    in contacts. Returns the bar's centre line."""
    low, top = (edge - gap - PAD_HIGH, edge - gap) if below else (edge + gap, edge + gap + PAD_HIGH)
    for g1, g2 in gates:
        canvas.box("poly", g1, min(low, edge), g2, max(top, edge))
    left = min([gates[0][0]] + [x - PAD_WIDE / 2 for x in contacts])
    right = max([gates[-1][1]] + [x + PAD_WIDE / 2 for x in contacts])
    canvas.box("poly", left, low, right, top)
    for x in contacts:
        gate_contact(canvas, x, (low + top) / 2)
    return (low + top) / 2


# POLY RESISTORS
# res_high_po as the kit's own generator draws it: a poly strip with a head at each end that holds
# 0.19 x 2.0 licon slots, the body marked on 66/13 between the heads, and npc around the strip.
# rpm and psdm go over the whole row, since rpm pieces less than 0.84 apart fail rpm.2.
RES_HEAD = 2.08          # poly from the strip's end to the body
RES_SLOT = (0.19, 2.0)
RES_SLOT_SPACE = 0.52
RES_SLOT_ENCLOSE = 0.08
RES_NPC = 0.095
RES_RPM = 0.2
RES_PSDM = 0.11
RES_SPACE = 0.48         # between strips, as the generator spaces them
MCON_EDGE = 0.08


def cut_grid(canvas, layer, x1, y1, x2, y2, space):
    """Square cuts filling a box, centred in it."""
    across = max(1, int((x2 - x1 + space) // (CUT + space)))
    up = max(1, int((y2 - y1 + space) // (CUT + space)))
    left = (x1 + x2) / 2 - (across * CUT + (across - 1) * space) / 2
    bottom = (y1 + y2) / 2 - (up * CUT + (up - 1) * space) / 2
    for i in range(across):
        for j in range(up):
            x, y = left + i * (CUT + space), bottom + j * (CUT + space)
            canvas.box(layer, x, y, x + CUT, y + CUT)


def resistor(canvas, x, y, width, length):
    """A vertical res_high_po strip with the lower left of its poly at (x, y). Returns the met1
    plates of the lower and upper heads."""
    top = y + 2 * RES_HEAD + length
    canvas.box("poly", x, y, x + width, top)
    canvas.box("poly.res", x, y + RES_HEAD, x + width, y + RES_HEAD + length)
    canvas.box("npc", x - RES_NPC, y - RES_NPC, x + width + RES_NPC, top + RES_NPC)
    slot_wide, slot_long = RES_SLOT
    count = max(1, int((width - 2 * RES_SLOT_ENCLOSE + RES_SLOT_SPACE) // (slot_wide + RES_SLOT_SPACE)))
    left = x + width / 2 - (count * slot_wide + (count - 1) * RES_SLOT_SPACE) / 2
    plates = []
    for low, high in ((y, y + RES_HEAD), (top - RES_HEAD, top)):
        for k in range(count):
            x1 = left + k * (slot_wide + RES_SLOT_SPACE)
            if low == y:
                canvas.box("licon", x1, high - slot_long, x1 + slot_wide, high)
            else:
                canvas.box("licon", x1, low, x1 + slot_wide, low + slot_long)
        li_low, li_high = (low, high + LI_END) if low == y else (low - LI_END, high)
        canvas.box("li", x, li_low, x + width, li_high)
        cut_grid(canvas, "mcon", x + MCON_EDGE, li_low + MCON_EDGE, x + width - MCON_EDGE,
                 li_high - MCON_EDGE, MCON_SPACE)
        plates.append(canvas.box("met1", x + MCON_EDGE - MET1_SIDE, li_low + MET1_SIDE,
                                 x + width - MCON_EDGE + MET1_SIDE, li_high - MET1_SIDE))
    return plates


def resistor_implants(canvas, x1, y1, x2, y2):
    """rpm and psdm over a row of strips whose poly spans the box."""
    canvas.box("rpm", x1 - RES_RPM, y1 - RES_RPM, x2 + RES_RPM, y2 + RES_RPM)
    canvas.box("psdm", x1 - RES_PSDM, y1 - RES_PSDM, x2 + RES_PSDM, y2 + RES_PSDM)


# ROUTING

def strap(canvas, xc, y1, y2, wide=STRAP):
    return canvas.box("met1", xc - wide / 2, y1, xc + wide / 2, y2)


def line(canvas, xc, y1, y2):
    return canvas.box("met2", xc - TRACK / 2, y1, xc + TRACK / 2, y2)


def via2(canvas, xc, yc):
    canvas.box("via2", xc - VIA2 / 2, yc - VIA2 / 2, xc + VIA2 / 2, yc + VIA2 / 2)
    canvas.box("met2", xc - VIA2_LANDING / 2, yc - VIA2_LANDING / 2, xc + VIA2_LANDING / 2,
               yc + VIA2_LANDING / 2)


STEP = TRACK / 2 + 0.15 + VIA2_LANDING / 2
CROSS_HALF = STEP + VIA2_LANDING / 2


def crossover(canvas, x0, y_high, y_low):
    """Two met2 tracks swap at x0. The first net comes in high from the left and leaves low on a
    met2 step; the second comes in low and leaves high over a met3 bridge. Each track is drawn out
    to x0 +- CROSS_HALF."""
    canvas.box("met2", x0 - CROSS_HALF, y_high - TRACK / 2, x0 + TRACK / 2, y_high + TRACK / 2)
    canvas.box("met2", x0 - TRACK / 2, y_low - TRACK / 2, x0 + CROSS_HALF, y_low + TRACK / 2)
    canvas.box("met2", x0 - TRACK / 2, y_low - TRACK / 2, x0 + TRACK / 2, y_high + TRACK / 2)
    canvas.box("met2", x0 - CROSS_HALF, y_low - TRACK / 2, x0 - STEP, y_low + TRACK / 2)
    canvas.box("met2", x0 + STEP, y_high - TRACK / 2, x0 + CROSS_HALF, y_high + TRACK / 2)
    via2(canvas, x0 - STEP, y_low)
    via2(canvas, x0 + STEP, y_high)
    canvas.box("met3", x0 - CROSS_HALF, y_low - VIA2_LANDING / 2, x0 + CROSS_HALF,
               y_high + VIA2_LANDING / 2)


def tap_column(canvas, xc, y1, y2):
    """A vertical p-tap strip rising from the tap rail at y1, contacted clear of the rail's own
    contacts."""
    canvas.box("tap", xc - TAP_WIDTH / 2, y1, xc + TAP_WIDTH / 2, y2)
    implant(canvas, xc - TAP_WIDTH / 2, y1, xc + TAP_WIDTH / 2, y2, True)
    canvas.stack(xc, y1 + TAP_WIDTH + 0.3, y2)


# MIXER CORE
# Every unit of the Gm row is a 7/0.18 finger on a diffusion of its own, all drawn alike, so the
# Gm units, the reference diode and the K units have the same source and drain lengths (SA, SB).
# A shared diffusion can't hold the row, because no neighbour shares the diode's drain or the K
# units' sources.
GM_WIDTH, GM_LENGTH = 7.0, 0.18
GM_CONTACTS = 3          # contact columns on each unit's source
GM_PITCH = 1.8
# Left to right: G Gm unit, D reference diode, K K unit, X dummy. The Gm units and the three bias
# units have their centroids on the centre place, which holds a dummy, and the diode is one place
# from it.
GM_ROW = "XGKGDXGGGKX"

# The switches are quads of halves lying on their side, left and right of the axis. Each half is
# two 7.5 um fingers, which keeps the kit's W bin (7 um and up) of the schematic's 30/0.15.
SWITCH_WIDTH = 7.5
SWITCH_FINGERS = 2       # fingers a half
# Lower and upper half on the left, then on the right: P xswp, N xswn
QUAD = (("P", "N"), ("N", "P"))
SWITCH_NETS = {"P": ("LOP", "XP"), "N": ("LON", "XN")}

LOAD_WIDTH, LOAD_LENGTH = 1.41, 5.4
LOAD_PITCH = LOAD_WIDTH + RES_SPACE
# Left to right: P OUTP load, N OUTN load, R replica (VDD, REP1, REP2, REP in that order), X dummy
LOAD_ROW = "XPNNPRRRNPPNX"

INNER = 1.0              # quad halves start this far from the axis
OUT_X = 0.3              # XP and XN lines either side of the axis
SIDE_X = 13.0            # p-tap strips and VSS straps at both sides
DUMMY_PAD = 0.35         # dummy gate contacts beyond the diffusion end
LO_X = (0.6, 1.3)        # upper and lower halves' gate contacts beyond the diffusion end
SW_RISERS = (2.5, 5.0, 7.5)
LVTN_ENCLOSE = 0.18


def gm_source_length():
    return DIFF_ENCLOSE_END + GM_CONTACTS * CUT + (GM_CONTACTS - 1) * COLUMN_GAP + LICON_TO_GATE


def gm_unit(canvas, x, y):
    """One unit on its own diffusion from (x, y): the source columns, the gate, one drain column,
    and the gate contacted below the drain. Returns the source plate, the drain strip and the
    gate contact's centre."""
    g1 = x + gm_source_length()
    g2 = g1 + GM_LENGTH
    canvas.box("diff", x, y, g2 + SD_END, y + GM_WIDTH)
    strips = [canvas.stack(x + DIFF_ENCLOSE_END + CUT / 2 + k * (CUT + COLUMN_GAP), y, y + GM_WIDTH)
              for k in range(GM_CONTACTS)]
    plate = canvas.box("met1", strips[0][0], strips[0][1], strips[-1][2], strips[0][3])
    drain_x = g2 + LICON_TO_GATE + CUT / 2
    drain = canvas.stack(drain_x, y, y + GM_WIDTH)
    canvas.box("poly", g1, y - POLY_ENDCAP, g2, y + GM_WIDTH + POLY_ENDCAP)
    pad_y = gate_bar(canvas, [(g1, g2)], y, True, [drain_x])
    return plate, drain, (drain_x, pad_y)


def gm_row_x():
    """Left end of each unit's diffusion, with the centre place's gate on the axis."""
    centre = len(GM_ROW) // 2
    return [(k - centre) * GM_PITCH - gm_source_length() - GM_LENGTH / 2 for k in range(len(GM_ROW))]


def switch_quad(canvas, y):
    """Both halves on each side of the axis with a dummy above and below, from height y. Returns
    columns and gates of each part by (name, side); columns are heights, lowest first."""
    side = Transposed(canvas)
    dummy = mos_length(SWITCH_LENGTH, 1)
    count = 2 * SWITCH_FINGERS
    rows = [y, y + dummy + DIFF_SPACE, y + dummy + 2 * DIFF_SPACE + mos_length(SWITCH_LENGTH, count)]
    parts = {}
    for sign in (-1, 1):
        v = INNER if sign > 0 else -INNER - SWITCH_WIDTH
        for name, u, gates in (("low", rows[0], 1), ("stack", rows[1], count), ("high", rows[2], 1)):
            parts[name, sign] = fingers(side, u, v, SWITCH_WIDTH, SWITCH_LENGTH, gates)
        implant(side, y, v, rows[2] + dummy, v + SWITCH_WIDTH, False)
    return parts


def tie_dummy(canvas, part, outer, sign):
    """Contacts a dummy's gate beyond the outer end of its quad half and covers its columns and
    gate with one met1 plate. Returns the gate's height."""
    columns, gates = part
    g1, g2 = gates[0]
    pad = outer + sign * DUMMY_PAD
    side = Transposed(canvas)
    side.box("poly", g1, min(outer, pad), g2, max(outer, pad))
    gate_contact(side, (g1 + g2) / 2, pad)
    canvas.box("met1", sign * INNER, columns[0] - STRAP / 2, pad, columns[1] + STRAP / 2)
    return (g1 + g2) / 2


def track(canvas, x1, x2, y):
    return canvas.box("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def swap_or_join(canvas, x0, high, low, nets, reach):
    """Two met2 tracks that meet at x0 from both sides. nets gives each piece's net by (side,
    "high" or "low") and reach the far end of each track on each side. Pieces of one net cross
    over, run straight through, or join on their own side."""
    left_high, left_low = nets[-1, "high"], nets[-1, "low"]
    right_high, right_low = nets[1, "high"], nets[1, "low"]
    if left_high != left_low and (left_high, left_low) == (right_low, right_high):
        crossover(canvas, x0, high, low)
        for sign in (-1, 1):
            for y, name in ((high, "high"), (low, "low")):
                track(canvas, *sorted((x0 + sign * reach[name], x0 + sign * CROSS_HALF)), y)
    elif (left_high, left_low) == (right_high, right_low):
        for y, name in ((high, "high"), (low, "low")):
            track(canvas, x0 - reach[name], x0 + reach[name], y)
    elif left_high == left_low and right_high == right_low:
        for sign in (-1, 1):
            for y, name in ((high, "high"), (low, "low")):
                track(canvas, *sorted((x0 + sign * reach[name], x0 + sign * CROSS_HALF)), y)
            x = x0 + sign * (CROSS_HALF - TRACK / 2)
            canvas.box("met2", x - TRACK / 2, low, x + TRACK / 2, high)
    else:
        raise ValueError(f"tracks at {x0:.2f} um can't carry {nets}")


def draw_mixer_core(canvas):
    side = Transposed(canvas)
    switch_outer = INNER + SWITCH_WIDTH

    # HEIGHTS
    y_rf, y_gb, y_ks = TAP_WIDTH + 0.5, TAP_WIDTH + 1.0, TAP_WIDTH + 1.5
    y_gm = y_ks + 0.84
    y_ds, y_kd = y_gm + GM_WIDTH + 0.6, y_gm + GM_WIDTH + 1.1
    lo_low = y_kd + 0.6
    lo_high = lo_low + 0.6
    sw_low, sw_high = lo_high + 0.45, lo_high + 1.05
    y_ptap = sw_high + 0.25
    y_switch = y_ptap + TAP_WIDTH + DIFF_SPACE
    stack = mos_length(SWITCH_LENGTH, 2 * SWITCH_FINGERS)
    switch_top = y_switch + 2 * mos_length(SWITCH_LENGTH, 1) + stack + 2 * DIFF_SPACE
    y_load = switch_top + 1.0
    load_top = y_load + 2 * RES_HEAD + LOAD_LENGTH
    vdd_low, vdd_high = load_top + 0.3, load_top + 0.8

    # BODY TIES
    tap(canvas, -SIDE_X - TAP_WIDTH / 2, 0, 2 * SIDE_X + TAP_WIDTH)
    canvas.box("met1", -SIDE_X - TAP_WIDTH / 2, 0, SIDE_X + TAP_WIDTH / 2, TAP_WIDTH)
    canvas.label("met1", "VSS", 0, TAP_WIDTH / 2)

    # GM ROW
    # Sources go down to the tap rail on met1 of their full width (the K units' to KS), gates to
    # the RF and GB tracks below the row, drains up to SW, DS and KD.
    lefts = gm_row_x()
    units = [gm_unit(canvas, x, y_gm) for x in lefts]
    right = lefts[-1] + gm_source_length() + GM_LENGTH + SD_END
    implant(canvas, lefts[0], y_gm, right, y_gm + GM_WIDTH, False)
    rail_top = y_rf - VIA_LANDING[1] / 2 - MET1_SPACE
    canvas.box("met1", units[0][0][0], 0, units[-1][1][2], rail_top)
    ends = {}
    for kind, (plate, drain, (gate_x, gate_y)) in zip(GM_ROW, units):
        if kind == "X":
            canvas.box("met1", plate[0], 0, drain[2], drain[3])
            continue
        gate_track = y_rf if kind == "G" else y_gb
        strap(canvas, gate_x, gate_track, gate_y)
        canvas.via(gate_x, gate_track)
        ends.setdefault(gate_track, []).append(gate_x)
        if kind == "K":
            source_x = (plate[0] + plate[2]) / 2
            canvas.box("met1", plate[0], y_ks - VIA_LANDING[1] / 2, plate[2], plate[3])
            canvas.via(source_x, y_ks)
            ends.setdefault(y_ks, []).append(source_x)
        else:
            canvas.box("met1", plate[0], 0, plate[2], plate[3])
        drain_x = (drain[0] + drain[2]) / 2
        if kind == "G":
            strap(canvas, drain_x, drain[1], sw_high)
            ends.setdefault(sw_high, []).append(drain_x)
        else:
            drain_track = y_ds if kind == "D" else y_kd
            strap(canvas, drain_x, drain[1], drain_track)
            canvas.via(drain_x, drain_track)
            ends.setdefault(drain_track, []).append(drain_x)
    # Every track is symmetric about the axis, so it couples equally to LOP and LON.
    for y, name in ((y_rf, "RF"), (y_gb, "GB"), (y_ks, "KS"), (y_ds, "DS"), (y_kd, "KD")):
        reach = max(abs(x) for x in ends[y]) + 0.5
        track(canvas, -reach, reach, y)
        canvas.label("met2", name, -reach + 0.2, y)

    # SWITCH QUAD
    # Each half's two gates are joined by a poly bar beyond the outer end, the upper half's nearer
    # the quad. Sources (SW) go down to the SW bar on met2 risers, over a p-tap row that ties the
    # lower dummies.
    parts = switch_quad(canvas, y_switch)
    rows, gates = parts["stack", -1]
    lo_nets, out_nets = {}, {}
    for sign, halves in zip((-1, 1), QUAD):
        outer = sign * switch_outer
        for half, (name, x_out, level) in enumerate(((halves[0], LO_X[1], "low"), (halves[1], LO_X[0], "high"))):
            pair = gates[half * SWITCH_FINGERS:(half + 1) * SWITCH_FINGERS]
            x = outer + sign * x_out
            for g1, g2 in pair:
                side.box("poly", g1, min(outer, x), g2, max(outer, x))
            side.box("poly", pair[0][0], x - PAD_HIGH / 2, pair[-1][1], x + PAD_HIGH / 2)
            y = rows[2 * half + 1]
            gate_contact(side, y, x)
            canvas.via(x, y)
            line(canvas, x, lo_high if level == "high" else lo_low, y)
            lo_nets[sign, level] = SWITCH_NETS[name][0]
            out_nets[sign, level] = SWITCH_NETS[name][1]
        for name in ("low", "high"):
            y = tie_dummy(canvas, parts[name, sign], outer, sign)
            canvas.box("met1", outer, y - STRAP / 2, sign * SIDE_X, y + STRAP / 2)
        for x in SW_RISERS:
            line(canvas, sign * x, sw_low + 0.3, rows[-1])
            canvas.via(sign * x, sw_low + 0.3)
            for y in rows[::2]:
                canvas.via(sign * x, y)
        strap(canvas, sign * SIDE_X, 0, parts["high", sign][1][0][1], TAP_WIDTH)
        tap_column(canvas, sign * SIDE_X, 0, switch_top)
    canvas.box("lvtn", -switch_outer - LVTN_ENCLOSE, y_switch - LVTN_ENCLOSE,
               switch_outer + LVTN_ENCLOSE, switch_top + LVTN_ENCLOSE)
    canvas.box("met1", -SW_RISERS[-1] - 0.5, sw_low, SW_RISERS[-1] + 0.5, sw_high)
    canvas.label("met1", "SW", 0, (sw_low + sw_high) / 2)
    tap(canvas, -switch_outer, y_ptap, 2 * switch_outer)
    low_dummy = parts["low", -1][0]
    canvas.box("met1", -switch_outer, y_ptap + TAP_WIDTH / 2 - STRAP / 2, switch_outer, low_dummy[1] + STRAP / 2)

    # LO
    reach = {"high": switch_outer + LO_X[0] + TRACK / 2, "low": switch_outer + LO_X[1] + TRACK / 2}
    swap_or_join(canvas, 0, lo_high, lo_low, lo_nets, reach)
    for (sign, level), net in lo_nets.items():
        canvas.label("met2", net, sign * (switch_outer + LO_X[0]), lo_high if level == "high" else lo_low)

    # SWITCH OUTPUTS
    # Each drain row meets the line on its own side. The lines swap at the middle source row when
    # the halves are cross-coupled, and run up past the quad as a mirror pair.
    for y in rows[1::2]:
        for sign in (-1, 1):
            canvas.box("met1", sign * OUT_X, y - STRAP / 2, sign * (INNER + 0.3), y + STRAP / 2)
            canvas.via(sign * OUT_X, y)
    out_top = switch_top + 0.3
    if out_nets[-1, "low"] != out_nets[-1, "high"]:
        if out_nets[1, "low"] != out_nets[-1, "high"]:
            raise ValueError(f"switch drains {out_nets} can't be joined")
        crossover(side, rows[2], OUT_X, -OUT_X)
        bottom = rows[2] + CROSS_HALF
    else:
        bottom = rows[1] - VIA_LANDING[1] / 2
    for x in (-OUT_X, OUT_X):
        line(canvas, x, bottom, out_top)
    for sign in (-1, 1):
        canvas.label("met2", out_nets[sign, "high"], sign * OUT_X, out_top - 0.2)

    # LOADS AND REPLICA
    # Bottom heads meet the OUTP and OUTN tracks, which swap at the axis. Top heads go up to the VDD
    # bar; the replica's strips are joined head to head in series. Dummies are covered in met1
    # and tied to VDD.
    strips = []
    for k in range(len(LOAD_ROW)):
        x = (k - len(LOAD_ROW) // 2) * LOAD_PITCH - LOAD_WIDTH / 2
        strips.append(resistor(canvas, x, y_load, LOAD_WIDTH, LOAD_LENGTH))
    resistor_implants(canvas, -(len(LOAD_ROW) // 2) * LOAD_PITCH - LOAD_WIDTH / 2, y_load,
                      len(LOAD_ROW) // 2 * LOAD_PITCH + LOAD_WIDTH / 2, load_top)
    out_low, out_high = y_load + 0.75, y_load + 1.35
    replica = [k for k, kind in enumerate(LOAD_ROW) if kind == "R"]
    if replica != list(range(replica[0], replica[0] + 3)):
        raise ValueError(f"the replica's three strips must be neighbours in {LOAD_ROW}")
    loads = [k for k, kind in enumerate(LOAD_ROW) if kind in "PN"]
    for k, kind in enumerate(LOAD_ROW):
        low, high = strips[k]
        centre = (low[0] + low[2]) / 2
        if kind == "X":
            canvas.box("met1", low[0], low[1], low[2], vdd_high)
        elif kind in "PN":
            if abs(centre) < CROSS_HALF + VIA_LANDING[0]:
                raise ValueError(f"load strip {k} sits on the output crossover")
            net_high = (kind == "P") == (centre > 0)
            canvas.via(centre, out_high if net_high else out_low)
            canvas.box("met1", high[0], high[3], high[2], vdd_high)
    first = replica[0]
    canvas.box("met1", strips[first][1][0], strips[first][1][3], strips[first][1][2], vdd_high)
    canvas.box("met1", strips[first][0][0], strips[first][0][1], strips[first + 1][0][2], strips[first][0][3])
    canvas.box("met1", strips[first + 1][1][0], strips[first + 1][1][1], strips[first + 2][1][2], strips[first + 1][1][3])
    rep = strips[first + 2][0]
    canvas.label("met1", "REP", (rep[0] + rep[2]) / 2, (rep[1] + rep[3]) / 2)
    out_reach = -strips[loads[0]][0][0] + 0.1
    swap_or_join(canvas, 0, out_high, out_low,
                 {(-1, "high"): "OUTN", (-1, "low"): "OUTP", (1, "high"): "OUTP", (1, "low"): "OUTN"},
                 {"high": out_reach, "low": out_reach})
    canvas.label("met2", "OUTP", -out_reach + 0.2, out_low)
    canvas.label("met2", "OUTN", out_reach - 0.2, out_low)
    canvas.box("met1", strips[0][0][0], vdd_low, strips[-1][0][2], vdd_high)
    canvas.label("met1", "VDD", 0, (vdd_low + vdd_high) / 2)


# DAC ARRAY
# PLACEMENT
# Top row first. Digits are the segments, H the half-step pair (XHU1 is the lower one) and D a
# dummy. The core is 9 by 8 inside a ring of dummies. Every core place pairs with its reflection
# through the array centre, except that the LSB's mirror place holds a dummy.
PLACES = """
DDDDDDDDDDD
DD545D545DD
D545353545D
D453525354D
D542HD1545D
D54510H245D
D453525354D
D545353545D
DD545D545DD
DDDDDDDDDDD
"""

UNIT_WIDTH = 0.5
UNIT_LENGTH = 8
PITCH_X = 9.2
PITCH_Y = 6.6
UNIT_X = 0.5                          # diffusion from the place's left edge
UNIT_Y = TAP_WIDTH + 0.4              # diffusion above the row's tap
TRACK_Y = 2.2                         # first met2 track above the row's base
TRACK_PITCH = 0.5
TRACKS = ["VB", "S0", "S1", "S2", "S3", "S4", "S5", "SH", "HM"]
BUSES = TRACKS[1:]
BAND_Y = 1.0                          # height in each row that no met2 track crosses

# SWITCHES
# Bit, source net, width, diffusion centre and the row whose free band carries the source feed
SWITCHES = [
    ("H", "SH", 0.42, 1.0, 0),
    ("0", "S0", 0.5, 7.6, 1),
    ("1", "S1", 1, 14.2, 2),
    ("2", "S2", 2, 20.8, 3),
    ("3", "S3", 4, 27.4, 4),
    ("4", "S4", 8, 35.0, 5),
    ("5", "S5", 16, 49.0, 7),
]


def places():
    """(column, row, symbol) of every place, row 0 at the bottom."""
    rows = PLACES.split()
    return [(column, len(rows) - 1 - row, symbol)
            for row, line in enumerate(rows) for column, symbol in enumerate(line)]


def climb(canvas, strip, y):
    """met1 from a contact column up to a via at height y."""
    x1, y1, x2, y2 = strip
    canvas.box("met1", x1, y1, x2, y)
    canvas.via((x1 + x2) / 2, y)


def drop(canvas, strip, rail):
    x1, y1, x2, y2 = strip
    canvas.box("met1", x1, rail[1], x2, y2)


def unit(canvas, rail, column, row, drain, source):
    """One sink unit. drain and source name a track, or VSS for the row's tap rail; a unit whose
    drain is on VSS is a dummy, and its gate goes there too."""
    x0, y0 = column * PITCH_X, row * PITCH_Y
    columns, landing, diffusion = mos(canvas, x0 + UNIT_X, y0 + UNIT_Y, UNIT_WIDTH, UNIT_LENGTH, 1)
    for strip, net in ((columns[0], source), (columns[1], drain)):
        if net == "VSS":
            drop(canvas, strip, rail)
        else:
            climb(canvas, strip, y0 + TRACK_Y + TRACK_PITCH * TRACKS.index(net))
    if drain == "VSS":
        drop(canvas, landing, rail)
    else:
        climb(canvas, landing, y0 + TRACK_Y)


def switch_pair(canvas, x, bit, source, width, centre, feed_row, bus_x, outp_x, outn_x, edge):
    """Two switches on one diffusion: OUTP drain, P gate (pad on top), shared source, N gate
    (pad below), OUTN drain."""
    y = centre - width / 2
    canvas.box("diff", x, y, x + mos_length(SWITCH_LENGTH, 2), y + width)
    implant(canvas, x, y, x + mos_length(SWITCH_LENGTH, 2), y + width, False)
    left = x + DIFF_ENCLOSE_END + CUT / 2
    middle = left + CUT / 2 + LICON_TO_GATE + SWITCH_LENGTH + SD_MID / 2
    right = middle + SD_MID / 2 + SWITCH_LENGTH + LICON_TO_GATE + CUT / 2
    strips = [canvas.stack(xc, y, y + width) for xc in (left, middle, right)]

    # The pads lean outward by 0.04 to keep 0.21 of poly spacing from the other gate.
    pad_high = GATE_PAD[1]
    ports = ("B" + bit, "BB" + bit) if bit != "H" else ("H", "HB")
    for gate_x, pad_y, lean, port in ((x + SD_END, y + width + GATE_PAD_GAP + pad_high / 2, -0.04, ports[0]),
                                      (x + SD_END + SWITCH_LENGTH + SD_MID, y - GATE_PAD_GAP - pad_high / 2, 0.04, ports[1])):
        xc = gate_x + SWITCH_LENGTH / 2 + lean
        canvas.box("poly", gate_x, min(y - POLY_ENDCAP, pad_y), gate_x + SWITCH_LENGTH,
                   max(y + width + POLY_ENDCAP, pad_y))
        canvas.poly_contact(xc, pad_y)
        canvas.via(xc, pad_y)
        canvas.box("met2", xc, pad_y - VIA_LANDING[0] / 2, edge, pad_y + VIA_LANDING[0] / 2)
        canvas.label("met2", port, edge - 0.2, pad_y)

    # OUTPUT AND SOURCE FEEDS
    canvas.box("met1", outp_x, centre - 0.115, strips[0][0], centre + 0.115)
    canvas.box("met1", strips[2][2], centre - 0.115, outn_x, centre + 0.115)
    feed_y = feed_row * PITCH_Y + BAND_Y
    canvas.via(middle, feed_y)
    canvas.via(bus_x, feed_y)
    canvas.box("met2", bus_x, feed_y - VIA_LANDING[0] / 2, middle, feed_y + VIA_LANDING[0] / 2)


def switch_tracks():
    """Heights of the met2 gate ports and source feeds that cross the switch column."""
    heights = []
    for bit, source, width, centre, feed_row in SWITCHES:
        reach = width / 2 + GATE_PAD_GAP + GATE_PAD[1] / 2
        heights += [centre - reach, centre + reach, feed_row * PITCH_Y + BAND_Y]
    return heights


def draw_dac_array(canvas):
    grid = places()
    columns = max(c for c, r, s in grid) + 1
    rows = max(r for c, r, s in grid) + 1
    right = columns * PITCH_X
    vb_x, vss_x = -2.05, -1.15
    bus_x = {net: right + 0.8 + 0.7 * k for k, net in enumerate(BUSES)}
    outp_x = right + 0.8 + 0.7 * len(BUSES) + 0.3
    switch_x = outp_x + 0.8
    outn_x = switch_x + mos_length(SWITCH_LENGTH, 2) + 0.45
    edge = outn_x + 1.2

    # TAP RAILS
    rails = [tap(canvas, vss_x - 0.25, row * PITCH_Y, right - vss_x + 0.25) for row in range(rows)]
    top = rows * PITCH_Y
    canvas.box("met1", vss_x - 0.25, 0, vss_x + 0.25, top)
    canvas.label("met1", "VSS", vss_x, top / 2)

    # UNITS
    halves = iter(("HM", "SH"))
    for column, row, symbol in sorted(grid, key=lambda place: (place[1], place[0])):
        if symbol == "D":
            unit(canvas, rails[row], column, row, "VSS", "VSS")
        elif symbol == "H":
            drain = next(halves)
            unit(canvas, rails[row], column, row, drain, "VSS" if drain == "HM" else "HM")
        else:
            unit(canvas, rails[row], column, row, "S" + symbol, "VSS")

    # TRACKS AND BUSES
    track_rows = sorted({r for c, r, s in grid if s != "D"})
    for row in track_rows:
        y = row * PITCH_Y + TRACK_Y
        canvas.box("met2", vb_x, y - VIA_LANDING[0] / 2, right, y + VIA_LANDING[0] / 2)
        canvas.via(vb_x, y)
        for k, net in enumerate(BUSES, 1):
            yk = y + TRACK_PITCH * k
            canvas.box("met2", 0, yk - VIA_LANDING[0] / 2, bus_x[net], yk + VIA_LANDING[0] / 2)
            canvas.via(bus_x[net], yk)
    low = BAND_Y - 0.3
    high = track_rows[-1] * PITCH_Y + TRACK_Y + TRACK_PITCH * len(BUSES) + 0.3
    canvas.box("met1", vb_x - 0.15, low, vb_x + 0.15, high)
    canvas.label("met1", "VB", vb_x, high - 0.5)
    for net, x in bus_x.items():
        canvas.box("met1", x - 0.15, low, x + 0.15, high)

    # SWITCHES
    for bit, source, width, centre, feed_row in SWITCHES:
        switch_pair(canvas, switch_x, bit, source, width, centre, feed_row, bus_x[source],
                    outp_x, outn_x, edge)
    canvas.box("met1", outp_x - 0.15, low, outp_x + 0.15, high)
    canvas.box("met1", outn_x - 0.15, low, outn_x + 0.15, high)
    canvas.label("met1", "OUTP", outp_x, high - 0.5)
    canvas.label("met1", "OUTN", outn_x, high - 0.5)

    # SWITCH TAP
    # A p-tap column beyond OUTN, tied to the tap rails by met2 links at every rail height that no
    # gate port or source feed comes near
    tap_x = outn_x + 0.55
    tap_top = high - 1.3                  # 0.3 below the VDD pad
    canvas.box("tap", tap_x - TAP_WIDTH / 2, 0, tap_x + TAP_WIDTH / 2, tap_top)
    implant(canvas, tap_x - TAP_WIDTH / 2, 0, tap_x + TAP_WIDTH / 2, tap_top, True)
    canvas.stack(tap_x, 0, tap_top)
    busy = switch_tracks()
    for row in range(rows):
        y = row * PITCH_Y + TAP_WIDTH / 2
        crossed = any(abs(y - other) < VIA_LANDING[0] + MET2_SPACE for other in busy)
        if crossed or y > tap_top - VIA_LANDING[1]:
            continue
        canvas.via(right - 0.3, y)
        canvas.via(tap_x, y)
        canvas.box("met2", right - 0.3, y - VIA_LANDING[0] / 2, tap_x, y + VIA_LANDING[0] / 2)

    # UNUSED SUPPLY
    # Nothing in the array draws from VDD, so its port is a labelled pad of its own.
    canvas.box("met1", edge - 0.6, high - 1, edge, high)
    canvas.label("met1", "VDD", edge - 0.3, high - 0.5)


# LO DIVIDER
# The slave latch (Q) is drawn right of the axis and the master (I) as its mirror image, so the two
# latches are the same devices and wiring. The tail diode, the clock bias, the output bus and the
# coupling caps are drawn about the axis, and each latch's decoupling caps beside it.
# Tails: 48 units of the diode's 4/1
TAIL_WIDTH, TAIL_LENGTH = 4.0, 1.0
TAIL_FINGERS = 16                        # a row
TAIL_ROWS = 3
TAIL_PITCH = 5.0
TAIL_X = 1.1                             # tail diffusion from the axis
# Fingers of 16 um keep the kit's W bin (7 um and up) of the schematic's 192/0.3. Each unit is two
# fingers around a drain: A on the tracking side (xcmt, xcst), B on the hold side (xcmh, xcsh).
# The row has a dummy at each end.
CLOCK_WIDTH, CLOCK_LENGTH = 16.0, 0.3
CLOCK_UNITS = "ABBAABBAABBA"
LATCH_WIDTH, LATCH_LENGTH = 10.0, 0.15
LATCH_X = 12.0                           # centre of each latch's rows from the axis
# Latch pair devices, each on its own diffusion: left end from the latch centre, source on the
# right, drain and gate by role, and the track under the source. The tracking sources sit over
# A drains of the clock row, clear of the B drains that climb past their track.
LATCH_DEVICES = (
    (-3.535, True, "out_n", "out_p", "hold"),
    (-2.315, True, "out_n", "in_n", "track"),
    (1.595, False, "out_p", "in_p", "track"),
    (2.815, False, "out_p", "out_n", "hold"),
)
LOAD_SIZE = (8.55, 14.5)                 # xrmp, xrmn, xrsp, xrsn
COMMON_SIZE = (5.0, 5.88)                # xrmc, xrsc, n-diffusion
COMMON_GAP = 1.0                         # clear of the load row's rpm
DUMMY_WIDTH = 1.41
RISER_X = 19.0                           # met3 from each coupling cap's bottom plate to the clock tracks
SIDE = 29.6                              # p-tap columns at both sides
BUS_PITCH = 0.6
BUS_REACH = 17.0
# Output bus, bottom to top. VSS shields keep every I net from running beside a Q net.
BUS = ("VSS", "IN", "IP", "VSS", "QN", "QP", "VSS")
# Nets of each half by role
DIVIDER_HALVES = (
    (1, {"out_p": "QP", "out_n": "QN", "in_p": "IN", "in_n": "IP", "cap": "INN"}),
    (-1, {"out_p": "IP", "out_n": "IN", "in_p": "QP", "in_n": "QN", "cap": "INP"}),
)
BIAS_SIZES = {"xrct": (1.4, 40.0), "xrbp": (0.69, 5.0), "xrcs": (1.4, 14.0)}
CKD_WIDTH, CKD_LENGTH, CKD_FINGERS = 8.0, 0.3, 4      # xckd, w = 32 in four fingers
CAP_SIDE = 24.0
CAP_GAP = 2.0                            # between capm plates
CAP_PITCH = CAP_SIDE + CAP_GAP
DECAP_X = 27.0                           # xctm and xcts from the axis, over the side tap column
CAP_VIA3_EDGE = 0.3                      # via3 array inside capm
RPM_WIDTH = 1.27
ND_HEAD = 0.6                            # contacts 0.37 from the body, as the kit draws them


class Mirrored(Canvas):
    """Draws into another canvas reflected about x = 0."""

    def __init__(self, canvas):
        self.layout, self.cell, self.index = canvas.layout, canvas.cell, canvas.index
        self.parent = canvas

    def box(self, layer, x1, y1, x2, y2):
        drawn = self.parent.box(layer, -x2, y1, -x1, y2)
        return -drawn[2], drawn[1], -drawn[0], drawn[3]

    def label(self, layer, text, x, y):
        self.parent.label(layer, text, -x, y)


def diffusion_resistor(canvas, x, y, width, length):
    """A vertical res_generic_nd strip with the lower left of its diffusion at (x, y), its body
    marked on 65/13 and a row of contacts in each head. Returns the met1 plates of the lower and
    upper heads."""
    top = y + 2 * ND_HEAD + length
    canvas.box("diff", x, y, x + width, top)
    canvas.box("diff.res", x, y + ND_HEAD, x + width, top - ND_HEAD)
    implant(canvas, x, y, x + width, top, False)
    plates = []
    for row in (y + DIFF_ENCLOSE_END + CUT / 2, top - DIFF_ENCLOSE_END - CUT / 2):
        cut_grid(canvas, "licon", x + 0.04, row - CUT / 2, x + width - 0.04, row + CUT / 2, LICON_SPACE)
        canvas.box("li", x + 0.1, row - CUT / 2, x + width - 0.1, row + CUT / 2)
        cut_grid(canvas, "mcon", x + 0.2, row - CUT / 2, x + width - 0.2, row + CUT / 2, MCON_SPACE)
        plates.append(canvas.box("met1", x + 0.2 - MET1_END, row - CUT / 2 - MET1_SIDE,
                                 x + width - 0.2 + MET1_END, row + CUT / 2 + MET1_SIDE))
    return plates


def mim_cap(canvas, x, y, port=None):
    """A cap_mim_m3_1 of CAP_SIDE with the lower left of its capm at (x, y): the met3 bottom plate
    0.2 um wider all round, and the top plate taken through a full via3 array to met4. Returns the
    bottom plate."""
    canvas.box("capm", x, y, x + CAP_SIDE, y + CAP_SIDE)
    plate = canvas.box("met3", x - 0.2, y - 0.2, x + CAP_SIDE + 0.2, y + CAP_SIDE + 0.2)
    count = int((CAP_SIDE - 2 * CAP_VIA3_EDGE + VIA2) // (2 * VIA2))
    start = CAP_SIDE / 2 - (2 * count - 1) * VIA2 / 2
    for i in range(count):
        for j in range(count):
            x1, y1 = x + start + 2 * i * VIA2, y + start + 2 * j * VIA2
            canvas.box("via3", x1, y1, x1 + VIA2, y1 + VIA2)
    span = (2 * count - 1) * VIA2
    canvas.box("met4", x + start - 0.1, y + start - 0.1, x + start + span + 0.1, y + start + span + 0.1)
    if port:
        canvas.label("met4", port, x + CAP_SIDE / 2, y + CAP_SIDE / 2)
    return plate


def cap_block(canvas, x, y, columns, rows, port=None):
    """columns by rows caps from (x, y) on one met3 bottom plate, their met4 joined. Only the lower
    left unit carries a port label, so a unit left off the top plate shows in LVS. Returns the
    bottom plate."""
    plates = [mim_cap(canvas, x + i * CAP_PITCH, y + j * CAP_PITCH, port if i == j == 0 else None)
              for i in range(columns) for j in range(rows)]
    edge = CAP_SIDE / 2 - 0.2
    centre = CAP_SIDE / 2
    canvas.box("met4", x + centre - edge, y + centre - edge, x + (columns - 1) * CAP_PITCH + centre + edge,
               y + (rows - 1) * CAP_PITCH + centre + edge)
    return canvas.box("met3", plates[0][0], plates[0][1], plates[-1][2], plates[-1][3])


def supply_stack(canvas, xc, yc):
    """met1 up to met4, each via a step above the last."""
    canvas.via(xc, yc)
    canvas.box("met2", xc - VIA2_LANDING / 2, yc, xc + VIA2_LANDING / 2, yc + 0.5)
    via2(canvas, xc, yc + 0.5)
    canvas.box("met3", xc - 0.2, yc + 0.3, xc + 0.2, yc + 1.2)
    canvas.box("via3", xc - VIA2 / 2, yc + 1.0 - VIA2 / 2, xc + VIA2 / 2, yc + 1.0 + VIA2 / 2)
    return canvas.box("met4", xc - 0.2, yc + 0.8, xc + 0.2, yc + 1.2)


def lying(box):
    """A box drawn through Transposed, back in the canvas's own coordinates."""
    return box[1], box[0], box[3], box[2]


def draw_lo_divider(canvas):
    side = Transposed(canvas)

    # HEIGHTS
    y_ibias = TAP_WIDTH + 0.34
    y_tail = 1.9
    tail_rows = [y_tail + k * TAIL_PITCH for k in range(TAIL_ROWS)]
    y_tail_track = tail_rows[-1] + TAIL_WIDTH + 0.5
    y_clock_low = y_tail_track + 0.6
    y_clock_high = y_clock_low + 0.6
    y_clock = y_clock_high + 0.9
    y_track = y_clock + CLOCK_WIDTH + 0.5
    y_hold = y_track + 0.6
    y_latch = y_hold + 0.6
    rows = [y_latch + LATCH_WIDTH + 1.2 + k * BUS_PITCH for k in range(len(BUS))]
    y_load = rows[-1] + 0.8
    load_top = y_load + 2 * RES_HEAD + LOAD_SIZE[1]
    y_vdd = load_top + 0.5
    y_rct = y_vdd + 0.6 + 0.75
    y_rb = y_rct + BIAS_SIZES["xrct"][0] + 0.6
    y_ckd = y_rb + BIAS_SIZES["xrbp"][0] + 1.5
    y_vss = y_ckd + mos_length(CKD_LENGTH, CKD_FINGERS) + 0.7
    y_cap = y_vss + TAP_WIDTH + 0.8
    # Every strap crosses all four output rows, whichever it lands on, so an I net and a Q net carry
    # the same length of strap.
    bus = {net: y for net, y in zip(BUS, rows) if net != "VSS"}
    bus_low, bus_high = min(bus.values()) - VIA_LANDING[1] / 2, max(bus.values()) + VIA_LANDING[1] / 2

    # BODY TIES
    # A tap rail along the bottom and another under the caps, joined by tap columns at both sides
    tap(canvas, -SIDE - TAP_WIDTH / 2, 0, 2 * SIDE + TAP_WIDTH)
    canvas.box("met1", -SIDE - TAP_WIDTH / 2, 0, SIDE + TAP_WIDTH / 2, TAP_WIDTH)
    canvas.label("met1", "VSS", 0, TAP_WIDTH / 2)
    tap(canvas, -SIDE - TAP_WIDTH / 2, y_vss, 2 * SIDE + TAP_WIDTH)
    canvas.box("met1", -SIDE - TAP_WIDTH / 2, y_vss, SIDE + TAP_WIDTH / 2, y_vss + TAP_WIDTH)

    # TAIL DIODE
    # On the axis in the middle row, gate contacted under its drain, in one nsdm with both tails
    reach = TAIL_X + mos_length(TAIL_LENGTH, TAIL_FINGERS)
    tail_gate = reach + 0.3              # the tail rows' gate contacts, past their outer ends
    canvas.box("nsdm", -reach - IMPLANT_ENCLOSE, y_tail - IMPLANT_ENCLOSE, reach + IMPLANT_ENCLOSE,
               tail_rows[-1] + TAIL_WIDTH + IMPLANT_ENCLOSE)
    y_diode = tail_rows[TAIL_ROWS // 2]
    columns, gates = fingers(canvas, -mos_length(TAIL_LENGTH, 1) / 2, y_diode, TAIL_WIDTH, TAIL_LENGTH, 1)
    gate_bar(canvas, gates, y_diode, True, [columns[1]])
    strap(canvas, columns[0], 0, y_diode + 1)
    strap(canvas, columns[1], y_ibias, y_diode + 1)
    canvas.via(columns[1], y_ibias)

    for sign, nets in DIVIDER_HALVES:
        half = canvas if sign > 0 else Mirrored(canvas)

        # TAIL
        # Straps shared by all rows; gates contacted past the outer end
        for y in tail_rows:
            columns, gates = fingers(half, TAIL_X, y, TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS)
            gate_y = gate_bar(half, gates, y, True, [tail_gate])
        tail_drains = columns[1::2]
        for x in columns[::2]:
            strap(half, x, 0, tail_rows[-1] + 1)
        for x in tail_drains:
            strap(half, x, y_tail + 1, y_tail_track)
            half.via(x, y_tail_track)
        strap(half, tail_gate, y_ibias, gate_y)
        half.via(tail_gate, y_ibias)

        # CLOCK PAIR
        # Each unit's gates are contacted under its drain and taken to the high (A) or low (B)
        # clock track. Sources go down to the tail track. A dummy's gate and outer column join its
        # source, so it is shorted.
        count = 2 * len(CLOCK_UNITS) + 2
        columns, gates = fingers(half, LATCH_X - mos_length(CLOCK_LENGTH, count) / 2, y_clock,
                                 CLOCK_WIDTH, CLOCK_LENGTH, count)
        clock_sources = [columns[0]] + columns[1::2] + [columns[-1]]
        gate_bar(half, gates[:1], y_clock, True, columns[:1])
        gate_bar(half, gates[-1:], y_clock, True, columns[-1:])
        # A source that lands next to a tail drain shares its via.
        for x in clock_sources:
            strap(half, x, y_tail_track, y_clock + 1)
            near = [drain for drain in tail_drains if abs(drain - x) < 0.45]
            if near:
                half.box("met1", min(x, near[0]) - STRAP / 2, y_tail_track - VIA_LANDING[1] / 2,
                         max(x, near[0]) + STRAP / 2, y_tail_track + VIA_LANDING[1] / 2)
            else:
                half.via(x, y_tail_track)
        clock_drains = {"A": [], "B": []}
        for k, kind in enumerate(CLOCK_UNITS):
            drain = columns[2 * k + 2]
            bar_y = gate_bar(half, gates[2 * k + 1:2 * k + 3], y_clock, True, [drain])
            gate_track = y_clock_high if kind == "A" else y_clock_low
            strap(half, drain, gate_track, bar_y)
            half.via(drain, gate_track)
            drain_track = y_track if kind == "A" else y_hold
            strap(half, drain, y_clock + CLOCK_WIDTH - 1, drain_track)
            half.via(drain, drain_track)
            clock_drains[kind].append(drain)
        reach = max(tail_drains + clock_sources) + 0.3
        track(half, min(tail_drains + clock_sources) - 0.3, reach, y_tail_track)

        # LATCH PAIRS
        # Sources down to their track, gates contacted over the source and taken up to the bus
        # beside the drains
        sources = {"track": [], "hold": []}
        for offset, source_right, drain, gate, source in LATCH_DEVICES:
            columns, gates = fingers(half, LATCH_X + offset, y_latch, LATCH_WIDTH, LATCH_LENGTH, 1)
            source_x, drain_x = (columns[1], columns[0]) if source_right else columns
            if source == "track" and any(abs(source_x - x) < 0.6 for x in clock_drains["B"]):
                raise ValueError(f"latch source at {source_x:.2f} um meets a B drain of the clock row")
            gate_y = gate_bar(half, gates, y_latch + LATCH_WIDTH, False, [source_x])
            source_y = y_track if source == "track" else y_hold
            strap(half, source_x, source_y, y_latch + 1)
            half.via(source_x, source_y)
            sources[source].append(source_x)
            strap(half, source_x, gate_y, bus_high)
            half.via(source_x, bus[nets[gate]])
            strap(half, drain_x, y_latch + LATCH_WIDTH - 1, bus_high)
            half.via(drain_x, bus[nets[drain]])
        # One implant over the row, since the devices stand closer than nsdm spacing
        edge = LATCH_X + LATCH_DEVICES[-1][0] + mos_length(LATCH_LENGTH, 1)
        half.box("nsdm", 2 * LATCH_X - edge - IMPLANT_ENCLOSE, y_latch - IMPLANT_ENCLOSE,
                 edge + IMPLANT_ENCLOSE, y_latch + LATCH_WIDTH + IMPLANT_ENCLOSE)
        half.box("lvtn", 2 * LATCH_X - edge - LVTN_ENCLOSE, y_latch - LVTN_ENCLOSE, edge + LVTN_ENCLOSE,
                 y_latch + LATCH_WIDTH + LVTN_ENCLOSE)
        for name, y in (("track", y_track), ("hold", y_hold)):
            ends = clock_drains["A" if name == "track" else "B"] + sources[name]
            track(half, min(ends) - 0.3, max(ends) + 0.3, y)

        # LOADS
        # xrmp and xrmn side by side between dummies, heads joined at the top by TOP, which runs
        # down the outer dummy to the foot of the common resistor. Dummies are covered in met1.
        width, length = LOAD_SIZE
        load_p = LATCH_X - RES_SPACE / 2 - width
        load_n = LATCH_X + RES_SPACE / 2
        inner = load_p - RES_SPACE - DUMMY_WIDTH
        outer = load_n + width + RES_SPACE
        for x in (inner, outer):
            low, high = resistor(half, x, y_load, DUMMY_WIDTH, length)
            half.box("met1", low[0], low[1], low[2], high[3])
        for x, net in ((load_p, nets["out_p"]), (load_n, nets["out_n"])):
            low, high = resistor(half, x, y_load, width, length)
            centre = x + width / 2
            strap(half, centre, bus_low, low[1] + 0.3)
            half.via(centre, bus[net])
        top_plate = high
        half.box("met1", inner, top_plate[1], outer + DUMMY_WIDTH, top_plate[3])
        resistor_implants(half, inner, y_load, outer + DUMMY_WIDTH, load_top)
        common = outer + DUMMY_WIDTH + COMMON_GAP
        width, length = COMMON_SIZE
        low, high = diffusion_resistor(half, common, load_top - 2 * ND_HEAD - length, width, length)
        half.box("met1", outer + DUMMY_WIDTH - 0.3, low[1], low[0] + 0.3, low[3])
        strap(half, common + COMMON_SIZE[0] / 2, high[1], y_vdd + 0.3)

        # DECOUPLING
        # xctm or xcts. TOP reaches the bottom plate through a met3 tab, since Magic keeps via2 clear
        # of capm (capm.8).
        cap_block(half, DECAP_X, load_top - CAP_SIDE - CAP_PITCH, 1, 2)
        foot_y = (low[1] + low[3]) / 2
        x = DECAP_X - 0.7
        half.via(x - 0.6, foot_y)
        half.box("met2", x - 0.6, foot_y - VIA_LANDING[0] / 2, x, foot_y + VIA_LANDING[0] / 2)
        via2(half, x, foot_y)
        half.box("met3", x - 0.2, foot_y - 0.2, DECAP_X, foot_y + 0.2)
        x = DECAP_X - 1.6
        top = supply_stack(half, x, y_vdd + 0.3)
        half.box("met4", top[0], load_top - 2.0, DECAP_X + 4.0, top[3])

        # CLOCK RISER
        half.box("met3", RISER_X - 0.25, y_clock_high - VIA2_LANDING / 2, RISER_X + 0.25, y_cap)
        via2(half, RISER_X, y_clock_high)

        # TAP COLUMNS
        # A tap column between the axis and the clock and latch rows keeps them within 15 um of a
        # tap (LU.2); it reaches VSS through the lowest bus shield.
        inner_tap = LATCH_X - mos_length(CLOCK_LENGTH, count) / 2 - 1.3
        half.box("tap", inner_tap - TAP_WIDTH / 2, y_clock - 0.6, inner_tap + TAP_WIDTH / 2, y_latch + LATCH_WIDTH)
        implant(half, inner_tap - TAP_WIDTH / 2, y_clock - 0.6, inner_tap + TAP_WIDTH / 2, y_latch + LATCH_WIDTH, True)
        half.stack(inner_tap, y_clock - 0.6, y_latch + LATCH_WIDTH)
        strap(half, inner_tap, y_clock, rows[0], TAP_WIDTH)
        half.via(inner_tap, rows[0])
        tap_column(half, SIDE, 0, y_vss - 0.3)
        implant(half, SIDE - TAP_WIDTH / 2, y_vss - 0.3, SIDE + TAP_WIDTH / 2, y_vss, True)
        strap(half, SIDE, 0, y_vss + TAP_WIDTH, TAP_WIDTH)
        for net, y in zip(BUS, rows):
            if net == "VSS":
                half.via(SIDE, y)

    # IBIAS
    track(canvas, -tail_gate - 0.3, tail_gate + 0.3, y_ibias)
    canvas.label("met2", "IBIAS", -tail_gate, y_ibias)

    # CLOCK TRACKS
    # Each track carries the tracking side's clock on one side of the axis and the hold side's on
    # the other, and the two swap at the axis, so CKP and CKN have the same length and load.
    clock_nets = {(-1, "high"): "CKP", (-1, "low"): "CKN", (1, "high"): "CKN", (1, "low"): "CKP"}
    swap_or_join(canvas, 0, y_clock_high, y_clock_low, clock_nets,
                 {"high": RISER_X + 0.5, "low": RISER_X + 0.5})

    # OUTPUT BUS
    for net, y in zip(BUS, rows):
        if net == "VSS":
            track(canvas, -SIDE, SIDE, y)
            continue
        track(canvas, -BUS_REACH, BUS_REACH, y)
        canvas.label("met2", net, (-1 if net.startswith("I") else 1) * (BUS_REACH - 0.3), y)

    # SUPPLY
    canvas.box("met1", -SIDE + 0.6, y_vdd, SIDE - 0.6, y_vdd + 0.6)
    canvas.label("met1", "VDD", 0, y_vdd + 0.3)

    # CLOCK BIAS
    # Lying strips: xrct from VDD to CKB, then xrbp and xrbn from CKB at the axis out to the cap
    # plates, then the clock diode and xrcs under the upper tap rail.
    width, length = BIAS_SIZES["xrct"]
    total = 2 * RES_HEAD + length
    supply, bias = (lying(plate) for plate in resistor(side, y_rct, -total / 2, width, length))
    strap(canvas, (supply[0] + supply[2]) / 2, y_vdd + 0.3, supply[3])

    width, length = BIAS_SIZES["xrbp"]
    total = 2 * RES_HEAD + length
    start = CAP_GAP / 2 - 0.4
    plates = [lying(plate) for plate in resistor(side, y_rb, -start - total, width, length)]
    plates += [lying(plate) for plate in resistor(side, y_rb, start, width, length)]
    reach = max(start + total, RES_HEAD + BIAS_SIZES["xrct"][1] / 2)
    resistor_implants(side, y_rct, -reach, y_rb + width, reach)
    clock_foot, ckb_left, ckb_right, clock_foot_right = plates
    canvas.box("met1", ckb_left[0], ckb_left[1], ckb_right[2], ckb_left[3])
    ckb_y = (ckb_left[1] + ckb_left[3]) / 2
    ckb_x = start + 1.0
    bias_x, bias_y = (bias[0] + bias[2]) / 2, (bias[1] + bias[3]) / 2
    canvas.via(bias_x, bias_y)
    canvas.via(ckb_x, ckb_y)
    canvas.box("met2", ckb_x - TRACK / 2, bias_y - TRACK / 2, bias_x, bias_y + TRACK / 2)
    canvas.box("met2", ckb_x - TRACK / 2, bias_y - TRACK / 2, ckb_x + TRACK / 2, ckb_y)
    for plate in (clock_foot, clock_foot_right):
        x, y = (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2
        canvas.via(x, y)
        canvas.box("met2", x - TRACK / 2, y, x + TRACK / 2, y + 0.7)
        via2(canvas, x, y + 0.7)
        canvas.box("met3", x - 0.25, y + 0.7 - VIA2_LANDING / 2, x + 0.25, y_cap)

    # Clock diode lying left of the axis, sources outermost, gate at its right end. Its fingers are
    # 8 um wide, since the centroid check takes any 16 um finger of L = 0.3 for the clock pair.
    # xrcs lies right of the axis on the upper drain's line, since the two don't fit on one side.
    right = -start - 1.9
    left = right - CKD_WIDTH
    columns, gates = fingers(side, y_ckd, left, CKD_WIDTH, CKD_LENGTH, CKD_FINGERS)
    sources, drains = columns[::2], columns[1::2]
    source_y, drain_y = sources[-1], drains[-1]
    gate_bar(side, gates, right, False, drains)
    gate_x = right + GATE_PAD_GAP + PAD_HIGH / 2
    for y in drains:
        canvas.box("met1", right - 0.5, y - STRAP / 2, gate_x, y + STRAP / 2)
    canvas.box("met1", gate_x - STRAP / 2, ckb_y, gate_x + STRAP / 2, drain_y)
    # Sources joined past the left end
    for y in sources:
        canvas.box("met1", left - 0.5, y - STRAP / 2, left + 0.5, y + STRAP / 2)
    canvas.box("met1", left - 0.5, sources[0] - STRAP / 2, left - 0.5 + STRAP, source_y + STRAP / 2)
    width, length = BIAS_SIZES["xrcs"]
    total = 2 * RES_HEAD + length
    x0 = start + 1.4
    foot, head = (lying(plate) for plate in resistor(side, drain_y - width / 2, x0, width, length))
    # rpm across the strip at least its minimum width
    rpm = max(RPM_WIDTH, width + 2 * RES_RPM)
    canvas.box("rpm", x0 - RES_RPM, drain_y - rpm / 2, x0 + total + RES_RPM, drain_y + rpm / 2)
    canvas.box("psdm", x0 - RES_PSDM, drain_y - width / 2 - RES_PSDM, x0 + total + RES_PSDM,
               drain_y + width / 2 + RES_PSDM)
    canvas.box("met1", right - 0.5, source_y - STRAP / 2, foot[0] + 0.3, source_y + STRAP / 2)
    strap(canvas, (head[0] + head[2]) / 2, head[1], y_vss + TAP_WIDTH / 2)

    # COUPLING CAPS
    for sign, nets in DIVIDER_HALVES:
        x = CAP_GAP / 2 if sign > 0 else -CAP_GAP / 2 - CAP_SIDE - CAP_PITCH
        cap_block(canvas, x, y_cap, 2, 2, nets["cap"])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = Canvas(layout, name)
        draw(canvas)
        layout.write(os.path.join(out, f"{name}.gds"))


CELLS = {"mixer_core": draw_mixer_core, "dac_array": draw_dac_array, "lo_divider": draw_lo_divider}

if __name__ == "__main__":
    main()
