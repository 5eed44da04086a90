import pya

WIRE = 0.3          # Metal3 and Metal4 wire width
PAD = 0.4           # metal square around every via

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
    "m4text": (50, 25),
}


def microns(value):
    return float(value.lower().rstrip("u"))


# DRAWING
def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for value in LAYERS.values():
        layout.layer(*value)
    return layout, top


def shapes(cell, layer):
    return cell.shapes(cell.layout().layer(*LAYERS[layer]))


def rect(cell, layer, x0, y0, x1, y1):
    shapes(cell, layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, layer, points, width=WIRE):
    shapes(cell, layer).insert(pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2))


def via(cell, level, x, y):
    cut = 0.095
    rect(cell, f"v{level}", x - cut, y - cut, x + cut, y + cut)
    for metal in (f"m{level}", f"m{level + 1}"):
        rect(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def label(cell, text, x, y):
    shapes(cell, "m4text").insert(pya.DText(text, x, y))


def place(cell, name, params, x, y):
    device = cell.layout().create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))
    return device


def boxes(cell, layer):
    found, shapes = set(), cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer]))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        shapes.next()
    return sorted(found)


# PASSIVES
# Each builder draws one device with its origin at x, y and returns its taps as
# (net, x, y, metal), its right edge and its top.
def resistor(cell, nodes, params, x, y):
    x += 0.4
    place(cell, "rppd", {"w": params["w"], "l": params["l"], "b": params["b"]}, x, y)
    length = microns(params["l"])
    rect(cell, "m1", x + 0.5, y - 0.43, x + 2.0, y - 0.13)
    taps = [(nodes[0], x + 0.5, y + length + 0.28, 1), (nodes[1], x + 1.75, y - 0.28, 1)]
    return taps, x + 2.2, y + length + 0.8


def capacitor(cell, nodes, params, x, y):
    x += 0.6
    place(cell, "cmim", {"w": params["w"], "l": params["l"]}, x, y)
    width, length = microns(params["w"]), microns(params["l"])
    plate, bottom = x + round(0.6 * width, 1), x + round(0.25 * width, 1)

    # bottom plate: a Metal5 tab
    rect(cell, "m5", bottom - 0.3, y + length + 0.5, bottom + 0.3, y + length + 1.6)
    via(cell, 4, bottom, y + length + 1.3)
    via(cell, 3, bottom, y + length + 1.3)

    # top plate: a TopMetal1 tab down onto its own Metal5 island
    rect(cell, "tm1", plate - 0.9, y + length - 0.6, plate + 0.9, y + length + 4.0)
    rect(cell, "tv1", plate - 0.21, y + length + 3.09, plate + 0.21, y + length + 3.51)
    rect(cell, "m5", plate - 0.5, y + length + 2.8, plate + 0.5, y + length + 3.8)
    via(cell, 4, plate, y + length + 3.3)
    via(cell, 3, plate, y + length + 3.3)
    taps = [(nodes[0], plate, y + length + 3.3, 3), (nodes[1], bottom, y + length + 1.3, 3)]
    return taps, x + width + 0.6, y + length + 4.3
