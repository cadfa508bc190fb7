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
# Rows from the bottom: VSS rail, RWL contacts, NMOS row, WWL and QB
# contacts, cross-couple row, PMOS row, VDD rail. The cell abuts its
# mirror images on every side.
CELL_W, CELL_H = 4910, 2870
TALL = (210, 430)


def draw_bitcell():
    cell = layout.create_cell("dabram_bitcell")
    w, h = CELL_W, CELL_H

    # devices
    place(cell, "nmos", "0.26u", 350, 820)     # WA_L
    place(cell, "nmos", "0.36u", 920, 790)     # PD_L
    place(cell, "nmos", "0.36u", 1430, 790)    # PD_R
    place(cell, "nmos", "0.26u", 1940, 820)    # WA_R
    place(cell, "nmos", "0.3u", 3230, 820)     # RA
    place(cell, "nmos", "0.3u", 3740, 820)     # RD
    place(cell, "nmos", "0.3u", 4250, 820)     # RF
    place(cell, "pmos", "0.15u", 860, 2110)    # PU_L
    place(cell, "pmos", "0.15u", 1430, 2110)   # PU_R
    place(cell, "pmos", "0.15u", 3710, 2110)   # RK

    # wells and ties
    box(cell, "nwell", 0, 1600, w, h)
    box(cell, "activ", 2730, 190, 3270, 580)
    box(cell, "psd", 2700, 160, 3300, 610)
    contact(cell, 3000, 385)
    box(cell, "metal1", 2920, 0, 3080, 515)
    box(cell, "activ", 2600, 2110, 3010, 2410)
    contact(cell, 2805, 2260)
    box(cell, "metal1", 2725, 2130, 2885, h)

    # supply rails, half of each in this cell
    box(cell, "metal1", 0, 0, w, 160)
    box(cell, "metal1", 0, h - 160, w, h)
    box(cell, "metal1", 1500, 0, 1660, 900)
    box(cell, "metal1", 4830, 0, 4990, 900)
    box(cell, "metal1", 4350, 2140, 4510, h)
    box(cell, "psd", 4700, 1885, w, 2635)

    # gate lines
    box(cell, "poly", 1230, 1300, 1390, 2040)   # QB: PD_L, PU_L
    box(cell, "poly", 1770, 1300, 1930, 2040)   # Q: PD_R, PU_R
    box(cell, "poly", 4080, 1300, 4210, 2040)   # QB: RD, RK
    box(cell, "poly", 720, 1270, 850, 1670)
    box(cell, "poly", 2310, 1270, 2710, 1400)

    # write wordline
    for x in (660, 2560):
        poly_contact(cell, x, 1520)
        via1(cell, x, 1520, TALL)
        box(cell, "metal2", x - 100, 1160, x + 100, 1880)
        via2(cell, x, 1520)
    box(cell, "metal3", 0, 1420, w, 1620)

    # read wordline
    poly_contact(cell, 3635, 510)
    poly_contact(cell, 4570, 510)
    box(cell, "poly", 4590, 360, 4720, 700)
    box(cell, "metal1", 3555, 405, 4650, 615)
    via1(cell, 3890, 510, (290, 210))
    box(cell, "metal2", 3790, 150, 3990, 870)
    via2(cell, 3890, 510)
    box(cell, "metal3", 0, 420, w, 620)

    # cross-couple: Q to the right gate line
    box(cell, "poly", 1770, 1650, 1930, 1950)
    poly_contact(cell, 1960, 1800, across=True)
    box(cell, "metal1", 945, 1000, 1150, 1250)
    box(cell, "metal1", 945, 1100, 1105, 1880)
    box(cell, "metal1", 945, 1720, 2090, 1880)
    box(cell, "metal1", 945, 1720, 1150, 2260)

    # cross-couple: QB to the left gate line and the read stack
    poly_contact(cell, 1440, 1435, across=True)
    box(cell, "metal1", 1360, 1330, 1790, 1540)
    via1(cell, 1640, 1435, (0, 0))
    via1(cell, 2145, 1000)
    via1(cell, 2145, 2310)
    box(cell, "metal2", 1495, 1335, 2245, 1535)
    box(cell, "metal2", 2045, 855, 2245, 2455)
    via2(cell, 2145, 1990)
    box(cell, "metal3", 2000, 1890, 4405, 2090)
    poly_contact(cell, 4260, 1625)
    via1(cell, 4260, 1625, TALL)
    box(cell, "metal2", 4160, 1480, 4360, 2200)
    via2(cell, 4260, 1990)

    # read node X between RD and RK, and the floating node F
    box(cell, "metal1", 3780, 1120, 3970, 2260)
    box(cell, "metal1", 4290, 820, 4510, 1230)

    # row supply
    via1(cell, 1580, 2310)
    box(cell, "metal2", 1470, 1980, 1690, 2680)
    via2(cell, 1580, 2530)
    box(cell, "metal3", 0, 2430, w, 2630)

    # bitlines
    # The WBL via stands off the cell edge on a Metal2 tab. Magic merges vias
    # 0.22 um apart, which would join the bitlines of mirrored columns.
    box(cell, "metal1", 100, 755, 580, 1115)
    via1(cell, 300, 870, (0, 0))
    box(cell, "metal2", 105, 725, 400, 1015)
    box(cell, "metal2", 105, 0, 305, h)
    box(cell, "metal1", 2580, 825, 3075, 1115)
    via1(cell, 2970, 970, (0, 0))
    box(cell, "metal2", 2870, 0, 3070, h)
    box(cell, "metal1", 3300, 820, 3460, 1035)
    via1(cell, 3390, 1035, TALL)
    box(cell, "metal2", 3290, 0, 3490, h)

    # ports
    for text, name, x, y in (("WBL", "metal2", 205, 200), ("WBLB", "metal2", 2970, 200), ("RBL", "metal2", 3390, 200),
                             ("WWL", "metal3", 300, 1520), ("RWL", "metal3", 300, 520), ("VVDD", "metal3", 300, 2530),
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
    box(cell, "metal1", 100, 555, 580, 845)
    via1(cell, 300, 700, (0, 0))
    box(cell, "metal2", 105, 555, 400, 845)
    box(cell, "metal2", 105, 0, 305, h)
    box(cell, "metal1", 3030, 1000, 3190, 2235)
    box(cell, "metal1", 2865, 555, 3190, 845)
    via1(cell, 2970, 700, (0, 0))
    box(cell, "metal2", 2870, 0, 3070, h)

    # ports
    for text, name, x, y in (("D", "metal2", 2100, 1790), ("WBL", "metal2", 205, 1500), ("WBLB", "metal2", 2970, 1500),
                             ("VDD", "metal1", 2500, h - 80), ("VSS", "metal1", 2500, 80)):
        label(cell, name, text, x, y)
    return cell


# ---------------------------------------------------------------- sense column
# Three slices, each an NMOS row under a PMOS row, stacked with alternate
# flips so that neighbours share their rails. Gate contacts sit in the gap
# between the rows (rows A and B) or outside them (rows C and D). Nets
# between slices run on Metal2 tracks, clear of the WBL and WBLB lines that
# pass through on Metal2.
TRACK = {"QL": 1100, "SB": 1440, "SAEDB": 2175, "SAED": 3400, "SAEB": 4095}
ACROSS, UPRIGHT, SQUARE = (290, 210), (210, 290), (310, 310)
STRAP = {"VDD": 4550, "VSS": 2450}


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
    w, h = CELL_W, level["h"]
    box(cell, "metal1", 0, 0, w, 160)
    box(cell, "metal1", 0, h - 160, w, h)
    box(cell, "nwell", 0, level["nt"] + 310, w, h)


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
    tie(cell, 4440, 4800, yn, 0, (4410, CELL_W, 250))
    box(cell, "activ", 4440, yn - 170, 4800, yn + 170)
    tie(cell, 2300, 2900, yD, h)
    box(cell, "psd", 4650, yp - 600, CELL_W, yp + 600)
    for x in (810, 1320, 4500):
        supply(cell, x, yp, level, False)
    for x in (840, 4080):
        supply(cell, x, yn, level, True)

    # RBL from the array, over WBLB on Metal3
    box(cell, "metal2", 3290, 0, 3490, yC + 145)
    box(cell, "metal2", 3290, yC - 145, 4090, yC + 145)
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

    # SB: latch output to the feedback gates and the output stage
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
    track(cell, "SB", yB, h)

    # enables: TN with FP2 on SAEDB, FN2 with TP on SAED
    common_gate(cell, 2175, 2175, level)
    poly_contact(cell, 2175, yB)
    via1(cell, 2175, yB, SQUARE)
    track(cell, "SAEDB", yB, h)
    common_gate(cell, 3225, 3225, level)
    poly_contact(cell, 3225, yA)
    stub(cell, 3225, 3400, yA)
    via1(cell, 3400, yA, UPRIGHT)
    track(cell, "SAED", yA, h)

    # precharge gate from the PREB line
    gate_contact(cell, 4245, yD, yp, 3990)
    via1(cell, 3990, yD, SQUARE)
    via2(cell, 3990, yD)
    pad(cell, "metal2", 3990, yD, 380, 380)
    box(cell, "metal3", 0, yD - 100, CELL_W, yD + 100)
    return cell, level, {"PREB": yD}


def slice_enable():
    """Enable chain SAE to SAEB, SAED and SAEDB, and the output latch's input stack."""
    cell = layout.create_cell("dabram_sense_enable")
    level = levels(400, 400, lower=True, upper=True)
    rails_and_wells(cell, level)
    yn, yA, yB, yp, yC, yD, h = (level[key] for key in ("yn", "yA", "yB", "yp", "yC", "yD", "h"))

    # devices
    chain(cell, "nmos", yn, 420, [300, 300])           # IN2, IN1
    chain(cell, "nmos", yn, 1950, [150])               # EN3
    chain(cell, "nmos", yn, 3030, [200])               # EN2
    chain(cell, "nmos", yn, 4110, [400])               # EN1
    chain(cell, "pmos", yp, 420, [300, 300])           # IP2, IP1
    chain(cell, "pmos", yp, 1980, [300])               # EP3
    chain(cell, "pmos", yp, 3060, [400])               # EP2
    chain(cell, "pmos", yp, 4080, [200])               # EP1
    node_pad(cell, 930, yn)
    node_pad(cell, 930, yp)
    box(cell, "psd", 0, yp - 450, 450, yp + 450)
    for x in (1440, 2520, 3600, 4620):
        supply(cell, x, yn, level, True)
    for x in (1440, 2490, 3570, 4650):
        supply(cell, x, yp, level, False)

    # SAE line to the first stage
    common_gate(cell, 4365, 4365, level)
    gate_contact(cell, 4365, yA, None, 4630)
    via1(cell, 4630, yA, SQUARE)
    via2(cell, 4630, yA)
    pad(cell, "metal2", 4630, yA, 200, 720)
    box(cell, "metal3", 0, yA - 100, CELL_W, yA + 100)

    # SAEB to the second stage, to IP2 over a Metal3 jumper, and down
    riser(cell, 4095, yn, yp, 190)
    common_gate(cell, 3315, 3315, level)
    gate_contact(cell, 3315, yB, None, 3585, across=True)
    stub(cell, 3585, 4095, yB)
    via1(cell, 4095, yB, ACROSS)
    gate_contact(cell, 675, yD, yp)
    via1(cell, 675, yD, SQUARE)
    via2(cell, 675, yD)
    pad(cell, "metal2", 675, yD, 200, 720)
    jumper(cell, 675, yD, 4095, yD)
    via2(cell, 4095, yD)
    track(cell, "SAEB", yD, 0)

    # SAED to the last stage, to IN2 over a Metal3 jumper, and through
    # The SAED via sits 60 nm under row A to clear the SAEB gate contact.
    riser(cell, 3045, yn, yp, 190)
    common_gate(cell, 2235, 2235, level)
    gate_contact(cell, 2235, yA, None, 2505)
    stub(cell, 2505, 3400, yA)
    via1(cell, 3400, yA - 60, SQUARE)
    box(cell, "metal1", 2950, yA - 215, 3400, yA + 95)
    gate_contact(cell, 675, yC, yn)
    via1(cell, 675, yC, SQUARE)
    via2(cell, 675, yC)
    pad(cell, "metal2", 675, yC, 200, 720)
    jumper(cell, 675, yC, 3400, yC)
    via2(cell, 3400, yC)
    box(cell, "metal2", TRACK["SAED"] - 100, 0, TRACK["SAED"] + 100, h)

    # SAEDB up to the pass gate
    riser(cell, 1965, yn, yp, 190)
    stub(cell, 1965, 2175, yB)
    via1(cell, 2175, yB, ACROSS)
    track(cell, "SAEDB", yB, h)

    # SB from the latch
    common_gate(cell, 1185, 1185, level)
    gate_contact(cell, 1185, yB, None, 1440)
    via1(cell, 1440, yB, SQUARE)
    track(cell, "SB", yB, h)

    # QL down to the hold stack, 100 nm under row A to clear the SB via
    riser(cell, 420, yn, yp)
    stub(cell, 420, 1100, yA - 100)
    via1(cell, 1100, yA - 100, SQUARE)
    track(cell, "QL", yA - 100, 0)
    return cell, level, {"SAE": yA}


def slice_output():
    """Hold stack, storage inverter and Q driver."""
    cell = layout.create_cell("dabram_sense_output")
    level = levels(600, 1200, lower=True, upper=True)
    rails_and_wells(cell, level)
    yn, yA, yB, yp, yC, yD, h = (level[key] for key in ("yn", "yA", "yB", "yp", "yC", "yD", "h"))

    # devices
    chain(cell, "nmos", yn, 645, [600])                # QN
    chain(cell, "nmos", yn, 1665, [300])               # LN
    chain(cell, "nmos", yn, 2685, [150, 150])          # HN1, HN2
    chain(cell, "pmos", yp, 645, [1200])               # QP
    chain(cell, "pmos", yp, 1665, [450])               # LP
    chain(cell, "pmos", yp, 2685, [150, 150])          # HP1, HP2
    node_pad(cell, 3255, yn)
    node_pad(cell, 3255, yp)

    # ties and supplies
    tie(cell, 4300, 4750, yn, 0, (4250, CELL_W, 200))
    tie(cell, 4260, 4670, yp, h)
    for x in (1155, 2175, 2685):
        supply(cell, x, yn, level, True)
        supply(cell, x, yp, level, False)

    # QL to the storage inverter, from the input stack above
    riser(cell, 3825, yn, yp)
    common_gate(cell, 1920, 1920, level)
    gate_contact(cell, 1920, yA, None, 2175)
    via1(cell, 2175, yA, SQUARE)
    stub(cell, 2175, 3825, yA)
    track(cell, "QL", yA, 0)
    box(cell, "metal2", TRACK["QL"] - 100, yA - 100, 2175, yA + 100)

    # QLB to the hold stack and the Q driver
    riser(cell, 1665, yn, yp)
    common_gate(cell, 900, 900, level)
    gate_contact(cell, 900, yB, None, 1155, across=True)
    common_gate(cell, 2970, 2970, level)
    gate_contact(cell, 2970, yB, None, 2685)
    stub(cell, 1155, 2685, yB)

    # Q out
    riser(cell, 645, yn, yp)

    # clocked hold gates, split
    gate_contact(cell, 3540, yC, yn, across=True)
    stub(cell, 3540, TRACK["SAEB"], yC)
    via1(cell, TRACK["SAEB"], yC, SQUARE)
    track(cell, "SAEB", yC, 0)
    gate_contact(cell, 3540, yD, yp, across=True)
    stub(cell, TRACK["SAED"], 3540, yD)
    via1(cell, TRACK["SAED"], yD, SQUARE)
    track(cell, "SAED", yD, 0)
    return cell, level, {"Q": yn}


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
            place_at = pya.Trans(pya.Trans.M0, 0, top)
            absolute = lambda y, top=top: top - y
        else:
            place_at = pya.Trans(0, top - level["h"])
            absolute = lambda y, base=top - level["h"]: base + y
        cell.insert(pya.CellInstArray(part.cell_index(), place_at))
        for net, y in wires.items():
            lines[net] = absolute(y)
        rails += [("VSS", absolute(0)), ("VDD", absolute(level["h"]))]
        SENSE_RAILS.extend(rails[-2:])
        top -= level["h"]

    # rails joined by straps on Metal4
    for net, y in sorted(set(rails), key=lambda item: item[1]):
        x = STRAP[net]
        if y == 0:
            y += 400
            box(cell, "metal1", x - 105, 0, x + 105, 550)
        elif y == height:
            y -= 400
            box(cell, "metal1", x - 105, height - 550, x + 105, height)
        via1(cell, x, y, (0, 0))
        via2(cell, x, y)
        via3(cell, x, y)
        pad(cell, "metal2", x, y, 380, 380)
        pad(cell, "metal3", x, y, 380, 380)
    for x in STRAP.values():
        box(cell, "metal4", x - 100, 400 - 145, x + 100, height - 400 + 145)

    # ports
    ports = {"RBL": ("metal2", 3390, height - 200), "PREB": ("metal3", 300, lines["PREB"]),
             "SAE": ("metal3", 300, lines["SAE"]), "Q": ("metal1", 645, lines["Q"]),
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
    for text, x in (("WBL", 205), ("WBLB", 2970), ("RBL", 3390)):
        label(tile, "metal2", f"{text}{index}", 2 * CELL_W - x if index else x, 200)
    for text, name, y in (("WWL", "metal3", 1520), ("RWL", "metal3", 510), ("VVDD", "metal3", 2530), ("VSS", "metal1", 0)):
        y = max(y, 80)
        label(tile, name, f"{text}{index}" if name == "metal3" else text, 300, 2 * CELL_H - y if index else y)
label(tile, "metal1", "VDD", 2500, CELL_H)


# ---------------------------------------------------------------- stack and core
# Bitlines pass over the sense column on Metal2, clear of its tracks.
BITLINES = (("WBL", 205), ("WBLB", 2970))
ROWS = COLUMNS = 16


def feedthrough(parent, x0, mirror):
    for _, x in BITLINES:
        x = x0 + (CELL_W - x if mirror else x)
        box(parent, "metal2", x - 100, WDRV_H, x + 100, WDRV_H + SENSE_H)


def column(parent, x0, mirror):
    rotation = pya.Trans.M90 if mirror else pya.Trans.R0
    shift = x0 + CELL_W if mirror else x0
    parent.insert(pya.CellInstArray(wdrv.cell_index(), pya.Trans(rotation, shift, 0)))
    parent.insert(pya.CellInstArray(sense.cell_index(), pya.Trans(rotation, shift, WDRV_H)))
    feedthrough(parent, x0, mirror)


def column_x(x0, x, mirror):
    return x0 + (CELL_W - x if mirror else x)


stack = layout.create_cell("dabram_stack")
column(stack, 0, False)
stack.insert(pya.CellInstArray(bitcell.cell_index(), pya.Trans(0, WDRV_H + SENSE_H)))
ARRAY_Y = WDRV_H + SENSE_H
for text, (name, x, y) in SENSE_PORTS.items():
    if text in ("PREB", "SAE", "Q"):
        label(stack, name, text, x, WDRV_H + y)
for text, name, x, y in (("D", "metal2", 2100, 1790), ("WWL", "metal3", 300, ARRAY_Y + 1520),
                         ("RWL", "metal3", 300, ARRAY_Y + 510), ("VVDD", "metal3", 300, ARRAY_Y + 2530),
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
    for text, y in (("WWL", 1520), ("RWL", 510), ("VVDD", 2530)):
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
