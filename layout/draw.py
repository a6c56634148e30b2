# Drawn cells of the Grus-Wake reference, written as GDS into the folder given
import os
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PNP_GDS = (f"{PDK_ROOT}/sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/"
           "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")

# Resistor unit, res_high_po w=1.41 l=19.6
UNIT_W = 1.41
UNIT_L = 19.6
HEAD = 2.2          # Magic adds 0.08 of the body to the head and wants 2.16 in all
PITCH = 2.0
TRACK = 0.8         # metal2 track pitch in the channels
PNP_PITCH = 6.44    # collector rings abut, wells 1.27 apart
PNP_SIZE = 6.7

# GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
LABEL = {"m1": (68, 5, 16), "m2": (69, 5, 16), "m3": (70, 5, 16)}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                      snap(max(x1, x2)), snap(max(y1, y2))))


def cut_array(cell, layer, x1, y1, x2, y2, size, space):
    """Fill a region with a centred array of square cuts."""
    columns = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    rows = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def pin(cell, metal, x1, y1, x2, y2, text):
    """A port: its pin shape and its label, on one metal."""
    layout = cell.layout()
    number, text_type, pin_type = LABEL[metal]
    cell.shapes(layout.layer(number, pin_type)).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, text_type)).insert(
        db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))



def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def poly_contact(cell, x, y, li_x=0.165):
    """licon with its npc, li and mcon on a poly point; li is li_x by 0.165 each way."""
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - li_x, y - 0.165, x + li_x, y + 0.165)
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via2(cell, x, y, m2=0.185, m3=0.2):
    """m2 to m3 at one point, with pads of the given half widths."""
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m2", x - m2, y - m2, x + m2, y + m2)
    box(cell, "m3", x - m3, y - m3, x + m3, y + m3)


def riser3(cell, x, y1, y2, m2=0.185, m3=0.2):
    """m3 column between two m2 points."""
    via2(cell, x, y1, m2, m3)
    via2(cell, x, y2, m2, m3)
    box(cell, "m3", x - 0.2, min(y1, y2), x + 0.2, max(y1, y2))


def riser(cell, x, y1, y2):
    """m1 at both ends, joined in m3."""
    via1(cell, x, y1)
    via1(cell, x, y2)
    riser3(cell, x, y1, y2, 0.2, 0.25)


def head_span(y, end):
    """y range of a unit's contact head; y is the bottom of the body."""
    if end == "top":
        return y + UNIT_L, y + UNIT_L + HEAD
    return y - HEAD, y


def head_tip(y, end):
    return y + UNIT_L + HEAD if end == "top" else y - HEAD


def resistor_unit(cell, x, y):
    """One unit centred on x, body from y up; heads carry li and metal1."""
    half = UNIT_W / 2
    box(cell, "poly", x - half, y - HEAD, x + half, y + UNIT_L + HEAD)
    box(cell, "polyres", x - half, y, x + half, y + UNIT_L)
    for end in ("bottom", "top"):
        low, high = head_span(y, end)
        for side in (-1, 1):
            box(cell, "licon", x + side * 0.26, low + 0.1, x + side * 0.45, low + 2.1)
        box(cell, "li", x - half, low, x + half, high)
        cut_array(cell, "mcon", x - 0.5, low + 0.2, x + 0.5, high - 0.2, 0.17, 0.43)
        box(cell, "m1", x - 0.65, low, x + 0.65, high)


def resistor_implants(cell, x_first, x_last, y):
    """RPM, PSDM and NPC over a row of units with centres from x_first to x_last."""
    half = UNIT_W / 2
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.1)):
        box(cell, layer, x_first - half - margin, y - HEAD - margin,
             x_last + half + margin, y + UNIT_L + HEAD + margin)


def jumper(cell, x, y, end):
    """Joins the heads of the units at x and x + PITCH."""
    low, high = head_span(y, end)
    box(cell, "li", x - UNIT_W / 2, low, x + PITCH + UNIT_W / 2, high)
    box(cell, "m1", x - 0.65, low, x + PITCH + 0.65, high)


def stub(cell, x, y_from, y_to):
    box(cell, "m1", x - 0.2, y_from, x + 0.2, y_to)


def track(cell, x1, x2, y):
    box(cell, "m2", x1, y - 0.2, x2, y + 0.2)


def tap_strip(cell, x1, y1, x2, y2, contacts=True):
    """Substrate tap with li and metal1."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(cell, "li", x1, y1, x2, y2)
    box(cell, "m1", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if contacts:
        cut_array(cell, "licon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.33)
        cut_array(cell, "mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.33)


# bg_core resistor row, left half from the row end inward; the right half mirrors it.
# a = R2a leg, b = R2b leg, c = R3 leg (5 units each), s = single R3 unit, r1 = R1 leg.
CORE_HALF = "s a b a c b a b a c b a b".split()
CORE_ROW = CORE_HALF + ["r1"] + CORE_HALF[::-1]
CORE_CHAIN = {"a": "r2a", "b": "r2b", "c": "r3", "s": "r3", "r1": "r1"}
CORE_SIZE = {"a": 5, "b": 5, "c": 5, "s": 1, "r1": 5}
# Entry end of each string's first piece. Later pieces alternate, so every link stays in one channel.
CORE_START = {"r2a": "bottom", "r2b": "top", "r3": "top", "r1": "top"}
# Channel tracks, counted outward from the row
CORE_TRACK = {"r3": 0, "r2b": 1, "r2a": 2, "va": 3, "vb": 3, "e2": 4}
OTHER = {"top": "bottom", "bottom": "top"}


def core_strings():
    """Each string's pieces in row order: (first column, entry end, last column, exit end)."""
    strings = {name: [] for name in CORE_START}
    column = 1
    for item in CORE_ROW:
        name = CORE_CHAIN[item]
        entry = CORE_START[name] if len(strings[name]) % 2 == 0 else OTHER[CORE_START[name]]
        last = column + CORE_SIZE[item] - 1
        strings[name].append((column, entry, last, OTHER[entry]))
        column = last + 1
    return strings, column + 1


def draw_core(layout):
    cell = layout.create_cell("bg_core")
    strings, columns = core_strings()
    r2a, r2b, r3, r1 = strings["r2a"], strings["r2b"], strings["r3"], strings["r1"]

    # Floor plan. The PNP array sits at the left end, and bg_trim continues the row on the right.
    array_x = 0.17
    row_x = 21.7
    row_y = 7.9
    array_y = row_y + UNIT_L / 2 - (2 * PNP_PITCH + PNP_SIZE) / 2
    width = row_x + (columns - 1) * PITCH + 3.5
    height = row_y + UNIT_L + HEAD + 4 * TRACK + 1.6
    x_of = lambda column: row_x + column * PITCH
    channel = {"top": lambda k: row_y + UNIT_L + HEAD + TRACK * (k + 1),
               "bottom": lambda k: row_y - HEAD - TRACK * (k + 1)}
    rail = {"bottom": 0.55, "top": height - 0.55}

    # Resistor units, dummies at both ends
    for column in range(columns):
        resistor_unit(cell, x_of(column), row_y)
    resistor_implants(cell, x_of(0), x_of(columns - 1), row_y)

    # Legs: alternate jumpers, first one at the exit side of the first unit
    for pieces in strings.values():
        for first, entry, last, _ in pieces:
            end = OTHER[entry]
            for column in range(first, last):
                jumper(cell, x_of(column), row_y, end)
                end = OTHER[end]

    # Substrate ring; its left side is the PNP array's outer collector ring
    array_top = array_y + 2 * PNP_PITCH + PNP_SIZE
    tap_strip(cell, 0.3, 0.3, width - 0.3, 0.805)
    tap_strip(cell, 0.3, height - 0.805, width - 0.3, height - 0.3)
    tap_strip(cell, 0.3, 0.805, 0.805, array_y - 0.5)
    tap_strip(cell, 0.3, array_y - 0.5, 0.805, array_top + 0.5, False)
    tap_strip(cell, 0.3, array_top + 0.5, 0.805, height - 0.805)
    tap_strip(cell, width - 0.805, 0.805, width - 0.3, height - 0.805)
    for column in (0, columns - 1):
        for end in ("top", "bottom"):
            stub(cell, x_of(column), head_tip(row_y, end), rail[end])

    # String links and ends
    def connect(column, end, k, x_from=None, x_to=None):
        x = x_of(column)
        y = channel[end](k)
        stub(cell, x, head_tip(row_y, end), y + (0.2 if end == "top" else -0.2))
        via1(cell, x, y)
        if x_from is not None:
            track(cell, min(x_from, x - 0.2), max(x_to, x + 0.2), y)

    for name, pieces in strings.items():
        for (_, _, out_column, out_end), (in_column, _, _, _) in zip(pieces, pieces[1:]):
            k = CORE_TRACK[name]
            connect(out_column, out_end, k, x_of(out_column), x_of(in_column))
            connect(in_column, out_end, k)

    connect(r2a[0][0], r2a[0][1], CORE_TRACK["va"], 0, x_of(r2a[0][0]))
    connect(r2b[0][0], r2b[0][1], CORE_TRACK["vb"], 0, x_of(r1[0][0]))
    connect(r1[0][0], r1[0][1], CORE_TRACK["vb"])
    connect(r3[0][0], r3[0][1], CORE_TRACK["r3"], 0, x_of(r3[0][0]))
    connect(r3[-1][2], r3[-1][3], CORE_TRACK["r3"], x_of(r3[-1][2]), width)
    for pieces in (r2a, r2b):
        stub(cell, x_of(pieces[-1][2]), head_tip(row_y, pieces[-1][3]), rail[pieces[-1][3]])

    # PNP array: Q1 in the centre, Q2 around it; base and collector tied in li
    pnp = layout.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    emitter = {}
    for i in range(3):
        for j in range(3):
            x, y = array_x + i * PNP_PITCH, array_y + j * PNP_PITCH
            cell.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(x, y)))
            for left in (0.4, 5.6):
                box(cell, "li", x + left, y + 2.5, x + left + 0.7, y + 4.2)
            emitter[i, j] = (x + PNP_SIZE / 2, y + PNP_SIZE / 2)

    # Q2 emitters joined by a metal1 ring through the outer units, then down to the e2 track
    (x_left, y_low), (x_right, y_high) = emitter[0, 0], emitter[2, 2]
    box(cell, "m1", x_left - 0.5, y_low - 0.5, x_right + 0.5, y_low + 0.5)
    box(cell, "m1", x_left - 0.5, y_high - 0.5, x_right + 0.5, y_high + 0.5)
    box(cell, "m1", x_left - 0.5, y_low - 0.5, x_left + 0.5, y_high + 0.5)
    box(cell, "m1", x_right - 0.5, y_low - 0.5, x_right + 0.5, y_high + 0.5)
    y_e2 = channel["bottom"](CORE_TRACK["e2"])
    stub(cell, x_right, y_e2 - 0.2, y_low)
    via1(cell, x_right, y_e2)
    connect(r1[0][2], r1[0][3], CORE_TRACK["e2"], x_right, x_of(r1[0][2]))

    # Q1 emitter down to the va track in metal2
    x_q1, y_q1 = emitter[1, 1]
    cut_array(cell, "via", x_q1 - 0.6, y_q1 - 0.6, x_q1 + 0.6, y_q1 + 0.6, 0.15, 0.35)
    box(cell, "m2", x_q1 - 0.8, y_q1 - 0.8, x_q1 + 0.8, y_q1 + 0.8)
    box(cell, "m2", x_q1 - 0.3, channel["bottom"](CORE_TRACK["va"]) - 0.2, x_q1 + 0.3, y_q1)

    # Ports, and e2 for probes
    def port(metal, x, y, text):
        pin(cell, metal, x - 0.5, y - 0.2, x + 0.5, y + 0.2, text)

    port("m2", 0.5, channel["bottom"](CORE_TRACK["va"]), "va")
    port("m2", 0.5, channel["top"](CORE_TRACK["vb"]), "vb")
    port("m2", 0.5, channel["top"](CORE_TRACK["r3"]), "vref")
    port("m2", width - 0.5, channel["top"](CORE_TRACK["r3"]), "ttop")
    port("m1", 2.0, rail["bottom"], "vss")
    port("m2", x_right + 2.0, y_e2, "e2")
    return cell



# bg_trim: resistor row, shunt switch stack and gate inverters

TRIM_PITCH = 1.8

FINGER_W = 5.0
GATE_L = 0.15
STRIP = 0.29
FINGER_PITCH = GATE_L + STRIP


