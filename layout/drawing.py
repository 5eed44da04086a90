import math
import sys

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
    "m3text": (30, 25), "m4text": (50, 25), "psd": (14, 0),
}
WIRE = 0.3          # Metal3 and Metal4 wire width
PAD = 0.4           # metal square around every via
TOP_METAL_WIDTH = 1.64  # TM1.a


# DRAWING
class Sheet:
    """One top cell being drawn. Every y given to the functions below lands at sign * y + offset, so that a
    part can be drawn upside down (sign -1) with its own code."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.sign, self.offset = 1, 0.0

    def y(self, value):
        return self.sign * value + self.offset


def fail(message):
    """Stop the script with an error. KLayout exits with status 0 and prints nothing on a SystemExit that
    carries a message, so the message is printed here and the status given as a number."""
    print(message, file=sys.stderr)
    sys.exit(1)


def microns(value):
    return float(value.lower().rstrip("u"))


def rect(sheet, layer, x0, y0, x1, y1):
    y0, y1 = sheet.y(y0), sheet.y(y1)
    sheet.top.shapes(sheet.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(sheet, layer, points, width=WIRE):
    path = pya.DPath([pya.DPoint(x, sheet.y(y)) for x, y in points], width, width / 2, width / 2)
    sheet.top.shapes(sheet.index[layer]).insert(path)


def label(sheet, layer, text, x, y):
    sheet.top.shapes(sheet.index[layer]).insert(pya.DText(text, x, sheet.y(y)))


def via(sheet, level, x, y):
    cut = 0.095
    rect(sheet, f"v{level}", x - cut, y - cut, x + cut, y + cut)
    for metal in (f"m{level}", f"m{level + 1}"):
        rect(sheet, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def insert(sheet, cell, x, y):
    if sheet.sign > 0:
        transform = pya.DTrans(x, sheet.y(y))
    else:
        transform = pya.DTrans(pya.DTrans.M0, x, sheet.y(y))
    sheet.top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def place(sheet, name, params, x, y):
    cell = sheet.layout.create_cell(name, "SG13_dev", params)
    insert(sheet, cell, x, y)
    return cell


def boxes(sheet, cell, layer):
    found, shapes = set(), cell.begin_shapes_rec(sheet.layout.layer(*LAYERS[layer]))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        shapes.next()
    return sorted(found)


# DEVICES
# Each builder draws one device with its origin at x, y and returns its taps as
# (net, x, y, metal), then its right edge and top.
def mos(sheet, kind, nodes, params, x, y, owner="layout"):
    drain, gate, source, _ = nodes
    finger = microns(params["w"]) / int(params["ng"]) * 100
    if abs(finger - round(finger)) > 1e-6:
        # The PCell draws such a finger without contacts, and KLayout raises nothing.
        fail(f"{owner}: finger of {params['w']}/{params['ng']} is off the 10 nm grid")
    cell = sheet.layout.create_cell(kind, "SG13_dev", {"w": params["w"], "l": params["l"], "ng": params["ng"]})
    strips = [box for box in boxes(sheet, cell, "m1") if box[1] == 0.0]
    fingers = boxes(sheet, cell, "poly")
    width = max(box[3] for box in boxes(sheet, cell, "activ"))
    sources, drains = strips[0::2], strips[1::2]
    left = sources[0][0] - 0.9
    x -= left
    insert(sheet, cell, x, y)

    # gate bar above the device, contacted over every finger
    gx = round((fingers[0][0] + fingers[-1][2]) / 2, 2)
    centres = [round((box[0] + box[2]) / 2, 2) for box in fingers]
    poly = (min(fingers[0][0], centres[0] - 0.15, gx - 0.25), max(fingers[-1][2], centres[-1] + 0.15, gx + 0.25))
    rect(sheet, "poly", x + poly[0], y + width + 0.1, x + poly[1], y + width + 0.7)
    for cx in centres:
        rect(sheet, "cont", x + cx - 0.08, y + width + 0.34, x + cx + 0.08, y + width + 0.5)
    rect(sheet, "m1", x + min(centres[0] - 0.15, gx - 0.2), y + width + 0.27,
         x + max(centres[-1] + 0.15, gx + 0.2), y + width + 0.57)

    # sources joined on Metal1 below the device
    for box in sources:
        rect(sheet, "m1", x + box[0], y - 0.6, x + box[2], y + 0.01)
    rect(sheet, "m1", x + sources[0][0] - 0.8, y - 0.9, x + sources[-1][2], y - 0.6)

    # drains joined on Metal2 across the middle
    for box in drains:
        via(sheet, 1, x + (box[0] + box[2]) / 2, y + width / 2)
    right = strips[-1][2]
    rect(sheet, "m2", x + drains[0][0], y + width / 2 - 0.15, x + right + 0.8, y + width / 2 + 0.15)

    taps = [(gate, x + gx, y + width + 0.42, 1), (source, x + sources[0][0] - 0.55, y - 0.75, 1),
            (drain, x + right + 0.55, y + width / 2, 2)]
    return taps, x + right + 0.9, y + width + 0.8


def resistor(sheet, nodes, params, x, y):
    x += 0.4
    place(sheet, "rppd", {"w": params["w"], "l": params["l"], "b": params["b"]}, x, y)
    length = microns(params["l"])
    rect(sheet, "m1", x + 0.5, y - 0.43, x + 2.0, y - 0.13)
    taps = [(nodes[0], x + 0.5, y + length + 0.28, 1), (nodes[1], x + 1.75, y - 0.28, 1)]
    return taps, x + 2.2, y + length + 0.8


def capacitor(sheet, nodes, params, x, y):
    x += 0.6
    place(sheet, "cmim", {"w": params["w"], "l": params["l"]}, x, y)
    width, length = microns(params["w"]), microns(params["l"])
    plate, bottom = x + round(0.6 * width, 1), x + round(0.25 * width, 1)

    # bottom plate: a Metal5 tab
    rect(sheet, "m5", bottom - 0.3, y + length + 0.5, bottom + 0.3, y + length + 1.6)
    via(sheet, 4, bottom, y + length + 1.3)
    via(sheet, 3, bottom, y + length + 1.3)

    # top plate: a TopMetal1 tab down onto its own Metal5 island
    if width < TOP_METAL_WIDTH + 0.06:
        # The PCell's TopMetal1 over a small plate is narrower than the rule, so the tab covers it.
        rect(sheet, "tm1", x + width / 2 - TOP_METAL_WIDTH / 2, y - 0.22, x + width / 2 + TOP_METAL_WIDTH / 2,
             y + length + 4.0)
    else:
        rect(sheet, "tm1", plate - 0.9, y + length - 0.6, plate + 0.9, y + length + 4.0)
    rect(sheet, "tv1", plate - 0.21, y + length + 3.09, plate + 0.21, y + length + 3.51)
    rect(sheet, "m5", plate - 0.5, y + length + 2.8, plate + 0.5, y + length + 3.8)
    via(sheet, 4, plate, y + length + 3.3)
    via(sheet, 3, plate, y + length + 3.3)
    taps = [(nodes[0], plate, y + length + 3.3, 3), (nodes[1], bottom, y + length + 1.3, 3)]
    return taps, x + width + 0.6, y + length + 4.3


def well_tap(sheet, kind, net, x0, x1, y):
    place(sheet, "ntap1" if kind == "p" else "ptap1", {"w": f"{x1 - x0:.2f}u", "l": "1u"}, x0, y - 2.3)
    return [(net, x0 + 0.7, y - 1.8, 1)]


# CHECKS
def beyond_ties(sheet, reach):
    """Centres of the parts of N+Activ outside NWell (Activ with no pSD) that lie farther than reach from
    every substrate tie (contacted P+Activ outside NWell). Each tie is grown into an octagon whose corners
    lie on the circle of that radius, so each part left out is surely beyond it."""
    def region(layer):
        return pya.Region(sheet.top.begin_shapes_rec(sheet.index[layer]))
    activ, nwell, psd = region("activ"), region("nwell"), region("psd")
    ties = ((activ & psd) - nwell).interacting(region("cont"))
    grow = round(reach * math.cos(math.pi / 8) / sheet.layout.dbu)
    far = ((activ - psd) - nwell) - ties.sized(grow, grow, 1)
    return [(part.bbox().center().x * sheet.layout.dbu, part.bbox().center().y * sheet.layout.dbu)
            for part in far.each()]
