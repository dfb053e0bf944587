#!/usr/bin/env python3
# Draws rw_column (16 rw_cell10t, rw_rx and rw_latch) as SKY130 shapes into build/gds/rw_column.gds.
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "rw_column.gds")

ROWS = 16
H = 3815          # cell pitch in nm, VSS rail to VDD rail
LEFT = -200       # column edges
RIGHT = 4760
STRAPS = {"VSS": 1900, "VDD": 2700}
# RWLB sits 1.4 um above RWL: the two swing against each other on every read, so the charge of the
# coupling between them counts twice in both drivers (0.61 fF a cell at 0.34 um apart).
WORD_LINES = {"WWL": 650, "RWL": 1280, "RWLB": 2700}
BIT_LINES = {"WBL": (15, 275), "RBL": (3430, 3690), "WBLB": (4320, 4580)}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}
CUTS = {"licon": 170, "mcon": 170, "via": 150, "via2": 200, "via3": 200}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(cell, name, x, y):
    half = CUTS[name] // 2
    box(cell, name, x - half, y - half, x + half, y + half)


def label(cell, name, x, y, text):
    cell.shapes(layer[name + ".label"]).insert(db.Text(text, db.Trans(x, y)))


def gate_contact(cell, x, y):
    cut(cell, "licon", x, y)
    box(cell, "poly", x - 165, y - 135, x + 165, y + 135)
    box(cell, "li", x - 85, y - 165, x + 85, y + 165)


def via_stack(cell, x, y):
    cut(cell, "mcon", x, y)
    box(cell, "met1", x - 145, y - 160, x + 145, y + 160)
    cut(cell, "via", x, y)


def rails(cell, top, ntap=(200, 4000)):
    box(cell, "tap", 0, -145, 4190, 145)
    box(cell, "tap", ntap[0], top - 145, ntap[1], top + 145)
    box(cell, "psdm", -125, -290, 4315, 290)
    for k in range(9):
        cut(cell, "licon", 205 + 470 * k, 0)
        cut(cell, "mcon", 205 + 470 * k, 0)
    first = ntap[0] + 205
    count = (ntap[1] - 205 - first) // 470 + 1
    for k in range(count):
        cut(cell, "licon", first + 470 * k, top)
        cut(cell, "mcon", first + 470 * k, top)
    box(cell, "li", 40, -85, 4130, 85)
    box(cell, "li", 40, top - 85, first + 470 * (count - 1) + 165, top + 85)
    box(cell, "met1", LEFT, -170, RIGHT, 170)
    box(cell, "met1", LEFT, top - 170, RIGHT, top + 170)

    # rails up to the vertical straps in the fourth metal
    for x, y in [(STRAPS["VSS"], 0), (STRAPS["VDD"], top)]:
        cut(cell, "via", x, y)
        box(cell, "met2", x - 250, y - 165, x + 250, y + 165)
        cut(cell, "via2", x, y)
        box(cell, "met3", x - 500, y - 165, x + 500, y + 165)
        cut(cell, "via3", x, y)


# bit cell

