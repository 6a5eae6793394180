"""Drawn VCO core with its banks, mirrored about the coil's axis (x = 0); writes the GDS named on the command line."""
import os
import sys
from pathlib import Path

PYCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

# The kit's PCell library writes preprocessed modules into the temp folder under fixed names, so two
# builds at once (CI's fault copies) collide. Each run gets a folder of its own.
import atexit  # noqa: E402
import shutil  # noqa: E402
import tempfile  # noqa: E402

tempfile.tempdir = tempfile.mkdtemp(prefix="vco_core_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes in um, as in spice/vco_core.sp
PMOS_PAIR = dict(w=150, l=0.13, ng=30)
NMOS_PAIR = dict(w=80, l=0.13, ng=20)
RS1 = dict(w=50, l=1)
RS2 = dict(w=56, l=1)
CCP = dict(w=17.3, l=17.3)
CCN = dict(w=15.5, l=15.5)
RBP = dict(w=0.5, l=19)
RBN = dict(w=0.5, l=19)
CFIX = dict(w=5.65, l=20)
CD = dict(w=8.2, l=8.2)
RD = dict(w=0.5, l=40)
MD = dict(w=16, l=0.13, ng=8)
CBAL = dict(w=6.6, l=6.6)
CVAR = dict(w=12.65, l=12.65)
RVAR = dict(w=1, l=40)
MVAR = dict(w=12, l=0.5, ng=5)
ML1 = dict(w=1, l=0.5, ng=1)
ML2 = dict(w=0.5, l=10, ng=1)

# bank slices: name, port, units, plate width, plate length, driver width
MSB_UNITS = 32
SLICES = [
    ("bit5", "code5", MSB_UNITS, 81.62, 2.5, 8),
    ("bit4", "code4", 16, 40.78, 2.5, 4),
    ("bit3", "code3", 8, 20.37, 2.5, 2),
    ("bit2", "code2", 4, 10.16, 2.5, 1),
    ("bit1", "code1", 2, 5.05, 2.5, 0.5),
    ("bit0", "code0", 1, 2.5, 2.5, 0.5),
    ("track3", "track3", 1, 1.55, 1.55, 0.5),
    ("track2", "track2", 1, 1.55, 1.55, 0.5),
    ("track1", "track1", 1, 1.55, 1.55, 0.5),
    ("track0", "track0", 1, 1.55, 1.55, 0.5),
]
SWITCH = dict(w=5, l=0.13, ng=2)
PULL = dict(w=0.5, l=30.5)

# floor plan, um
STRIP = 2.4
TIE_X = 2.0
PLATE_X = 3.0
CONTROL_X = PLATE_X + PULL["l"] + 0.56
CAP_X = CONTROL_X + 1.5
BUS_X = CAP_X + 1.25
BUS_WIDTH = 3.7
DRIVER_X = BUS_X + BUS_WIDTH / 2 + 2.0
RAIL_X = DRIVER_X + 14.0
LANES = 6
LANE = 0.5
TRUNK = 0.8

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal2": (10, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}
PIN = {"Metal2": (10, 2), "Metal4": (50, 2), "TopMetal1": (126, 2)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")
stubs = []


def layer(name, table=LAYERS):
    return layout.layer(*table[name])


def rect(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def via(x, y, bottom, upper, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    pcell("via_stack", params, db.DTrans(x, y))

    # the kit's stack leaves bare pads under the minimum area on the layers it passes through
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    if bottom in metals and upper in metals:
        for name in metals[metals.index(bottom) + 1:metals.index(upper)]:
            rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def centre(box):
    return box.center().x, box.center().y


def um(value):
    return f"{value:g}u"


def mos(kind, size, trans, bar=0.3):
    """Kit transistor with its sources joined above, drains below and gates at the top left."""
    w, l, ng = size["w"], size["l"], size["ng"]
    finger = w / ng
    pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, trans)
    pitch = l + 0.38
    columns = [0.07 + k * pitch for k in range(ng + 1)]
    sources, drains = columns[0::2], columns[1::2]

    def draw(name, x0, y0, x1, y1):
        top.shapes(layer(name)).insert(trans * db.DBox(x0, y0, x1, y1))

    for x in sources:
        draw("Metal1", x, finger, x + 0.16, finger + 0.26)
    for x in drains:
        draw("Metal1", x, -0.26, x + 0.16, 0)
    source_bar = db.DBox(sources[0], finger + 0.26, sources[-1] + 0.16, finger + 0.26 + bar)
    drain_bar = db.DBox(drains[0], -0.26 - bar, drains[-1] + 0.16, -0.26)
    top.shapes(layer("Metal1")).insert(trans * source_bar)
    top.shapes(layer("Metal1")).insert(trans * drain_bar)

    # gate fingers joined above the source bar, contact at the left end
    last_poly = 0.34 + (ng - 1) * pitch + l
    draw("GatPoly", -0.72, finger + 0.18, last_poly, finger + 0.58)
    draw("Cont", -0.62, finger + 0.30, -0.46, finger + 0.46)
    gate = db.DBox(-0.9, finger + 0.25, -0.41, finger + 0.51)
    top.shapes(layer("Metal1")).insert(trans * gate)
    return {"s": trans * source_bar, "d": trans * drain_bar, "g": trans * gate,
            "box": trans * db.DBox(-0.9, -0.26 - bar, columns[-1] + 0.16, finger + 0.58)}


def rppd(size, trans, **extra):
    w, l = size["w"], size["l"]
    pcell("rppd", {"w": um(w), "l": um(l), **extra}, trans)
    return {"a": trans * db.DBox(0.02, -0.43, w - 0.02, -0.13),
            "b": trans * db.DBox(0.02, l + 0.13, w - 0.02, l + 0.43)}


def cmim(size, x, y, rotate=False):
    """MIM with its lower left corner at (x, y); the top plate is TopMetal1, the bottom plate Metal5."""
    w, l = size["w"], size["l"]
    trans = db.DTrans(db.DTrans.R90, x + l, y) if rotate else db.DTrans(x, y)
    pcell("cmim", {"w": um(w), "l": um(l)}, trans)
    return {"top": trans * db.DBox(0, 0, w, l), "bottom": trans * db.DBox(-0.6, -0.6, w + 0.6, l + 0.6)}


def tap(kind, x, y, width=1.0):
    pcell(kind, {"w": um(width), "l": um(width)}, db.DTrans(x, y))
    return db.DBox(x + 0.08, y + 0.08, x + width - 0.08, y + width - 0.08)


def wire(name, x0, y0, x1, y1, width=0.2):
    """Straight wire between two points on one layer."""
    half = width / 2
    if x0 == x1:
        low, high = min(y0, y1), max(y0, y1)
        rect(name, x0 - half, low - half, x1 + half, high + half)
    else:
        low, high = min(x0, x1), max(x0, x1)
        rect(name, low - half, y0 - half, high + half, y1 + half)


def stub(net, pin, trunk_y, x=None):
    """Metal3 from a Metal1 pin to its net's Metal4 trunk."""
    px, py = centre(pin)
    x = px if x is None else x
    via(x, py, "Metal1", "Metal3")
    wire("Metal3", x, py, x, trunk_y)
    via(x, trunk_y, "Metal3", "Metal4")
    stubs.append((net, x))
    return x


def label(name, text, x, y, size=0.6):
    top.shapes(layer(name, TEXT)).insert(db.DText(text, db.DTrans(x, y)))
    rect_layer = layout.layer(*PIN[name])
    top.shapes(rect_layer).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


# bank unit: switch on the axis, plate pulls out to the control buses
def unit(y, tapped):
    trans = db.DTrans(db.DTrans.R90, SWITCH["w"] / SWITCH["ng"] / 2, y)
    switch = mos("nmos", SWITCH, trans)
    left = rppd(PULL, db.DTrans(db.DTrans.R90, -PLATE_X - 0.28, y + 0.41))
    right = rppd(PULL, db.DTrans(db.DTrans.R270, PLATE_X + 0.28, y + 0.91))
    for pin, plate_x in ((switch["s"], -PLATE_X), (switch["d"], PLATE_X)):
        px, py = centre(pin)
        via(px, py, "Metal1", "Metal2")
        wire("Metal2", px, y + 0.66, plate_x, y + 0.66)
    for pull in (left, right):
        via(*centre(pull["a"]), "Metal1", "Metal3")
        via(*centre(pull["b"]), "Metal1", "Metal3")
    gy = switch["g"].center().y
    rect("Metal1", switch["g"].left, switch["g"].bottom, 0.145, switch["g"].top)
    via(0, gy, "Metal1", "Metal3")

    # substrate ties beside the switch, on the vss columns
    if tapped:
        for sign in (-1, 1):
            ptap = tap("ptap1", sign * (TIE_X + 0.39) - 0.39, y - 0.62, 0.78)
            rect("pSD", ptap.center().x - sign * 0.5, ptap.bottom - 0.11, sign * (PLATE_X + 0.9), y + 1.15)
            via(sign * (TIE_X + 0.39), ptap.center().y, "Metal1", "Metal3")
    return gy


def driver(side, y, drive, port):
    """Two inverters at the outer edge: control to control_b to the switch gate. Returns the trunk levels."""
    lanes = [y + 0.3 + k * LANE for k in range(LANES)]
    vss_y, vdd_y, control_y, control_b_y, gate_y, gate_off_y = lanes
    base = y + 0.3 + LANES * LANE + 0.6
    nmos = dict(w=drive, l=0.13, ng=1)
    pmos = dict(w=2 * drive, l=0.13, ng=1)
    x = side * DRIVER_X
    step = 3.0
    place = [x + side * (1.0 + k * step) for k in range(4)]
    if side < 0:
        place = [p - 1.0 for p in place]
    n1 = mos("nmos", nmos, db.DTrans(place[0], base))
    n2 = mos("nmos", nmos, db.DTrans(place[1], base))
    p1 = mos("pmos", pmos, db.DTrans(place[2], base))
    p2 = mos("pmos", pmos, db.DTrans(place[3], base))
    nwell = db.DBox(min(place[2], place[3]) - 1.4, base - 1.0,
                    max(place[2], place[3]) + 2.0, base + 2 * drive + 1.0)
    rect("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    # the tap's own buried layer must clear the one that a large well generates by 1.5 um (NBL.b)
    ntap = tap("ntap1", min(place[2], place[3]) + 0.95, nwell.top + 0.9)
    rect("NWell", ntap.left - 0.5, nwell.top - 0.1, ntap.right + 0.5, ntap.top + 0.5)
    ptap = tap("ptap1", min(place[0], place[1]) + 0.95, base + drive + 1.6)

    stub("vss", n1["s"], vss_y)
    stub("gate_off", n2["s"], gate_off_y)
    stub("vss", ptap, vss_y)
    stub("vdd", p1["s"], vdd_y)
    stub("vdd", p2["s"], vdd_y)
    stub("vdd", ntap, vdd_y)
    stub("control", n1["g"], control_y)
    stub("control", p1["g"], control_y)
    stub("control_b", n1["d"], control_b_y)
    stub("control_b", p1["d"], control_b_y)
    stub("control_b", n2["g"], control_b_y)
    stub("control_b", p2["g"], control_b_y)
    stub("gate", n2["d"], gate_y)
    stub("gate", p2["d"], gate_y)

    outer = side * RAIL_X
    inner = side * DRIVER_X
    wire("Metal4", inner, vss_y, outer, vss_y)
    wire("Metal4", inner, vdd_y, outer, vdd_y)
    wire("Metal4", inner, gate_off_y, outer + side * 1.0, gate_off_y)
    for level, offset in ((vss_y, 0.0), (vdd_y, -1.0), (gate_off_y, 1.0)):
        via(outer + side * offset, level, "Metal3", "Metal4")
    edge = side * (RAIL_X + 2.0)
    wire("Metal4", inner, control_y, edge, control_y)
    label("Metal4", port, edge - side * 0.3, control_y, 0.2)
    return lanes


def bank_slice(y, port, units, wcap, lcap, drive, side):
    plate_y = y + 0.3
    vss_y, vdd_y, control_y, control_b_y, gate_y, gate_off_y = driver(side, y, drive, port)
    first = y + 1.0
    levels = [unit(first + k * STRIP, k % 4 == 0) for k in range(units)]
    top_y = first + (units - 1) * STRIP + 0.66

    # plate, gate and control buses of the slice
    for x in (-PLATE_X, PLATE_X):
        wire("Metal3", x, plate_y, x, top_y, 0.3)
        via(x, plate_y, "Metal3", "Metal4")
    wire("Metal3", 0, min(levels), 0, max(gate_y, max(levels)), 0.3)
    via(0, gate_y, "Metal3", "Metal4")
    for x in (-CONTROL_X, CONTROL_X):
        wire("Metal3", x, control_b_y, x, max(top_y, control_b_y + 0.5), 0.3)
        via(x, control_b_y, "Metal3", "Metal4")

    # driver outputs run in to the axis and across both control buses
    outer = side * (RAIL_X - 2.0)
    wire("Metal4", outer, gate_y, 0, gate_y)
    wire("Metal4", outer, control_b_y, -side * CONTROL_X, control_b_y)

    # plates under the tank buses, bottom plates out to the plate buses
    cap_bottom = y + 1.4
    for sign in (-1, 1):
        inner = sign * CAP_X
        x0 = inner if sign > 0 else inner - lcap
        cmim(dict(w=wcap, l=lcap), x0, cap_bottom, rotate=True)
        tab_x = sign * (CAP_X - 1.2)
        rect("Metal5", sign * (CAP_X - 1.65), plate_y - 0.4, sign * (CAP_X - 0.3), cap_bottom + 1.5)
        via(tab_x, plate_y, "Metal4", "Metal5", 2, 1)
        wire("Metal4", sign * PLATE_X, plate_y, tab_x, plate_y)
    height = max(first - y + units * STRIP, 1.4 + wcap + 0.6 + 0.6, 0.3 + LANES * LANE + 0.6 + 2 * drive + 3.2)
    return y + height


def build():
    # drivers alternate sides so that both tank buses see the same wiring
    y = 0.0
    for index, (_, port, units, wcap, lcap, drive) in enumerate(SLICES):
        y = bank_slice(y, port, units, wcap, lcap, drive, -1 if index % 2 == 0 else 1)
    bank_top = y + 1.0

    # vdd, vss and gate_off rails at both outer edges
    for side in (-1, 1):
        for offset in (-1.0, 0.0, 1.0):
            x = side * (RAIL_X + offset)
            wire("Metal3", x, 0, x, bank_top + 40, 0.6)

    core(bank_top)


def core(y0):
    """Tank straps, the caps row, the trunks and the pair row above the bank."""
    strap_y = y0 + 1.0
    cap_y = strap_y + 3.5
    trunk_y = cap_y + 23.0
    nets = ["tank_b", "tank_a", "gate_p", "gate_n", "vbn", "gate_d", "var_a", "var_b", "vtune", "vdd", "vss",
            "gate_off"]
    trunk = {net: trunk_y + k * TRUNK for k, net in enumerate(nets)}
    device_y = trunk_y + len(nets) * TRUNK + 2.0
    bus_top = trunk["tank_a"] + 1.5

    # tank buses and straps on TopMetal1
    for sign, net in ((-1, "tank_a"), (1, "tank_b")):
        x = sign * BUS_X
        rect("TopMetal1", x - BUS_WIDTH / 2, 0, x + BUS_WIDTH / 2, bus_top)
        via(x, trunk[net], "Metal4", "TopMetal1", 2, 2)
        label("TopMetal1", net, x, bus_top - 1.0, 1.0)

    # caps row under one TopMetal1 plate a side, which avoids notches between the top plates
    rect("TopMetal1", -61.6, strap_y, -1.2, cap_y + 20.01)
    rect("TopMetal1", 1.2, strap_y, BUS_X + BUS_WIDTH / 2, cap_y + 20.01)

    # caps row: tank_a plates on the left, tank_b plates on the right. Cd sits left of Cbal because a tab at
    # Cbal's place would cross the Metal5 pad of the tank_a bus via.
    row = [("Cva", CVAR, "tank_a", "var_a", -61.0), ("Cd", CD, "tank_a", "gate_d", -46.35),
           ("Cbal", CBAL, "tank_a", "vss", -36.0), ("Ccn", CCN, "tank_a", "gate_n", -27.4),
           ("Cfix", CFIX, "tank_a", "tank_b", -9.9),
           ("Ccp", CCP, "tank_b", "gate_p", 3.0), ("Cvb", CVAR, "tank_b", "var_b", 24.0)]
    for _, size, _, lower, x in row:
        plate = cmim(size, x, cap_y)["top"]
        tab_x = plate.left + 0.7
        rect("Metal5", tab_x - 0.7, plate.top, tab_x + 0.7, trunk[lower] + 0.4)
        via(tab_x, trunk[lower], "Metal4", "Metal5", 2, 1)
        stubs.append((lower, tab_x))

    # pair, dummy and varactors in one row, source resistors above the pair
    pins = {}
    pins["Mp"] = mos("pmos", PMOS_PAIR, db.DTrans(-17.6, device_y), bar=1.2)
    pins["Mn"] = mos("nmos", NMOS_PAIR, db.DTrans(2.4, device_y), bar=1.2)
    pins["Md"] = mos("nmos", MD, db.DTrans(-29.0, device_y))
    pins["Mva"] = mos("nmos", MVAR, db.DTrans(-38.0, device_y))
    pins["Mvb"] = mos("nmos", MVAR, db.DTrans(28.0, device_y))
    finger_p = PMOS_PAIR["w"] / PMOS_PAIR["ng"]
    finger_n = NMOS_PAIR["w"] / NMOS_PAIR["ng"]
    rs1 = rppd(RS1, db.DTrans(pins["Mp"]["s"].right - RS1["w"], device_y + finger_p + 1.5))
    rs2 = rppd(RS2, db.DTrans(pins["Mn"]["s"].left - 2.0, device_y + finger_n + 1.5))

    nwell = pins["Mp"]["box"].enlarged(1.2, 1.0)
    rect("NWell", nwell.left - 2.0, nwell.bottom, nwell.right, nwell.top)
    ntap = tap("ntap1", nwell.left - 1.6, device_y + 1.0)
    ptap_n = tap("ptap1", pins["Mn"]["box"].right + 1.2, device_y + 1.0)
    ptap_v = tap("ptap1", pins["Mvb"]["box"].right + 1.2, device_y + 1.0)
    ptap_d = tap("ptap1", -32.0, device_y + 1.0)

    # gate_off level: diode NMOS and long PMOS pull-up
    pins["Ml1"] = mos("nmos", ML1, db.DTrans(ptap_v.right + 2.2, device_y))
    pins["Ml2"] = mos("pmos", ML2, db.DTrans(pins["Ml1"]["box"].right + 3.2, device_y))
    well = pins["Ml2"]["box"].enlarged(1.0, 1.0)
    source = pins["Ml2"]["s"]
    ntap_pullup = tap("ntap1", source.center().x - 0.5, source.top + 0.6)
    rect("Metal1", source.left, source.top - 0.1, source.right, ntap_pullup.bottom + 0.1)
    rect("NWell", well.left, well.bottom, well.right, ntap_pullup.top + 0.5)

    # bias resistors in lanes above
    lane = device_y + finger_p + 5.0
    rbp = rppd(RBP, db.DTrans(db.DTrans.R270, -22.5, lane))
    rbn = rppd(RBN, db.DTrans(db.DTrans.R270, 3.5, lane))
    rva = rppd(RVAR, db.DTrans(db.DTrans.R270, -52.0, lane + 2.0))
    rvb = rppd(RVAR, db.DTrans(db.DTrans.R270, 8.0, lane + 2.0))
    rd = rppd(RD, db.DTrans(db.DTrans.R270, -47.5, lane + 4.0))

    # Mn's drain stub sits off the bar's centre, clear of Rvb's var_b stub that comes down across Mn.
    # Rs2's vss stub runs down on the vss rail.
    connections = [
        ("tank_a", pins["Mp"]["d"], None), ("tank_a", rbp["b"], None),
        ("tank_b", pins["Mn"]["d"], pins["Mn"]["d"].center().x + 1.5),
        ("gate_p", pins["Mp"]["g"], None), ("gate_p", rbp["a"], None),
        ("gate_n", pins["Mn"]["g"], None), ("gate_n", rbn["a"], None),
        ("vbn", rbn["b"], None),
        ("gate_d", pins["Md"]["g"], None), ("gate_d", rd["a"], None),
        ("vdd", pins["Md"]["s"], None), ("vdd", pins["Md"]["d"], None), ("vdd", rd["b"], None),
        ("vdd", rs1["b"], rs1["b"].left + 3.0), ("vdd", ntap, None),
        ("vbn", rva["b"], None), ("vbn", rvb["b"], None),
        ("var_a", pins["Mva"]["g"], None), ("var_a", rva["a"], None),
        ("var_b", pins["Mvb"]["g"], None), ("var_b", rvb["a"], None),
        ("vtune", pins["Mva"]["s"], None), ("vtune", pins["Mva"]["d"], None),
        ("vtune", pins["Mvb"]["s"], None), ("vtune", pins["Mvb"]["d"], None),
        ("vss", rs2["b"], RAIL_X), ("vss", ptap_n, None), ("vss", ptap_v, None), ("vss", ptap_d, None),
        ("gate_off", pins["Ml1"]["g"], None), ("gate_off", pins["Ml1"]["d"], None), ("vss", pins["Ml1"]["s"], None),
        ("gate_off", pins["Ml2"]["d"], None), ("vss", pins["Ml2"]["g"], None), ("vdd", ntap_pullup, None),
    ]
    for net, pin, x in connections:
        stub(net, pin, trunk[net], x)

    # trunks from end to end of their pins, supplies out to the rails
    spans = {}
    for net, x in stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans["tank_a"] = (-BUS_X, spans["tank_a"][1])
    spans["tank_b"] = (spans["tank_b"][0], BUS_X)
    spans["vdd"] = (-(RAIL_X - 1.0), RAIL_X - 1.0)
    spans["vss"] = (-RAIL_X, RAIL_X)
    spans["gate_off"] = (-(RAIL_X + 1.0), RAIL_X + 1.0)
    for net, level in trunk.items():
        if net in spans:
            low, high = spans[net]
            wire("Metal4", low - 0.3, level, high + 0.3, level)
    for side in (-1, 1):
        wire("Metal3", side * (TIE_X + 0.39), 0, side * (TIE_X + 0.39), trunk["vss"])
        via(side * (TIE_X + 0.39), trunk["vss"], "Metal3", "Metal4")
        via(side * RAIL_X, trunk["vss"], "Metal3", "Metal4")
        via(side * (RAIL_X - 1.0), trunk["vdd"], "Metal3", "Metal4")
        via(side * (RAIL_X + 1.0), trunk["gate_off"], "Metal3", "Metal4")
    edge = RAIL_X + 2.0
    for net in ("vbn", "vtune", "vdd", "vss"):
        wire("Metal4", spans[net][1], trunk[net], edge, trunk[net])
        label("Metal4", net, edge - 0.3, trunk[net], 0.2)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build()
    layout.write(str(out))
    box = top.dbbox()
    print(f"vco_core: {box.width():.1f} x {box.height():.1f} um, written to {out}")


if __name__ == "__main__":
    main()