def via_stack(cell, x1, y1, x2, y2):
    """m1 to m3 cuts in a region that m1 and m3 already cover."""
    box(cell, "m2", x1, y1, x2, y2)
    cut_array(cell, "via", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)
    cut_array(cell, "via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)


def nfet_fingers(cell, x, y, fingers, up_to, down_to):
    """nfet_01v8 finger array, 5 um fingers, L 0.15, diffusion from (x, y).

    Even strips (the outer ones, source) run in m1 down to y = down_to, odd strips
    (drain) up to y = up_to across the gate bar. Returns the gate li bar.
    """
    length = fingers * FINGER_PITCH + STRIP
    box(cell, "diff", x, y, x + length, y + FINGER_W)
    box(cell, "nsdm", x - 0.125, y - 0.125, x + length + 0.125, y + FINGER_W + 0.125)

    # Gates and their bar
    for k in range(fingers):
        gate = x + k * FINGER_PITCH + STRIP
        box(cell, "poly", gate, y - 0.13, gate + GATE_L, y + 5.6)
        box(cell, "licon", gate - 0.01, y + 5.34, gate + 0.16, y + 5.51)
    box(cell, "poly", x + 0.09, y + 5.25, x + length - 0.09, y + 5.6)
    box(cell, "npc", x, y + 5.2, x + length, y + 5.65)
    gate_bar = (x + 0.09, y + 5.26, x + length - 0.09, y + 5.59)
    box(cell, "li", *gate_bar)

    # Source and drain strips
    for k in range(fingers + 1):
        strip = x + k * FINGER_PITCH
        cut_array(cell, "licon", strip + 0.06, y + 0.06, strip + 0.23, y + 4.94, 0.17, 0.17)
        box(cell, "li", strip + 0.06, y + 0.04, strip + 0.23, y + 4.96)
        cut_array(cell, "mcon", strip + 0.06, y + 0.25, strip + 0.23, y + 4.75, 0.17, 0.19)
        if k % 2:
            box(cell, "m1", strip + 0.03, y + 0.19, strip + 0.26, up_to)
        else:
            box(cell, "m1", strip + 0.03, down_to, strip + 0.26, y + 4.81)
    return gate_bar


def inverter(cell, x, y):
    """Gate inverter, nfet 0.42/4 below pfet 0.84/4, drains on the left.

    Returns the x of the vss and vdd rails and the input pad.
    """
    yp = y + 1.06
    box(cell, "diff", x, y, x + 4.58, y + 0.42)
    box(cell, "nsdm", x - 0.125, y - 0.125, x + 4.705, y + 0.545)
    box(cell, "diff", x, yp, x + 4.58, yp + 0.84)
    box(cell, "psdm", x - 0.125, yp - 0.125, x + 4.705, yp + 0.965)
    box(cell, "poly", x + 0.29, y - 0.68, x + 4.29, yp + 0.97)

    # Taps beside the sources
    box(cell, "tap", x + 4.88, y, x + 5.3, y + 0.42)
    box(cell, "psdm", x + 4.755, y - 0.125, x + 5.425, y + 0.545)
    box(cell, "tap", x + 4.88, yp, x + 5.3, yp + 0.84)
    box(cell, "nsdm", x + 4.755, yp - 0.125, x + 5.425, yp + 0.965)
    box(cell, "nwell", x - 0.18, yp - 0.18, x + 5.48, yp + 1.02)

    # Contacts: drains left, sources and taps right
    for left in (x + 0.06, x + 4.35, x + 5.005):
        box(cell, "licon", left, y + 0.125, left + 0.17, y + 0.295)
        cut_array(cell, "licon", left, yp + 0.06, left + 0.17, yp + 0.78, 0.17, 0.17)
    box(cell, "li", x + 0.06, y + 0.045, x + 0.23, yp + 0.755)
    box(cell, "li", x + 4.35, y + 0.045, x + 5.175, y + 0.375)
    box(cell, "li", x + 4.35, yp + 0.085, x + 5.175, yp + 0.755)

    # Sources to the rails
    vss_rail, vdd_rail, pad = x + 5.7, x + 6.7, x + 7.7
    box(cell, "mcon", x + 4.6, y + 0.125, x + 4.77, y + 0.295)
    box(cell, "m1", x + 4.54, y + 0.065, vss_rail + 0.6, y + 0.355)
    cut_array(cell, "via", vss_rail + 0.085, y + 0.065, vss_rail + 0.515, y + 0.355, 0.15, 0.17)
    cut_array(cell, "mcon", x + 4.6, yp + 0.125, x + 4.77, yp + 0.715, 0.17, 0.19)
    box(cell, "m1", x + 4.54, yp + 0.065, vdd_rail + 0.6, yp + 0.775)
    cut_array(cell, "via", vdd_rail + 0.085, yp + 0.15, vdd_rail + 0.515, yp + 0.69, 0.15, 0.17)

    # Input contact below the nfet, out to a pad past the rails
    box(cell, "licon", x + 2.205, y - 0.6, x + 2.375, y - 0.43)
    box(cell, "npc", x + 2.105, y - 0.7, x + 2.475, y - 0.33)
    box(cell, "li", x + 2.125, y - 0.68, pad + 0.6, y - 0.35)
    box(cell, "mcon", pad + 0.215, y - 0.6, pad + 0.385, y - 0.43)
    box(cell, "m1", pad, y - 0.8, pad + 0.6, y - 0.2)
    return vss_rail, vdd_rail, pad


def ptap(cell, x1, y1, x2, y2):
    """Substrate tap strip with li over it, contacted along its length."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(cell, "li", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        cut_array(cell, "licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06, 0.17, 0.17)
    else:
        cut_array(cell, "licon", x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12, 0.17, 0.17)


def draw_trim(layout):
    cell = layout.create_cell("bg_trim")

    # Resistor row, left to right. F is the fixed segment (U/2), 0 to 4 the
    # switched segments by bit. Bit 2 to 4 blocks are series legs of 2, 4 and 8
    # units. The order puts every segment's centroid within 0.2 um of the centre.
    order = "4 0 2 0 0 0 1 2 F 4 3 1 3 3 0 1 3 1 4 2 4 2 0 0 0 F 2 0 0 3 4 1".split()
    blocks = {  # units, upper node, lower node
        "F": (1, "ttop", "t5"), "0": (1, "t4", "t5"), "1": (1, "t4", "t3"),
        "2": (2, "t3", "t2"), "3": (4, "t2", "t1"), "4": (8, "t1", "vss"),
    }
    units = 1 + sum(blocks[name][0] for name in order) + 1
    x_row = 1.0
    centre = [x_row + UNIT_W / 2 + TRIM_PITCH * i for i in range(units)]
    y_body = 10.46
    bottom_head = (y_body - HEAD, y_body)
    top_head = (y_body + UNIT_L, y_body + UNIT_L + HEAD)
    tracks = {  # m3 tracks under and over the row
        "vss": 1.0, "t1": 2.4, "t2": 3.8, "t3": 5.2, "t5": 6.6, "t4": 33.0, "ttop": 34.4,
    }
    track_w = 1.0

    for xc in centre:
        resistor_unit(cell, xc, y_body)
    left, right = centre[0] - UNIT_W / 2, centre[-1] + UNIT_W / 2
    resistor_implants(cell, centre[0], centre[-1], y_body)

    # Head links: a stub to a track, or a bridge to the next unit
    stubs = []
    bridges = []
    position = 1
    for name in order:
        count, upper, lower = blocks[name]
        if count == 1:
            stubs += [(position, top_head, upper), (position, bottom_head, lower)]
        else:
            stubs += [(position, bottom_head, upper), (position + count - 1, bottom_head, lower)]
            for j in range(count - 1):
                bridges.append((position + j, top_head if j % 2 == 0 else bottom_head))
        position += count

    # Dummies at both ends, both heads on vss
    for end in (0, units - 1):
        box(cell, "m1", centre[end] - 0.6, bottom_head[0] + 0.04, centre[end] + 0.6, top_head[1] - 0.04)
        stubs.append((end, bottom_head, "vss"))

    for position, head, node in stubs:
        xc = centre[position]
        y_track = tracks[node]
        if head is bottom_head:
            box(cell, "m1", xc - 0.25, y_track, xc + 0.25, head[0] + 0.1)
        else:
            box(cell, "m1", xc - 0.25, head[1] - 0.1, xc + 0.25, y_track + track_w)
        via_stack(cell, xc - 0.25, y_track, xc + 0.25, y_track + track_w)
    for position, head in bridges:
        box(cell, "li", centre[position], head[0], centre[position + 1], head[1])
        box(cell, "m1", centre[position], head[0] + 0.04, centre[position + 1], head[1] - 0.04)

    # Switch stack: rows from bit 0 at the top to bit 4 at the bottom. Each bus
    # between two rows is the node that the two switches share, so the string
    # current crosses a bus in its width and never runs along it. The straps add
    # about 1.3 Ohm (bit 0) to 0.8 Ohm (bit 4) to a switch, nearly all of it in
    # the licons, against 3 to 5 Ohm on-resistance. Extraction with "c" does not
    # show it.
    fingers = [48, 50, 52, 60, 74]
    x_stack = right + 8.2
    row_y = [32.0 - 7.5 * bit for bit in range(5)]
    bus_nodes = ["t5", "t4", "t3", "t2", "t1", "vss"]
    bus_y = [y + 6.0 for y in row_y] + [row_y[4] - 1.5]
    bus_w = 1.2
    row_end = [x_stack + n * FINGER_PITCH + STRIP for n in fingers]
    gates = []
    for bit in range(5):
        gates.append(nfet_fingers(cell, x_stack, row_y[bit], fingers[bit],
                                  bus_y[bit], bus_y[bit + 1] + bus_w))

    # Buses (m1 and m2), reached from the tracks by m3 columns left of the
    # stack. Under each bus below a row runs a substrate tap strip in li only,
    # so the bus and the fingers pass over it. A tap column on the left joins
    # the strips to the vss bus.
    column_x = {"t4": right + 1.2, "t5": right + 2.2, "t3": right + 3.2,
                "t2": right + 4.2, "t1": right + 5.2, "vss": right + 6.2}
    x_inverter = max(row_end) + 2.5
    x_tap = x_stack - 1.0
    for index, node in enumerate(bus_nodes):
        x1, y1 = column_x[node], bus_y[index]
        reach = max(row_end[max(index - 1, 0)], row_end[min(index, 4)])
        box(cell, "m1", x1, y1, reach, y1 + bus_w)
        box(cell, "m2", x1, y1, x_inverter + 6.3 if node == "vss" else reach, y1 + bus_w)
        cut_array(cell, "via", x1 + 0.085, y1 + 0.085, reach - 0.085, y1 + bus_w - 0.085, 0.15, 0.17)
        cut_array(cell, "via2", x1 + 0.085, y1 + 0.085, x1 + 0.415, y1 + bus_w - 0.085, 0.2, 0.2)
        y_track = tracks[node]
        box(cell, "m3", x1, min(y1, y_track), x1 + 0.5, max(y1 + bus_w, y_track + track_w))
        box(cell, "m3", left, y_track, x1 + 0.5, y_track + track_w)
        if index > 0:
            ptap(cell, x_tap + 0.4, y1 + 0.4, reach, y1 + 0.8)
    ptap(cell, x_tap, bus_y[5] + 0.4, x_tap + 0.4, row_y[0])
    cut_array(cell, "mcon", x_stack + 0.1, bus_y[5] + 0.46, row_end[4] - 0.1, bus_y[5] + 0.74, 0.17, 0.19)

    # ttop track runs only as far as the last fixed unit
    last_fixed = max(p for p, head, node in stubs if node == "ttop")
    box(cell, "m3", 0.0, tracks["ttop"], centre[last_fixed] + 0.25, tracks["ttop"] + track_w)

    # Gate inverters beside their rows, drains straight onto the gate bars
    for bit in range(5):
        y = row_y[bit] + 4.9
        vss_rail, vdd_rail, pad = inverter(cell, x_inverter, y)
        bar = gates[bit]
        box(cell, "li", bar[2] - 0.2, bar[1], x_inverter + 0.23, bar[3])
        pin(cell, "m1", pad, y - 0.8, pad + 0.6, y - 0.2, f"trim{bit}")
    top = row_y[0] + 4.9 + 1.835
    box(cell, "m2", vss_rail, bus_y[5], vss_rail + 0.6, row_y[0] + 4.9 + 0.355)
    box(cell, "m2", vdd_rail, row_y[4] + 4.9 + 1.125, vdd_rail + 0.6, top)

    # Ports
    pin(cell, "m3", 0.0, tracks["ttop"], 1.0, tracks["ttop"] + track_w, "ttop")
    pin(cell, "m2", vdd_rail, top - 1.0, vdd_rail + 0.6, top, "vdd")
    pin(cell, "m2", vss_rail, bus_y[5], vss_rail + 0.6, bus_y[5] + bus_w, "vss")
    return cell


# bg_mirror: matched PMOS sources, bias copy and its source resistor

SOURCE_W = 12.0     # finger width; four fingers make each 48 um source
SOURCE_L = 6.0
OUTPUT_L = 6.08     # MP3 and the sense copy, a little longer to set the output level
BIAS_W = 8.0
BIAS_L = 0.5
INNER = 0.29        # shared source strip between two gates
OUTER = 0.33        # strip at an island end
ISLAND_GAP = 0.4


def pfet_island(cell, x, y, width, gate_lengths):
    """pfet_01v8 diffusion island from (x, y), outer strips at both ends.

    Draws the diffusion and the strip contacts in li and mcon; the caller draws the
    gate poly. Returns the x centre of every strip, the x range of every gate and the
    right end of the island.
    """
    strips, gates = [], []
    edge = x + OUTER
    strips.append(edge - 0.145)
    for k, length in enumerate(gate_lengths):
        gates.append((edge, edge + length))
        edge += length
        if k < len(gate_lengths) - 1:
            strips.append(edge + INNER / 2)
            edge += INNER
    strips.append(edge + 0.145)
    box(cell, "diff", x, y, edge + OUTER, y + width)
    for centre in strips:
        cut_array(cell, "licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06, 0.17, 0.17)
        box(cell, "li", centre - 0.085, y + 0.04, centre + 0.085, y + width - 0.04)
        cut_array(cell, "mcon", centre - 0.085, y + 0.25, centre + 0.085, y + width - 0.25, 0.17, 0.19)
    return strips, gates, edge + OUTER


def ntap_strip(cell, x1, y1, x2, y2, contacts=None):
    """n+ well tap with li over it.

    mcon goes only within the x range contacts, where a bus above meets it, or else
    along the whole strip under its own m1.
    """
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(cell, "li", x1, y1, x2, y2)
    cut_array(cell, "licon", x1 + 0.12, y1 + 0.08, x2 - 0.12, y2 - 0.08, 0.17, 0.33)
    if contacts is None:
        box(cell, "m1", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        contacts = (x1 + 0.1, x2 - 0.1)
    cut_array(cell, "mcon", contacts[0], y1 + 0.08, contacts[1], y2 - 0.08, 0.17, 0.33)


def draw_mirror(layout):
    cell = layout.create_cell("bg_mirror")

    # Source row, one island per pair of fingers, drains at the island ends. Every
    # device gets two fingers with the drain on the left and two with it on the right.
    # A = MP1 (va), B = MP2 (vb), C = MP3 (vref), D = sense copy (isense)
    islands = "AB CD DC BA AB CD DC BA".split()
    drain_net = {"A": "va", "B": "vb", "C": "vref", "D": "isense"}
    length = {"A": SOURCE_L, "B": SOURCE_L, "C": OUTPUT_L, "D": OUTPUT_L}
    track_of = {"va": 0, "vb": 1, "vref": 2, "isense": 3}

    # Floor plan: resistor row at the bottom in its substrate ring, the well with the
    # source row above it, and the drain tracks on top
    row_y = 4.4
    ring_top = (27.6, 28.02)
    well_bottom = 28.8
    ntap_y = (29.1, 29.6)
    bus_y = (29.0, 29.7)
    y0 = 30.8
    bar_y = (y0 + SOURCE_W + 0.25, y0 + SOURCE_W + 0.6)
    well_top = y0 + SOURCE_W + 1.0
    track_y = lambda k: well_top + 0.6 + TRACK * k
    height = track_y(3) + 1.0
    x_bias = 2.0

    # Bias copy MPB: ibias left, sbias right, top aligned with the row
    bias_y = y0 + SOURCE_W - BIAS_W
    (x_ibias, x_sbias), ((gate1, gate2),), bias_end = pfet_island(cell, x_bias, bias_y, BIAS_W, [BIAS_L])
    box(cell, "poly", gate1, bias_y - 0.15, gate2, bar_y[1])

    # Dummy, eight islands, dummy
    x = bias_end + 1.0
    dummy_left, (dummy_gate_left,), x = pfet_island(cell, x, y0, SOURCE_W, [SOURCE_L])
    row_start = dummy_left[0]
    drains = []
    sources = list(dummy_left)
    active = []
    for pair in islands:
        x += ISLAND_GAP
        strips, gates, x = pfet_island(cell, x, y0, SOURCE_W, [length[pair[0]], length[pair[1]]])
        drains += [(strips[0], drain_net[pair[0]]), (strips[2], drain_net[pair[1]])]
        sources.append(strips[1])
        active += gates
    x += ISLAND_GAP
    dummy_right, (dummy_gate_right,), row_end = pfet_island(cell, x, y0, SOURCE_W, [SOURCE_L])
    sources += dummy_right
    width = row_end + 1.0

    box(cell, "psdm", x_bias - 0.125, y0 - 0.125, row_end + 0.125, y0 + SOURCE_W + 0.125)
    box(cell, "nwell", x_bias - 1.0, well_bottom, row_end + 1.0, well_top)

    # Gates: active ones into the pg bar, dummies down to the vdd bus
    for left, right in active:
        box(cell, "poly", left, y0 - 0.15, right, bar_y[1])
    box(cell, "poly", active[0][0], bar_y[0], active[-1][1], bar_y[1])
    box(cell, "npc", gate1 - 0.1, bar_y[0] - 0.05, active[-1][1] + 0.1, bar_y[1] + 0.05)
    cut_array(cell, "licon", gate1 + 0.1, bar_y[0] + 0.09, gate2 - 0.1, bar_y[1] - 0.09, 0.17, 0.17)
    cut_array(cell, "licon", active[0][0] + 0.1, bar_y[0] + 0.09, active[-1][1] - 0.1, bar_y[1] - 0.09,
              0.17, 0.25)
    box(cell, "li", gate1, bar_y[0] + 0.01, active[-1][1], bar_y[1] - 0.01)
    for left, right in (dummy_gate_left, dummy_gate_right):
        centre = (left + right) / 2
        box(cell, "poly", left, y0 - 0.6, right, y0 + SOURCE_W + 0.15)
        box(cell, "npc", left, y0 - 0.65, right, y0 - 0.2)
        cut_array(cell, "licon", left + 0.4, y0 - 0.51, right - 0.4, y0 - 0.34, 0.17, 0.25)
        box(cell, "li", left + 0.3, y0 - 0.59, right - 0.3, y0 - 0.26)
        cut_array(cell, "mcon", left + 0.4, y0 - 0.51, right - 0.4, y0 - 0.34, 0.17, 0.25)
        box(cell, "m1", left + 0.3, bus_y[0], right - 0.3, y0 - 0.22)

    # Well tap and vdd bus under the row; the bus stops short of the sbias riser
    bus_x = (row_start - 0.6, row_end)
    ntap_strip(cell, x_bias, ntap_y[0], row_end, ntap_y[1], (bus_x[0] + 0.1, bus_x[1] - 0.1))
    box(cell, "m1", bus_x[0], bus_y[0], bus_x[1], bus_y[1])
    for centre in sources:
        box(cell, "m1", centre - 0.115, bus_y[1] - 0.1, centre + 0.115, y0 + SOURCE_W - 0.19)

    # Drains up to their own m2 tracks, all tracks the same length
    track_end = max(centre for centre, _ in drains) + 0.2
    for k in range(4):
        track(cell, 0.0, track_end, track_y(k))
    for centre, net in drains:
        y_track = track_y(track_of[net])
        box(cell, "m1", centre - 0.115, y0 + 0.19, centre + 0.115, y_track + 0.2)
        via1(cell, centre, y_track)

    # pg taken up over the left dummy, ibias straight up from MPB
    x_pg = (dummy_gate_left[0] + dummy_gate_left[1]) / 2
    box(cell, "mcon", x_pg - 0.085, bar_y[0] + 0.09, x_pg + 0.085, bar_y[1] - 0.09)
    box(cell, "m1", x_pg - 0.2, bar_y[0] + 0.03, x_pg + 0.2, height)
    box(cell, "m1", x_ibias - 0.115, bias_y + 0.19, x_ibias + 0.115, well_top)
    box(cell, "m1", x_ibias - 0.2, well_top - 0.4, x_ibias + 0.2, height)

    # Bias resistor row: dummy, 40 units in series, dummy. Chain ends on top heads,
    # sbias at column 1 and vdd at column 40.
    columns = 42
    row_x = (bus_x[0] + bus_x[1]) / 2 - (columns - 1) * PITCH / 2
    x_of = lambda column: row_x + column * PITCH
    for column in range(columns):
        resistor_unit(cell, x_of(column), row_y)
    resistor_implants(cell, x_of(0), x_of(columns - 1), row_y)
    for column in range(1, columns - 2):
        jumper(cell, x_of(column), row_y, "bottom" if column % 2 else "top")

    # Substrate ring; its top side is li only, so the chain ends cross it in m1
    ring_left = x_of(0) - 3.0
    ring_right = x_of(columns - 1) + 3.0
    tap_strip(cell, ring_left, 0.3, ring_right, 0.805)
    tap_strip(cell, ring_left, 0.805, ring_left + 0.505, ring_top[0])
    tap_strip(cell, ring_right - 0.505, 0.805, ring_right, ring_top[0])
    ptap(cell, ring_left, ring_top[0], ring_right, ring_top[1])
    for column in (0, columns - 1):
        x = x_of(column)
        box(cell, "m1", x - 0.6, row_y - HEAD + 0.04, x + 0.6, row_y + UNIT_L + HEAD - 0.04)
        stub(cell, x, 0.805, head_tip(row_y, "bottom"))

    top_tip = head_tip(row_y, "top")
    stub(cell, x_of(40), top_tip, bus_y[1])
    jog = (ring_top[1] + 0.2, ring_top[1] + 0.6)
    stub(cell, x_of(1), top_tip, jog[1])
    box(cell, "m1", x_sbias - 0.2, jog[0], x_of(1) + 0.2, jog[1])
    box(cell, "m1", x_sbias - 0.115, jog[0], x_sbias + 0.115, y0 + SOURCE_W - 0.19)

    # Ports
    for net, k in track_of.items():
        pin(cell, "m2", 0.0, track_y(k) - 0.2, 1.0, track_y(k) + 0.2, net)
    pin(cell, "m1", x_pg - 0.2, height - 0.6, x_pg + 0.2, height, "pg")
    pin(cell, "m1", x_ibias - 0.2, height - 0.6, x_ibias + 0.2, height, "ibias")
    pin(cell, "m1", bus_x[1] - 1.0, bus_y[0], bus_x[1], bus_y[1], "vdd")
    pin(cell, "m1", ring_left + 1.0, 0.3, ring_left + 2.0, 0.805, "vss")
    return cell


# bg_startup: one row of sense and hysteresis units, transistor block below it

# Groups of devices left to right. Each group is one poly column set shared by an nfet chain
# below and a pfet chain above the track channel; a node is a net, a rail, "" (diffusion with no
# contact) or None (no diffusion on that side). Entries: gates (net, L), nfet nodes, pfet
# nodes, nfet W, pfet W. The detectors' long pfets get groups of their own.
STARTUP_GROUPS = [
    ([("isense", 1), ("tap", 1)], ["near", "vss", "det"], [None, None, None], 1.0, 0),
    ([("isense", 16), ("tap", 16)], [None, None, None], ["near", "vdd", "det"], 0, 0.42),
    ([("det", 0.5), ("det_b", 0.5)], ["det_b", "vss", "lo"], ["det_b", "vdd", "lo"], 0.42, 0.84),
    ([("near", 4), ("on", 16)], ["npl", "pg", "npl"], [None, None, None], 0.42, 0),
    ([("lo", 0.5), ("on", 0.5)], ["npl", "", "vss"], [None, "pg", "vdd"], 1.0, 1.0),
    ([("lo", 0.5)], ["vss", "nh"], [None, None], 1.0, 0),
    ([("lo", 0.5), ("en_b", 0.5)], ["vss", "rel", "vss"], ["vdd", "", "rel"], 0.42, 1.68),
    ([("rel", 0.5)], ["hold", "vss"], ["hold", "vdd"], 0.42, 0.84),
    ([("on", 4)], ["en_b", "vss"], ["en_b", "vdd"], 0.42, 0.84),
    ([("down", 4), ("up", 4)], ["on", "vss", "down"], ["on", "vdd", "down"], 0.42, 0.84),
    ([("pin_b", 4), ("down", 4), ("det_b", 4)], ["vss", "up", "", "vss"],
     ["vdd", "nl1", "up", "nl1"], 0.42, 0.84),
    ([("en", 4)], ["pin_b", "vss"], ["pin_b", "vdd"], 0.42, 0.42),
]
# Channel track of each net, counted up from the nfet row. Nets on one track do not overlap
# in x. Where an nfet node and a pfet node of different nets share a column (up and nl1),
# the nfet's net must lie on the lower track.
STARTUP_TRACK = {
    "isense": 0, "npl": 0, "nh": 0, "en_b": 0, "up": 0, "en": 0,
    "near": 1, "on": 1, "nl1": 1,
    "tap": 2, "lo": 2, "down": 2,
    "det": 3, "pg": 3, "rel": 3, "pin_b": 3,
    "det_b": 4,
    "hold": 5,
}
# Sense string in units, from isense: down to the release tap, down to nh, rsb to vss
STARTUP_STRING = (7, 29, 9)
STARTUP_NODE = 0.6      # diffusion from gate to gate, contact centred
STARTUP_GAP = 0.5


def startup_node_contact(cell, x, y1, y2):
    """licon and mcon column on a node, centred on x. Returns the mcon span."""
    count = max(1, int((y2 - y1 - 0.12 + 0.17 + 1e-6) // 0.34))
    start = (y1 + y2 - (2 * count - 1) * 0.17) / 2
    for k in range(count):
        y = start + k * 0.34
        box(cell, "licon", x - 0.085, y, x + 0.085, y + 0.17)
    box(cell, "li", x - 0.085, start - 0.08, x + 0.085, start + (2 * count - 1) * 0.17 + 0.08)
    cuts = max(1, int(((2 * count - 1) * 0.17 + 0.19 + 1e-6) // 0.36))
    low = (y1 + y2 - cuts * 0.17 - (cuts - 1) * 0.19) / 2
    for k in range(cuts):
        y = low + k * 0.36
        box(cell, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
    return low, low + cuts * 0.17 + (cuts - 1) * 0.19


def startup_gate_contact(cell, x, y):
    poly_contact(cell, x, y)
    via1(cell, x, y)


def draw_startup(layout):
    cell = layout.create_cell("bg_startup")

    # Rows and channel, bottom up
    y_n = 1.3                   # nfet diffusion bottoms
    track_y = [3.0 + 0.6 * k for k in range(6)]
    y_p = 8.28                  # pfet diffusion tops
    y_ntap = y_p + 0.4
    row_y = 12.7
    row_x = 2.6
    units = 59
    width = row_x + (units - 1) * PITCH + 2.6
    height = row_y + UNIT_L + HEAD + 1.6
    x_of = lambda column: row_x + column * PITCH
    vss_top = 0.905
    vdd_rail = (y_ntap - 0.1, y_ntap + 0.52)

    # Transistor block
    x_block = x_of(1) + 1.2
    x = x_block
    spans = {}
    p_bottoms = []

    def reach(net, position):
        low, high = spans.get(net, (position, position))
        spans[net] = (min(low, position), max(high, position))

    for gates, n_nodes, p_nodes, wn, wp in STARTUP_GROUPS:
        node_x = [x + STARTUP_NODE / 2]
        for _, length in gates:
            node_x.append(node_x[-1] + STARTUP_NODE + length)
        sides = [(n_nodes, y_n, y_n + wn, "vss"), (p_nodes, y_p - wp, y_p, "vdd")]

        for nodes, y1, y2, rail in sides:
            present = [k for k, net in enumerate(nodes) if net is not None]
            if not present:
                continue
            if rail == "vdd":
                p_bottoms.append(y1)
            box(cell, "diff", node_x[present[0]] - STARTUP_NODE / 2, y1,
                node_x[present[-1]] + STARTUP_NODE / 2, y2)
            for k in present:
                net = nodes[k]
                if not net:
                    continue
                low, high = startup_node_contact(cell, node_x[k], y1, y2)
                xc = node_x[k]
                if net == rail:
                    if rail == "vss":
                        stub(cell, xc, vss_top - 0.2, high + 0.06)
                    else:
                        stub(cell, xc, low - 0.06, vdd_rail[0] + 0.2)
                    continue
                y_track = track_y[STARTUP_TRACK[net]]
                if rail == "vss":
                    box(cell, "m1", xc - 0.145, low - 0.06, xc + 0.145, y_track)
                else:
                    box(cell, "m1", xc - 0.145, y_track, xc + 0.145, high + 0.06)
                via1(cell, xc, y_track)
                reach(net, xc)

        # Gates, contacted on their net's track
        for k, (net, length) in enumerate(gates):
            left = node_x[k] + STARTUP_NODE / 2
            xc = left + length / 2
            y_track = track_y[STARTUP_TRACK[net]]
            has_n = n_nodes[k] is not None and n_nodes[k + 1] is not None
            has_p = p_nodes[k] is not None and p_nodes[k + 1] is not None
            bottom = y_n - 0.13 if has_n else y_track - 0.2
            top = y_p + 0.13 if has_p else y_track + 0.2
            box(cell, "poly", left, bottom, left + length, top)
            startup_gate_contact(cell, xc, y_track)
            reach(net, xc)
        x = node_x[-1] + STARTUP_NODE / 2 + STARTUP_GAP
    x_end = x - STARTUP_GAP

    # Implants, n-well and its tap
    box(cell, "nsdm", x_block - 0.125, y_n - 0.125, x_end + 0.125, y_n + 1.125)
    box(cell, "psdm", x_block - 0.125, min(p_bottoms) - 0.125, x_end + 0.125, y_p + 0.125)
    box(cell, "nwell", x_block - 0.18, min(p_bottoms) - 0.18, x_end + 0.18, y_ntap + 0.6)
    box(cell, "tap", x_block, y_ntap, x_end, y_ntap + 0.42)
    box(cell, "nsdm", x_block - 0.125, y_ntap - 0.125, x_end + 0.125, y_ntap + 0.545)
    box(cell, "li", x_block, y_ntap, x_end, y_ntap + 0.42)
    cut_array(cell, "licon", x_block + 0.1, y_ntap + 0.1, x_end - 0.1, y_ntap + 0.32, 0.17, 0.33)
    cut_array(cell, "mcon", x_block + 0.1, y_ntap + 0.1, x_end - 0.1, y_ntap + 0.32, 0.17, 0.33)
    box(cell, "m1", x_block - 0.1, vdd_rail[0], x_end + 0.1, vdd_rail[1])

    # Resistor row. isense enters unit 1 at the bottom and the string runs right; the node
    # between units k and k + 1 sits at the top for odd k. Units past the string are dummies.
    last = sum(STARTUP_STRING)
    for column in range(units):
        resistor_unit(cell, x_of(column), row_y)
    resistor_implants(cell, x_of(0), x_of(units - 1), row_y)
    for column in range(1, last):
        jumper(cell, x_of(column), row_y, "top" if column % 2 else "bottom")

    # Substrate ring, dummies and the string's vss end on it
    tap_strip(cell, 0.3, 0.3, width - 0.3, 0.805)
    tap_strip(cell, 0.3, height - 0.805, width - 0.3, height - 0.3)
    tap_strip(cell, 0.3, 0.805, 0.805, height - 0.805)
    tap_strip(cell, width - 0.805, 0.805, width - 0.3, height - 0.805)
    rail_top = height - 0.55
    assert last % 2 == 1, "the string must end at a top head"
    for column in [0] + list(range(last, units)):
        stub(cell, x_of(column), head_tip(row_y, "top"), rail_top)
    low, high = head_span(row_y, "bottom")
    box(cell, "m1", 0.5, low, x_of(0), high)
    box(cell, "m1", x_of(last + 1) - 0.65, low, width - 0.5, high)

    # isense straight down from unit 1 to its track
    y_isense = track_y[STARTUP_TRACK["isense"]]
    stub(cell, x_of(1), y_isense, head_tip(row_y, "bottom"))
    via1(cell, x_of(1), y_isense)
    reach("isense", x_of(1))

    # tap and nh come down in the gap after their unit, in metal1 from their jumper, then in
    # metal3 over the transistor block to their tracks
    y_drop = row_y - HEAD - 0.5
    for net, column in (("tap", STARTUP_STRING[0]), ("nh", STARTUP_STRING[0] + STARTUP_STRING[1])):
        x = x_of(column) + PITCH / 2
        y_head = row_y + UNIT_L if column % 2 else row_y - HEAD
        box(cell, "m1", x - 0.15, y_drop, x + 0.15, y_head + 0.1)
        via1(cell, x, y_drop)
        riser3(cell, x, track_y[STARTUP_TRACK[net]], y_drop)
        reach(net, x)

    # No two nets of one track may meet
    for first, (low1, high1) in spans.items():
        for second, (low2, high2) in spans.items():
            if first < second and STARTUP_TRACK[first] == STARTUP_TRACK[second]:
                assert high1 + 0.2 + 0.14 < low2 - 0.2 or high2 + 0.2 + 0.14 < low1 - 0.2, \
                    f"{first} and {second} overlap on track {STARTUP_TRACK[first]}"
    assert x_end + 0.18 + 1.0 < width - 0.805, "transistor block wider than the resistor row"

    # Tracks
    for net, (low, high) in spans.items():
        y = track_y[STARTUP_TRACK[net]]
        track(cell, low - 0.2, high + 0.2, y)

    # Ports
    for net in ("pg", "isense", "rel", "hold", "en", "en_b"):
        y = track_y[STARTUP_TRACK[net]]
        low = spans[net][0]
        pin(cell, "m2", low - 0.2, y - 0.15, low + 0.2, y + 0.15, net)
    pin(cell, "m1", x_block, vdd_rail[0], x_block + 1.0, vdd_rail[1], "vdd")
    pin(cell, "m1", 2.0, 0.2, 3.0, vss_top, "vss")
    return cell


# bg_hold, the output switches with the hold capacitor and their gate logic

# Layers of the MIM capacitor
LAYERS.update({"capm": (89, 44), "via3": (70, 44), "m4": (71, 20)})

MIM_MAX = 30.0      # largest unit side the kit's Magic generator draws
MIM_GAP = 1.0
LOGIC_L = 4.0
LOGIC_GAP = 0.34

# Logic row, v measured from the row's substrate tap toward the shared n-well
ROW_TAP = (0.3, 0.8)
N_TOP = 2.0
P_BOTTOM = 3.2
CONTACT_V = 2.42
LINK_V = (2.75, 2.92)
WELL_V = 2.6
NEAR_TRACK = 1.85
FAR_TRACK = 1.25
NTAP_V = (5.2, 5.7)
ROW_PAIR = 10.9     # row B's tap side, mirrored about the n-tap


class Frame:
    """Row coordinates (u, v), mirrored into the cell by the signs of sx and sy."""

    def __init__(self, cell, x, y, sx, sy):
        self.cell, self.x, self.y, self.sx, self.sy = cell, x, y, sx, sy

    def at(self, u, v):
        return self.x + self.sx * u, self.y + self.sy * v

    def box(self, layer, u1, v1, u2, v2):
        box(self.cell, layer, *self.at(u1, v1), *self.at(u2, v2))

    def cuts(self, layer, u1, v1, u2, v2, size, space):
        (x1, y1), (x2, y2) = self.at(u1, v1), self.at(u2, v2)
        cut_array(self.cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), size, space)


def inv(a, y):
    return {"gates": [a], "n": ["vss", y], "p": ["vdd", y], "n_w": 0.42, "p_w": 0.84, "out": y}


def nand(a, b, inner, y):
    return {"gates": [a, b], "n": ["vss", inner, y], "p": ["vdd", y, "vdd"], "n_w": 0.84, "p_w": 0.84, "out": y}


def nor(a, b, inner, y):
    return {"gates": [a, b], "n": ["vss", y, "vss"], "p": ["vdd", inner, y], "n_w": 0.42, "p_w": 1.68, "out": y}


def logic_row(frame, islands):
    """Draws the islands along u and returns the contact and output positions by net."""
    contacts, outputs = {}, {}
    u0 = 0.0
    previous = None
    for island in islands:
        gates = len(island["gates"])
        length = gates * (STRIP + LOGIC_L) + STRIP
        n_low, p_high = N_TOP - island["n_w"], P_BOTTOM + island["p_w"]
        frame.box("diff", u0, n_low, u0 + length, N_TOP)
        frame.box("diff", u0, P_BOTTOM, u0 + length, p_high)
        strip = [u0 + k * (STRIP + LOGIC_L) for k in range(gates + 1)]

        # Gates, each contacted in the gap between the two diffusions
        for k, net in enumerate(island["gates"]):
            gate = strip[k] + STRIP
            frame.box("poly", gate, n_low - 0.13, gate + LOGIC_L, p_high + 0.13)
            uc = gate + LOGIC_L / 2
            frame.box("licon", uc - 0.085, CONTACT_V - 0.085, uc + 0.085, CONTACT_V + 0.085)
            frame.box("npc", uc - 0.185, CONTACT_V - 0.185, uc + 0.185, CONTACT_V + 0.185)
            frame.box("li", uc - 0.185, CONTACT_V - 0.125, uc + 0.185, CONTACT_V + 0.125)
            if k == 0 and previous is not None and previous[0] == net:
                frame.box("li", previous[1] + 0.06, CONTACT_V - 0.085, uc, CONTACT_V + 0.085)
            else:
                contacts.setdefault(net, []).append(uc)

        # Source strips to the rails, outputs across the gap
        out = island["out"]
        n_out = [k for k, net in enumerate(island["n"]) if net == out]
        p_out = [k for k, net in enumerate(island["p"]) if net == out]
        for side, nets, low, high in (("n", island["n"], n_low, N_TOP), ("p", island["p"], P_BOTTOM, p_high)):
            for k, net in enumerate(nets):
                if net not in ("vss", "vdd", out):
                    continue
                u = strip[k]
                frame.cuts("licon", u + 0.06, low + 0.06, u + 0.23, high - 0.06, 0.17, 0.17)
                bottom, top = low - 0.02, high + 0.02
                if net == "vss":
                    bottom = ROW_TAP[0] + 0.2
                elif net == "vdd":
                    top = NTAP_V[0] + 0.2
                elif side == "n":
                    top = P_BOTTOM if n_out == p_out else LINK_V[1]
                elif n_out != p_out:
                    bottom = LINK_V[0] if k < max(n_out + p_out) else CONTACT_V - 0.085
                else:
                    bottom = N_TOP
                frame.box("li", u + 0.06, bottom, u + 0.23, top)
        if n_out != p_out:
            ends = sorted((strip[n_out[0]], strip[p_out[0]]))
            frame.box("li", ends[0] + 0.06, LINK_V[0], ends[1] + 0.23, LINK_V[1])
        last = strip[max(n_out + p_out)]
        outputs[out] = last + STRIP / 2
        previous = (out, last)
        u0 += length + LOGIC_GAP

    return contacts, outputs, u0 - LOGIC_GAP


def mcon_pad(cell, x, y):
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def flat_fet(cell, x, y, w, l, implant):
    """Horizontal gate across a diffusion w wide, with one strip below and one above.
    Returns the y of the two strips' centres."""
    box(cell, "diff", x, y, x + w, y + 2 * STRIP + l)
    box(cell, implant, x - 0.125, y - 0.125, x + w + 0.125, y + 2 * STRIP + l + 0.125)
    box(cell, "poly", x - 0.13, y + STRIP, x + w + 0.13, y + STRIP + l)
    centres = (y + STRIP / 2, y + 1.5 * STRIP + l)
    for yc in centres:
        cut_array(cell, "licon", x + 0.06, yc - 0.085, x + w - 0.06, yc + 0.085, 0.17, 0.17)
    return centres


def gate_contact(cell, x, y):
    """Poly contact up to an m1 pad, centred on (x, y)."""
    poly_contact(cell, x, y, 0.105)
    mcon_pad(cell, x, y)


S2_FINGER = 0.67        # S2's finger width, from the balance at the head of bg_hold


def draw_hold(layout):
    cell = layout.create_cell("bg_hold")
    cap_side = 102.5    # C_H, w = l of the schematic's single MIM device

    # Gate logic, two rows sharing one n-well. Row A runs left to right from the
    # inputs to g1, row B back from g1 to the S2 and P drivers.
    row_a = [inv("hold_en", "hold_b"), inv("hold_b", "gk"), inv("sample", "sample_b"),
             nand("sample_b", "hold_en", "nc", "c"),
             inv("c", "d1"), inv("d1", "d2"), inv("d2", "d3"), inv("d3", "d4"), inv("d4", "d5"),
             inv("d5", "g1")]
    row_b = [inv("g1", "d7"), inv("d7", "d8"), inv("d8", "d9"), inv("d9", "c2"),
             nand("c2", "c", "n2s", "n2"), inv("n2", "g2"), nor("c", "c2", "npd", "np"),
             inv("np", "gp")]
    x_a = 2.0
    frame_a = Frame(cell, x_a, 0.0, 1, 1)
    contacts_a, outputs_a, length_a = logic_row(frame_a, row_a)
    x_end = x_a + length_a
    frame_b = Frame(cell, x_end, ROW_PAIR, -1, -1)
    contacts_b, outputs_b, length_b = logic_row(frame_b, row_b)
    logic_right = x_end + 1.5

    # Implants, well and taps
    for frame, length in ((frame_a, length_a), (frame_b, length_b)):
        frame.box("nsdm", -0.125, N_TOP - 0.84 - 0.125, length + 0.125, N_TOP + 0.125)
        frame.box("psdm", -0.125, P_BOTTOM - 0.125, length + 0.125, P_BOTTOM + 1.68 + 0.125)
    box(cell, "nwell", x_a - 0.4, WELL_V, x_end + 0.4, ROW_PAIR - WELL_V)
    ntap_strip(cell, x_a - 0.2, NTAP_V[0], x_end + 0.2, NTAP_V[1])
    tap_strip(cell, 0.3, ROW_TAP[0], logic_right - 0.3, ROW_TAP[1])
    tap_strip(cell, 0.3, ROW_PAIR - ROW_TAP[1], logic_right - 0.3, ROW_PAIR - ROW_TAP[0])
    x_strap = logic_right - 0.65
    box(cell, "m2", x_strap - 0.2, 0.35, x_strap + 0.2, ROW_PAIR - 0.35)
    via1(cell, x_strap, 0.55)
    via1(cell, x_strap, ROW_PAIR - 0.55)

    # Inputs and the long nets, in m2 tracks under each row's nMOS
    def a_point(u, v):
        return frame_a.at(u, v)

    def b_point(u, v):
        return frame_b.at(u, v)

    def to_track(point, track_y):
        x, y = point
        mcon_pad(cell, x, y)
        box(cell, "m1", x - 0.145, min(y, track_y), x + 0.145, max(y, track_y))
        via1(cell, x, track_y)
        return x

    hold_y, sample_y = a_point(0, FAR_TRACK)[1], a_point(0, NEAR_TRACK)[1]
    hold_x = [to_track(a_point(u, CONTACT_V), hold_y) for u in contacts_a["hold_en"]]
    sample_x = [to_track(a_point(u, CONTACT_V), sample_y) for u in contacts_a["sample"]]
    track(cell, 0.0, max(hold_x) + 0.2, hold_y)
    track(cell, 0.0, max(sample_x) + 0.2, sample_y)
    pin(cell, "m2", 0.0, hold_y - 0.2, 0.6, hold_y + 0.2, "hold_en")
    pin(cell, "m2", 0.0, sample_y - 0.2, 0.6, sample_y + 0.2, "sample")

    # c up from row A to its track in row B
    c_y, c2_y = b_point(0, NEAR_TRACK)[1], b_point(0, FAR_TRACK)[1]
    c_x, c_base = a_point(outputs_a["c"], CONTACT_V)
    mcon_pad(cell, c_x, c_base)
    via1(cell, c_x, c_base)
    box(cell, "m2", c_x - 0.15, c_base, c_x + 0.15, c_y)
    c_ends = [c_x] + [to_track(b_point(u, CONTACT_V), c_y) for u in contacts_b["c"]]
    track(cell, min(c_ends) - 0.2, max(c_ends) + 0.2, c_y)
    c2_ends = [to_track(b_point(outputs_b["c2"], CONTACT_V), c2_y)]
    c2_ends += [to_track(b_point(u, CONTACT_V), c2_y) for u in contacts_b["c2"]]
    track(cell, min(c2_ends) - 0.2, max(c2_ends) + 0.2, c2_y)

    # Switch row, each device over the riser of its gate
    bus_y = 11.5
    riser_top = 12.2
    row_y = 12.8
    x_gp = b_point(outputs_b["gp"], CONTACT_V)[0]
    x_gk = a_point(outputs_a["gk"], CONTACT_V)[0]
    x_g2 = b_point(outputs_b["g2"], CONTACT_V)[0]
    x_g1 = a_point(outputs_a["g1"], CONTACT_V)[0]
    for x, y in ((x_gp, b_point(0, CONTACT_V)[1]), (x_g2, b_point(0, CONTACT_V)[1]),
                 (x_gk, CONTACT_V), (x_g1, CONTACT_V)):
        mcon_pad(cell, x, y)
        riser(cell, x, y, riser_top)
        box(cell, "m1", x - 0.145, riser_top, x + 0.145, row_y + 0.53)

    # g1 also drives the first inverter of row B
    d7_x, d7_y = b_point(contacts_b["g1"][0], CONTACT_V)
    via1(cell, x_g1, d7_y)
    via2(cell, x_g1, d7_y, 0.2, 0.25)
    mcon_pad(cell, d7_x, d7_y)
    box(cell, "m1", d7_x - 0.145, d7_y - 0.145, x_g1 + 0.2, d7_y + 0.145)

    # P in its own well
    x_p = x_gp + 0.37
    box(cell, "diff", x_p, row_y, x_p + 0.42, row_y + 1.08)
    box(cell, "psdm", x_p - 0.125, row_y - 0.125, x_p + 0.545, row_y + 1.205)
    box(cell, "poly", x_gp - 0.165, row_y + STRIP, x_p + 0.55, row_y + STRIP + 0.5)
    gate_contact(cell, x_gp, row_y + STRIP + 0.25)
    p_centre = x_p + 0.21
    for yc in (row_y + 0.145, row_y + 0.935):
        box(cell, "licon", p_centre - 0.085, yc - 0.085, p_centre + 0.085, yc + 0.085)
    box(cell, "li", p_centre - 0.165, row_y - 0.4, p_centre + 0.165, row_y + 0.23)
    box(cell, "li", p_centre - 0.165, row_y + 0.85, p_centre + 0.165, row_y + 1.45)
    x_ntap = x_p + 0.72
    box(cell, "tap", x_ntap, row_y, x_ntap + 0.42, row_y + 1.08)
    box(cell, "nsdm", x_ntap - 0.125, row_y - 0.125, x_ntap + 0.545, row_y + 1.205)
    cut_array(cell, "licon", x_ntap + 0.06, row_y + 0.06, x_ntap + 0.36, row_y + 1.02, 0.17, 0.17)
    box(cell, "li", x_ntap, row_y, x_ntap + 0.42, row_y + 1.45)
    box(cell, "li", p_centre - 0.165, row_y + 1.2, x_ntap + 0.42, row_y + 1.45)
    box(cell, "nwell", x_p - 0.18, row_y - 0.18, x_ntap + 0.6, row_y + 1.26)
    mcon_pad(cell, p_centre, row_y - 0.28)
    box(cell, "m1", p_centre - 0.145, bus_y, p_centre + 0.145, row_y - 0.28)
    via1(cell, p_centre, bus_y)

    # vdd from the n-tap rail of the logic
    x_vdd = x_a + 2.5
    vdd_top = row_y + 1.325
    riser(cell, x_vdd, sum(NTAP_V) / 2, vdd_top)
    mcon_pad(cell, x_ntap + 0.21, vdd_top)
    box(cell, "m1", x_vdd, vdd_top - 0.15, x_ntap + 0.355, vdd_top + 0.15)

    # K, b up to the bottom plate
    x_k = x_gk + 0.365
    vss_k, b_k = flat_fet(cell, x_k, row_y, 2.0, 0.15, "nsdm")
    box(cell, "poly", x_gk - 0.165, row_y + 0.2, x_k - 0.13, row_y + 0.53)
    gate_contact(cell, x_gk, row_y + 0.365)
    for yc in (vss_k, b_k):
        box(cell, "li", x_k - 0.02, yc - 0.085, x_k + 2.02, yc + 0.085)
    cut_array(cell, "mcon", x_k + 0.06, vss_k - 0.085, x_k + 1.94, vss_k + 0.085, 0.17, 0.19)
    box(cell, "m1", x_k, vss_k - 0.115, x_k + 2.0, vss_k + 0.115)
    box(cell, "m1", x_k + 1.5, ROW_PAIR - 0.5, x_k + 1.8, vss_k + 0.115)
    x_b = x_k + 1.0
    box(cell, "li", x_b - 0.17, b_k - 0.085, x_b + 0.17, row_y + 1.25)
    mcon_pad(cell, x_b, row_y + 1.07)
    via1(cell, x_b, row_y + 1.07)
    via2(cell, x_b, row_y + 1.07, 0.2, 0.25)

    # S2, two fingers on one held strip. No other diffusion may join vref, because
    # every junction on the held node adds to the droop at fast_hot.
    x_s2 = x_g2 + 0.315
    box(cell, "diff", x_s2, row_y, x_s2 + S2_FINGER, row_y + 1.17)
    box(cell, "nsdm", x_s2 - 0.125, row_y - 0.125, x_s2 + S2_FINGER + 0.125, row_y + 1.295)
    for y_gate in (row_y + 0.29, row_y + 0.73):
        box(cell, "poly", x_g2 - 0.185, y_gate, x_s2 + S2_FINGER + 0.13, y_gate + 0.15)
    box(cell, "poly", x_g2 - 0.185, row_y + 0.29, x_s2 - 0.13, row_y + 0.88)
    gate_contact(cell, x_g2, row_y + 0.585)
    s2_centre = x_s2 + S2_FINGER / 2
    strips = {"ma": row_y + 0.145, "held": row_y + 0.585, "mb": row_y + 1.025}
    for yc in strips.values():
        box(cell, "licon", s2_centre - 0.085, yc - 0.085, s2_centre + 0.085, yc + 0.085)
    box(cell, "li", s2_centre - 0.165, row_y - 0.45, s2_centre + 0.165, strips["ma"] + 0.085)
    box(cell, "li", s2_centre - 0.165, strips["mb"] - 0.085, s2_centre + 0.165, row_y + 1.6)
    x_held = x_s2 + S2_FINGER + 0.9
    box(cell, "li", s2_centre - 0.165, strips["held"] - 0.085, x_held + 0.15, strips["held"] + 0.085)

    # m from both outer strips, around the held strip's li, down to the bus
    mcon_pad(cell, s2_centre, row_y - 0.3)
    mcon_pad(cell, s2_centre, row_y + 1.45)
    loop_x = x_s2 + S2_FINGER + 0.35
    box(cell, "m1", s2_centre - 0.145, row_y - 0.445, loop_x + 0.15, row_y - 0.155)
    box(cell, "m1", s2_centre - 0.145, row_y + 1.305, loop_x + 0.15, row_y + 1.595)
    box(cell, "m1", loop_x - 0.15, row_y - 0.445, loop_x + 0.15, row_y + 1.595)
    box(cell, "m1", s2_centre - 0.145, bus_y, s2_centre + 0.145, row_y - 0.155)
    via1(cell, s2_centre, bus_y)

    # Held node up to metal4
    held_y = strips["held"]
    mcon_pad(cell, x_held, held_y)
    via1(cell, x_held, held_y)
    via2(cell, x_held, held_y, 0.2, 0.25)
    box(cell, "via3", x_held - 0.1, held_y - 0.1, x_held + 0.1, held_y + 0.1)
    pin(cell, "m3", x_held - 0.25, held_y - 0.25, x_held + 0.25, held_y + 0.25, "vref")

    # S1, m down to the bus
    x_s1 = x_g1 - 4.365
    m_s1, vcore_s1 = flat_fet(cell, x_s1, row_y, 4.0, 0.15, "nsdm")
    box(cell, "poly", x_s1 + 4.13, row_y + 0.2, x_g1 + 0.215, row_y + 0.53)
    gate_contact(cell, x_g1, row_y + 0.365)
    for yc in (m_s1, vcore_s1):
        box(cell, "li", x_s1 - 0.02, yc - 0.085, x_s1 + 4.02, yc + 0.085)
        cut_array(cell, "mcon", x_s1 + 0.06, yc - 0.085, x_s1 + 3.94, yc + 0.085, 0.17, 0.19)
        box(cell, "m1", x_s1, yc - 0.115, x_s1 + 4.0, yc + 0.115)
    box(cell, "m1", x_s1 + 0.2, bus_y, x_s1 + 0.5, m_s1)
    via1(cell, x_s1 + 0.35, bus_y)
    pin(cell, "m1", x_s1, vcore_s1 - 0.115, x_s1 + 4.0, vcore_s1 + 0.115, "vcore")

    # m bus
    box(cell, "m2", p_centre - 0.2, bus_y - 0.2, x_s1 + 0.55, bus_y + 0.2)

    # C_H is split into equal square units no larger than the kit's Magic generator
    # draws, on one metal3 bottom plate and one metal4 top plate. It grows up and to the
    # right from its lower left corner, and the taps to K and to S2 stay where they are.
    units = 1
    while cap_side / units > MIM_MAX:
        units += 1
    unit = snap(cap_side / units)
    span = units * unit + (units - 1) * MIM_GAP
    cap_x, cap_y = 0.9, 16.0
    box(cell, "m3", cap_x - 0.6, cap_y - 0.6, cap_x + span + 0.6, cap_y + span + 0.6)
    box(cell, "m4", cap_x - 0.2, cap_y - 0.2, cap_x + span + 0.2, cap_y + span + 0.2)
    for i in range(units):
        for j in range(units):
            x = cap_x + i * (unit + MIM_GAP)
            y = cap_y + j * (unit + MIM_GAP)
            box(cell, "capm", x, y, x + unit, y + unit)
            cut_array(cell, "via3", x + 0.5, y + 0.5, x + unit - 0.5, y + unit - 0.5, 0.2, 0.8)
    box(cell, "m3", x_b - 0.25, row_y + 1.07, x_b + 0.25, cap_y - 0.6)
    box(cell, "m4", x_held - 0.25, held_y - 0.25, x_held + 0.25, cap_y - 0.2)

    # Supplies
    pin(cell, "m1", 0.3, ROW_TAP[0] - 0.1, 1.3, ROW_TAP[1] + 0.1, "vss")
    pin(cell, "m1", x_a - 0.3, NTAP_V[0] - 0.1, x_a + 0.7, NTAP_V[1] + 0.1, "vdd")
    return cell


# bg_amp: two-stage Miller amplifier with its bias array, switches, Cc and Rz

LAYERS.update({"lvtn": (125, 44)})

AMP_TRACK = 0.6         # m2 track pitch in the channels
AMP_GAP = 0.4           # between diffusion islands
SWITCH_STRIP = 0.6      # switch strip width, outer contacts 0.4 from the gate


def amp_via(cell, x, y):
    """via1 with narrow pads, so a stub can pass 0.4 um from a gate contact."""
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def amp_track(cell, x1, x2, y):
    box(cell, "m2", min(x1, x2) - 0.13, y - 0.16, max(x1, x2) + 0.13, y + 0.16)


def strip_stub(cell, centre, y1, y2):
    box(cell, "m1", centre - 0.115, min(y1, y2), centre + 0.115, max(y1, y2))


def gate_head(cell, left, right, edge, side):
    """Poly contact beyond a diffusion edge, above it for side +1 and below for -1.

    Returns the centre of the metal1 pad, which is 0.29 um tall.
    """
    def band(layer, x1, x2, near, far):
        box(cell, layer, x1, edge + side * near, x2, edge + side * far)

    centre = (left + right) / 2
    y1, y2 = sorted((edge + side * 0.34, edge + side * 0.51))
    if right - left >= 0.37:
        band("poly", left, right, 0, 0.6)
        cut_array(cell, "licon", left + 0.1, y1, right - 0.1, y2, 0.17, 0.17)
        band("npc", left, right, 0.2, 0.65)
        band("li", left + 0.05, right - 0.05, 0.26, 0.59)
        x1, x2 = max(left + 0.1, centre - 0.5), min(right - 0.1, centre + 0.5)
        cut_array(cell, "mcon", x1, y1, x2, y2, 0.17, 0.19)
        count = max(1, int((x2 - x1 + 0.19 + 1e-6) // 0.36))
        half = (count * 0.17 + (count - 1) * 0.19) / 2 + 0.03
        band("m1", centre - half, centre + half, 0.28, 0.57)
        return centre, edge + side * 0.425

    # Short gates widen into a pad
    band("poly", left, right, 0, 0.25)
    band("poly", centre - 0.135, centre + 0.135, 0.25, 0.58)
    band("licon", centre - 0.085, centre + 0.085, 0.33, 0.5)
    band("mcon", centre - 0.085, centre + 0.085, 0.33, 0.5)
    band("npc", centre - 0.185, centre + 0.185, 0.23, 0.6)
    band("li", centre - 0.085, centre + 0.085, 0.24, 0.6)
    band("m1", centre - 0.115, centre + 0.115, 0.27, 0.56)
    return centre, edge + side * 0.415


def fet_row(cell, x, y, width, lengths, side):
    """An island with its gates, heads above it for side +1 and below for -1.

    Returns the strip centres, the gate spans, the head pads and the island's right end.
    """
    strips, gates, end = pfet_island(cell, x, y, width, lengths)
    edge, far = (y + width, y) if side > 0 else (y, y + width)
    heads = []
    for left, right in gates:
        box(cell, "poly", left, min(far - side * 0.13, edge), right, max(far - side * 0.13, edge))
        heads.append(gate_head(cell, left, right, edge, side))
    for centre in strips:
        strip_stub(cell, centre, y + 0.19, y + width - 0.19)
    return strips, gates, heads, end


def tie_head(cell, strip, head_x, edge, side):
    """li from a strip round to the head of its gate, for diodes and dummies."""
    y1, y2 = sorted((edge - side * 0.04, edge + side * 0.59))
    box(cell, "li", strip - 0.085, y1, strip + 0.085, y2)
    y1, y2 = sorted((edge + side * 0.26, edge + side * 0.59))
    box(cell, "li", min(strip, head_x) - 0.085, y1, max(strip, head_x) + 0.085, y2)


def join_heads(cell, gates, edge, side):
    """Poly and li bars along the heads of a row of gates."""
    left, right = gates[0][0], gates[-1][1]
    y1, y2 = sorted((edge + side * 0.25, edge + side * 0.6))
    box(cell, "poly", left, y1, right, y2)
    y1, y2 = sorted((edge + side * 0.26, edge + side * 0.59))
    box(cell, "li", left + 0.05, y1, right - 0.05, y2)


def bar_contact(cell, x, edge, side):
    """mcon and metal1 onto a head bar at x."""
    y1, y2 = sorted((edge + side * 0.34, edge + side * 0.51))
    box(cell, "mcon", x - 0.085, y1, x + 0.085, y2)
    y1, y2 = sorted((edge + side * 0.28, edge + side * 0.57))
    box(cell, "m1", x - 0.115, y1, x + 0.115, y2)


def amp_ring(cell, x1, y1, x2, y2, bottom=True):
    """Substrate ring with its outer edge on the box. The bottom side may be a neighbour's."""
    if bottom:
        tap_strip(cell, x1, y1, x2, y1 + 0.505)
    tap_strip(cell, x1, y2 - 0.505, x2, y2)
    tap_strip(cell, x1, y1 + 0.505, x1 + 0.505, y2 - 0.505)
    tap_strip(cell, x2 - 0.505, y1 + 0.505, x2, y2 - 0.505)


def spans_of(reach):
    return {net: (min(xs), max(xs)) for net, xs in reach.items() if xs}


# Bias array: every island is two units round a shared source (one is single). b = xmnb,
# t = tail, s = second-stage sink, r = replica sink on ns, d = speed-up diode (five of the
# twenty, the rest beside the stage). b sits in the middle, and the centroids of t and s lie
# within 0.15 um of it and that of r within 0.4 um.
BIAS_ARRAY = "ds rr ts ds rr b dt st ds ds rr".split()
BIAS_DRAIN = {"b": "ibias", "t": "tail", "s": "out", "r": "xr", "d": "ibd"}
BIAS_TRACK = ["vss", "ns", "xr", "out", "tail"]
ARRAY_W = 6.0
ARRAY_L = 2.0


def array_top(y0):
    """Top of the bias array's ring, which the pair and the switches stand on."""
    return y0 + 3.0 + ARRAY_W + AMP_TRACK * len(BIAS_TRACK) + 1.0


def draw_bias_array(cell, x0, y0, right):
    """The 21 units with a dummy at each end, gates down onto the ibias and ibd tracks and
    strips up into a channel. The ring reaches at least to right, under the switches.
    Returns the ring, the tracks and the span of each track."""
    y_diff = y0 + 3.0
    tracks = {net: y_diff + ARRAY_W + AMP_TRACK * (k + 1) for k, net in enumerate(BIAS_TRACK)}
    tracks.update(ibias=y0 + 1.9, ibd=y0 + 1.3)
    reach = {net: [] for net in tracks}

    def strip_to(centre, net):
        strip_stub(cell, centre, y_diff + ARRAY_W - 0.19, tracks[net] + 0.16)
        amp_via(cell, centre, tracks[net])
        reach[net].append(centre)

    def gate_to(head, net):
        x, y = head
        box(cell, "m1", x - 0.13, tracks[net] - 0.16, x + 0.13, y + 0.115)
        amp_via(cell, x, tracks[net])
        reach[net].append(x)

    x = x0 + 1.5
    for island in ["-"] + BIAS_ARRAY + ["-"]:
        strips, _, heads, end = fet_row(cell, x, y_diff, ARRAY_W, [ARRAY_L] * len(island), -1)
        if island == "-":
            tie_head(cell, strips[0], heads[0][0], y_diff, -1)
            for centre in strips:
                strip_to(centre, "vss")
        else:
            strip_to(strips[1], "ns" if island[0] == "r" else "vss")
            drains = [strips[0], strips[2]] if len(island) == 2 else [strips[0]]
            for unit, drain, head in zip(island, drains, heads):
                net = BIAS_DRAIN[unit]
                if unit in "bd":
                    tie_head(cell, drain, head[0], y_diff, -1)
                    gate_to(head, net)
                else:
                    strip_to(drain, net)
                    gate_to(head, "ibias")
        x = end + AMP_GAP
    x_end = x - AMP_GAP

    box(cell, "nsdm", x0 + 1.375, y_diff - 0.125, x_end + 0.125, y_diff + ARRAY_W + 0.125)
    box(cell, "npc", x0 + 1.5, y_diff - 0.65, x_end, y_diff - 0.2)
    spans = spans_of(reach)
    for net, (low, high) in spans.items():
        amp_track(cell, low, high, tracks[net])

    ring = (x0 + 0.3, y0 + 0.3, max(x_end + 1.1, right), tracks["tail"] + 1.0)
    amp_ring(cell, *ring)
    amp_track(cell, ring[0] + 0.25, ring[2] - 0.25, tracks["vss"])
    amp_via(cell, ring[0] + 0.25, tracks["vss"])
    amp_via(cell, ring[2] - 0.25, tracks["vss"])
    return ring, tracks, spans


# Input pair, ABBA over BAAB with a dummy at each row end: A = xmi1 (inn, drain xm) and
# B = xmi2 (inp, drain x). Each device has one shared drain strip and two outer ones.
PAIR_ROWS = {
    "high": [("A", "xm tail"), ("B", "tail x tail"), ("A", "tail xm")],
    "low": [("B", "x tail"), ("A", "tail xm tail"), ("B", "tail x")],
}
PAIR_W = {"A": 10.275, "B": 10.0, "dummy": 10.0}
PAIR_L = 4.0
STAGE_INSET = 14.6      # stage centre from the pair's right end, so its bars reach the risers


def draw_pair(cell, x0, y0):
    """Both rows in one ring (its bottom side is the bias array's), gates facing out.

    The channel between the rows holds, bottom up, xm of the lower row, x, xm of the
    upper row and tail. Returns the ring, the channel tracks, the gate tracks and the
    span of the islands.
    """
    y_low = y0 + 3.0
    row_w = max(PAIR_W.values())
    tracks = {net: y_low + row_w + 0.5 + AMP_TRACK * k
              for k, net in enumerate(["xm_low", "x", "xm_high", "tail"])}
    high_top = tracks["tail"] + 0.5 + row_w
    gate_tracks = {("inp", "low"): y0 + 1.9, ("inn", "low"): y0 + 1.3,
                   ("inp", "high"): high_top + 1.0, ("inn", "high"): high_top + 1.6}
    reach = {}
    dummies = []

    x_start = x0 + 1.5
    for row, islands in PAIR_ROWS.items():
        side = 1 if row == "high" else -1
        x = x_start
        for device, nets in [("dummy", "")] + islands + [("dummy", "")]:
            width = PAIR_W[device]
            y = high_top - width if side > 0 else y_low
            nets = nets.split()
            strips, _, heads, end = fet_row(cell, x, y, width, [PAIR_L] * max(1, len(nets) - 1), side)
            edge, inner = (y + width, y) if side > 0 else (y, y + width)
            if device == "dummy":
                outer = strips[0] if x == x_start else strips[-1]
                tie_head(cell, outer, heads[0][0], edge, side)
                dummies.append((x == x_start, y + width / 2, strips))
            else:
                gate = "inn" if device == "A" else "inp"
                y_gate = gate_tracks[(gate, row)]
                for hx, hy in heads:
                    box(cell, "m1", hx - 0.13, min(hy, y_gate), hx + 0.13, max(hy, y_gate))
                    amp_via(cell, hx, y_gate)
                    reach.setdefault((gate, row), []).append(hx)
                for centre, net in zip(strips, nets):
                    key = net + "_" + row if net == "xm" else net
                    strip_stub(cell, centre, inner + side * 0.19, tracks[key] - side * 0.16)
                    amp_via(cell, centre, tracks[key])
                    reach.setdefault(key, []).append(centre)
            x = end + AMP_GAP
    x_end = x - AMP_GAP

    box(cell, "nsdm", x_start - 0.125, y_low - 0.125, x_end + 0.125, y_low + row_w + 0.125)
    box(cell, "nsdm", x_start - 0.125, high_top - row_w - 0.125, x_end + 0.125, high_top + 0.125)
    box(cell, "lvtn", x_start - 0.18, y_low - 0.18, x_end + 0.18, high_top + 0.18)
    box(cell, "npc", x_start, y_low - 0.65, x_end, y_low - 0.2)
    box(cell, "npc", x_start, high_top + 0.2, x_end, high_top + 0.65)

    ring = (x0 + 0.3, y0 + 0.3, x_end + 1.1, gate_tracks[("inn", "high")] + 1.0)
    amp_ring(cell, *ring, bottom=False)

    # Dummy strips across to the ring
    for left, y_mid, strips in dummies:
        x1, x2 = (ring[0] + 0.4, strips[-1] + 0.115) if left else (strips[0] - 0.115, ring[2] - 0.4)
        box(cell, "m1", x1, y_mid - 0.3, x2, y_mid + 0.3)

    # xm's two tracks joined over the left dummies
    x_link = x_start + 2.33
    for key in ("xm_low", "xm_high"):
        amp_via(cell, x_link, tracks[key])
        reach[key].append(x_link)
    box(cell, "m1", x_link - 0.13, tracks["xm_low"], x_link + 0.13, tracks["xm_high"])

    for key, (low, high) in spans_of(reach).items():
        if key in tracks:
            amp_track(cell, low, high, tracks[key])
        else:
            amp_track(cell, x0 + 0.3, high, gate_tracks[key])
    return ring, tracks, gate_tracks, (x_start, x_end)


# Load mirror ABBA (A = xml1 on xm, B = xml2 on x) and above it the second stage xm2 with
# the replica xmr beside it, all low Vt in one n-well
LOAD_W = 4.0
LOAD_L = 4.0
STAGE_W = 8.0           # four fingers make each 32 um device
STAGE_L = 4.0
STAGE_NETS = "vdd out vdd out vdd xr vdd xr vdd".split()


def draw_stage(cell, x_centre, y_well):
    """Load and second stage, heads down, from the well's bottom edge at y_well.

    Returns the landing points for x and xm, the xg bar, the top tracks with their spans,
    the two vdd rails, the well and the stage's x span.
    """
    points = {}
    load_rail = (y_well + 0.1, y_well + 0.8)
    y_load = y_well + 1.65
    y_stage = y_load + LOAD_W + 1.6
    y_top = y_stage + STAGE_W
    tracks = {"out": y_top + 0.6, "xr": y_top + 1.2}
    top_rail = (y_top + 1.6, y_top + 2.3)

    # Load strips xm vdd x vdd xm between dummies, the xm ends tied to the gate bar
    main_width = 2 * OUTER + 3 * INNER + 4 * LOAD_L
    x_main = x_centre - main_width / 2
    x_left = x_main - AMP_GAP - (2 * OUTER + LOAD_L)
    strips, gates, heads, end = fet_row(cell, x_main, y_load, LOAD_W, [LOAD_L] * 4, -1)
    join_heads(cell, gates, y_load, -1)
    tie_head(cell, strips[0], heads[0][0], y_load, -1)
    tie_head(cell, strips[4], heads[3][0], y_load, -1)
    for centre in (strips[1], strips[3]):
        strip_stub(cell, centre, y_load + 0.19, load_rail[1] - 0.05)
    x_strip = strips[2]
    points["x"] = (x_strip, y_load + LOAD_W + 0.6)
    points["xm"] = heads[1]
    for x in (x_left, end + AMP_GAP):
        dummy, _, dummy_heads, x_right = fet_row(cell, x, y_load, LOAD_W, [LOAD_L], -1)
        tie_head(cell, dummy[0] if x == x_left else dummy[1], dummy_heads[0][0], y_load, -1)
        for centre in dummy:
            strip_stub(cell, centre, y_load + 0.19, load_rail[1] - 0.05)
    box(cell, "psdm", x_left - 0.125, y_load - 0.125, x_right + 0.125, y_load + LOAD_W + 0.125)
    box(cell, "npc", x_left, y_load - 0.65, x_right, y_load - 0.2)
    ntap_strip(cell, x_left, load_rail[0] + 0.1, x_right, load_rail[1] - 0.1, (x_left + 0.2, x_right - 0.2))
    box(cell, "m1", x_left, load_rail[0], x_right, load_rail[1])

    # Second stage, xm2 on gates 0 to 3 (x) and xmr on 4 to 7 (xg). The load's x strip
    # comes up under strip 2 onto the x bar.
    x_stage = x_strip - (OUTER + 2 * STAGE_L + 1.5 * INNER)
    strips, gates, heads, s_end = fet_row(cell, x_stage, y_stage, STAGE_W, [STAGE_L] * 8, -1)
    join_heads(cell, gates[:4], y_stage, -1)
    join_heads(cell, gates[4:], y_stage, -1)
    strip_stub(cell, x_strip, y_load + LOAD_W - 0.19, y_stage - 0.3)
    bar_contact(cell, x_strip, y_stage, -1)
    reach = {"out": [], "xr": []}
    for centre, net in zip(strips, STAGE_NETS):
        if net == "vdd":
            strip_stub(cell, centre, y_stage + STAGE_W - 0.19, top_rail[1] - 0.05)
        else:
            strip_stub(cell, centre, y_stage + STAGE_W - 0.19, tracks[net] + 0.16)
            amp_via(cell, centre, tracks[net])
            reach[net].append(centre)
    spans = spans_of(reach)
    for net, (low, high) in spans.items():
        amp_track(cell, low, high, tracks[net])
    box(cell, "psdm", x_stage - 0.125, y_stage - 0.125, s_end + 0.125, y_top + 0.125)
    box(cell, "npc", x_stage, y_stage - 0.65, s_end, y_stage - 0.2)
    ntap_strip(cell, x_stage, top_rail[0] + 0.1, s_end, top_rail[1] - 0.1, (x_stage + 0.2, s_end - 0.2))
    box(cell, "m1", x_stage, top_rail[0], s_end, top_rail[1])

    box(cell, "lvtn", min(x_left, x_stage) - 0.18, y_load - 0.18, max(x_right, s_end) + 0.18, y_top + 0.18)
    well = (min(x_left, x_stage) - 1.0, y_well, max(x_right, s_end) + 1.0, top_rail[1] + 0.3)
    box(cell, "nwell", *well)

    points["xg_bar"] = (gates[4][0], gates[7][1], y_stage)
    points.update(tracks=tracks, spans=spans, rails=(load_rail, top_rail), well=well,
                  span=(x_stage, s_end))
    return points


# Switches and the start-up bias branch. nMOS hang below a channel of m2 tracks and pMOS
# stand above it in their own well, with every gate contacted on its track. Devices of one
# group share x, so where two strips meet in a column the nMOS net must take the lower
# track (the en_b inverter's gates meet on one contact).
SWITCH_TRACK = "ibias ns hold en_b ibd x xr xg out z on rel ibs sbs".split()
SWITCH_GROUPS = [   # nMOS and pMOS, each (w, l, strip nets left to right, gate, low Vt)
    ([(0.42, 4.0, ["on", "vss"], "en_b", False)], [(0.42, 4.0, ["on", "vdd"], "en_b", False)]),
    ([(1.0, 0.5, ["x", "out"], "en_b", False)], [(2.0, 0.5, ["x", "out"], "on", False)]),
    ([(4.0, 0.5, ["x", "xg"], "hold", True)], [(4.0, 0.5, ["x", "xg"], "rel", False)]),
    ([(1.0, 0.5, ["x", "xr"], "hold", True)], [(1.0, 0.5, ["x", "vdd"], "on", False)]),
    ([(2.0, 0.5, ["z", "out"], "hold", True)], [(4.0, 0.5, ["z", "out"], "rel", True)]),
    ([], [(1.0, 0.5, ["xg", "vdd"], "hold", False)]),
    ([], [(1.0, 1.0, ["x", "xr"], "rel", False)]),
    ([], [(6.0, 0.15, ["ibd", "ibs"], "rel", False)]),
    ([(1.0, 0.5, ["ibias", "vss"], "en_b", False), (6.0, 0.15, ["ibias", "ibd"], "hold", False),
      (4.0, 0.15, ["ns", "vss"], "hold", False)],
     [(10.0, 0.5, ["sbs", "ibs"] * 8 + ["sbs"], "out", False)]),
]


def track_contact(cell, x, y, length):
    """Gate contact on a channel track, under a via1."""
    if length < 0.37:
        box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    poly_contact(cell, x, y, 0.085)
    amp_via(cell, x, y)


def switch_device(cell, x, edge, device, side, tracks, rails, reach):
    """One switch from x with its channel edge at `edge`, the channel above for side +1.

    Returns the right end and the diffusion box.
    """
    width, length, nets, gate, _ = device
    far = edge - side * width
    y1, y2 = sorted((edge, far))
    columns, gates = [], []
    position = x
    for k in range(len(nets)):
        offset = 0.2 if k == 0 else 0.4 if k == len(nets) - 1 else 0.3
        columns.append(position + offset)
        position += SWITCH_STRIP
        if k < len(nets) - 1:
            gates.append((position, position + length))
            position += length
    box(cell, "diff", x, y1, position, y2)

    for centre, net in zip(columns, nets):
        cut_array(cell, "licon", centre - 0.085, y1 + 0.12, centre + 0.085, y2 - 0.12, 0.17, 0.17)
        box(cell, "li", centre - 0.085, y1 + 0.04, centre + 0.085, y2 - 0.04)
        cut_array(cell, "mcon", centre - 0.085, y1 + 0.25, centre + 0.085, y2 - 0.25, 0.17, 0.19)
        inset = 0.065 if width < 0.6 else 0.19
        strip_stub(cell, centre, y1 + inset, y2 - inset)
        if net in rails:
            strip_stub(cell, centre, (y1 + y2) / 2, rails[net])
        else:
            strip_stub(cell, centre, (y1 + y2) / 2, tracks[net] + side * 0.16)
            amp_via(cell, centre, tracks[net])
            reach.setdefault(net, []).append(centre)

    y_gate = tracks[gate]
    for left, right in gates:
        y_end = y_gate + side * (0.165 if right - left >= 0.37 else 0)
        box(cell, "poly", left, min(far - side * 0.13, y_end), right, max(far - side * 0.13, y_end))
        track_contact(cell, (left + right) / 2, y_gate, right - left)
        reach.setdefault(gate, []).append((left + right) / 2)
    return position, (x, y1, position, y2)


def draw_switches(cell, x0, y_vss):
    """The switch block from x0 over a vss metal1 rail whose top is at y_vss.

    Returns the tracks with their spans, the vdd rail and the block's right end.
    """
    y_n = y_vss + 6.6
    tracks = {net: y_n + 1.0 + AMP_TRACK * k for k, net in enumerate(SWITCH_TRACK)}
    y_p = tracks[SWITCH_TRACK[-1]] + 1.0
    p_top = y_p + max(device[0] for _, p_devices in SWITCH_GROUPS for device in p_devices)
    vdd_rail = (p_top + 0.5, p_top + 1.2)
    rails = {"vss": y_vss - 0.05, "vdd": vdd_rail[0] + 0.05}
    areas = {1: [], -1: []}
    reach = {}
    x = x0
    for n_devices, p_devices in SWITCH_GROUPS:
        ends = [x]
        for devices, edge, side in ((n_devices, y_n, 1), (p_devices, y_p, -1)):
            position = x
            for device in devices:
                position, area = switch_device(cell, position, edge, device, side, tracks, rails, reach)
                areas[side].append((area, device[4]))
                ends.append(position)
                position += AMP_GAP
        x = max(ends) + AMP_GAP
    x_end = x - AMP_GAP

    # Implants over each row, low-Vt layer over each run of low-Vt devices
    for side, implant in ((1, "nsdm"), (-1, "psdm")):
        boxes = [area for area, _ in areas[side]]
        box(cell, implant, x0 - 0.125, min(b[1] for b in boxes) - 0.125,
            x_end + 0.125, max(b[3] for b in boxes) + 0.125)
        run = []
        for area, lvt in areas[side] + [(None, False)]:
            if lvt:
                run.append(area)
            elif run:
                box(cell, "lvtn", run[0][0] - 0.18, min(b[1] for b in run) - 0.18,
                    run[-1][2] + 0.18, max(b[3] for b in run) + 0.18)
                run = []

    spans = spans_of(reach)
    for net, (low, high) in spans.items():
        amp_track(cell, low, high, tracks[net])
    ntap_strip(cell, x0, vdd_rail[0] + 0.1, x_end, vdd_rail[1] - 0.1, (x0 + 0.2, x_end - 0.2))
    box(cell, "m1", x0, vdd_rail[0], x_end, vdd_rail[1])
    box(cell, "nwell", x0 - 0.5, y_p - 1.0, x_end + 1.0, vdd_rail[1] + 0.3)
    return tracks, spans, vdd_rail, x_end


AMP_RESISTORS = {"rbs": 2, "rz": 8}


def draw_amp_resistors(cell, x0, y0, y_pair_top):
    """Two rows with a dummy at each end, the two speed-up units (vdd to sbs) below the
    eight of Rz (z to out). The ring's bottom is the bias array's top side and its right
    side carries on from the pair ring's left side. Returns both chain ends of each row."""
    x_of = lambda column: x0 + 2.31 + PITCH * column
    rows = {"rbs": y0 + 3.7, "rz": y0 + 29.0}
    ends = {}
    for name, row_y in rows.items():
        last = AMP_RESISTORS[name] + 1
        for column in range(last + 1):
            resistor_unit(cell, x_of(column), row_y)
        resistor_implants(cell, x_of(0), x_of(last), row_y)
        for column in range(1, last - 1):
            jumper(cell, x_of(column), row_y, "bottom" if column % 2 else "top")
        for column in (0, last):
            x = x_of(column)
            box(cell, "m1", x - 0.6, row_y - HEAD + 0.04, x + 0.6, row_y + UNIT_L + HEAD - 0.04)
        y_head = sum(head_span(row_y, "top")) / 2
        ends[name] = [(x_of(1), y_head), (x_of(last - 1), y_head)]

    ring_top = rows["rz"] + UNIT_L + HEAD + 0.7 + 0.505
    right = x_of(AMP_RESISTORS["rz"] + 1) + 0.705 + 1.285 + 0.505
    tap_strip(cell, x0 + 0.3, y0 + 0.805, x0 + 0.805, ring_top)
    tap_strip(cell, x0 + 0.805, ring_top - 0.505, right, ring_top)
    tap_strip(cell, right - 0.505, y_pair_top, right, ring_top - 0.505)
    for column in (0, AMP_RESISTORS["rbs"] + 1):
        stub(cell, x_of(column), y0 + 0.25, head_tip(rows["rbs"], "bottom"))
    for column in (0, AMP_RESISTORS["rz"] + 1):
        stub(cell, x_of(column), head_tip(rows["rz"], "top"), ring_top - 0.25)
    return ends, ring_top


CC_COLUMNS = 4          # Cc as eight square units of 500 um2
CC_ROWS = 2
CC_UNIT = 22.36
CC_GAP = 1.0
CB_SIDE = 44.7          # bias line capacitor, w = l of the schematic's single device
CB_UNIT = snap(CB_SIDE / 2)     # four units under MIM_MAX, drawn in one row


def draw_mim(cell, x0, y0, columns, rows, unit):
    """capm units from (x0, y0) on one metal3 bottom plate, their tops joined by metal4
    straps down to a bar under the plate. Returns the width and height of the units.

    Each column of units has one line of contacts under a narrow strap. Magic counts
    metal4 over capm as wiring capacitance besides the device, so a full metal4 plate
    would add about 330 fF (5 %) to Cc in the extracted netlist.
    """
    width = columns * unit + (columns - 1) * CC_GAP
    height = rows * unit + (rows - 1) * CC_GAP
    box(cell, "m3", x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + height + 0.6)
    for i in range(columns):
        x = x0 + i * (unit + CC_GAP)
        centre = x + unit / 2
        for j in range(rows):
            y = y0 + j * (unit + CC_GAP)
            box(cell, "capm", x, y, x + unit, y + unit)
            cut_array(cell, "via3", centre - 0.1, y + 0.5, centre + 0.1, y + unit - 0.5, 0.2, 0.8)
        box(cell, "m4", centre - 0.3, y0 - 1.2, centre + 0.3, y0 + height - 0.2)
    box(cell, "m4", x0 - 0.2, y0 - 1.2, x0 + width + 0.2, y0 - 0.6)
    return width, height


# Speed-up diodes beyond the five in the bias array. Only their current density has to
# follow the bias diode's, so they are the array's unit in two plain islands with no dummies.
SPEEDUP_ISLANDS = (8, 7)


def draw_speedup_diodes(cell, x0, y0):
    """Two islands from (x0, y0) with their gate heads facing on one bar, between two
    substrate taps. Even strips are vss and odd ones ibd, tied to the bar in li.

    Returns the head points, the taps' centre lines and the right end.
    """
    y_low = y0 + 0.905
    edge = y_low + ARRAY_W
    y_high = edge + 0.85        # the upper heads land on the lower ones
    y_tap = y_high + ARRAY_W + 0.4
    lower = fet_row(cell, x0, y_low, ARRAY_W, [ARRAY_L] * SPEEDUP_ISLANDS[0], 1)
    upper = fet_row(cell, x0, y_high, ARRAY_W, [ARRAY_L] * SPEEDUP_ISLANDS[1], -1)
    join_heads(cell, lower[1], edge, 1)
    right = lower[3]

    for (strips, _, _, end), y, side, tap in ((lower, y_low, 1, y0 + 0.25),
                                               (upper, y_high, -1, y_tap + 0.25)):
        box(cell, "nsdm", x0 - 0.125, y - 0.125, end + 0.125, y + ARRAY_W + 0.125)
        island_edge = y + ARRAY_W if side > 0 else y
        for k, centre in enumerate(strips):
            if k % 2:
                tie_head(cell, centre, centre, island_edge, side)
            else:
                strip_stub(cell, centre, tap, y + ARRAY_W / 2)
    box(cell, "npc", x0, edge + 0.2, right, edge + 0.65)

    tap_strip(cell, x0, y0, right, y0 + 0.505)
    tap_strip(cell, x0, y_tap, right, y_tap + 0.505)
    return lower[2], (y0 + 0.25, y_tap + 0.25), right


def draw_amp(layout):
    cell = layout.create_cell("bg_amp")

    # The bias array runs along the bottom with the resistors, the pair and the switches
    # above it. The load and second stage sit over the pair with the speed-up diodes
    # beside them, and Cc across the top under Cb.
    top = array_top(0.0)
    pair_ring, pair_tracks, pair_gates, pair_span = draw_pair(cell, 22.0, top - 0.805)
    stage = draw_stage(cell, pair_span[1] - STAGE_INSET, pair_ring[3] + 0.6)
    switch_tracks, switch_spans, switch_rail, switch_end = draw_switches(
        cell, pair_ring[2] + 0.8, top + 0.1)
    array_ring, array_tracks, array_spans = draw_bias_array(cell, 0.0, 0.0, switch_end + 0.5)
    ends, ring_top = draw_amp_resistors(cell, 0.0, array_ring[3] - 0.805, pair_ring[3])
    cc_y = ring_top + 1.9
    _, cc_height = draw_mim(cell, 1.0, cc_y, CC_COLUMNS, CC_ROWS, CC_UNIT)
    cb_y = cc_y + cc_height + 2.2       # plates 1 um apart
    cb_width, _ = draw_mim(cell, 1.0, cb_y, 4, 1, CB_UNIT)
    cb_right = 1.0 + cb_width
    stage_tracks = stage["tracks"]
    well = stage["well"]
    diode_heads, diode_taps, diode_end = draw_speedup_diodes(cell, well[2] + 1.5, switch_rail[1] + 1.3)

    def extend(tracks, spans, net, x):
        low, high = spans[net]
        amp_track(cell, min(x, low), max(x, high), tracks[net])

    # x joins the switch track, the pair track, the load's x strip and Cc's top plate on one
    # m3 riser. Its via3 pad stays 2.6 um below the bottom plate, which needs 1.2 um from
    # any other metal3.
    x_x, y_x = stage["x"]
    y_via3 = ring_top - 1.6
    for y in (switch_tracks["x"], pair_tracks["x"], y_x):
        via2(cell, x_x, y)
    amp_via(cell, x_x, y_x)
    box(cell, "m3", x_x - 0.2, switch_tracks["x"], x_x + 0.2, y_via3 + 0.25)
    box(cell, "via3", x_x - 0.1, y_via3 - 0.1, x_x + 0.1, y_via3 + 0.1)
    box(cell, "m3", x_x - 0.25, y_via3 - 0.25, x_x + 0.25, y_via3 + 0.25)
    box(cell, "m4", x_x - 0.3, y_via3 - 0.3, x_x + 0.3, cc_y)
    extend(switch_tracks, switch_spans, "x", x_x)

    # xm up to a load gate, tail down to the array
    x_xm, y_xm = stage["xm"]
    amp_via(cell, x_xm, y_xm)
    riser3(cell, x_xm, pair_tracks["xm_high"], y_xm)
    x_tail = x_x + 2.1
    riser3(cell, x_tail, pair_tracks["tail"], array_tracks["tail"])
    extend(array_tracks, array_spans, "tail", x_tail)

    # Risers between the pair and the switches, to array, switch and second-stage tracks
    nets = ["vdd", "ibias", "ibd", "ns", "xr", "out", "xg", "z"]
    riser_x = {net: pair_ring[2] + 1.7 + 0.8 * k for k, net in enumerate(nets)}
    for net in ("ibias", "ibd", "ns", "xr", "out"):
        x = riser_x[net]
        riser3(cell, x, array_tracks[net], switch_tracks[net])
        extend(switch_tracks, switch_spans, net, x)
        extend(array_tracks, array_spans, net, x)
    for net in ("xr", "out"):
        x = riser_x[net]
        riser3(cell, x, switch_tracks[net], stage_tracks[net])
        extend(stage_tracks, stage["spans"], net, x)
    x = riser_x["xg"]
    y_bar = stage["xg_bar"][2]
    bar_contact(cell, x, y_bar, -1)
    amp_via(cell, x, y_bar - 0.425)
    riser3(cell, x, switch_tracks["xg"], y_bar - 0.425)
    extend(switch_tracks, switch_spans, "xg", x)
    x = riser_x["z"]
    via2(cell, x, switch_tracks["z"])
    box(cell, "m3", x - 0.2, switch_tracks["z"], x + 0.2, cc_y)
    extend(switch_tracks, switch_spans, "z", x)

    # Speed-up resistor ends. vdd goes onto a track over the pair, and sbs comes down over
    # its own unit onto the switch track, which passes through the pair's upper row.
    (x_vdd, y_head), (x_sbs, _) = ends["rbs"]
    y_vdd = y_head + 1.7
    stub(cell, x_vdd, y_head, y_vdd)
    amp_via(cell, x_vdd, y_vdd)
    amp_track(cell, x_vdd, riser_x["vdd"], y_vdd)
    stub(cell, x_sbs, switch_tracks["sbs"], y_head)
    amp_via(cell, x_sbs, switch_tracks["sbs"])
    extend(switch_tracks, switch_spans, "sbs", x_sbs)

    # Rz ends, z up into the bottom plate and out onto the second stage's track
    (x_z, y_z), (x_out, y_out) = ends["rz"]
    amp_via(cell, x_z, y_z)
    via2(cell, x_z, y_z)
    box(cell, "m3", x_z - 0.2, y_z, x_z + 0.2, cc_y)
    stub(cell, x_out, y_out, stage_tracks["out"])
    amp_via(cell, x_out, stage_tracks["out"])
    extend(stage_tracks, stage["spans"], "out", x_out)

    # vdd rails and the resistor track on one riser
    x = riser_x["vdd"]
    load_rail, top_rail = stage["rails"]
    box(cell, "m1", stage["well"][0] + 1.0, load_rail[0], x + 0.3, load_rail[1])
    for rail in (switch_rail, load_rail, top_rail):
        amp_via(cell, x, sum(rail) / 2)
    riser3(cell, x, min(sum(switch_rail) / 2, y_vdd), sum(top_rail) / 2)
    via2(cell, x, sum(load_rail) / 2)
    via2(cell, x, y_vdd)
    via2(cell, x, sum(switch_rail) / 2)

    # The switch well ends within 1.27 um of the stage's, so the gap is filled
    box(cell, "nwell", pair_ring[2] + 0.3, switch_rail[1], well[2], well[1])

    # Speed-up diodes onto the switch's ibd track
    middle = sum(switch_spans["ibd"]) / 2
    x, y = min(diode_heads, key=lambda head: abs(head[0] - middle))
    amp_via(cell, x, y)
    riser3(cell, x, switch_tracks["ibd"], y)
    extend(switch_tracks, switch_spans, "ibd", x)

    # Cb has its bottom plate on vss, so both plates reach the circuit in one column on
    # the right: vss in metal3 from the array ring, ibias in metal4 above it from the
    # switch track. The column keeps 1.34 um from Cc's capm.
    column = (cb_right + 1.6, cb_right + 2.6)
    y_ring = array_ring[1] + 6.0
    x = array_ring[2] - 0.25
    via1(cell, x, y_ring)
    via2(cell, x, y_ring, 0.2, 0.25)
    box(cell, "m3", x - 0.25, y_ring - 0.25, column[1], y_ring + 0.25)
    box(cell, "m3", column[0], y_ring - 0.25, column[1], cb_y + CB_UNIT + 0.6)
    box(cell, "m3", cb_right, cb_y - 0.6, column[1], cb_y + CB_UNIT + 0.6)
    x_tap = sum(column) / 2
    for y in diode_taps:
        box(cell, "m1", diode_end, y - 0.35, x_tap + 0.2, y + 0.355)
        via1(cell, x_tap, y)
        via2(cell, x_tap, y, 0.2, 0.25)

    y = switch_tracks["ibias"]
    x = column[0] - 0.8
    extend(switch_tracks, switch_spans, "ibias", x)
    via2(cell, x, y)
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, "m4", x - 0.3, y - 0.3, column[1], y + 0.3)
    box(cell, "m4", column[0], y - 0.3, column[1], cb_y - 0.6)
    box(cell, "m4", cb_right, cb_y - 1.2, column[1], cb_y - 0.6)

    # Input gate tracks linked over the pair ring
    for net, x in (("inn", pair_ring[0] + 0.25), ("inp", pair_ring[0] + 1.0)):
        low, high = pair_gates[(net, "low")], pair_gates[(net, "high")]
        riser3(cell, x, low, high)
        pin(cell, "m3", x - 0.2, (low + high) / 2 - 0.5, x + 0.2, (low + high) / 2 + 0.5, net)

    # Ports
    for net in ("rel", "hold", "en_b"):
        extend(switch_tracks, switch_spans, net, switch_end)
        y = switch_tracks[net]
        pin(cell, "m2", switch_end - 0.6, y - 0.16, switch_end, y + 0.16, net)
    x = riser_x["ibias"]
    y = array_ring[3] + 1.0
    pin(cell, "m3", x - 0.2, y, x + 0.2, y + 1.0, "ibias")
    y = stage_tracks["out"]
    pin(cell, "m2", x_out, y - 0.16, x_out + 1.0, y + 0.16, "out")
    pin(cell, "m1", switch_end - 1.0, switch_rail[0], switch_end, switch_rail[1], "vdd")
    pin(cell, "m1", 2.0, array_ring[1], 3.0, array_ring[1] + 0.505, "vss")
    return cell


CELLS = {"bg_core": draw_core, "bg_trim": draw_trim, "bg_mirror": draw_mirror,
         "bg_amp": draw_amp, "bg_startup": draw_startup, "bg_hold": draw_hold}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        if name == "bg_core":
            layout.read(PNP_GDS)
        draw(layout)
        layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
