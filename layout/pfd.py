import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import drawing  # noqa: E402
from layout.drawing import Sheet, fail, microns  # noqa: E402
from lacos.netlist import NetlistError, flatten, read_subcircuits  # noqa: E402

SCHEMATIC = ROOT / "circuits" / "pfd.sp"
GDS = ROOT / "build" / "gds" / "pfd.gds"

PORTS = "ref fb rst up upb dn dnb vdd vss".split()

# PLACEMENT
# The reference half's columns, each an NMOS and the PMOS above it ("-" for none), from
# the output side (left, facing the pump's up, upb, dn and dnb) to the inputs. The
# feedback half is its mirror image below the axis, with each device's partner in the
# same place.
COLUMNS = [
    "xmn_upb/xmp_upb", "xmn_up/xmp_up", "xmn_up_wide_c/xmp_up_wide_c", "xmn_up_wide_a/xmp_up_wide_a",
    "xmn_up_c/xmp_up_c", "xmn_up_b/xmp_up_b", "xmn_up_a/xmp_up_a", "xmn_up_q/xmp_up_q", "xmn_both_a/xmp_both_a",
    "xmn_ref_c/xmp_ref_c", "xmn_ref_b/xmp_ref_b", "xmn_ref_r/xmp_ref_r", "xmn_ref_a/xmp_ref_a",
]

# The down side's steering drive is one tap shorter, so its devices and nets take the places of
# the up side's by function and up_a's place below the axis stays empty. The flip-flops and the
# reset NOR change ref for fb.
PARTNERS = {"upb": "dn", "up": "dnb", "up_wide_c": "dn_wide_b", "up_wide_a": "dn_wide_q", "up_c": "dn_b",
            "up_b": "dn_a", "up_a": None, "up_q": "dn_q", "both_a": "both_b"}
NET_PARTNERS = {"upb": "dn", "up": "dnb", "up_wide": "dn_wide", "up_a": "dn_q", "up_b": "dn_a",
                "up_c": "dn_b", "ref": "fb"}
OUTPUTS = ["up", "upb", "dn", "dnb"]  # tracks run out to the left edge
INPUTS = ["ref", "fb"]  # and to the right edge
LEFT = ["vdd"]  # spines beside the rows, every other net's on the right unless it is inner
INNER = {"both_n1": "xmn_up_q", "reset": "xmn_both_a"}  # spines through the rows, right of these columns
APART = [("reset", "both_n1")]  # never on adjacent tracks: the NOR's output and its stack node run side by side

X0 = 0.0            # left edge of every row
GAP = 0.6           # between device outlines
TRACK = 0.62        # Metal4 track pitch: via pads on adjacent tracks 0.22 um apart
SPINE = 2.0         # Metal3 spine pitch: at the track pitch, reset and both_n1 coupled by 9 fF
CLEAR = 0.61        # least distance between unrelated risers (pad, space, pad)
STEP = 0.2          # furthest a tap moves along its own bar or bus between equal devices
INNER_GAP = 0.6     # added to a column gap that an inner spine passes through
SHARE = 1.0         # least gap between two tracks on one line: pad, space, pad and some


def partner(name):
    kind, _, stem = name.partition("_")
    if stem in PARTNERS:
        return PARTNERS[stem] and f"{kind}_{PARTNERS[stem]}"
    return name.replace("_ref_", "_fb_")


def role(net):
    """The reference half's name of a net, shared by both halves' copies."""
    back = {value: key for key, value in NET_PARTNERS.items()}
    if net in back:
        return back[net]
    return "ref_" + net[3:] if net.startswith("fb_") else net


def finger(name):
    _, _, params = devices[name]
    return microns(params["w"]) / int(params["ng"])


# DEVICES
try:
    devices = flatten(read_subcircuits(SCHEMATIC.read_text()), "pfd")
except NetlistError as error:
    fail(f"pfd layout: {SCHEMATIC.relative_to(ROOT)}: {error}")
columns = [[None if name == "-" else name for name in column.split("/")] for column in COLUMNS]
halves = [columns, [[partner(name) if name else None for name in column] for column in columns]]
placed = [name for half in halves for column in half for name in column if name]
unknown = sorted(set(placed) - set(devices))
missing = sorted(set(devices) - set(placed))
twice = sorted({name for name in placed if placed.count(name) > 1})
if unknown or missing or twice:
    fail(f"pfd layout: not in {SCHEMATIC.name}: {' '.join(unknown) or 'none'}; not placed: "
         f"{' '.join(missing) or 'none'}; placed twice: {' '.join(twice) or 'none'}")
for half in halves:
    for nmos, pmos in half:
        for name, kind in ((nmos, "nmos"), (pmos, "pmos")):
            if name and kind not in devices[name][0]:
                fail(f"pfd layout: {name} is not an {kind} ({devices[name][0]})")

sheet = Sheet("pfd")
SIGNS = (1, -1)  # reference half above the axis, feedback half mirrored below it


def frame(sign, flip=None):
    """Half coordinates, or with flip a row drawn upside down, its origin at half coordinate flip."""
    if flip is None:
        sheet.sign, sheet.offset = sign, 0.0
    else:
        sheet.sign, sheet.offset = -sign, sign * flip


