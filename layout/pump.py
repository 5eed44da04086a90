import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import drawing  # noqa: E402
from layout.drawing import Sheet, fail, microns  # noqa: E402
from lacos.netlist import NetlistError, flatten, read_subcircuits  # noqa: E402

SCHEMATIC = ROOT / "circuits" / "pump.sp"
GDS = ROOT / "build" / "gds" / "pump.gds"

PORTS = "up upb dn dnb en preset vmid ibias vctrl vdd vss".split()

# PLACEMENT
# Rows from the bottom up, each packed left to right. "/2" is one of two equal
# halves of a device; "dummy" copies its neighbour's finger and is tied to the rail.
ROWS = [
    ("cap", "xc_rep_integrator xc_dump_comp xr_dump_comp xc_dump xr_cascode xr_gm"),
    ("n", "xamp_dump.xm_in_p xamp_dump.xm_tail xamp_dump.xm_in_n xm_dump_sink"),
    ("n", "xamp_dump.xm_mirror xamp_dump.xm_mirror_cascode xamp_dump.xm_mirror_cascode_out xamp_dump.xm_mirror_out "
          "xm_bias xm_tail_bias xm_gm_narrow xm_gm_wide xm_start_sense xm_start_kick"),
    ("n", "dummy xm_rep_dn_source/2 xm_dn_source/2 xm_dn_source/2 xm_rep_dn_source/2 dummy "
          "xm_rep_dn_enable xm_rep_dn_out xm_dn_dump_enable xm_dn_dump xm_dn_out xm_dn_enable "
          "xm_up_enable_n xm_up_dump_enable_n xm_rep_up_enable_n"),
    ("p", "dummy xm_rep_up_source/2 xm_up_source/2 xm_up_source/2 xm_rep_up_source/2 dummy "
          "xm_dn_enable_p xm_dn_dump_enable_p xm_rep_dn_enable_p "
          "xm_rep_up_enable xm_rep_up_out xm_up_dump_enable xm_up_dump xm_up_out xm_up_enable"),
    ("p", "xamp_dump.xm_top_p xamp_dump.xm_top_n"),
    ("p", "xamp_dump.xm_cascode_p xamp_dump.xm_cascode_n xm_dump_source xm_rep_diode xm_top_bias xm_gm_mirror "
          "xm_tail_ref xm_start_pull xm_preset_p xm_enb_p xm_presetb_p"),
    ("n", "xamp_rep.xm_tail xamp_rep.xm_in_p xamp_rep.xm_in_n xamp_rep.xm_mirror_cascode xamp_rep.xm_mirror "
          "xamp_rep.xm_mirror_cascode_out xamp_rep.xm_mirror_out xm_rep_drive xm_rep_fast_tail xm_rep_fast_p "
          "xm_rep_fast_n xm_preset_n xm_enb_n xm_presetb_n"),
    ("p", "xamp_rep.xm_top_p xamp_rep.xm_top_n xamp_rep.xm_cascode_p xamp_rep.xm_cascode_n"),
]

X0 = 0.0            # left edge of every row
GAP = 0.6           # between device outlines
TRACK = 0.6         # Metal4 track and Metal3 spine pitch
STEERING = (3, 4)   # rows of the sources and steering switches
CLEAR = 0.8         # from a link to any other riser
VIA_CLEAR = 0.65    # from a link to a riser of its own net, for the via and pad spaces
LU_REACH = 20.0     # LU.b: every part of N+Activ outside NWell within this of a substrate tie
TIE_REACH = 18.0    # a substrate row taller than this over its tie strip gets a second strip along its top

sheet = Sheet("pump")

# ROWS AND CHANNELS
try:
    devices = flatten(read_subcircuits(SCHEMATIC.read_text()), "pump")
except NetlistError as error:
    fail(f"pump layout: {SCHEMATIC.relative_to(ROOT)}: {error}")
