# ============================================================================
# draw.py  dabram bitcell, sense column, driver and core layout
# ============================================================================
import os

import pya

OUTPUT = os.environ.get("LAYOUT_OUT", "build/layout/dabram_core.gds")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
          "psd": (14, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "via1": (19, 0), "nwell": (31, 0),
          "metal3": (30, 0), "metal3_pin": (30, 2), "via2": (29, 0), "metal4": (50, 0), "via3": (49, 0)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
devices = {}


# ---------------------------------------------------------------- drawing helpers
def device(kind, width):
    key = (kind, width)
    if key not in devices:
        devices[key] = layout.create_cell(kind, "SG13_dev", {"w": width, "l": "0.13u", "ng": "1"})
    return devices[key]


def place(cell, kind, width, x, y):
    cell.insert(pya.CellInstArray(device(kind, width).cell_index(), pya.Trans(x, y)))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(x1, y1, x2, y2))


def contact(cell, x, y):
    box(cell, "cont", x - 80, y - 80, x + 80, y + 80)


def poly_contact(cell, x, y, across=False):
    box(cell, "poly", x - 150, y - 150, x + 150, y + 150)
    contact(cell, x, y)
    if across:
        box(cell, "metal1", x - 130, y - 80, x + 130, y + 80)
    else:
        box(cell, "metal1", x - 80, y - 130, x + 80, y + 130)