# ROWS
# In each half the NMOS row faces the axis with its substrate tap, the PMOS row is drawn
# upside down with its NWell tap on the outer edge, and both rows' gate bars face the one
# channel between them. A source on the rail is strapped to the tap on Metal1.
# Every device stands against the channel, so a narrow device's risers are as short as a wide
# one's and only its rail strap grows.
N_ROW = 2.5  # NMOS origin: the two substrate taps' implants lie 0.34 um apart across the axis
n_finger = max(finger(nmos) for half in halves for nmos, _ in half if nmos)
p_finger = max(finger(pmos) for half in halves for _, pmos in half if pmos)
n_top = N_ROW + n_finger + 0.8
p_height = p_finger + 0.8

taps = [[], []]  # (net, x, half y, metal, row, fingers) of each half
inner = {}  # x of each inner spine


def device(sign, name, kind, x, flip):
    model, nodes, params = devices[name]
    lift = (n_finger if kind == "nmos" else p_finger) - finger(name)
    origin = (0.0 if flip else N_ROW) + lift
    new, edge, _ = drawing.mos(sheet, kind, nodes, params, x, origin, "pfd layout")
    rail = {"nmos": "vss", "pmos": "vdd"}[kind]
    kept = []
    for net, tx, ty, metal in new:
        if net == rail and ty < origin:
            drawing.rect(sheet, "m1", tx - 0.2, ty - 0.65 - lift, tx + 0.2, ty + 0.05)
        else:
            kept.append((net, tx, flip - ty if flip else ty, metal, kind, int(params["ng"])))
    return kept, edge


def rows(flip):
    """Both halves, column by column, so that a device and its partner start at the same x."""
    x = X0
    for index in range(len(columns)):
        right = [x]
        for sign, half in zip(SIGNS, halves):
            for name, kind in zip(half[index], ("nmos", "pmos")):
                if name:
                    row_flip = flip if kind == "pmos" else None
                    frame(sign, row_flip)
                    kept, edge = device(sign, name, kind, x, row_flip)
                    taps[SIGNS.index(sign)].extend(kept)
                    right.append(edge)
        for net, before in INNER.items():
            if columns[index][0] == before:
                inner[net] = max(right) + (GAP + INNER_GAP) / 2
        x = max(right) + GAP + (INNER_GAP if columns[index][0] in INNER.values() else 0.0)
    return x


# The channel's height follows the number of tracks, which the order below sets, so the
# PMOS row is first placed at a trial height and the whole cell is drawn again once known.
def draw_cell(tracks_count):
    global sheet
    sheet = Sheet("pfd")
    for found in taps:
        found.clear()
    base = n_top + 0.6
    p_origin = base + TRACK * (tracks_count - 1) + 0.6 + p_height
    row_end = rows(p_origin)
    for sign, found in zip(SIGNS, taps):
        frame(sign)
        found += [(net, tx, ty, metal, "nmos", 0) for net, tx, ty, metal in
                  drawing.well_tap(sheet, "n", "vss", X0 - 2.2, row_end, N_ROW)]
        frame(sign, p_origin)
        found += [(net, tx + 0.9, p_origin - ty, metal, "pmos", 0) for net, tx, ty, metal in
                  drawing.well_tap(sheet, "p", "vdd", X0 - 2.2, row_end, 0.0)]
        drawing.rect(sheet, "nwell", X0 - 2.7, -2.8, row_end + 0.5, p_height)
    for found in taps:
        join(found)
    return base, row_end


def join(found):
    """An NMOS and a PMOS tap of one net that lie too close for two risers share one: the tap of the device
    with more fingers moves onto the other, since its gate bar and drain bus reach that far. Between equal
    devices only a step within a pad's overlap of its bar is taken, the PMOS tap's."""
    for number, low in enumerate(found):
        for other, high in enumerate(found):
            if (low[4], high[4]) != ("nmos", "pmos") or low[0] != high[0] or not 0 < abs(low[1] - high[1]) < CLEAR:
                continue
            if high[5] > low[5]:
                found[other] = (high[0], low[1], *high[2:])
            elif low[5] > high[5]:
                found[number] = (low[0], high[1], *low[2:])
            elif abs(low[1] - high[1]) <= STEP:
                found[other] = (high[0], low[1], *high[2:])
            else:
                fail(f"pfd layout: taps of {low[0]} {abs(low[1] - high[1]):.2f} um apart on equal devices")


def sides(row_end):
    """Spine x of every net that reaches both halves, and the left and right edges that the ports' tracks reach.
    The substrate taps already join vss across the axis."""
    crossing = sorted({tap[0] for tap in taps[0]} & {tap[0] for tap in taps[1]} - {"vss"})
    left = [net for net in crossing if net in LEFT]
    right = [net for net in crossing if net not in LEFT and net not in INNER]
    spines = {net: X0 - 2.4 - SPINE * number for number, net in enumerate(left)}
    spines.update({net: row_end + 1.5 + SPINE * number for number, net in enumerate(right)})
    spines.update({net: inner[net] for net in crossing if net in INNER})
    for net in INNER:
        close = sorted({tap[0] for found in taps for tap in found
                        if tap[0] != net and abs(tap[1] - inner[net]) < CLEAR})
        if net not in crossing or close:
            fail(f"pfd layout: inner spine of {net} {'by ' + ' '.join(close) if close else 'on no crossing net'}")
    return spines, min([X0 - 2.7, *spines.values()]) - 0.6, max([row_end, *spines.values()]) + 0.6


