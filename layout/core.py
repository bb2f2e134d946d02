#===============================================================================
# core.py   drawn core: capacitor array, channel switches, comparator
#===============================================================================
import os

import klayout.db as db

#-------------------------------------------------------------------------------
# Layers and cuts
#-------------------------------------------------------------------------------
LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
         "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66,
         "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# metal above: cut, size, spacing, enclosure below, enclosure above
CUT = {"Metal1":    ("Cont",    0.16, 0.18, 0.07, 0.05),
       "Metal2":    ("Via1",    0.19, 0.22, 0.05, 0.05),
       "Metal3":    ("Via2",    0.19, 0.22, 0.05, 0.05),
       "Metal4":    ("Via3",    0.19, 0.22, 0.05, 0.05),
       "Metal5":    ("Via4",    0.19, 0.22, 0.05, 0.05),
       "TopMetal1": ("TopVia1", 0.42, 0.42, 0.10, 0.42)}
WIDTH = {"TopMetal1": 1.64}

#-------------------------------------------------------------------------------
# Floorplan in um, with x = 0 on the mirror axis and y = 0 on the comparator's top edge
#-------------------------------------------------------------------------------
EDGE         = 44.0                  # lines and ports span -EDGE .. EDGE
UNIT         = 6.27                  # cap_cmim side, as in the netlists
PITCH        = 8.5                   # plates of different nets need 1.64 um of TopMetal1 space
SITES        = 10                    # 8 x 8 inner sites in a ring of dummies
MIDDLE       = SITES // 2
ARRAY_Y      = 24.5                  # centre of the bottom ring row

Y_NMOS       = 6.6                   # Activ bottoms of the two switch rows below the array
Y_PMOS       = 11.9
Y_JOG        = 20.0                  # V turns from its array column towards the comparator
X_V          = 2.25                  # |x| of the V risers into the comparator
X_BOT        = 7.0                   # |x| of the Cs bottom riser
X_BRANCH     = PITCH                 # |x| of V up to the top-plate switches
X_TAP        = 18.6

RAIL = {"VSS": 1.5, "VDD": 17.5}
ROW  = {"ST": 2.6, "DL": 3.2, "DH": 3.8, "P2D": 4.4, "P2": 5.0, "P1": 5.6,
        "BB": 7.6, "BTS": 8.2, "INP": 8.8, "botP": 9.4, "botN": 9.4, "INN": 10.0,
        "VP": 10.6, "VN": 10.6,
        "P1B": 13.4, "P2B": 14.0, "P2DB": 14.6, "DHB": 15.2, "DLB": 15.8, "STB": 16.4} | RAIL
PORTS = ["INP", "INN", "BTS", "BB", "P1", "P1B", "P2", "P2B", "P2D", "P2DB", "ST", "STB",
         "DH", "DL", "VDD", "VSS"]

#-------------------------------------------------------------------------------
# Channel switches
#-------------------------------------------------------------------------------
# switch, origin |x|, nmos (w, l, ng), pmos (w, l, ng), drain, source, gates
SWITCHES = [
    ("S6", 10.0, ("0.3u",  "0.13u", 1), ("0.3u", "0.13u", 1), "V",   "X",   "ST",   "STB"),
    ("S5", 11.8, ("0.15u", "0.5u",  1), ("0.3u", "0.5u",  1), "bot", "IN",  "P2D",  "P2DB"),
    ("S3", 14.0, ("0.15u", "0.5u",  1), ("0.3u", "0.5u",  1), "bot", "BTS", "HIGH", "HIGHB"),
    ("S4", 16.2, ("0.15u", "0.5u",  1), ("0.3u", "0.5u",  1), "bot", "BB",  "LOW",  "LOWB"),
]

# S1 and S2 sit in the inner site above their Cs, so that the top plate stays a short local node
TOP_SWITCHES = [
    ("S1",  2.45, ("0.5u",  "0.13u", 2), ("0.8u", "0.13u", 2), "top", "X",   "P1",   "P1B"),
    ("S2",  4.65, ("0.5u",  "0.13u", 2), ("0.8u", "0.13u", 2), "top", "V",   "P2",   "P2B"),
]
SITE_NMOS = -3.4                     # Activ bottoms, from the centre of the site
SITE_PMOS = -2.4
SITE_ROW  = {"P1": -4.455, "P2": -3.855, "top": -2.75, "P2B": -1.52, "P1B": -0.92,
             "X": -0.32, "V": 0.28, "VDD": 0.88}

# Metal3 lines at |x| that bring S1 and S2 their gates, X and VDD from the switch rows
BUNDLE = {"INN": 10.0, "VDD": 10.5, "P1": 11.0, "P1B": 11.5, "P2": 12.0, "P2B": 12.5}

# chanN's DAC enables are swapped because it takes the complementary level
CHANNELS = [
    (-1, {"top": "topP", "bot": "botP", "V": "VP", "X": "INN", "IN": "INP",
          "HIGH": "DH", "HIGHB": "DHB", "LOW": "DL", "LOWB": "DLB"}),
    (+1, {"top": "topN", "bot": "botN", "V": "VN", "X": "INN", "IN": "INN",
          "HIGH": "DL", "HIGHB": "DLB", "LOW": "DH", "LOWB": "DHB"}),
]

#-------------------------------------------------------------------------------
# Drawing helpers
#-------------------------------------------------------------------------------
layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
lines = {}
islands = db.Region()


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(LAYER[layer], 0)).insert(shape)


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYER[layer], 25)).insert(db.DText(text, x, y))


