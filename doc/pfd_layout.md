# PFD layout

The tri-state PFD (subcircuit pfd in circuits/pfd.sp) is drawn by layout/pfd.py, a KLayout script that places the
kit's SG13_dev PCells and draws every wire as a path with its vias. `make layout` writes build/gds/pfd.gds, and
`make layout-plot` draws doc/pfd_layout.png from it with layout/plot.py. The script reads each device's w, l and ng
from circuits/pfd.sp when it runs, so a resized device only widens its column or deepens its row, and a changed
circuit needs only the column list at the top of the script. It stops if a device of the schematic is not placed,
if a device's partner in the other half is missing, if a finger width is off the 10 nm grid or if a port has no
wire. The drawing functions that it shares with the pump's and the filter's scripts are in layout/drawing.py. After
they moved there, KLayout's LayoutDiff found build/gds/pump.gds identical to the one drawn before (cells, instances,
shapes and texts), and the XOR of every layer was empty. The same held for all three GDS, and for the pump's and
the filter's faulted GDS, when the filter's drawing functions joined them in one module.

![PFD layout](pfd_layout.png)

## Floorplan

The cell is two mirror images about a horizontal axis. The reference half (flip-flop on ref, up and upb drivers)
lies above it and the feedback half (fb, dn and dnb) below. Each device of the feedback half sits exactly where its
partner in the reference half sits, mirrored, so the up and down paths have the same columns, tracks and risers. In
each half the NMOS row faces the axis with its substrate tap, the PMOS row is drawn upside down on the outer edge
with its NWell tap, and the gate bars of both rows face the one channel between them. The columns, from the output
side to the inputs, are below (reference half; the feedback half takes each partner).