def draw_cell():
    cell = layout.create_cell("rw_cell10t")

    # diffusion, 6T strips on the left and read strips on the right
    # The read strips change width between their two gates. We put each step 0.26 um past the wider
    # gate, so that gate keeps its 0.25 um overhang and the narrow gate's poly stays 0.09 um clear.
    box(cell, "diff", 0, 635, 2690, 1055)
    box(cell, "diff", 590, 2140, 2100, 2560)
    box(cell, "diff", 2960, 415, 3660, 1055)
    box(cell, "diff", 3660, 635, 4190, 1055)
    box(cell, "diff", 2960, 2140, 3660, 3400)
    box(cell, "diff", 3660, 2140, 4190, 3140)

    # rails, taps, wells and implants
    rails(cell, H, ntap=(600, 4100))
    box(cell, "nwell", LEFT, 1800, RIGHT, H)
    box(cell, "nsdm", -125, 290, 4315, 1180)
    box(cell, "psdm", 465, 2015, 4315, 3525)
    box(cell, "nsdm", 465, 3525, 4315, H)
    box(cell, "npc", 0, 1145, 4190, 2005)

    # gates: MN3, MN2/MP2, MN1/MP1, MN4 (l=0.3 on n, 0.15 on p), MN5/MP5, MN6, MP6
    box(cell, "poly", 290, 505, 590, 1195)
    box(cell, "poly", 880, 505, 1180, 1195)
    box(cell, "poly", 955, 1195, 1105, 2690)
    box(cell, "poly", 1510, 505, 1810, 1195)
    box(cell, "poly", 1585, 1195, 1735, 2690)
    box(cell, "poly", 2100, 505, 2400, 1195)
    box(cell, "poly", 3250, 285, 3400, 3530)
    box(cell, "poly", 3750, 505, 3900, 1330)
    box(cell, "poly", 3750, 1820, 3900, 3270)

    # gate contacts, lower row at y=1330 and upper row at y=1820
    for x, y in [(385, 1330), (1085, 1330), (2300, 1330), (3965, 1330),
                 (1505, 1820), (3205, 1820), (3965, 1820)]:
        box(cell, "poly", x - 165, y - 135, x + 165, y + 135)
        cut(cell, "licon", x, y)

    # diffusion contacts
    for x in [145, 735, 1340, 1955, 2545]:
        cut(cell, "licon", x, 785)
    for x in [735, 1340, 1955]:
        cut(cell, "licon", x, 2350)
    for x, y in [(3105, 735), (3545, 930), (4045, 880), (3105, 2785), (3105, 3205), (3545, 2290), (3545, 2710),
                 (4045, 2460), (4045, 2880)]:
        cut(cell, "licon", x, y)

    # local interconnect
    box(cell, "li", 1255, -85, 1425, 950)          # VSS of MN1, MN2
    box(cell, "li", 3020, -85, 3190, 900)          # VSS of MN5
    box(cell, "li", 1255, 2185, 1425, H)           # VDD of MP1, MP2
    box(cell, "li", 3020, 2620, 3190, H)           # VDD of MP5
    box(cell, "li", 650, 620, 820, 2515)           # q
    box(cell, "li", 1870, 620, 2040, 2515)         # qb
    box(cell, "li", 1000, 1160, 2040, 1500)        # qb to MN2/MP2 gate
    box(cell, "li", 650, 1735, 1670, 1905)         # q to MN1/MP1 gate
    box(cell, "li", 60, 415, 230, 950)             # WBL
    box(cell, "li", 2460, 360, 2630, 950)          # WBLB
    box(cell, "li", 300, 1160, 470, 1500)          # WWL at MN3
    box(cell, "li", 2215, 1160, 2385, 1500)        # WWL at MN4
    box(cell, "li", 3120, 1650, 3290, 1990)        # q to MN5/MP5 gate
    box(cell, "li", 3460, 765, 3630, 2875)         # rd
    box(cell, "li", 3800, 1240, 4130, 1420)        # RWL
    box(cell, "li", 3800, 1730, 4130, 1910)        # RWLB
    box(cell, "li", 3960, 715, 4130, 1045)         # RBL, n side
    box(cell, "li", 3960, 2295, 4130, 3045)        # RBL, p side

    for x, y in [(145, 500), (2545, 445), (4045, 880), (4045, 2460), (385, 1330), (2300, 1330),
                 (735, 1820), (3205, 1820), (3965, 1330), (3965, 1820)]:
        cut(cell, "mcon", x, y)

    # first metal
    box(cell, "met1", 0, 340, 290, 660)            # WBL
    box(cell, "met1", 2400, 315, 4610, 575)        # WBLB over to its bitline
    box(cell, "met1", 3400, 750, 4190, 1010)       # RBL, n side
    box(cell, "met1", 3400, 2330, 4190, 2590)      # RBL, p side
    box(cell, "met1", 240, 1200, 2445, 1460)       # WWL to both access gates
    box(cell, "met1", 590, 1705, 3350, 1935)       # q to the read inverter
    box(cell, "met1", 3820, 1170, 4110, 1490)      # RWL
    box(cell, "met1", 3820, 1660, 4110, 1980)      # RWLB

    for x, y in [(145, 500), (4450, 445), (3560, 880), (3560, 2460), (1340, 1330), (3965, 1330),
                 (3965, 1820)]:
        cut(cell, "via", x, y)

    # bitlines run in the second metal, drawn by the column; word lines in the third
    box(cell, "met2", 1190, 315, 1490, 1515)       # WWL
    box(cell, "met2", 3830, 1015, 4130, 1490)      # RWL
    box(cell, "met2", 3830, 1660, 4130, 2885)      # RWLB
    for x, y in [(1340, 650), (3990, 1280), (3990, 2700)]:
        cut(cell, "via2", x, y)
    for y in WORD_LINES.values():
        box(cell, "met3", LEFT, y - 165, RIGHT, y + 165)
    return cell