def island(x1, y1, x2, y2):
    """Metal5 of a net other than VSS, which the sheet must clear."""
    islands.insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def via(x, y, bottom, upper, count=1):
    """Stacked cuts with their landings. Inner landings get 0.4 um to meet the minimum metal area."""
    levels = STACK[STACK.index(bottom):STACK.index(upper) + 1]
    sizes = {level: WIDTH.get(level, 0.4 if 0 < index < len(levels) - 1 else 0.0)
             for index, level in enumerate(levels)}
    for lower, higher in zip(levels, levels[1:]):
        cut, size, space, below, above = CUT[higher]
        span = count * size + (count - 1) * space
        sizes[lower] = max(sizes[lower], span + 2 * below)
        sizes[higher] = max(sizes[higher], span + 2 * above)
        for row in range(count):
            for column in range(count):
                start = -span / 2 + size / 2
                centred(cut, x + start + column * (size + space), y + start + row * (size + space), size, size)
    for level in levels:
        centred(level, x, y, sizes[level], sizes[level])
    if "Metal5" in levels[1:-1]:
        half = sizes["Metal5"] / 2
        island(x - half, y - half, x + half, y + half)


def cut(layer, x, y):
    """A lone Via1, Via2 or Via3, enclosed by the lines that cross there."""
    centred(layer, x, y, 0.19, 0.19)


def variant(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, side=1):
    """One PCell instance with its origin at |x|, mirrored onto the left for side -1."""
    trans = db.DTrans(db.DTrans.M90, -x, y) if side < 0 else db.DTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def shapes(cell, layer):
    found, iterator = [], cell.begin_shapes_rec(layout.layer(LAYER[layer], 0))
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def transistor(kind, size):
    """A transistor with its contact columns, poly extent, Activ width and Activ height in its own frame."""
    w, l, ng = size
    cell = variant(kind, {"w": w, "l": l, "ng": str(ng)})
    columns = sorted({round(contact.center().x, 3) for contact in shapes(cell, "Cont")})
    poly = shapes(cell, "GatPoly")
    extent = (min(p.left for p in poly), max(p.right for p in poly),
              min(p.bottom for p in poly), max(p.top for p in poly))
    active = shapes(cell, "Activ")
    return cell, columns, extent, max(a.right for a in active), max(a.top for a in active)


def tap(net, x, y, group=None):
    """A point on the Metal2 line of net at height y. The lines of the switch rows have no group."""
    lines.setdefault((net, y, group), []).append(x)


#-------------------------------------------------------------------------------
# Channel switches
#-------------------------------------------------------------------------------
def gate(net, x1, x2, end, outward, side, frame):
    """Poly bar beyond the finger ends, one contact, and a Metal1 drop to the gate's line."""
    rows, group = frame[2:]
    box("GatPoly", side * x1, end, side * x2, end + outward * 0.45)
    x, contact = side * (x1 + x2) / 2, end + outward * 0.30
    via(x, contact, "GatPoly", "Metal1")
    box("Metal1", x - 0.08, contact, x + 0.08, rows[net])
    centred("Metal1", x, rows[net], 0.29, 0.34)
    via(x, rows[net], "Metal1", "Metal2")
    tap(net, x, rows[net], group)


def switch(spec, side, nets, frame):
    """A transmission gate, nmos below pmos, its source and drain straps across both and on to their lines."""
    _, origin, nsize, psize, drain, source, ngate, pgate = spec
    y_nmos, y_pmos, rows, group = frame
    ncell, ncolumns, npoly, _, nheight = transistor("nmos", nsize)
    pcell, pcolumns, ppoly, _, pheight = transistor("pmos", psize)

    # centre the pmos contacts over the nmos ones
    shift = round((sum(ncolumns) / len(ncolumns) - sum(pcolumns) / len(pcolumns)) / 0.005) * 0.005
    place(ncell, origin, y_nmos, side)
    place(pcell, origin + shift, y_pmos, side)

    roles = [source, drain] if len(ncolumns) == 2 else [source, drain, source]
    for role, nx, px in zip(roles, ncolumns, pcolumns):
        nx, px = origin + nx, origin + shift + px
        x, net = side * (nx + px) / 2, nets.get(role, role)
        box("Metal1", side * (min(nx, px) - 0.08), min(y_nmos + nheight / 2, rows[net]),
            side * (max(nx, px) + 0.08), max(y_pmos + pheight / 2, rows[net]))
        via(x, rows[net], "Metal1", "Metal2")
        tap(net, x, rows[net], group)

    gate(nets.get(ngate, ngate), origin + npoly[0], origin + npoly[1], y_nmos + npoly[2], -1, side, frame)
    gate(nets.get(pgate, pgate), origin + shift + ppoly[0], origin + shift + ppoly[1], y_pmos + ppoly[3], 1, side, frame)


def channel(side, nets):
    for spec in SWITCHES:
        switch(spec, side, nets, (Y_NMOS, Y_PMOS, ROW, None))

    # well and substrate ties
    box("NWell", side * 9.5, Y_PMOS - 0.5, side * (X_TAP + 1.5), Y_PMOS + 1.3)
    place(variant("ntap1", {"w": "1u", "l": "1u"}), X_TAP, Y_PMOS, side)
    place(variant("ptap1", {"w": "0.78u", "l": "0.78u"}), X_TAP, Y_NMOS, side)
    for x, y, rail in ((X_TAP + 0.5, Y_PMOS + 0.5, "VDD"), (X_TAP + 0.39, Y_NMOS + 0.39, "VSS")):
        box("Metal1", side * x - 0.15, y, side * x + 0.15, RAIL[rail])
        via(side * x, RAIL[rail], "Metal1", "Metal2", 2)

    # Cs bottom down from its tab
    x, net = side * X_BOT, nets["bot"]
    box("Metal4", x - 0.15, ROW[net], x + 0.15, cs_tab_y())
    via(x, ROW[net], "Metal2", "Metal4")
    tap(net, x, ROW[net])