def via1(cell, x, y, pad=(310, 310)):
    box(cell, "via1", x - 95, y - 95, x + 95, y + 95)
    if pad[0]:
        box(cell, "metal1", x - pad[0] // 2, y - pad[1] // 2, x + pad[0] // 2, y + pad[1] // 2)
    box(cell, "metal2", x - 100, y - 145, x + 100, y + 145)


def via2(cell, x, y):
    box(cell, "via2", x - 95, y - 95, x + 95, y + 95)
    box(cell, "metal2", x - 100, y - 145, x + 100, y + 145)
    box(cell, "metal3", x - 145, y - 100, x + 145, y + 100)


def via3(cell, x, y):
    box(cell, "via3", x - 95, y - 95, x + 95, y + 95)
    box(cell, "metal3", x - 145, y - 100, x + 145, y + 100)
    box(cell, "metal4", x - 100, y - 145, x + 100, y + 145)


def label(cell, name, text, x, y):
    pin = {"metal1": "metal1_pin", "metal2": "metal2_pin", "metal3": "metal3_pin"}[name]
    cell.shapes(layer[name]).insert(pya.Text(text, pya.Trans(x, y)))
    box(cell, pin, x - 50, y - 50, x + 50, y + 50)


# ---------------------------------------------------------------- bitcell
# The latch is mirrored about LATCH_C. The read stack runs VSS, RF, RD, RA
# and ends in the RBL contact, so RBL lies 0.6 um from every other Metal2
# line and 1.4 um from the mirrored column's RBL. Apart from that pair, only
# rails face a neighbouring cell: VSS on Metal2 at the WBL edge and on Metal3
# at both horizontal edges.
CELL_W, CELL_H = 5615, 2480
LATCH_X = 465
LATCH_C = LATCH_X + 1230
ROW_A, ROW_B = 1050, 1530
READ_X, READ_Y = 3135, 775
PMOS_Y = 1820
TRACK_Y = {"RWL": 490, "WWL": 1160, "VVDD": 2070}
BITLINE_X = {"WBL": 410, "WBLB": 2980, "RBL": 4815}
ACROSS, UPRIGHT, TALL, SQUARE = (290, 210), (210, 290), (210, 430), (310, 310)


def mirror_x(x):
    return 2 * LATCH_C - x


def draw_bitcell():
    cell = layout.create_cell("dabram_bitcell")
    w, h, x0 = CELL_W, CELL_H, LATCH_X

    # latch devices, one diffusion from WBL to WBLB
    place(cell, "nmos", "0.26u", x0, 410)               # WA_L
    place(cell, "nmos", "0.36u", x0 + 570, 380)         # PD_L
    place(cell, "nmos", "0.36u", x0 + 1080, 380)        # PD_R
    place(cell, "nmos", "0.26u", x0 + 1590, 410)        # WA_R
    place(cell, "pmos", "0.15u", x0 + 510, PMOS_Y)      # PU_L
    place(cell, "pmos", "0.15u", x0 + 1080, PMOS_Y)     # PU_R

    # read stack and keeper
    place(cell, "nmos", "0.3u", READ_X, READ_Y)         # RF
    place(cell, "nmos", "0.3u", READ_X + 510, READ_Y)   # RD
    place(cell, "nmos", "0.3u", READ_X + 1020, READ_Y)  # RA
    place(cell, "pmos", "0.15u", READ_X + 480, PMOS_Y)  # RK

    # ties on the left edge, shared with the mirrored column
    box(cell, "activ", -150, 370, 150, 790)
    box(cell, "psd", -180, 230, 180, 930)
    contact(cell, 0, 580)
    box(cell, "metal1", -80, 0, 80, 710)
    box(cell, "activ", -150, PMOS_Y, 150, PMOS_Y + 420)
    contact(cell, 0, PMOS_Y + 210)
    box(cell, "metal1", -80, PMOS_Y + 80, 80, h)
    box(cell, "nwell", -400, READ_Y + 610, w + 400, h + 400)

    # PMOS implant joined across the top edge with the mirrored row
    box(cell, "psd", x0 + 330, PMOS_Y, x0 + 2130, h + 100)
    box(cell, "psd", READ_X + 300, PMOS_Y, READ_X + 1530, h + 100)

    # rails, drawn whole across each edge
    box(cell, "metal1", -160, -160, w + 160, 160)
    box(cell, "metal1", -160, h - 160, w + 160, h + 160)
    box(cell, "metal3", -145, -100, w + 145, 100)
    box(cell, "metal3", -145, h - 100, w + 145, h + 100)
    box(cell, "metal2", -100, -145, 100, h + 145)
    via1(cell, 0, 0, (0, 0))
    via2(cell, 0, 0)
    via1(cell, 3815, h, (0, 0))
    via2(cell, 3815, h)
    box(cell, "metal2", 3615, h - 180, 4015, h + 180)

    # latch sources
    box(cell, "metal1", LATCH_C - 80, 0, LATCH_C + 80, 400)
    via1(cell, LATCH_C, PMOS_Y + 150, ACROSS)
    box(cell, "metal1", LATCH_C - 175, PMOS_Y + 20, LATCH_C + 175, PMOS_Y + 280)
    via2(cell, LATCH_C, TRACK_Y["VVDD"])
    box(cell, "metal2", LATCH_C - 130, PMOS_Y, LATCH_C + 130, h - 105)

    # inverter gate lines
    box(cell, "poly", x0 + 880, 900, x0 + 1040, PMOS_Y - 80)
    box(cell, "poly", mirror_x(x0 + 1040), 900, mirror_x(x0 + 880), PMOS_Y - 80)

    # storage nodes, mirrored
    for left in (x0 + 640, mirror_x(x0 + 800)):
        box(cell, "metal1", left, 700, left + 160, PMOS_Y + 100)
    box(cell, "metal1", x0 + 580, PMOS_Y + 20, x0 + 800, PMOS_Y + 280)
    box(cell, "metal1", mirror_x(x0 + 800), PMOS_Y + 20, mirror_x(x0 + 580), PMOS_Y + 280)

    # cross-couple: Q to the right gate on row A, QB to the left gate on row B
    q_contact, qb_contact = mirror_x(x0 + 1060), x0 + 1060
    poly_contact(cell, q_contact, ROW_A)
    box(cell, "metal1", x0 + 640, ROW_A - 80, q_contact + 80, ROW_A + 80)
    poly_contact(cell, qb_contact, ROW_B)
    box(cell, "metal1", qb_contact - 80, ROW_B - 80, READ_X + 450, ROW_B + 80)

    # Q carries the mirror image of QB's run past the write wordline stack,
    # so that a WWL edge kicks both nodes alike
    box(cell, "metal1", mirror_x(mirror_x(x0 + 800) + 620), ROW_B - 80, x0 + 800, ROW_B + 80)

    # write wordline, one stack over each access gate
    for x in (x0 + 355, mirror_x(x0 + 355)):
        poly_contact(cell, x, ROW_A)
        via1(cell, x, ROW_A, UPRIGHT)
        outer = x - 230 if x < LATCH_C else x + 230
        box(cell, "metal1", min(x, outer) - 105, ROW_A - 145, max(x, outer) + 105, ROW_A + 145)
        inner = x + 260 if x < LATCH_C else x - 260
        box(cell, "metal2", min(x, inner) - 100, ROW_A - 145, max(x, inner) + 100, ROW_A + 255)
        via2(cell, x, TRACK_Y["WWL"])
    for gate in (x0 + 370, mirror_x(x0 + 500)):
        box(cell, "poly", gate, 860, gate + 130, ROW_A)

    # bitline contacts
    for name, contact_x in (("WBL", x0 + 150), ("WBLB", mirror_x(x0 + 150))):
        x = BITLINE_X[name]
        via1(cell, contact_x, 545, UPRIGHT)
        box(cell, "metal1", contact_x - 155, 400, contact_x + 155, 700)
        box(cell, "metal2", min(x, contact_x) - 100, 400, max(x, contact_x) + 100, 690)
    via1(cell, BITLINE_X["RBL"], READ_Y + 150, (0, 0))
    box(cell, "metal1", BITLINE_X["RBL"] - 150, READ_Y, BITLINE_X["RBL"] + 150, READ_Y + 300)
    for x in BITLINE_X.values():
        box(cell, "metal2", x - 100, 0, x + 100, h)

    # read stack: VSS down, RWL joined in poly under RD, QB on RD and RK
    rf_gate, rd_gate, ra_gate = READ_X + 340, READ_X + 850, READ_X + 1360
    box(cell, "metal1", READ_X + 70, 0, READ_X + 230, READ_Y + 20)
    box(cell, "poly", rf_gate, 260, rf_gate + 130, READ_Y)
    box(cell, "poly", ra_gate, 260, ra_gate + 130, READ_Y)
    box(cell, "poly", rf_gate, 260, ra_gate + 130, 390)
    poly_contact(cell, ra_gate - 50, TRACK_Y["RWL"], across=True)
    box(cell, "metal1", 3760, TRACK_Y["RWL"] - 80, ra_gate + 50, TRACK_Y["RWL"] + 80)
    via1(cell, 3905, TRACK_Y["RWL"], ACROSS)
    via2(cell, 3905, TRACK_Y["RWL"])
    box(cell, "metal2", 3805, 130, 4005, 850)
    box(cell, "poly", rd_gate, READ_Y + 300, rd_gate + 130, PMOS_Y)
    poly_contact(cell, rd_gate - 50, 1385)
    box(cell, "metal1", READ_X + 290, 1305, READ_X + 450, ROW_B + 80)
    box(cell, "metal1", READ_X + 290, 1305, rd_gate + 30, 1465)

    # F is left floating, its pad grown to the minimum area
    box(cell, "metal1", READ_X + 470, READ_Y, READ_X + 850, READ_Y + 300)

    # X from the stack to the keeper, keeper source up to VDD
    box(cell, "metal1", READ_X + 1090, READ_Y + 280, READ_X + 1280, PMOS_Y + 100)
    box(cell, "metal1", READ_X + 550, PMOS_Y + 20, READ_X + 710, h)

    # word and row lines
    for y in TRACK_Y.values():
        box(cell, "metal3", 0, y - 100, w, y + 100)

    # ports
    for text, name, x, y in (("WBL", "metal2", BITLINE_X["WBL"], 1700), ("WBLB", "metal2", BITLINE_X["WBLB"], 1700),
                             ("RBL", "metal2", BITLINE_X["RBL"], 1700), ("WWL", "metal3", 300, TRACK_Y["WWL"]),
                             ("RWL", "metal3", 300, TRACK_Y["RWL"]), ("VVDD", "metal3", 300, TRACK_Y["VVDD"]),
                             ("VDD", "metal1", 2500, h - 80), ("VSS", "metal1", 2500, 80)):
        label(cell, name, text, x, y)
    return cell


# ---------------------------------------------------------------- write driver
# Bitline drivers on the left and right, the D inverter between them. D
# crosses the DB line on Metal2.
WDRV_H = 3815


def draw_wdrv():
    cell = layout.create_cell("dabram_wdrv")
    w, h = CELL_W, WDRV_H

    # devices
    place(cell, "nmos", "0.6u", 350, 400)      # BN
    place(cell, "nmos", "0.2u", 1370, 550)     # IN
    place(cell, "nmos", "0.6u", 2450, 400)     # BBN
    place(cell, "pmos", "1.2u", 350, 2235)     # BP
    place(cell, "pmos", "0.4u", 1370, 2235)    # IP
    place(cell, "pmos", "1.2u", 2450, 2235)    # BBP

    # wells and ties
    box(cell, "nwell", 0, 1400, w, h)
    box(cell, "psd", 2270, h - 110, 3440, h)
    box(cell, "activ", 3750, 400, 4350, 700)
    box(cell, "psd", 3700, 370, 4400, 730)
    contact(cell, 4050, 550)
    box(cell, "metal1", 3970, 0, 4130, 680)
    box(cell, "activ", 3750, 2235, 4350, 2535)
    contact(cell, 4050, 2385)
    box(cell, "metal1", 3970, 2255, 4130, h)

    # supply rails, half of each in this cell
    box(cell, "metal1", 0, 0, w, 160)
    box(cell, "metal1", 0, h - 160, w, h)
    for x in (1010, 1520, 2600):
        box(cell, "metal1", x - 80, 0, x + 80, 600)
        box(cell, "metal1", x - 80, 2400, x + 80, h)

    # gate lines
    box(cell, "poly", 690, 1150, 820, 2100)     # DB: BN, BP
    box(cell, "poly", 1710, 950, 1870, 2100)    # D: IN, IP
    box(cell, "poly", 2790, 1150, 2920, 2100)   # D: BBN, BBP

    # DB from the inverter to the left driver
    poly_contact(cell, 840, 1310)
    box(cell, "metal1", 760, 1230, 2170, 1390)
    box(cell, "metal1", 1950, 570, 2170, 2400)

    # D on Metal2 across the DB line
    box(cell, "poly", 1450, 1640, 1870, 1940)
    box(cell, "poly", 2410, 1640, 2920, 1940)
    for x in (1600, 2560):
        poly_contact(cell, x, 1790)
        via1(cell, x, 1790, TALL)
    box(cell, "metal2", 1500, 1690, 2660, 1890)

    # bitlines, WBL via off the edge as in the bitcell
    box(cell, "metal1", 420, 1000, 580, 2235)
    box(cell, "metal1", 265, 555, 580, 845)
    via1(cell, BITLINE_X["WBL"], 700, (0, 0))
    box(cell, "metal1", 3030, 1000, 3190, 2235)
    box(cell, "metal1", 2875, 555, 3190, 845)
    via1(cell, BITLINE_X["WBLB"], 700, (0, 0))
    for name in ("WBL", "WBLB"):
        box(cell, "metal2", BITLINE_X[name] - 100, 0, BITLINE_X[name] + 100, h)

    # ports
    for text, name, x, y in (("D", "metal2", 2100, 1790), ("WBL", "metal2", BITLINE_X["WBL"], 1500),
                             ("WBLB", "metal2", BITLINE_X["WBLB"], 1500),
                             ("VDD", "metal1", 2500, h - 80), ("VSS", "metal1", 2500, 80)):
        label(cell, name, text, x, y)
    return cell


# ---------------------------------------------------------------- sense column
# Three slices, each an NMOS row under a PMOS row, stacked with alternate
# flips so that neighbours share their rails. Gate contacts sit in the gap
# between the rows (rows A and B) or outside them (rows C and D). Nets
# between slices run on Metal2 tracks, clear of the WBL and WBLB lines that
# pass through on Metal2. SB alone runs on Metal4 from the latch slice to
# the input stack, because RBL and SAEB hold the Metal2 under it.
TRACK = {"SAEDB": 2175, "SAED": 3265, "SAEB": 3880}
SB_X = 3900
STRAP = {"VDD": 4550, "VSS": 4985}
# The slices are drawn in the first core's coordinates and placed 280 nm to
# the right, which opens the WBL track on the left.
SENSE_SHIFT = 280
LEFT, RIGHT = -SENSE_SHIFT, CELL_W - SENSE_SHIFT


def levels(wn, wp, lower=False, upper=False, tall_b=False, tall_d=False):
    level = {"nb": 820 if lower else 380, "yC": 510}
    level["yn"] = level["nb"] + max(wn, 300) // 2
    level["nt"] = level["nb"] + max(wn, 300)
    level["yA"] = level["nt"] + 440
    level["yB"] = level["yA"] + (500 if tall_b else 420)
    level["pb"] = level["yB"] + (395 if tall_b else 290)
    level["yp"] = level["pb"] + max(wp, 300) // 2
    level["pt"] = level["pb"] + max(wp, 300)
    level["yD"] = level["pt"] + (400 if tall_d else 310)
    level["h"] = level["yD"] + (595 if tall_d else 510) if upper else level["pt"] + 380
    return level


def chain(cell, kind, y, x, widths, step=1):
    """Devices in series from the contact at x; returns contact and gate positions."""
    contacts, gates = [x], []
    for width in widths:
        pitch = 255 if width >= 300 else 285
        gates.append(x + step * pitch)
        x += step * 2 * pitch
        contacts.append(x)
        left = min(contacts[-1], contacts[-2])
        place(cell, kind, f"{width / 1000:g}u", left - 150, y - max(width, 300) // 2)
    return contacts, gates


def rails_and_wells(cell, level):
    h = level["h"]
    box(cell, "metal1", LEFT, 0, RIGHT, 160)
    box(cell, "metal1", LEFT, h - 160, RIGHT, h)
    box(cell, "nwell", LEFT, level["nt"] + 310, RIGHT, h)


def tie(cell, x1, x2, y, top, psd=None):
    """Substrate tie (top 0) or well tie (top at the VDD rail) on a strap."""
    middle = (x1 + x2) // 2
    box(cell, "activ", x1, y - 150, x2, y + 150)
    if psd:
        box(cell, "psd", psd[0], y - psd[2], psd[1], y + psd[2])
    contact(cell, middle, y)
    box(cell, "metal1", middle - 80, min(y - 130, top), middle + 80, max(y + 130, top))


def supply(cell, x, y, level, down):
    if down:
        box(cell, "metal1", x - 80, 0, x + 80, y)
    else:
        box(cell, "metal1", x - 80, y, x + 80, level["h"])


def stub(cell, x1, x2, y):
    box(cell, "metal1", min(x1, x2), y - 80, max(x1, x2), y + 80)


def riser(cell, x, y1, y2, width=160):
    box(cell, "metal1", x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))


def common_gate(cell, xn, xp, level):
    low, high = min(xn, xp) - 65, max(xn, xp) + 65
    box(cell, "poly", xn - 65, level["yn"], xn + 65, level["nt"] + 200)
    box(cell, "poly", xp - 65, level["pb"] - 200, xp + 65, level["yp"])
    box(cell, "poly", low, level["nt"] + 150, high, level["pb"] - 150)


def gate_contact(cell, gate_x, y, edge=None, contact_x=None, across=False):
    """Gate contact on row y, reached from the device edge and jogged to contact_x."""
    contact_x = gate_x if contact_x is None else contact_x
    if edge is not None:
        box(cell, "poly", gate_x - 65, min(edge, y), gate_x + 65, max(edge, y))
    box(cell, "poly", min(gate_x - 65, contact_x - 150), y - 150, max(gate_x + 65, contact_x + 150), y + 150)
    poly_contact(cell, contact_x, y, across)


def node_pad(cell, x, y):
    box(cell, "metal1", x - 155, y - 150, x + 155, y + 150)


def pad(cell, name, x, y, width, height):
    box(cell, name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def jumper(cell, x1, y1, x2, y2):
    """Metal3 from one via stack to another, across the Metal2 tracks."""
    box(cell, "metal3", min(x1, x2) - 145, y1 - 100, max(x1, x2) + 145, y1 + 100)
    box(cell, "metal3", x2 - 100, min(y1, y2) - 100, x2 + 100, max(y1, y2) + 100)


def track(cell, net, y, edge):
    x = TRACK[net]
    box(cell, "metal2", x - 100, min(y - 145, edge), x + 100, max(y + 145, edge))


def slice_latch():
    """Precharge, pass gate, sense latch and its clocked feedback."""
    cell = layout.create_cell("dabram_sense_latch")
    level = levels(300, 600, lower=True, upper=True, tall_d=True)
    rails_and_wells(cell, level)
    yn, yA, yB, yp, yC, yD, h = (level[key] for key in ("yn", "yA", "yB", "yp", "yC", "yD", "h"))

    # devices
    chain(cell, "pmos", yp, 300, [600])                # SP
    chain(cell, "pmos", yp, 1320, [150, 150])          # FP1, FP2
    chain(cell, "pmos", yp, 2970, [300])               # TP
    chain(cell, "pmos", yp, 3990, [600])               # PC
    chain(cell, "nmos", yn, 270, [150])                # SN
    chain(cell, "nmos", yn, 1920, [300])               # TN
    chain(cell, "nmos", yn, 2940, [150, 150])          # FN2, FN1
    node_pad(cell, 1890, yp)
    node_pad(cell, 3510, yn)

    # ties and supplies
    # Implants near an edge run to it and merge with the mirrored neighbour's,
    # which would otherwise stand under 0.31 um away (pSD.b).
    tie(cell, 4440, 4800, yn, 0, (4410, RIGHT, 250))
    box(cell, "activ", 4440, yn - 170, 4800, yn + 170)
    tie(cell, 2300, 2900, yD, h)
    box(cell, "psd", 4650, yp - 600, RIGHT, yp + 600)
    for x in (810, 1320, 4500):
        supply(cell, x, yp, level, False)
    for x in (840, 4080):
        supply(cell, x, yn, level, True)

    # RBL from the array, over WBLB on Metal3
    rbl = BITLINE_X["RBL"] - SENSE_SHIFT
    box(cell, "metal2", rbl - 100, 0, rbl + 100, yC + 145)
    box(cell, "metal2", 3890, yC - 145, rbl + 100, yC + 145)
    box(cell, "metal2", 3890, yC, 4090, yp)
    stub(cell, 3400, 4070, yp)
    via1(cell, 3990, yp, ACROSS)
    via2(cell, 3990, yn)
    jumper(cell, 1920, yn, 3990, yn)
    via1(cell, 1920, yn, SQUARE)
    via2(cell, 1920, yn)
    pad(cell, "metal2", 1920, yn, 380, 380)

    # S: pass gate, feedback and latch input
    box(cell, "metal1", 2350, yn - 130, 3020, yn + 130)
    box(cell, "metal1", 2350, yn, 2780, yn + 300)
    box(cell, "metal1", 2380, yp - 130, 3050, yp + 130)
    box(cell, "metal1", 2620, yp - 300, 3050, yp)
    riser(cell, 2700, yn, yp)
    common_gate(cell, 555, 555, level)
    gate_contact(cell, 555, yA, None, 825)
    stub(cell, 825, 2700, yA)

    # SB: latch output to the feedback gates, down to the output latch on Metal4
    box(cell, "metal1", 190, yn, 380, yp)
    box(cell, "metal1", 190, yB - 80, 1605, yB + 80)
    gate_contact(cell, 1605, yB, yp)
    gate_contact(cell, 3795, yA, yn)
    stub(cell, 3795, 4450, yA)
    via1(cell, 4450, yA, SQUARE)
    via2(cell, 4450, yA)
    pad(cell, "metal2", 4450, yA, 200, 720)
    jumper(cell, 4450, yA, 1440, yB)
    via2(cell, 1440, yB)
    via1(cell, 1440, yB, ACROSS)
    pad(cell, "metal2", 1440, yB, 200, 720)
    via3(cell, SB_X, yA)

    # enables: TN with FP2 on SAEDB, FN2 with TP on SAED
    common_gate(cell, 2175, 2175, level)
    poly_contact(cell, 2175, yB)
    via1(cell, 2175, yB, SQUARE)
    track(cell, "SAEDB", yB, h)
    common_gate(cell, 3225, 3225, level)
    poly_contact(cell, 3225, yA)
    stub(cell, 3225, TRACK["SAED"], yA)
    via1(cell, TRACK["SAED"], yA, SQUARE)
    track(cell, "SAED", yA, h)

    # precharge gate from the PREB line
    gate_contact(cell, 4245, yD, yp, 3990)
    via1(cell, 3990, yD, SQUARE)
    via2(cell, 3990, yD)
    pad(cell, "metal2", 3990, yD, 380, 380)
    box(cell, "metal3", LEFT, yD - 100, RIGHT, yD + 100)
    return cell, level, {"PREB": yD, "SB_TOP": yA}


def slice_enable():
    """Enable chain SAE to SAEB, SAED and SAEDB, with substrate and well ties."""
    cell = layout.create_cell("dabram_sense_enable")
    level = levels(400, 400, lower=True, upper=True)
    rails_and_wells(cell, level)
    yn, yA, yB, yp, yC, yD, h = (level[key] for key in ("yn", "yA", "yB", "yp", "yC", "yD", "h"))

    # devices
    chain(cell, "nmos", yn, 1950, [150])               # EN3
    chain(cell, "nmos", yn, 3030, [200])               # EN2
    chain(cell, "nmos", yn, 4110, [400])               # EN1
    chain(cell, "pmos", yp, 1980, [300])               # EP3
    chain(cell, "pmos", yp, 3060, [400])               # EP2
    chain(cell, "pmos", yp, 4080, [200])               # EP1
    for x in (2520, 3600, 4620):
        supply(cell, x, yn, level, True)
    for x in (2490, 3570, 4650):
        supply(cell, x, yp, level, False)

    # ties
    tie(cell, 300, 750, yn, 0, (LEFT, 780, 250))
    tie(cell, 300, 750, yp, h)

    # SAE line to the first stage
    common_gate(cell, 4365, 4365, level)
    gate_contact(cell, 4365, yA, None, 4630)
    via1(cell, 4630, yA, SQUARE)
    via2(cell, 4630, yA)
    pad(cell, "metal2", 4630, yA, 200, 720)
    box(cell, "metal3", LEFT, yA - 100, RIGHT, yA + 100)

    # SAEB to the second stage and down
    riser(cell, 4095, yn, yp, 190)
    common_gate(cell, 3315, 3315, level)
    gate_contact(cell, 3315, yB, None, 3585, across=True)
    box(cell, "metal1", 3585, yB - 105, 4095, yB + 105)
    via1(cell, TRACK["SAEB"], yB, ACROSS)
    track(cell, "SAEB", yB, 0)

    # SAED to the last stage and through
    # The SAED via sits 60 nm under row A to clear the SAEB gate contact.
    riser(cell, 3045, yn, yp, 190)
    common_gate(cell, 2235, 2235, level)
    gate_contact(cell, 2235, yA, None, 2505)
    stub(cell, 2505, TRACK["SAED"], yA)
    via1(cell, TRACK["SAED"], yA - 60, SQUARE)
    box(cell, "metal1", 2950, yA - 215, TRACK["SAED"] + 155, yA + 95)
    box(cell, "metal2", TRACK["SAED"] - 100, 0, TRACK["SAED"] + 100, h)

    # SAEDB up to the pass gate
    riser(cell, 1965, yn, yp, 190)
    stub(cell, 1965, 2175, yB)
    via1(cell, 2175, yB, ACROSS)
    track(cell, "SAEDB", yB, h)
    return cell, level, {"SAE": yA}


def slice_output():
    """Output latch (input stack, hold stack, storage inverter) and Q driver."""
    cell = layout.create_cell("dabram_sense_output")
    level = levels(600, 1200, lower=True, upper=True)
    rails_and_wells(cell, level)
    yn, yA, yB, yp, yC, yD, h = (level[key] for key in ("yn", "yA", "yB", "yp", "yC", "yD", "h"))

    # The PMOS narrower than QP stand on the gap edge of their row, which
    # keeps the QL and QLB risers short and leaves row E above them for the
    # split clock gates.
    yq, yl = level["pb"] + 225, level["pb"] + 300
    yE = level["pb"] + 600 + 310
    narrow = dict(level, yp=yq)

    # devices
    chain(cell, "nmos", yn, 370, [600])                # QN
    chain(cell, "nmos", yn, 1390, [300])               # LN
    chain(cell, "nmos", yn, 2410, [150, 150])          # HN1, HN2
    chain(cell, "nmos", yn, 4060, [600, 600])          # IN2, IN1
    chain(cell, "pmos", yp, 370, [1200])               # QP
    chain(cell, "pmos", yl, 1390, [600])               # LP
    chain(cell, "pmos", yq, 2410, [150, 150])          # HP1, HP2
    chain(cell, "pmos", yq, 4060, [400, 400])          # IP2, IP1
    for x in (2980, 4570):
        node_pad(cell, x, yn)
        node_pad(cell, x, yq)

    # supplies and the well tie
    for x in (880, 1900, 2410, 5080):
        supply(cell, x, yn, level, True)
    supply(cell, 880, yp, level, False)
    for x in (1900, 2410, 5080):
        supply(cell, x, yq, level, False)
    tie(cell, 2550, 3000, yD, h)

    # Q out
    riser(cell, 370, yn, yp)

    # QLB: storage inverter to the Q driver and the hold stack
    riser(cell, 1390, yn, yq)
    common_gate(cell, 625, 625, level)
    gate_contact(cell, 625, yB, None, 880, across=True)
    common_gate(cell, 2695, 2695, narrow)
    poly_contact(cell, 2695, yB, across=True)
    stub(cell, 880, 2695, yB)

    # QL: input and hold stacks to the storage inverter
    riser(cell, 3550, yn, yq)
    stub(cell, 3550, 4060, yn)
    stub(cell, 3550, 4060, yq)
    common_gate(cell, 1645, 1645, narrow)
    gate_contact(cell, 1645, yA, None, 1900, across=True)
    stub(cell, 1900, 3550, yA)

    # clocked gates, split: HN2 and IP2 on SAEB, HP2 and IN2 on SAED
    gate_contact(cell, 3265, yC, yn, across=True)
    gate_contact(cell, 3265, yE, yq, across=True)
    gate_contact(cell, 4315, yA, yn)
    gate_contact(cell, 4315, yE, yq, across=True)

    # SAED: HP2 under the track's end, IN2 over a Metal3 jumper
    box(cell, "metal2", TRACK["SAED"] - 100, 0, TRACK["SAED"] + 100, yE + 145)
    via1(cell, TRACK["SAED"], yE, SQUARE)
    via2(cell, TRACK["SAED"], yA)
    jumper(cell, TRACK["SAED"], yA, 4315, yA)
    via2(cell, 4315, yA)
    via1(cell, 4315, yA, SQUARE)
    pad(cell, "metal2", 4315, yA, 200, 720)

    # SAEB: HN2 on row C, IP2 on row E
    box(cell, "metal2", TRACK["SAEB"] - 100, 0, TRACK["SAEB"] + 100, yE + 145)
    via1(cell, TRACK["SAEB"], yC, ACROSS)
    stub(cell, 3265, TRACK["SAEB"], yC)
    via1(cell, TRACK["SAEB"], yE, UPRIGHT)
    stub(cell, TRACK["SAEB"], 4315, yE)

    # SB from Metal4 over SAEB's track to the input stack
    common_gate(cell, 4825, 4825, narrow)
    gate_contact(cell, 4825, yC, yn, 4710)
    via3(cell, SB_X, yC)
    box(cell, "metal3", SB_X - 145, yC - 100, 4595, yC + 100)
    via2(cell, 4450, yC)
    pad(cell, "metal2", 4450, yC, 200, 720)
    via1(cell, 4450, yC, ACROSS)
    box(cell, "metal1", 4450, yC - 105, 4710, yC + 105)
    return cell, level, {"Q": yn, "SB_BOTTOM": yC}


SENSE_RAILS = []


def draw_sense():
    cell = layout.create_cell("dabram_sense")
    slices = [slice_latch(), slice_enable(), slice_output()]

    # stack from the top, the first and last slices flipped so that rails are shared
    height = sum(level["h"] for _, level, _ in slices)
    top, lines, rails = height, {}, []
    for index, (part, level, wires) in enumerate(slices):
        flipped = index % 2 == 0
        if flipped:
            place_at = pya.Trans(pya.Trans.M0, SENSE_SHIFT, top)
            absolute = lambda y, top=top: top - y
        else:
            place_at = pya.Trans(SENSE_SHIFT, top - level["h"])
            absolute = lambda y, base=top - level["h"]: base + y
        cell.insert(pya.CellInstArray(part.cell_index(), place_at))
        for net, y in wires.items():
            lines[net] = absolute(y)
        rails += [("VSS", absolute(0)), ("VDD", absolute(level["h"]))]
        SENSE_RAILS.extend(rails[-2:])
        top -= level["h"]

    # SB from the latch to the output latch
    x = SB_X + SENSE_SHIFT
    box(cell, "metal4", x - 100, lines["SB_BOTTOM"] - 145, x + 100, lines["SB_TOP"] + 145)

    # rails joined by straps on Metal4
    for net, y in sorted(set(rails), key=lambda item: item[1]):
        x = STRAP[net] + SENSE_SHIFT
        if y == 0:
            y += 400
            box(cell, "metal1", x - 105, 0, x + 105, 550)
        elif y == height:
            # below the RBL jog of the top slice
            y -= 1100
            box(cell, "metal1", x - 105, y - 150, x + 105, height)
        via1(cell, x, y, (0, 0))
        via2(cell, x, y)
        via3(cell, x, y)
        pad(cell, "metal2", x, y, 380, 380)
        pad(cell, "metal3", x, y, 380, 380)
    for x in STRAP.values():
        box(cell, "metal4", x + SENSE_SHIFT - 100, 400 - 145, x + SENSE_SHIFT + 100, height - 1100 + 145)

    # write bitlines pass through to the driver
    for name in ("WBL", "WBLB"):
        box(cell, "metal2", BITLINE_X[name] - 100, 0, BITLINE_X[name] + 100, height)

    # ports
    ports = {"RBL": ("metal2", BITLINE_X["RBL"], height - 200), "WBL": ("metal2", BITLINE_X["WBL"], height - 200),
             "WBLB": ("metal2", BITLINE_X["WBLB"], height - 200), "PREB": ("metal3", 300, lines["PREB"]),
             "SAE": ("metal3", 300, lines["SAE"]), "Q": ("metal1", 370 + SENSE_SHIFT, lines["Q"]),
             "VDD": ("metal1", 2500, 80), "VSS": ("metal1", 2500, height - 80)}
    for text, (name, x, y) in ports.items():
        label(cell, name, text, x, y)
    return cell, height, ports


# ---------------------------------------------------------------- tile
def mirrored(parent, child, columns, rows, x0=0, y0=0):
    for column in range(columns):
        for row in range(rows):
            mirror_x, mirror_y = column % 2, row % 2
            x = x0 + (column + mirror_x) * CELL_W
            y = y0 + (row + mirror_y) * CELL_H
            rotation = {(0, 0): pya.Trans.R0, (1, 0): pya.Trans.M90, (0, 1): pya.Trans.M0, (1, 1): pya.Trans.R180}
            parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation[mirror_x, mirror_y], x, y)))