| Column | NMOS | PMOS | Function |
|---|---|---|---|
| 1 | xmn_upb | xmp_upb | upb driver |
| 2 | xmn_up | xmp_up | up driver |
| 3 | xmn_up_pass | xmp_up_pass | always-on pass gate to up_t |
| 4, 5 | xmn_up_hold_t, xmn_up_hold_i | xmp_up_hold_t, xmp_up_hold_i | weak cross-coupled alignment inverters |
| 6 | xmn_up_i | xmp_up_i | pre-driver of up |
| 7 | xmn_up_q | xmp_up_q | flip-flop output inverter |
| 8 | xmn_both_a | xmp_both_a | reset NOR input on ref_y (xmp_both_b, below, is the stack's other half) |
| 9 to 12 | xmn_ref_c, xmn_ref_b, xmn_ref_r, xmn_ref_a | xmp_ref_c, xmp_ref_b, xmp_ref_r, xmp_ref_a | dynamic flip-flop |

The reset capacitor xc_delay sits on the axis to the right of the columns. The outputs leave on the left edge,
which faces the pump. layout/pump.py puts the pump's up and upb ports on Metal4 at x = 148.6 and 153.2 um, y = 139
um, and dn and dnb at x = 115.1 and 111.5 um, y = 114 um, and its outline ends at x = 185 um. With the PFD
against that edge and its axis near y = 126 um, its up and dn tracks lie level with those ports, and the top-level
wires are about 35 um (up, upb) and 70 um (dn, dnb) long. There is no top-level layout yet, so those wires are not
drawn or extracted.

| Port | Edge | Metal |
|---|---|---|
| up, upb, dn, dnb | left, facing the pump | Metal4 track |
| ref, fb | right | Metal4 track |
| rst | right | Metal3 spine |
| vdd | left | Metal3 spine |
| vss | left | Metal4 track, and both substrate taps |

## Wiring

Each transistor is one PCell with its fingers side by side, its gate bar, source bus and drain bus drawn as in the
pump. A source on its row's rail is strapped on Metal1 to the row's tap strip, and every other terminal rises on
Metal3 to one Metal4 track of its net in its half's channel. The track order is the same in both halves. Where a
riser from the NMOS row passes within 0.61 um of an unrelated riser from the PMOS row, the NMOS net takes the lower
track, so the two never overlap, and the track pitch is 0.62 um, so via pads on adjacent tracks keep the 0.21 um
space. An NMOS and a PMOS terminal of one net closer than that share one riser. The reset net and the NOR's stack
node (both_n1) never take adjacent tracks.

Only nets that cross the axis get a Metal3 spine: vdd on the left, and reset, rst and both_n1 on the right, 2 um
apart. vss crosses the axis on Metal1 through the two substrate taps and the capacitor's bottom plate.

## Extraction and mismatch

Magic extracts each finger as a device of its own, which would give every finger its own mismatch draw, while the
kit draws one length and width error for each instance. `make extracted` therefore writes
build/extracted/pfd_merged.spice with layout/merge_fingers.py given the schematic. The fingers that share gate,
bulk, model, length and diffusion nets are shared out again as the schematic's instances with that key, each with
its own width and fingers, and the script stops if the drawn and schematic widths differ. Parallel instances that
the schematic keeps apart for matching therefore stay apart, which the pump's plain joining would not do. Every
capacitor is kept. signoff/pfd.toml and every configuration that holds the PFD (signoff/lacos.toml, and
benches/fullrun.toml) simulate that netlist, and the estimated wire loads have left circuits/pfd.sp.

## Results

From `signoff run signoff/pfd.toml -j 2` (extracted PFD, capacitance only):

| Figure | Value |
|---|---|
| Area | 2,366 um² (51.4 x 46.0 um) |
| Wiring capacitance, all nets | 139 fF |
| DRC, LVS | clean, 48 MOS and one MIM capacitor, 9 ports matched |

| Net | Extracted wiring (fF) | Estimated load removed (fF) |
|---|---|---|
| up, upb | 4.27, 3.83 | 2, 2 |
| dn, dnb | 4.42, 3.91 | 2, 2 |
| ref_y, fb_y | 9.24, 9.99 | 1, 1 |
| reset | 15.3 | 3 |
| ref_x, fb_x | 8.88, 8.87 | none |
| up_i, up_t (dn_i, dn_t) | 11.5, 11.5 (11.5, 11.5) | none |

The wiring figures are each net's total to ground and to other nets, from `signoff extract`. The up and down
paths agree within 0.16 fF on every net but the flip-flop outputs, which differ by 0.75 fF because the NOR's two
PMOS sit on different nets in the two halves.

## The drawn PFD alone

The pfd bench (benches/pfd.sp, run by benches/pfd.py) feeds the extracted PFD from a 500 MHz, 0.8 Vpp source with
80 ps edges through 50 ohm and the schematic reference receiver, and from a 1 GHz source with 40 ps edges through
50 ohm, two inverters of the previous divider stage's output sizes and the schematic last tspcdiv stage. The
feedback clock is moved in two short passes until the rising edges at ref and fb coincide at half supply. The
outputs drive the pump itself, its extraction from `make extracted`, held by an ideal 17.5 uA reference, vmid and
vctrl (0.6 V) from sources as in the pump's own configuration. We chose the whole pump over its four switch devices
because the switch gates' charge depends on the voltages of the pair's source node and drains, which the pump sets
at every corner and sample, and because its extraction brings the pump's own wiring on up, upb, dn and dnb. The
receiver and divider stage are included by the deck and are not cells of signoff/pfd.toml, so signoff simulates
them as written and neither checks nor extracts them.

A steering pair hands its current from one switch to the other where its two gates cross, since both switches then
have the same drive. The bench therefore measures the up pulse from where up rises through upb to where it falls
back through it, and the down pulse between the crossings of dn and dnb (lacos.measure.steering_pulses), over three
cycles after two of settling. The pairs cross at 0.45 to 0.52 V (up, upb) and 0.55 to 0.62 V (dn, dnb) at tt, lower at slow.
The figure is the mean up less down width. The counted cycles see at most 0.18 ps of input skew, and its mean
over them stays within 0.032 ps.

| Corner | Up less down, 20 samples (ps) | Mean, sigma (ps) | Up, down widths (ps) | CPU a sample |
|---|---|---|---|---|
| tt | -1.3 to +33.3 | +14.7, 9.7 | 215 to 238, 194 to 230 | 11.8 to 19.1 s |
| slow | -3.3 to +44.7 | +20.2, 13.3 | 307 to 339, 278 to 327 | 14.4 to 19.3 s |
| fast | 0.0 to +24.8 | +10.9, 7.1 | 154 to 169, 137 to 163 | 11.6 to 17.8 s |

These are from `signoff run signoff/pfd.toml -j 2`, which ended SIGNOFF OPEN in 9.3 minutes of wall time and 16.9
CPU minutes, with DRC, LVS and extraction clean. The row static_error_pfd_drawn (10 ps) is missed in 39 of 60
samples and stays in signoff/pending. Its mean is positive because the up drivers are longer on purpose, to make up
for the charge that the pump's up branch loses (circuits/pfd.sp and Design failures). Without mismatch the extracted PFD read
13.6 ps at tt, with pulses of 228 and 214 ps, and the schematic PFD (with its estimated wire loads) 15.4, 21.5 and
12.2 ps at tt, slow and fast, with pulses of 148 and 133 ps at tt (`signoff sim signoff/pfd.toml pfd --samples 0`,
with and without `--schematic`). The extracted wiring lengthens the reset loop by about 80 ps.

## In the offset bench

`signoff sim signoff/lacos.toml offset --corner tt --samples 8 -j 2` simulated the extracted PFD and pump with the
schematic receivers, filter, bias block and monitor. It took 4.0 minutes of wall time and 448 CPU seconds, 48 to
61 s a sample. Beside it are the same samples with the schematic PFD and the extracted pump, from the clean-clone
CI run recorded in doc/results.md.

| Figure, tt, 8 samples | Extracted PFD | Schematic PFD |
|---|---|---|
| static_error (at most 10 ps) | 4.70 to 20.91 ps, 6 over | 4.70 to 11.98 ps |
| monitor_error (at most 8 ps) | 0.45 to 2.76 ps | 0.55 to 3.13 ps |
| monitor_zero_shift (within 0.5 ps) | -0.041 to +0.049 ps | -0.046 to +0.047 ps |

With the extracted PFD the zeros lie at -3.6 to +11.8, -13.5 to +5.9 and -20.9 to +9.4 ps at 0.35, 0.60 and
0.85 V, and the worst sample reads -20.9 ps at 0.85 V. static_error and static_error_monitor stay missed
(signoff/pending).