# foot, two rows drawn like the cell with VSS at y=0 and VDD on top

FOOT_READ_H = 3495


def draw_foot_read():
    """Receiver, keeper and the latch's input inverter."""
    cell = layout.create_cell("rw_foot_read")
    top = FOOT_READ_H
    rails(cell, top)
    box(cell, "nwell", LEFT, 1650, RIGHT, top + 325)
    box(cell, "nsdm", -125, 290, 4235, 1380)
    box(cell, "psdm", -125, 1955, 4235, 3205)
    box(cell, "nsdm", -125, 3205, 4205, top)
    # npc stays 90 nm clear of the receiver's wide diffusion
    box(cell, "npc", 0, 925, 2280, 1945)
    box(cell, "npc", 2280, 1345, 3135, 1945)
    box(cell, "npc", 3135, 925, 4110, 1945)

    # keeper MN2 (l=2), receiver MN1 (w=0.84); latch MN1
    # The receiver's diffusion widens 80 nm past the keeper's gate and 250 nm ahead of its own.
    box(cell, "diff", 0, 415, 2370, 835)
    box(cell, "diff", 2370, 415, 3045, 1255)
    box(cell, "diff", 3320, 415, 4110, 835)
    # keeper MP2 (l=1), receiver MP1 (w=1); latch MP1
    box(cell, "diff", 0, 2080, 2310, 2500)
    box(cell, "diff", 2310, 2080, 3045, 3080)
    box(cell, "diff", 3320, 2080, 4110, 2500)

    box(cell, "poly", 290, 285, 2290, 975)         # RD, keeper
    box(cell, "poly", 290, 975, 1290, 2630)
    box(cell, "poly", 2620, 285, 2770, 3210)       # RBL, receiver
    box(cell, "poly", 3610, 285, 3760, 2630)       # D, latch input
    gate_contact(cell, 1205, 1110)
    gate_contact(cell, 2575, 1760)
    gate_contact(cell, 3615, 1110)

    for x, y in [(145, 665), (2455, 565), (2915, 665), (2915, 1085), (3465, 565), (3965, 665),
                 (145, 2335), (2455, 2835), (2915, 2235), (3465, 2285), (3965, 2285)]:
        cut(cell, "licon", x, y)
    box(cell, "li", 60, 500, 230, 2500)            # RBL
    box(cell, "li", 2830, 500, 3000, 2400)         # RD
    box(cell, "li", 3880, 500, 4050, 2450)         # DB
    box(cell, "li", 1120, 945, 3700, 1275)         # RD to both gates
    box(cell, "li", 2370, -85, 2540, 730)
    box(cell, "li", 3380, -85, 3550, 730)
    box(cell, "li", 2370, 2670, 2540, top)
    box(cell, "li", 3380, 2120, 3550, top)

    # RBL from the column down to the receiver gate and the keeper drains
    cut(cell, "mcon", 145, 1760)
    cut(cell, "mcon", 2575, 1760)
    box(cell, "met1", 0, 1630, 2960, 1890)
    cut(cell, "via", 2800, 1760)
    # RBL steps left at the rail to clear the RD line
    box(cell, "met2", 3430, 0, 3690, 400)
    box(cell, "met2", 2670, 140, 3690, 400)
    box(cell, "met2", 2670, 140, 2930, 1920)

    # RD and DB leave for the latch row
    via_stack(cell, 3230, 1110)
    via_stack(cell, 3965, 1760)
    box(cell, "met2", 3100, 950, 3360, top)
    box(cell, "met2", 3835, 1600, 4095, top)
    return cell


FOOT_LATCH_H = 6355
STB_TRACK = 680   # STB in the third metal, latch row