bitcell = draw_bitcell()
wdrv = draw_wdrv()
sense, SENSE_H, SENSE_PORTS = draw_sense()
tile = layout.create_cell("dabram_tile")
mirrored(tile, bitcell, 2, 2)
for index in range(2):
    for text, x in BITLINE_X.items():
        label(tile, "metal2", f"{text}{index}", 2 * CELL_W - x if index else x, 1700)
    for text, name, y in (("WWL", "metal3", TRACK_Y["WWL"]), ("RWL", "metal3", TRACK_Y["RWL"]),
                          ("VVDD", "metal3", TRACK_Y["VVDD"]), ("VSS", "metal1", 0)):
        y = max(y, 80)
        label(tile, name, f"{text}{index}" if name == "metal3" else text, 300, 2 * CELL_H - y if index else y)
label(tile, "metal1", "VDD", 2500, CELL_H)


# ---------------------------------------------------------------- stack and core
ROWS = COLUMNS = 16


def column(parent, x0, mirror):
    rotation = pya.Trans.M90 if mirror else pya.Trans.R0
    shift = x0 + CELL_W if mirror else x0
    parent.insert(pya.CellInstArray(wdrv.cell_index(), pya.Trans(rotation, shift, 0)))
    parent.insert(pya.CellInstArray(sense.cell_index(), pya.Trans(rotation, shift, WDRV_H)))