def top_switches(side, nets):
    centre = site(MIDDLE, MIDDLE)[1]
    rows = {nets.get(net, net): centre + offset for net, offset in SITE_ROW.items()}
    y_nmos, y_pmos = centre + SITE_NMOS, centre + SITE_PMOS
    for spec in TOP_SWITCHES:
        switch(spec, side, nets, (y_nmos, y_pmos, rows, side))

    # well ties, the substrate one straight up to the VSS sheet
    box("NWell", side * 2.0, y_pmos - 0.35, side * 8.6, y_pmos + 1.3)
    place(variant("ntap1", {"w": "1u", "l": "1u"}), 7.4, y_pmos, side)
    box("Metal1", side * 7.9 - 0.15, y_pmos + 0.5, side * 7.9 + 0.15, rows["VDD"])
    via(side * 7.9, rows["VDD"], "Metal1", "Metal2")
    tap("VDD", side * 7.9, rows["VDD"], side)
    place(variant("ptap1", {"w": "0.78u", "l": "0.78u"}), 0.9, y_nmos, side)
    via(side * 1.29, y_nmos + 0.39, "Metal1", "Metal5")

    # top plate up from Cs and on to the drains. The tongue's TopVia1 sits just
    # clear of the Cs bottom plate, so that the tongue is as short as it can be.
    x, y = side * site(MIDDLE, 0)[0], site(0, MIDDLE - 1)[1] + UNIT / 2 + 1.135
    via(x, y, "Metal3", "TopMetal1")
    box("TopMetal1", x - 0.82, y - 1.2, x + 0.82, y + 0.82)
    box("Metal3", x - 0.1, y, x + 0.1, rows[nets["top"]])
    via(x, rows[nets["top"]], "Metal2", "Metal3")
    tap(nets["top"], x, rows[nets["top"]], side)

    # V from its branch, the rest from the switch rows
    via(side * X_BRANCH, rows[nets["V"]], "Metal2", "Metal4")
    tap(nets["V"], side * X_BRANCH, rows[nets["V"]], side)
    for net, x in BUNDLE.items():
        box("Metal3", side * x - 0.1, ROW[net], side * x + 0.1, rows[net])
        for y, group in ((rows[net], side), (ROW[net], None)):
            via(side * x, y, "Metal2", "Metal3")
            tap(net, side * x, y, group)


#-------------------------------------------------------------------------------
# Capacitor array
#-------------------------------------------------------------------------------
# Each C0 block reaches Metal4 at one inner corner, and each net runs down one
# column of corners in either half, under the VSS sheet: net, corner column,
# the row gap of the Metal2 link that joins the net's two columns, and whether
# the column goes on down to the comparator.
V_LINES = [("VP", 2, 1, True), ("VP", 7, 1, False), ("VN", 1, 2, False), ("VN", 6, 2, True)]


def site(i, j):
    return (i - (SITES - 1) / 2) * PITCH, ARRAY_Y + j * PITCH