def draw_foot_latch():
    """Capture stacks, storage pair and output driver of rw_latch, with STB across the column."""
    cell = layout.create_cell("rw_foot_latch")
    top = FOOT_LATCH_H
    rails(cell, top)
    box(cell, "nwell", LEFT, 2700, RIGHT, top + 325)
    box(cell, "nsdm", -125, 890, 3915, 1780)
    box(cell, "psdm", -125, 3145, 3915, 4665)
    box(cell, "nsdm", -125, top - 280, 4205, top)
    box(cell, "npc", 0, 1750, 4190, 3180)

    # One nfet strip, raised 0.6 um so that the two strobe gates reach contacts below it:
    # Q | MN7 | VSS | MN3 (D) | SM | MN2 (STB) | SB | MN5 | VSS | MN6 | S | MN4 (STB) | RM | MN8 (DB) | VSS
    # MN7 is 0.64 um wide; the strip narrows 0.26 um past its gate, as in the cell.
    box(cell, "diff", 0, 1015, 695, 1655)
    box(cell, "diff", 695, 1015, 3790, 1435)
    # pfets: Q | MP7 | VDD | MP8 (D) | PU | MP5 (S) | SB, then S | MP6 (SB) | RU | MP9 (DB) | VDD
    box(cell, "diff", 0, 3270, 695, 4530)
    box(cell, "diff", 695, 3690, 1990, 4530)
    box(cell, "diff", 2280, 4110, 3790, 4530)
    # the two weak always-on pfets (l = 0.5) under the rail: PU | MP10 | VDD | MP11 | RU
    box(cell, "diff", 1110, 5000, 3000, 5420)
    box(cell, "psdm", 985, 4665, 3125, 5545)

    # gates shared by an nfet and a pfet run the full height; the strobe gates stop at the nfets
    for x in [285, 785, 1575, 2565, 3355]:          # SB (MN7, MP7), D, S, SB (MN6, MP6), DB
        box(cell, "poly", x, 885, x + 150, 4660)
    # MP10 and MP11 gates, joined above the strip and tied to VSS from the strap in the fourth metal
    box(cell, "poly", 1395, 4870, 1895, 5820)
    box(cell, "poly", 2215, 4870, 2715, 5820)
    box(cell, "poly", 1395, 5670, 2715, 5820)
    gate_contact(cell, 1480, 5745)
    box(cell, "npc", 1295, 5560, 1665, 5930)
    cut(cell, "mcon", 1480, 5745)
    box(cell, "met1", 1330, 5085, 2060, 5910)
    cut(cell, "via", 1900, 5250)
    box(cell, "met2", 1715, 5065, 2085, 5435)
    cut(cell, "via2", 1900, 5250)
    box(cell, "met3", 1710, 4930, 2090, 5570)
    cut(cell, "via3", 1900, 5250)
    for x in [1145, 2995]:                          # STB, down to its contact under the strip
        box(cell, "poly", x, 480, x + 150, 1565)
    for x, y in [(1220, 480), (3070, 480)]:
        gate_contact(cell, x, y)
        box(cell, "npc", x - 185, y - 185, x + 185, y + 185)
    # contacts on poly in the band between the strips, each pad on the side away from its neighbour
    for x, y in [(285, 2450), (1015, 1950), (1810, 2000), (2480, 2600), (3570, 2420)]:
        gate_contact(cell, x, y)

    for x, y in [(145, 1335), (575, 1225), (1435, 1225), (1865, 1225), (2855, 1225), (3645, 1225),
                 (145, 3900), (575, 4110), (1865, 4110), (2425, 4320), (3645, 4320),
                 (1255, 4110), (2855, 4320), (1255, 5210), (2035, 5210), (2855, 5210)]:
        cut(cell, "licon", x, y)
    for x in [575, 1865, 3645]:                     # VSS of MN7 and MN3, MN5 and MN6, MN8
        box(cell, "li", x - 85, -85, x + 85, 1390)
    box(cell, "li", 490, 3945, 660, top)            # VDD of MP7 and MP8
    box(cell, "li", 3560, 4155, 3730, top)          # VDD of MP9
    box(cell, "li", 1950, 5045, 2120, top)          # VDD of MP10 and MP11
    box(cell, "li", 1170, 3945, 1340, 5375)         # PU, to MP10
    box(cell, "li", 2770, 4155, 2940, 5375)         # RU, to MP11

    # SB: the nfet drain up to the pfet drain, with both SB gates
    box(cell, "li", 1350, 1060, 1520, 3385)
    box(cell, "li", 1350, 3215, 1950, 3385)
    box(cell, "li", 1780, 3215, 1950, 4275)
    box(cell, "li", 200, 2365, 1520, 2535)          # from the MN7/MP7 gate
    cut(cell, "mcon", 1435, 2600)
    cut(cell, "mcon", 2480, 2600)
    box(cell, "met1", 1290, 2485, 2625, 2715)       # over S to the MN6/MP6 gate
    # S: the nfet drain up to the pfet drain, with the MN5/MP5 gate
    box(cell, "li", 1725, 1915, 2940, 2085)
    box(cell, "li", 2770, 1060, 2940, 3815)
    box(cell, "li", 2340, 3645, 2940, 3815)
    box(cell, "li", 2340, 3645, 2510, 4485)

    # Q on the first metal at the left
    box(cell, "li", 60, 1170, 230, 1500)
    box(cell, "li", 60, 3735, 230, 4065)
    cut(cell, "mcon", 145, 1335)
    cut(cell, "mcon", 145, 3900)
    box(cell, "met1", 0, 1190, 290, 4045)

    # D and DB come down from the read row in the second metal
    cut(cell, "mcon", 1015, 1950)
    box(cell, "met1", 870, 1780, 3375, 2120)
    cut(cell, "via", 3230, 1950)
    box(cell, "met2", 3100, 1790, 3360, top)
    cut(cell, "mcon", 3570, 2420)
    box(cell, "met1", 3455, 2260, 4120, 2580)
    cut(cell, "via", 3965, 2420)
    box(cell, "met2", 3835, 2260, 4095, top)

    # STB runs edge to edge in the third metal, where the next column's STB meets it, and each strobe
    # gate reaches it through its own stack of vias: a joining line in the first metal would run
    # beside the rail and cost more than both stacks.
    for x in [1220, 3070]:
        cut(cell, "mcon", x, 480)
        box(cell, "met1", x - 160, 350, x + 160, 640)
        cut(cell, "via", x, 480)
        box(cell, "met2", x - 185, 350, x + 185, 865)
        cut(cell, "via2", x, STB_TRACK)
    box(cell, "met3", LEFT, STB_TRACK - 165, RIGHT, STB_TRACK + 165)
    return cell