def column_x(x0, x, mirror):
    return x0 + (CELL_W - x if mirror else x)


stack = layout.create_cell("dabram_stack")
column(stack, 0, False)
stack.insert(pya.CellInstArray(bitcell.cell_index(), pya.Trans(0, WDRV_H + SENSE_H)))
ARRAY_Y = WDRV_H + SENSE_H
for text, (name, x, y) in SENSE_PORTS.items():
    if text in ("PREB", "SAE", "Q"):
        label(stack, name, text, x, WDRV_H + y)
for text, name, x, y in (("D", "metal2", 2100, 1790), ("WWL", "metal3", 300, ARRAY_Y + TRACK_Y["WWL"]),
                         ("RWL", "metal3", 300, ARRAY_Y + TRACK_Y["RWL"]), ("VVDD", "metal3", 300, ARRAY_Y + TRACK_Y["VVDD"]),
                         ("VSS", "metal1", 2500, 80), ("VSS", "metal1", 2500, ARRAY_Y),
                         ("VDD", "metal1", 2500, WDRV_H), ("VDD", "metal1", 2500, ARRAY_Y + CELL_H - 80)):
    label(stack, name, text, x, y)

core = layout.create_cell("dabram_core")
for index in range(COLUMNS):
    mirror = index % 2 == 1
    column(core, index * CELL_W, mirror)
    label(core, "metal2", f"DQ{index}", column_x(index * CELL_W, 2100, mirror), 1790)
    label(core, "metal1", f"Q{index}", column_x(index * CELL_W, SENSE_PORTS["Q"][1], mirror), WDRV_H + SENSE_PORTS["Q"][2])
