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
OUTPUT_L = 6.08     # MP3, a little longer to set the output level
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
    length = {"A": SOURCE_L, "B": SOURCE_L, "C": OUTPUT_L, "D": SOURCE_L}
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
# nodes, nfet W, pfet W.
STARTUP_GROUPS = [
    ([("isense", 2)], ["det", "vss"], ["det", "vdd"], 0.5, 1.5),
    ([("det", 0.5), ("det_b", 0.5)], ["det_b", "vss", "lo"], ["det_b", "vdd", "lo"], 0.42, 0.84),
    ([("det", 4)], ["pg", "npl"], [None, None], 0.42, 0),
    ([("lo", 0.5), ("on", 0.5)], ["npl", "", "vss"], [None, "pg", "vdd"], 1.0, 1.0),
    ([("lo", 0.5), ("en_b", 0.5)], ["vss", "rel", "vss"], ["vdd", "", "rel"], 0.42, 1.68),
    ([("rel", 0.5)], ["hold", "vss"], ["hold", "vdd"], 0.42, 0.84),
    ([("on", 4)], ["en_b", "vss"], ["en_b", "vdd"], 0.42, 0.84),
    ([("down", 4), ("up", 4)], ["on", "vss", "down"], ["on", "vdd", "down"], 0.42, 0.84),
    ([("pin_b", 4), ("down", 4), ("det_b", 4)], ["vss", "up", "", "vss"],
     ["vdd", "nl1", "up", "nl1"], 0.42, 0.84),
    ([("en", 4)], ["pin_b", "vss"], ["pin_b", "vdd"], 0.42, 0.42),
    ([("lo", 0.5)], ["vss", "nh"], [None, None], 1.0, 0),
]
# Channel track of each net, counted up from the nfet row. Nets on one track do not overlap
# in x. Where an nfet node and a pfet node of different nets share a column (up and nl1),
# the nfet's net must lie on the lower track.
STARTUP_TRACK = {
    "isense": 0, "npl": 0, "en_b": 0, "up": 0, "en": 0,
    "det": 1, "on": 1, "nl1": 1, "nh": 1,
    "lo": 2, "det_b": 3,
    "pg": 4, "rel": 4, "down": 4,
    "hold": 5, "pin_b": 5,
}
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
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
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

    # Resistor row: isense enters unit 1 at the bottom, rsa is units 1 to 43, rsb 44 to 57
    for column in range(units):
        resistor_unit(cell, x_of(column), row_y)
    resistor_implants(cell, x_of(0), x_of(units - 1), row_y)
    for column in range(1, units - 2):
        jumper(cell, x_of(column), row_y, "top" if column % 2 else "bottom")

    # Substrate ring, dummies and the rsb end on it
    tap_strip(cell, 0.3, 0.3, width - 0.3, 0.805)
    tap_strip(cell, 0.3, height - 0.805, width - 0.3, height - 0.3)
    tap_strip(cell, 0.3, 0.805, 0.805, height - 0.805)
    tap_strip(cell, width - 0.805, 0.805, width - 0.3, height - 0.805)
    rail_top = height - 0.55
    for column in (0, units - 2, units - 1):
        stub(cell, x_of(column), head_tip(row_y, "top"), rail_top)
    low, high = head_span(row_y, "bottom")
    box(cell, "m1", 0.5, low, x_of(0), high)
    box(cell, "m1", x_of(units - 1), low, width - 0.5, high)

    # isense straight down from unit 1 to its track
    y_isense = track_y[STARTUP_TRACK["isense"]]
    stub(cell, x_of(1), y_isense, head_tip(row_y, "bottom"))
    via1(cell, x_of(1), y_isense)
    reach("isense", x_of(1))

    # nh comes down in metal1 through the gap between units 43 and 44, which has its jumper at
    # the top only
    x_nh = x_of(43) + PITCH / 2
    y_nh = track_y[STARTUP_TRACK["nh"]]
    box(cell, "m1", x_nh - 0.15, y_nh, x_nh + 0.15, row_y + UNIT_L + 0.5)
    via1(cell, x_nh, y_nh)
    reach("nh", x_nh)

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


def via2_pad(cell, x, y):
    """m2 to m3 at one point, over an m2 pad."""
    box(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def riser(cell, x, y1, y2):
    """m1 at both ends, joined in m3."""
    for y in (y1, y2):
        via1(cell, x, y)
        via2_pad(cell, x, y)
    box(cell, "m3", x - 0.2, min(y1, y2), x + 0.2, max(y1, y2))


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
    """Poly contact with li, mcon and m1, centred on (x, y)."""
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - 0.105, y - 0.165, x + 0.105, y + 0.165)
    mcon_pad(cell, x, y)


def draw_hold(layout):
    cell = layout.create_cell("bg_hold")
    cap_side = 71.0     # C_H, w = l of the schematic's single MIM device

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
    via2_pad(cell, x_g1, d7_y)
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
    via2_pad(cell, x_b, row_y + 1.07)

    # S2, two fingers on one held strip. No other diffusion may join vref, because
    # every junction on the held node adds to the droop at fast_hot.
    x_s2 = x_g2 + 0.315
    box(cell, "diff", x_s2, row_y, x_s2 + 0.55, row_y + 1.17)
    box(cell, "nsdm", x_s2 - 0.125, row_y - 0.125, x_s2 + 0.675, row_y + 1.295)
    for y_gate in (row_y + 0.29, row_y + 0.73):
        box(cell, "poly", x_g2 - 0.185, y_gate, x_s2 + 0.68, y_gate + 0.15)
    box(cell, "poly", x_g2 - 0.185, row_y + 0.29, x_s2 - 0.13, row_y + 0.88)
    gate_contact(cell, x_g2, row_y + 0.585)
    s2_centre = x_s2 + 0.275
    strips = {"ma": row_y + 0.145, "held": row_y + 0.585, "mb": row_y + 1.025}
    for yc in strips.values():
        box(cell, "licon", s2_centre - 0.085, yc - 0.085, s2_centre + 0.085, yc + 0.085)
    box(cell, "li", s2_centre - 0.165, row_y - 0.45, s2_centre + 0.165, strips["ma"] + 0.085)
    box(cell, "li", s2_centre - 0.165, strips["mb"] - 0.085, s2_centre + 0.165, row_y + 1.6)
    x_held = x_s2 + 1.45
    box(cell, "li", s2_centre - 0.165, strips["held"] - 0.085, x_held + 0.15, strips["held"] + 0.085)

    # m from both outer strips, around the held strip's li, down to the bus
    mcon_pad(cell, s2_centre, row_y - 0.3)
    mcon_pad(cell, s2_centre, row_y + 1.45)
    loop_x = x_s2 + 0.9
    box(cell, "m1", s2_centre - 0.145, row_y - 0.445, loop_x + 0.15, row_y - 0.155)
    box(cell, "m1", s2_centre - 0.145, row_y + 1.305, loop_x + 0.15, row_y + 1.595)
    box(cell, "m1", loop_x - 0.15, row_y - 0.445, loop_x + 0.15, row_y + 1.595)
    box(cell, "m1", s2_centre - 0.145, bus_y, s2_centre + 0.145, row_y - 0.155)
    via1(cell, s2_centre, bus_y)

    # Held node up to metal4
    held_y = strips["held"]
    mcon_pad(cell, x_held, held_y)
    via1(cell, x_held, held_y)
    via2_pad(cell, x_held, held_y)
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


CELLS = {"bg_core": draw_core, "bg_trim": draw_trim, "bg_mirror": draw_mirror,
         "bg_startup": draw_startup, "bg_hold": draw_hold}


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