def main():
    top = layout.create_cell("rw_column")
    bit = draw_cell()

    # cells, odd rows mirrored so that neighbours share rails, taps and wells
    for row in range(ROWS):
        if row % 2:
            trans = db.Trans(db.Trans.M0, 0, (row + 1) * H)
        else:
            trans = db.Trans(0, row * H)
        top.insert(db.CellInstArray(bit.cell_index(), trans))
        for name, y in WORD_LINES.items():
            ymapped = trans.trans(db.Point(0, y)).y
            label(top, "met3", LEFT + 100, ymapped, f"{name}{row}")

    # receiver and latch under row 0, the read row mirrored onto the column's VSS rail
    read_row = db.Trans(db.Trans.M0, 0, 0)
    latch_row = db.Trans(0, -FOOT_READ_H - FOOT_LATCH_H)
    top.insert(db.CellInstArray(draw_foot_read().cell_index(), read_row))
    top.insert(db.CellInstArray(draw_foot_latch().cell_index(), latch_row))
    bottom = -FOOT_READ_H - FOOT_LATCH_H
    for name, row, (x, y), metal in [("RD", read_row, (3230, 1110), "met1"),
                                     ("STB", latch_row, (LEFT + 100, STB_TRACK), "met3"),
                                     ("Q", latch_row, (145, 2600), "met1")]:
        point = row.trans(db.Point(x, y))
        label(top, metal, point.x, point.y, name)

    # bitlines and supply straps
    for name, (x1, x2) in BIT_LINES.items():
        box(top, "met2", x1, 0, x2, ROWS * H)
    box(top, "met4", STRAPS["VSS"] - 200, bottom - 170, STRAPS["VSS"] + 200, ROWS * H + 170)
    box(top, "met4", STRAPS["VDD"] - 200, -FOOT_READ_H - 170, STRAPS["VDD"] + 200, (ROWS - 1) * H + 170)
    label(top, "met2", 145, ROWS * H - 100, "WBL")
    label(top, "met2", 4450, ROWS * H - 100, "WBLB")
    label(top, "met4", STRAPS["VSS"], ROWS * H, "VSS")
    label(top, "met4", STRAPS["VDD"], H, "VDD")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)


if __name__ == "__main__":
    main()