mirrored(core, bitcell, COLUMNS, ROWS, 0, ARRAY_Y)
for row in range(ROWS):
    base = ARRAY_Y + row * CELL_H
    for text, y in TRACK_Y.items():
        label(core, "metal3", f"{text}{row}", 300, base + (CELL_H - y if row % 2 else y))
label(core, "metal3", "PREB", 300, WDRV_H + SENSE_PORTS["PREB"][2])
label(core, "metal3", "SAE", 300, WDRV_H + SENSE_PORTS["SAE"][2])

# supply straps on the left edge join every rail of the core
rails = [("VSS", 0), ("VDD", WDRV_H)]
rails += [(net, WDRV_H + y) for net, y in SENSE_RAILS]
rails += [("VSS" if row % 2 == 0 else "VDD", ARRAY_Y + row * CELL_H) for row in range(ROWS + 1)]
top = ARRAY_Y + ROWS * CELL_H
for net, y in sorted(set(rails), key=lambda item: item[1]):
    x = -600 if net == "VDD" else -1200
    low, high = max(y - 160, 0), min(y + 160, top)
    box(core, "metal1", x - 200 if net == "VSS" else -800, low, 0, high)
    if high - low < 300:
        low, high = (0, 300) if low == 0 else (top - 300, top)
        box(core, "metal1", x - 105, low, x + 105, high)
    via1(core, x, (low + high) // 2, (0, 0))
box(core, "metal2", -700, WDRV_H - 145, -500, top - 145)
box(core, "metal2", -1300, 0, -1100, top)
label(core, "metal1", "VDD", -600, WDRV_H)
label(core, "metal1", "VSS", -1200, ARRAY_Y)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