drawn, channels, y, right_edge = [], [], 0.0, X0
for kind, names in ROWS:
    rail = {"n": "vss", "p": "vdd"}.get(kind)
    if kind != "cap":
        y += 2.8
    x, row_top, taps = X0, y, []
    names = names.split()
    for position, name in enumerate(names):
        if name == "dummy":
            model, _, params = devices[names[position + 1 if position == 0 else position - 1].split("/")[0]]
            params = {"w": f"{microns(params['w']) / int(params['ng']):g}u", "l": params["l"], "ng": "1"}
            nodes = [rail] * 4
        else:
            model, nodes, params = devices[name.split("/")[0]]
            if name.endswith("/2"):
                if int(params["ng"]) % 2:
                    fail(f"pump layout: {name} needs an even number of fingers")
                params = dict(params, w=f"{microns(params['w']) / 2:g}u", ng=str(int(params["ng"]) // 2))
        drawn.append(name)
        builder = {"rppd": drawing.resistor, "cap_cmim": drawing.capacitor}.get(model)
        if builder:
            new, right, high = builder(sheet, nodes, params, x, y)
        else:
            new, right, high = drawing.mos(sheet, "pmos" if "pmos" in model else "nmos", nodes, params, x, y,
                                           "pump layout")
        taps += new
        x, row_top = right + GAP, max(row_top, high)
    if rail:
        taps += drawing.well_tap(sheet, kind, rail, X0 - 2.2, x, y)
    # well_tap draws its 1 um strip from 2.3 to 1.3 um below the y it is given. The strip below a row reaches
    # only TIE_REACH up it, and the row above may be shorter or in NWell, so a taller substrate row carries a
    # second strip of its own, 0.4 um over its outline (0.5 um over its gate bars).
    if kind == "n" and row_top - (y - 1.3) > TIE_REACH:
        taps += drawing.well_tap(sheet, kind, rail, X0 - 2.2, x, row_top + 0.4 + 2.3)
        row_top += 0.4 + 1.0
    if kind == "p":
        drawing.rect(sheet, "nwell", X0 - 2.7, y - 2.8, x + 0.5, row_top)
    channels.append((row_top + 0.6, taps))
    right_edge = max(right_edge, x + 0.5)
    y = row_top + 0.6 + TRACK * len({tap[0] for tap in taps}) + 0.6

missing = {name for name in devices} - {name.split("/")[0] for name in drawn}
if missing:
    fail(f"pump layout: devices not placed: {' '.join(sorted(missing))}")

# WIRES
# Every net has one Metal4 track in each channel it reaches and, where it
# reaches several, one Metal3 spine beside the rows, on the side nearer its taps.
# A net that reaches only the channels of the two steering rows is joined by a
# short Metal3 link across the upper row instead, at an x clear of every riser
# of both rows, since the long tracks out to a spine carried most of the switch
# nodes' wiring.
reach, places = {}, {}
for number, (_, taps) in enumerate(channels):
    for net, tx, *_ in taps:
        reach.setdefault(net, set()).add(number)
        places.setdefault(net, []).append(tx)
spines, middle = {}, (X0 + right_edge) / 2

risers = [tap[:2] for number in STEERING for tap in channels[number][1]]
for net in sorted(net for net in reach if reach[net] == set(STEERING)):
    ends = [[tx for name, tx, *_ in channels[number][1] if name == net] for number in STEERING]
    low, high = sorted((max(min(end) for end in ends), min(max(end) for end in ends)))
    for step in range(int(2 * (high - low + 40) / 0.05)):
        x = round((low + high) / 2 + (step + 1) // 2 * 0.05 * (-1) ** step, 3)
        if all(abs(x - tx) >= (CLEAR if name != net else VIA_CLEAR) for name, tx in risers):
            break
    else:
        fail(f"pump layout: no clear x for the link of {net}")
    spines[net] = x
    risers.append((net, x))

shared = sorted(net for net in reach if len(reach[net]) > 1 and net not in spines)
on_left = [net for net in shared if sum(places[net]) / len(places[net]) < middle]
on_right = [net for net in shared if net not in on_left]
spines.update({net: X0 - 3.0 - TRACK * order for order, net in enumerate(on_left)})
spines.update({net: right_edge + 2.5 + TRACK * order for order, net in enumerate(on_right)})

tracks = {}
for number, (base, taps) in enumerate(channels):
    nets = sorted({tap[0] for tap in taps}, key=lambda net: min(tap[1] for tap in taps if tap[0] == net))
    for order, net in enumerate(nets):
        track = base + TRACK * order
        tracks.setdefault(net, []).append(track)
        xs = [tap[1] for tap in taps if tap[0] == net]
        for _, tx, ty, metal in (tap for tap in taps if tap[0] == net):
            for level in range(metal, 3):
                drawing.via(sheet, level, tx, ty)
            drawing.wire(sheet, "m3", [(tx, ty), (tx, track)])
            drawing.via(sheet, 3, tx, track)
        if net in spines:
            xs.append(spines[net])
            drawing.via(sheet, 3, spines[net], track)
        drawing.wire(sheet, "m4", [(min(xs), track), (max(xs), track)])
        if net in PORTS and len(tracks[net]) == 1:
            drawing.label(sheet, "m4text", net, min(xs) + 0.1, track)
for net, x in spines.items():
    drawing.wire(sheet, "m3", [(x, min(tracks[net])), (x, max(tracks[net]))])

unlabelled = set(PORTS) - set(tracks)
if unlabelled:
    fail(f"pump layout: ports with no wire: {' '.join(sorted(unlabelled))}")

# LATCH-UP
# The kit's deck flags an N+ shape only when the whole of it lies beyond LU.b's reach, so a tall finger that
# a tie reaches at one end passes there. The script measures every part of each shape instead, against the
# octagon that fits inside the circle of LU_REACH around each substrate tie.
far = drawing.beyond_ties(sheet, LU_REACH)
if far:
    fail("pump layout: N+Activ beyond the substrate ties' reach (LU.b) at "
         + ", ".join(f"({x:.2f}, {y:.2f})" for x, y in far))

GDS.parent.mkdir(parents=True, exist_ok=True)
sheet.layout.write(str(GDS))
print(f"{GDS.relative_to(ROOT)}: {sheet.top.dbbox().width():.1f} x {sheet.top.dbbox().height():.1f} um")