def reach(net, found, spines, left_edge, right_edge):
    """Both ends of a net's track in the half whose taps are found."""
    xs = [tap[1] for tap in found if tap[0] == net]
    if net in spines:
        xs.append(spines[net])
    if net in OUTPUTS:
        xs.append(left_edge)
    if net in INPUTS:
        xs.append(right_edge)
    return min(xs), max(xs)


def track_order(spines, left_edge, right_edge):
    """Track index of every net by role, shared by both halves. Nets whose tracks do not overlap share an
    index, filled from the lowest track up in order of their left ends. A riser from the NMOS row that passes
    close to an unrelated riser from the PMOS row must end on a lower track."""
    nets = sorted({role(tap[0]) for found in taps for tap in found})
    ends = {}
    for found in taps:
        for net in {tap[0] for tap in found}:
            low, high = reach(net, found, spines, left_edge, right_edge)
            old = ends.get(role(net), (low, high))
            ends[role(net)] = (min(low, old[0]), max(high, old[1]))
    below = {net: set() for net in nets}
    for found in taps:
        for low in (tap for tap in found if tap[4] == "nmos"):
            for high in (tap for tap in found if tap[4] == "pmos"):
                if abs(low[1] - high[1]) < CLEAR and role(low[0]) != role(high[0]):
                    below[role(high[0])].add(role(low[0]))

    def overlap(first, second):
        return ends[first][0] < ends[second][1] + SHARE and ends[second][0] < ends[first][1] + SHARE

    index, track, idle = {}, 0, 0
    while len(index) < len(nets):
        ready = [net for net in nets if net not in index and all(index.get(other, track) < track
                                                                  for other in below[net])]
        placed = []
        for net in sorted(ready, key=lambda name: ends[name][0]):
            if any(overlap(net, other) for other in placed):
                continue
            near = [second if first == net else first for first, second in APART if net in (first, second)]
            if any(index.get(other) == track - 1 and overlap(net, other) for other in near):
                continue
            index[net] = track
            placed.append(net)
        idle = 0 if placed else idle + 1
        if idle > 1:
            fail(f"pfd layout: risers cross in a loop among {' '.join(sorted(set(nets) - set(index)))}")
        track += 1
    return index


spines, left_edge, right_edge = sides(draw_cell(1)[1])
order = track_order(spines, left_edge, right_edge)
base, row_end = draw_cell(max(order.values()) + 1)
spines, left_edge, right_edge = sides(row_end)
if track_order(spines, left_edge, right_edge) != order:
    fail("pfd layout: the track order moved when the channel grew")

# both substrate taps joined across the axis
frame(1)
drawing.rect(sheet, "m1", X0 - 2.2, -(N_ROW - 1.33), row_end, N_ROW - 1.33)

# WIRES
# Every net has one Metal4 track in its half's channel, at the same index in both halves.
# A net that reaches both halves gets a Metal3 spine beside or through the rows.
tracks, starts = {}, {}  # world y of every track, and where its label goes
for sign, found in zip(SIGNS, taps):
    frame(sign)
    for net in sorted({tap[0] for tap in found}):
        track = base + TRACK * order[role(net)]
        for _, tx, ty, metal, *_ in (tap for tap in found if tap[0] == net):
            for level in range(metal, 3):
                drawing.via(sheet, level, tx, ty)
            drawing.wire(sheet, "m3", [(tx, ty), (tx, track)])
            drawing.via(sheet, 3, tx, track)
        if net in spines:
            drawing.via(sheet, 3, spines[net], track)
        low, high = reach(net, found, spines, left_edge, right_edge)
        drawing.wire(sheet, "m4", [(low, track), (high, track)])
        tracks.setdefault(net, []).append(sheet.y(track))
        starts[net] = (high - 0.1 if net in INPUTS else low + 0.1, sheet.y(track))

frame(1)
for net, x in spines.items():
    drawing.wire(sheet, "m3", [(x, min(tracks[net])), (x, max(tracks[net]))])

# PORTS
for net in PORTS:
    if net not in tracks:
        fail(f"pfd layout: port {net} has no wire")
    if net in spines:
        drawing.label(sheet, "m3text", net, spines[net], sum(tracks[net][:2]) / 2)
    else:
        drawing.label(sheet, "m4text", net, *starts[net])

GDS.parent.mkdir(parents=True, exist_ok=True)
sheet.layout.write(str(GDS))
print(f"{GDS.relative_to(ROOT)}: {sheet.top.dbbox().width():.1f} x {sheet.top.dbbox().height():.1f} um, "
      f"{max(order.values()) + 1} tracks a channel")