def role(i, j):
    """C0P, C0N, CsP, CsN, swP, swN (the top-plate switches) or dummy.

    Rows pair up (1-2, 3-4, 5-6, 7-8), and the halves of each pair take C0P and
    C0N in turn. Plates of VP and VN then face each other only across three
    pair boundaries and the axis, both centroids stay on the centre, and each
    Cs has its own channel's C0 on two sides.
    """
    if i in (0, SITES - 1) or j in (0, SITES - 1):
        return "dummy"
    if j in (MIDDLE - 1, MIDDLE) and i in (MIDDLE - 1, MIDDLE):
        return ("Cs" if j < MIDDLE else "sw") + ("P" if i < MIDDLE else "N")
    return "C0P" if (i < MIDDLE) == ((j - 1) // 2 % 2 == 1) else "C0N"


def cs_tab_y():
    """Via4 under a Cs bottom plate stays 0.81 um off the MIM, as Magic's rule MIM.i asks."""
    return site(0, MIDDLE - 1)[1] - UNIT / 2 - 0.905


def plate(i1, j1, i2, j2):
    """TopMetal1 joining the plates of sites i1..i2, j1..j2, which share a net."""
    (x1, y1), (x2, y2) = site(i1, j1), site(i2, j2)
    half = UNIT / 2 + 0.015
    box("TopMetal1", x1 - half, y1 - half, x2 + half, y2 + half)


def corner(i, j):
    """The point between sites i and i + 1 and rows j and j + 1."""
    (x1, y1), (x2, y2) = site(i, j), site(i + 1, j + 1)
    return (x1 + x2) / 2, (y1 + y2) / 2


def array():
    last, unit, dbu = SITES - 1, variant("cmim", {"w": "6.27u", "l": "6.27u"}), layout.dbu
    for i in range(SITES):
        for j in range(SITES):
            if not role(i, j).startswith("sw"):
                x, y = site(i, j)
                place(unit, x - UNIT / 2, y - UNIT / 2)

    # C0 plates joined over each half of a row pair
    for j in range(1, last, 2):
        for columns in (range(1, MIDDLE), range(MIDDLE, last)):
            rows = [[i for i in columns if role(i, k).startswith("C0")] for k in (j, j + 1)]
            common = sorted(set(rows[0]) & set(rows[1]))
            plate(common[0], j, common[-1], j + 1)
            for k, used in zip((j, j + 1), rows):
                plate(used[0], k, used[-1], k)

    # Dummies have both plates on VSS, so LVS drops them as shorted devices.
    for j1, j2, i1, i2 in ((0, 0, 0, last), (last, last, 0, last), (0, last, 0, 0), (0, last, last, last)):
        plate(i1, j1, i2, j2)
    gaps = [((site(i, j)[0] + site(i + 1, j)[0]) / 2, site(i, j)[1]) for j in (0, last) for i in range(last)]
    gaps += [(site(i, j)[0], (site(i, j)[1] + site(i, j + 1)[1]) / 2) for i in (0, last) for j in range(last)]
    for x, y in gaps:
        via(x, y, "Metal5", "TopMetal1")

    # Cs bottom plates on their own Metal5, with a tab for the riser
    half, clear = UNIT / 2 + 0.6, db.Region()
    for side in (-1, 1):
        x, y = site(MIDDLE - 1 if side < 0 else MIDDLE, MIDDLE - 1)
        for x1, y1, x2, y2 in ((x - half, y - half, x + half, y + half),
                               (side * X_BOT - 0.2, cs_tab_y() - 0.2, side * X_BOT + 0.2, y - half)):
            box("Metal5", x1, y1, x2, y2)
            island(x1, y1, x2, y2)
        via(side * X_BOT, cs_tab_y(), "Metal4", "Metal5")

        # The sheet keeps 1 um off Cs, and off the top-plate switches entirely, to
        # lower the top plate's wiring. The neighbours' MIMs keep their 0.6 um.
        clear.insert(db.DBox(x - half - 1.0, y - half - 1.0, x + half + 1.0, y + half + 1.0).to_itype(dbu))
        y = site(0, MIDDLE)[1]
        clear.insert(db.DBox(side * 2.2, y - PITCH / 2 - 0.45, side * (PITCH + 0.4), y + PITCH / 2 + 0.35).to_itype(dbu))

    # VP and VN under the sheet
    for net, i, link, down in V_LINES:
        x = corner(i, 0)[0]
        contacts = [corner(i, j)[1] for j in range(1, last, 2) if role(i, j) == "C0" + net[1]]
        for y in contacts:
            via(x, y, "Metal4", "TopMetal1")
        link = corner(0, link)[1]
        via(x, link, "Metal2", "Metal4")
        if not down:
            box("Metal4", x - 0.15, min(contacts + [link]), x + 0.15, max(contacts))
            continue
        side = -1 if net == "VP" else 1
        box("Metal4", x - 0.15, Y_JOG, x + 0.15, max(contacts))
        box("Metal2", x, Y_JOG - 0.15, side * X_V, Y_JOG + 0.15)
        via(x, Y_JOG, "Metal2", "Metal4")
        via(side * X_V, Y_JOG, "Metal2", "Metal4")

        # branch to S2 from the block beside Cs
        y = corner(i, MIDDLE - 2)[1]
        box("Metal4", x, y - 0.15, side * X_BRANCH, y + 0.15)
        box("Metal4", side * X_BRANCH - 0.15, y - 0.15, side * X_BRANCH + 0.15, site(0, MIDDLE)[1] + SITE_ROW["V"])
    for net in ("VP", "VN"):
        ends = [(corner(i, 0)[0], corner(0, link)[1]) for name, i, link, _ in V_LINES if name == net]
        box("Metal2", ends[0][0], ends[0][1] - 0.15, ends[1][0], ends[0][1] + 0.15)

    # Metal5 sheet on VSS under every C0 and dummy plate
    (left, bottom), (right, upper) = site(0, 0), site(last, last)
    sheet = db.Region(db.DBox(left - half, bottom - half, right + half, upper + half).to_itype(dbu))
    top.shapes(layout.layer(LAYER["Metal5"], 0)).insert(sheet - clear - islands.sized(int(0.3 / dbu)))

    # sheet legs down to the VSS rail
    for side in (-1, 1):
        outer = side * (right + half)
        box("Metal5", outer, RAIL["VSS"] - 0.5, outer - side * 1.5, bottom - half)
        via(outer - side * 0.75, RAIL["VSS"], "Metal2", "Metal5", 2)


#-------------------------------------------------------------------------------
# Comparator
#-------------------------------------------------------------------------------
# Sizes and nets as in the comparator netlist. Each finger is drawn as its own
# instance, so that the two fingers of an input device can sit in two rows.
DEVICES = {
    # name       kind    w       l        ng  drain   gate    source
    "xn1a":   ("nmos", "4u",    "2u",    2,  "dna",  "VP",   "tn"),
    "xn1b":   ("nmos", "4u",    "2u",    2,  "dnb",  "VN",   "tn"),
    "xnt":    ("nmos", "0.3u",  "2u",    1,  "tn",   "P3B",  "VSS"),
    "xnpa":   ("pmos", "0.3u",  "0.13u", 1,  "dna",  "P3B",  "VDD"),
    "xnpb":   ("pmos", "0.3u",  "0.13u", 1,  "dnb",  "P3B",  "VDD"),
    "xnpt":   ("pmos", "0.3u",  "0.13u", 1,  "tn",   "P3B",  "VDD"),
    "xp1a":   ("pmos", "4u",    "1u",    2,  "dpa",  "VP",   "tp"),
    "xp1b":   ("pmos", "4u",    "1u",    2,  "dpb",  "VN",   "tp"),
    "xpt":    ("pmos", "0.5u",  "2u",    1,  "tp",   "P3",   "VDD"),
    "xpna":   ("nmos", "0.3u",  "0.13u", 1,  "dpa",  "P3",   "VSS"),
    "xpnb":   ("nmos", "0.3u",  "0.13u", 1,  "dpb",  "P3",   "VSS"),
    "xpnt":   ("nmos", "0.3u",  "0.13u", 1,  "tp",   "P3",   "VSS"),
    "xxa":    ("pmos", "2u",    "1u",    1,  "dpa",  "dnb",  "VDD"),
    "xxb":    ("pmos", "2u",    "1u",    1,  "dpb",  "dna",  "VDD"),
    "xia1":   ("nmos", "2u",    "0.5u",  1,  "xa",   "dpa",  "fa"),
    "xia2":   ("nmos", "2u",    "0.5u",  1,  "fa",   "dpa",  "VSS"),
    "xib1":   ("nmos", "2u",    "0.5u",  1,  "xb",   "dpb",  "fb"),
    "xib2":   ("nmos", "2u",    "0.5u",  1,  "fb",   "dpb",  "VSS"),
    "xlna":   ("nmos", "1u",    "0.5u",  1,  "oa",   "ob",   "xa"),
    "xlnb":   ("nmos", "1u",    "0.5u",  1,  "ob",   "oa",   "xb"),
    "xlpa":   ("pmos", "0.5u",  "0.5u",  1,  "oa",   "ob",   "VDD"),
    "xlpb":   ("pmos", "0.5u",  "0.5u",  1,  "ob",   "oa",   "VDD"),
    "xra":    ("pmos", "0.3u",  "0.13u", 1,  "oa",   "p3d",  "VDD"),
    "xrb":    ("pmos", "0.3u",  "0.13u", 1,  "ob",   "p3d",  "VDD"),
    "xrxa":   ("pmos", "0.3u",  "0.13u", 1,  "xa",   "p3d",  "VDD"),
    "xrxb":   ("pmos", "0.3u",  "0.13u", 1,  "xb",   "p3d",  "VDD"),
    "xpdn":   ("nmos", "0.15u", "1u",    1,  "p3d",  "P3",   "VSS"),
    "xpdp":   ("pmos", "0.6u",  "0.13u", 1,  "p3d",  "P3",   "VDD"),
    "xyn1":   ("nmos", "0.5u",  "0.13u", 1,  "Y",    "ob",   "yn1"),
    "xyn2":   ("nmos", "0.5u",  "0.13u", 1,  "yn1",  "YB",   "yn2"),
    "xyn3":   ("nmos", "0.5u",  "0.13u", 1,  "yn2",  "STB",  "VSS"),
    "xyp1":   ("pmos", "0.3u",  "0.3u",  1,  "Y",    "ob",   "VDD"),
    "xyp2":   ("pmos", "0.3u",  "0.3u",  1,  "Y",    "YB",   "VDD"),
    "xyp3":   ("pmos", "0.3u",  "0.3u",  1,  "Y",    "STB",  "VDD"),
    "xybn1":  ("nmos", "0.5u",  "0.13u", 1,  "YB",   "oa",   "ybn1"),
    "xybn2":  ("nmos", "0.5u",  "0.13u", 1,  "ybn1", "Y",    "VSS"),
    "xybp1":  ("pmos", "0.3u",  "0.3u",  1,  "YB",   "oa",   "VDD"),
    "xybp2":  ("pmos", "0.3u",  "0.3u",  1,  "YB",   "Y",    "VDD"),
    "xyin":   ("nmos", "0.3u",  "0.13u", 1,  "ynot", "Y",    "VSS"),
    "xyip":   ("pmos", "0.6u",  "0.3u",  1,  "ynot", "Y",    "VDD"),
    "xdhtn":  ("nmos", "0.3u",  "0.13u", 1,  "DH",   "Y",    "P1D"),
    "xdhtp":  ("pmos", "0.3u",  "0.13u", 1,  "DH",   "ynot", "P1D"),
    "xdhof":  ("nmos", "0.15u", "0.13u", 1,  "DH",   "ynot", "VSS"),
    "xdhbtn": ("nmos", "0.3u",  "0.13u", 1,  "DHB",  "Y",    "P1DB"),
    "xdhbtp": ("pmos", "0.3u",  "0.13u", 1,  "DHB",  "ynot", "P1DB"),
    "xdhbof": ("pmos", "0.3u",  "0.3u",  1,  "DHB",  "Y",    "VDD"),
    "xdltn":  ("nmos", "0.3u",  "0.13u", 1,  "DL",   "ynot", "P1D"),
    "xdltp":  ("pmos", "0.3u",  "0.13u", 1,  "DL",   "Y",    "P1D"),
    "xdlof":  ("nmos", "0.15u", "0.13u", 1,  "DL",   "Y",    "VSS"),
    "xdlbtn": ("nmos", "0.3u",  "0.13u", 1,  "DLB",  "ynot", "P1DB"),
    "xdlbtp": ("pmos", "0.3u",  "0.13u", 1,  "DLB",  "Y",    "P1DB"),
    "xdlbof": ("pmos", "0.3u",  "0.3u",  1,  "DLB",  "ynot", "VDD"),
    "xbufn":  ("nmos", "0.3u",  "0.13u", 1,  "BS",   "ynot", "VSS"),
    "xbufp":  ("pmos", "0.6u",  "0.3u",  1,  "BS",   "ynot", "VDD"),
}

# Rows from the top, each as its left half and its right half, both listed
# from the outside in. The halves are mirror images with the a and b nets of
# every pair exchanged, so each a net sees the mirror image of what its b net
# sees. Each input pair is a cross-coupled quad over two rows (A B above B A),
# which keeps its centroid on the axis. The tails, the delay of the latch
# precharge, the slave's third input and the DAC steering break the mirror,
# and sit further out than every device of a matched net. A leading ~ turns a
# finger's gate towards the axis.
ROWS = [
    ("pmos", ["xnpa", "xxa", "~xp1a"], ["xnpb", "xxb", "~xp1b"]),
    ("pmos", ["xpt", "~xp1b"], ["xnpt", "~xp1a"]),
    ("nmos", ["xpna", "~xn1a"], ["xpnb", "~xn1b"]),
    ("nmos", ["xnt", "~xn1b"], ["xpnt", "~xn1a"]),
    ("nmos", ["xpdn", "xia2", "xia1", "xlna"], ["xib2", "xib1", "xlnb"]),
    ("pmos", ["xpdp", "xrxa", "xra", "xlpa"], ["xrxb", "xrb", "xlpb"]),
    ("pmos", ["xdhbof", "xdhbtp", "xdhtp", "xbufp", "xyip", "xybp2", "xybp1"],
             ["xdlbof", "xdlbtp", "xdltp", "xyp3", "xyp2", "xyp1"]),
    ("nmos", ["xdhbtn", "xdhof", "xdhtn", "xbufn", "xyin", "xybn2", "xybn1"],
             ["xdlbtn", "xdlof", "xdltn", "xyn3", "xyn2", "xyn1"]),
]

# latch node capacitors to VSS below the rows, centred at x and strapped to their net's spine
LOADS = {
    # name      net    w     l     x
    "xcoa":  ("oa",  "4u", "4u", -3.25),
    "xcob":  ("ob",  "4u", "4u",  3.25),
    "xcy":   ("Y",   "4u", "4u", -11.25),
    "xcyb":  ("YB",  "4u", "4u",  11.25),
}

UP       = ["DH", "DL", "DHB", "DLB", "STB", "VDD", "VSS"]    # on to the lines of the switch rows
DOWN     = ["P1D", "P1DB", "P3", "P3B", "Y", "YB", "BS"]      # pins on the bottom edge
PAIRS    = {"dna": "dnb", "dpa": "dpb", "xa": "xb", "fa": "fb", "oa": "ob"}
PARTNERS = {"VP": "VN", "DH": "DL", "DHB": "DLB", "P1D": "P1DB", "Y": "YB", "ybn1": "yn1"}  # unmatched, mirrored
SINGLES  = ["BS", "ynot", "tn", "tp"]                         # one spine each, clear of the pairs
GUARDS   = [side * (X_V + offset) for side in (-1, 1) for offset in (-0.5, 0.5)]   # VSS beside the V risers

GRID   = 0.5                         # pitch of stubs, tracks and spines
GAP    = 0.8                         # Activ to Activ within a row
FACING = 1.2                         # more between two gate contacts that face each other
MARGIN = 1.0                         # well tie to device
TIE    = {"pmos": ("ntap1", 1.0, "VDD"), "nmos": ("ptap1", 0.78, "VSS")}


def finger(name):
    kind, w, l, ng = DEVICES[name][:4]
    return transistor(kind, (f"{float(w[:-1]) / ng:g}u", l, 1))


def height(kind, names):
    return max([finger(name.lstrip("~"))[4] for name in names] + [TIE[kind][1]])


def plan(kind, left, right):
    """Every finger and tie of one row: (name, or None for the tie, Activ left, gate on the right)."""
    items = []
    inner = [names[-1].startswith("~") for names in (left, right)]
    for side, names in ((-1, left), (1, right)):
        x, gate_out = side * (GAP + FACING * all(inner)) / 2, False
        for entry in reversed(names):
            name, turned = entry.lstrip("~"), entry.startswith("~")
            width = finger(name)[3]
            x += side * FACING * (gate_out and turned)
            start = x - width if side < 0 else x
            items.append((name, start, turned == (side < 0)))
            x = start - GAP if side < 0 else start + width + GAP
            gate_out = not turned
        size = TIE[kind][1]
        items.append((None, x + GAP - MARGIN - size if side < 0 else x - GAP + MARGIN, False))
    return items


def terminals(kind, items, y):
    """Gate, source and drain points of every finger, and the tie's point: (x, y, net)."""
    found = []
    for name, x, flip in items:
        if name is None:
            size = TIE[kind][1]
            found.append((x + size / 2, y + size / 2, TIE[kind][2]))
            continue
        _, columns, _, width, _ = finger(name)
        at = (lambda u: x + width - u) if flip else (lambda u: x + u)
        drain, net, source = DEVICES[name][4:]
        found += [(at(columns[0] - 0.5), y - 0.24, net), (at(columns[0]), y + 0.15, source),
                  (at(columns[1]), y + 0.15, drain)]
    xs = sorted(point[0] for point in found)
    assert all(b - a >= GRID - 1e-6 for a, b in zip(xs, xs[1:])), "stubs too close"
    return found


def draw(kind, items, y, names):
    """Fingers with their gates contacted below the channel, ties, and the row's NWell."""
    for name, x, flip in items:
        if name is None:
            cell, size, _ = TIE[kind]
            place(variant(cell, {"w": f"{size}u", "l": f"{size}u"}), x, y)
            continue
        cell, columns, poly, width, _ = finger(name)
        trans = db.DTrans(db.DTrans.M90, x + width, y) if flip else db.DTrans(x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        at = (lambda u: x + width - u) if flip else (lambda u: x + u)
        box("GatPoly", at(columns[0] - 0.65), y - 0.39, at(poly[1]), y - 0.09)
        via(at(columns[0] - 0.5), y - 0.24, "GatPoly", "Metal1")

    # Via1 on every point, its Metal1 tall enough for the minimum area
    for x, v, _ in terminals(kind, items, y):
        centred("Metal1", x, v, 0.26, 0.40)
        cut("Via1", x, v)
    if kind == "pmos":
        ends = [x + (finger(name)[3] if name else TIE[kind][1]) for name, x, _ in items]
        box("NWell", min(x for _, x, _ in items) - 0.5, y - 0.31, max(ends) + 0.5, y + height(kind, names) + 0.31)


def extent(xs):
    """A track's ends over its cuts, at least 0.72 um apart for the minimum Metal3 area, grown away from the axis."""
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    short = max(0.0, 0.72 - (x2 - x1))
    return (x1 - short, x2) if x1 + x2 < 0 else (x1, x2 + short)


def mirror(xs, others):
    return sorted(round(-x, 3) for x in xs) == sorted(round(x, 3) for x in others)


def mirrored(spans, a, b):
    """The ends of a's track and of b's, which is a's mirror image."""
    assert mirror(spans[a], spans[b]), f"{a} and {b} not mirrored"
    x1, x2 = extent(spans[a])
    return (x1, x2), (-x2, -x1)


def tracks(points, spines, power):
    """The channel's tracks, [(net, track, x1, x2)], counted from the row down.

    VP and VN come first, each between power tracks, so that their stubs
    cross no other net's track. Pairs whose halves stay apart share a
    track. A pair whose halves cross the axis takes two tracks between power
    tracks, so that a and b each have power on their far side. Any other net
    that comes near the pairs runs symmetric about the axis, unless it has a
    partner drawn as its mirror image.
    """
    spans = {}
    for x, _, net in points:
        spans.setdefault(net, []).append(x)
    for net in spans:
        spans[net] += spines.get(net, [])
    pairs = [(a, b) for a, b in PAIRS.items() if a in spans]
    ends = {}
    for a, b in pairs:
        ends[a], ends[b] = mirrored(spans, a, b)
    zone = max([abs(x) for a, _ in pairs for x in ends[a]] + [0.0]) + 1.0
    inputs = [net for net in ("VP", "VN") if net in spans]
    if inputs:
        ends["VP"], ends["VN"] = mirrored(spans, "VP", "VN")
    mates = PARTNERS | {b: a for a, b in PARTNERS.items()}
    for net, xs in spans.items():
        if net in ends:
            continue
        if mates.get(net) in spans and mirror(xs, spans[mates[net]]):
            ends[net], ends[mates[net]] = mirrored(spans, net, mates[net])
        else:
            x1, x2 = extent(xs)
            if net == power or (x1 < zone and x2 > -zone):
                x1, x2 = -max(-x1, x2), max(-x1, x2)
            ends[net] = (x1, x2)

    def apart(a, b):
        return ends[a][1] + 0.3 <= ends[b][0] or ends[b][1] + 0.3 <= ends[a][0]

    order = []
    if inputs:
        order = [[power], inputs, [power]] if apart("VP", "VN") else [[power], ["VP"], [power], ["VN"], [power]]
    order += [[a, b] for a, b in pairs if apart(a, b)]
    crossing = [(a, b) for a, b in pairs if not apart(a, b)]
    for a, b in crossing:
        order += ([] if order and order[-1] == [power] else [[power]]) + [[a], [b], [power]]
    paired = [net for pair in pairs for net in pair] + inputs + ([power] if crossing or inputs else [])
    found = [(net, index, *ends[net]) for index, nets in enumerate(order) for net in nets]

    # the rest packed by their left ends
    base, packed = len(order), []
    for x1, x2, net in sorted((*ends[net], net) for net in spans if net not in paired):
        track = next((k for k, end in enumerate(packed) if end + 0.3 <= x1), len(packed))
        packed[track:track + 1] = [x2]
        found.append((net, base + track, x1, x2))
    return found


def spine_places(channels):
    """Metal4 columns, [(net, x)].

    Pairs and partners take mirrored columns, and any other net that passes
    the matched rows takes one on either side, so that a and b see the same
    columns. A pair takes the column that keeps its tracks shortest. A net
    with a single spine keeps 2.5 um from the pairs' columns. UP nets other
    than the rails rise beyond 13 um, past the bundles, and the rails within
    6.5 um, clear of the Cs risers. VSS meets the strip under the latch
    capacitors 1 um clear of them.
    """
    rows, wanted = {}, {}
    for index, points in enumerate(channels):
        for x, _, net in points:
            rows.setdefault(net, set()).add(index)
            wanted.setdefault(net, []).append(x)
    bottom = len(channels)
    loaded = {net: x for net, _, _, x in LOADS.values()}
    fixed = {net: x for net, x in loaded.items() if net in PARTNERS or net in PARTNERS.values()}
    mates = PAIRS | PARTNERS
    matched = list(PAIRS) + list(PAIRS.values())
    rails = ["VDD", "VSS"]

    def reach(net):
        used = rows[net] | rows.get(mates.get(net), set())
        first, last = min(used), max(used)
        if net in UP + ["VP", "VN"]:
            first = -1
        if net in DOWN:
            last = bottom - 1
        if net in loaded:
            last = bottom
        return first, last

    def allowed(net, slot):
        if net in PAIRS and slot < GRID:
            return False
        if net in UP and 6.5 < slot < 13.0:
            return False
        return net != "VSS" or all(abs(slot - abs(x)) >= float(w[:-1]) / 2 + 1.0 for _, w, _, x in LOADS.values())

    def room(net, other):
        """Spacing of two nets' columns: one empty column between them, none beside a rail or
        guard, and 2.5 um between a single spine and a pair."""
        if net == other or {net, other} & set(rails + [None]):
            return GRID
        if (net in SINGLES and other in matched) or (other in SINGLES and net in matched):
            return 5 * GRID
        return 2 * GRID

    taken, places = [], []

    def free(x, span, net):
        return all(abs(x - spot) >= room(net, other) - 1e-6 or span[1] < low or high < span[0]
                   for spot, low, high, other in taken)

    def put(net, x, span):
        places.append((net, x))
        taken.append((x, *span, net))

    def length(net, slot):
        return sum(max(xs + [-slot]) - min(xs + [-slot])
                   for xs in ([x for x, _, name in points if name == net] for points in channels) if xs)

    # fixed columns first
    put("VP", -X_V, reach("VP"))
    put("VN", X_V, reach("VN"))
    taken += [(x, *reach("VP"), None) for x in GUARDS]
    for net, x in fixed.items():
        put(net, x, reach(net))

    leaving = [net for net in rows if (len(rows[net]) > 1 or net in UP + DOWN) and net not in ("VP", "VN")]
    order = [net for net in PAIRS if net in leaving]
    order += [net for net in PARTNERS if net in leaving and net not in fixed]
    order += sorted((net for net in leaving if net not in order and net not in mates.values() and net not in fixed),
                    key=lambda net: (net not in UP, sum(abs(x) for x in wanted[net]) / len(wanted[net])))
    slots = [k * GRID + GRID / 2 for k in range(34)]
    for net in order:
        span, xs = reach(net), wanted[net]
        beside = net in UP and net not in rails
        target = 13.25 if beside else sum(abs(x) for x in xs) / len(xs)
        cost = (lambda s: (length(net, s), s)) if net in PAIRS else (lambda s: abs(s - target))
        if net in SINGLES or (beside and net not in mates):
            side = -1 if sum(xs) < 0 else 1
            slot = min((s for s in slots if allowed(net, s) and free(side * s, span, net)), key=cost)
            put(net, side * slot, span)
        else:
            slot = min((s for s in slots if allowed(net, s) and free(-s, span, net) and free(s, span, net)), key=cost)
            put(net, -slot, span)
            put(mates.get(net, net), slot, span)
    return places


def loads(y, spines):
    """The latch node capacitors below the rows, their top plates tied at height y; returns the VSS strip's centre."""
    for net, w, l, x in LOADS.values():
        width, length = float(w[:-1]), float(l[:-1])
        place(variant("cmim", {"w": w, "l": l}), x - width / 2, y - 1.3 - length)
        spine = spines[net][0]
        via(spine, y, "Metal4", "TopMetal1")
        box("TopMetal1", min(x, spine) - 0.82, y - 1.5, max(x, spine) + 0.82, y)
    ground = spines["VSS"]
    outer = max([abs(x) + float(w[:-1]) / 2 + 0.6 for _, w, _, x in LOADS.values()] + [abs(x) + 0.5 for x in ground])
    deepest = max(float(l[:-1]) for _, _, l, _ in LOADS.values())
    box("Metal5", -outer, y - 1.9 - deepest, outer, y - 0.7)
    return y - 1.3 - deepest / 2


def comparator():
    """Rows of single fingers, each over its own channel of Metal3 tracks, joined by Metal4 spines."""
    plans = [plan(kind, left, right) for kind, left, right in ROWS]
    drawn = {}
    for items in plans:
        for name, _, _ in items:
            drawn[name] = drawn.get(name, 0) + 1
    assert all(drawn.get(name, 0) == DEVICES[name][3] for name in DEVICES), "a device lacks fingers"
    places = spine_places([terminals(kind, items, 0.0) for (kind, _, _), items in zip(ROWS, plans)])
    spines = {}
    for net, x in places:
        spines.setdefault(net, []).append(x)

    # rows, tracks and stubs
    reach, y_top = {}, -0.6
    for (kind, left, right), items in zip(ROWS, plans):
        y = y_top - height(kind, left + right) - (0.31 if kind == "pmos" else 0.0)
        draw(kind, items, y, left + right)
        points = terminals(kind, items, y)
        found = tracks(points, spines, TIE[kind][2])
        first = y - 0.8
        guarded = any(net in ("VP", "VN") for net, _, _, _ in found)
        for net, track, x1, x2 in found:
            level = first - track * GRID
            box("Metal3", x1, level - 0.1, x2, level + 0.1)
            for x in spines.get(net, []) + (GUARDS if net == "VSS" and guarded else []):
                if x1 < x < x2:
                    cut("Via3", x, level)
                    reach.setdefault((net, x), []).append(level)
        level = {net: first - track * GRID for net, track, _, _ in reversed(found)}
        for x, v, net in points:
            box("Metal2", x - 0.1, level[net] - 0.145, x + 0.1, v + 0.145)
            cut("Via2", x, level[net])
        y_top = first - max(track for _, track, _, _ in found) * GRID - 0.8

    # spines, up to the lines of the switch rows or down to the pins and capacitors.
    # Partners span the same rows, so that each sees what the other sees.
    strip = loads(y_top - 0.8, spines)
    mates = PARTNERS | {b: a for a, b in PARTNERS.items()}
    labelled = set()
    for net, x in places:
        levels = reach[(net, x)] + reach.get((mates.get(net), -x), [])
        low, high = min(levels), max(levels)
        if net in [load[0] for load in LOADS.values()]:
            low = y_top - 0.8
        if net == "VSS":
            low = strip
            via(x, strip, "Metal4", "Metal5")
        if net in ("VP", "VN"):
            high = Y_JOG
            label("Metal4", x, 0.2, net)
        if net in UP + ["VP", "VN"]:
            high = max(high, ROW[net])
            via(x, ROW[net], "Metal2", "Metal4")
            tap(net, x, ROW[net])
        if net in DOWN:
            low = min(low, y_top)
            if net not in labelled:
                label("Metal4", x, y_top + 0.2, net)
                labelled.add(net)
        box("Metal4", x - 0.1, low - 0.145, x + 0.1, high + 0.145)

    # VSS guards beside the V risers, from the VSS rail down past the input pairs' tracks
    low = min(level for (net, x), levels in reach.items() if net == "VSS" and x in GUARDS for level in levels)
    for x in GUARDS:
        box("Metal4", x - 0.1, low - 0.145, x + 0.1, Y_JOG - 0.6)
        via(x, RAIL["VSS"], "Metal2", "Metal4")


#-------------------------------------------------------------------------------
# Lines and pins
#-------------------------------------------------------------------------------
def wiring():
    for (net, y, group), xs in lines.items():
        shared = group is None
        left = -EDGE if shared and net in PORTS else min(xs) - 0.2
        right = EDGE if shared and net in RAIL else max(xs) + 0.2
        half = 0.5 if shared and net in RAIL else 0.15
        box("Metal2", left, y - half, right, y + half)
        if shared and net in PORTS:
            label("Metal2", -EDGE + 0.3, y, net)


#-------------------------------------------------------------------------------
# Build
#-------------------------------------------------------------------------------
for side, nets in CHANNELS:
    channel(side, nets)
    top_switches(side, nets)
comparator()
array()
wiring()

folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")
os.makedirs(folder, exist_ok=True)
layout.write(os.path.join(folder, "core.gds"))
