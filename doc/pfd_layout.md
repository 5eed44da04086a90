# PFD layout

The tri-state PFD (subcircuit pfd in circuits/pfd.sp) is drawn by layout/pfd.py, a KLayout script that places the
kit's SG13_dev PCells and draws every wire as a path with its vias. `make layout` writes build/gds/pfd.gds, and
`make layout-plot` draws doc/pfd_layout.png from it with layout/plot.py. The script reads each device's w, l and ng
from circuits/pfd.sp when it runs, so a resized device only widens its column or deepens its row, and a changed
circuit needs only the column list and the partner table at the top of the script. It stops if a device of the
schematic is not placed or placed twice, if a finger width is off the 10 nm grid, if risers would cross, if an
inner spine passes too close to a riser or if a port has no wire. The drawing functions that it shares with the
pump's and the filter's scripts are in layout/drawing.py.

![PFD layout](pfd_layout.png)

## Floorplan

The cell is two mirror images about a horizontal axis. The reference half (flip-flop on ref, up and upb drivers)
lies above it and the feedback half (fb, dn and dnb) below. In each half the NMOS row faces the axis with its
substrate tap, the PMOS row is drawn upside down on the outer edge with its NWell tap, and the gate bars of both
rows face the one channel between them. Every device stands against the channel, whatever its finger width, so
its risers are as short as the widest device's and only its rail strap grows.

The down drive is one tap shorter than the up drive (three taps and a NOR against four taps and a NAND), so the
devices of the feedback half take their partners' places by function. The columns, from the output side to the
inputs, are below.

| Column | Reference half (NMOS/PMOS) | Feedback half (NMOS/PMOS) | Function |
|---|---|---|---|
| 1 | xmn_upb/xmp_upb | xmn_dn/xmp_dn | out switch gate driver |
| 2 | xmn_up/xmp_up | xmn_dnb/xmp_dnb | dump switch gate driver |
| 3 | xmn_up_wide_c/xmp_up_wide_c | xmn_dn_wide_b/xmp_dn_wide_b | NAND (NOR) input on the last tap |
| 4 | xmn_up_wide_a/xmp_up_wide_a | xmn_dn_wide_q/xmp_dn_wide_q | NAND (NOR) input on the first tap |
| 5 | xmn_up_c/xmp_up_c | xmn_dn_b/xmp_dn_b | last tap |
| 6 | xmn_up_b/xmp_up_b | xmn_dn_a/xmp_dn_a | middle tap |
| 7 | xmn_up_a/xmp_up_a | none | first up tap |
| 8 | xmn_up_q/xmp_up_q | xmn_dn_q/xmp_dn_q | flip-flop output inverter |
| 9 | xmn_both_a/xmp_both_a | xmn_both_b/xmp_both_b | reset NOR |
| 10 to 13 | xmn_ref_c, xmn_ref_b, xmn_ref_r, xmn_ref_a (and PMOS) | the fb devices | dynamic flip-flop |

The nets take their tracks by the same roles, so that dn_q runs where up_a runs (from its drain to a tap and a gate
input), dn_b where up_c runs and dn_wide where up_wide runs. The outputs leave on the left edge, which faces the
pump. layout/pump.py puts the pump's up and upb ports on Metal4 at x = 148.6 and 153.2 um, y = 139 um, and dn and
dnb at x = 115.1 and 111.5 um, y = 114 um, and its outline ends at x = 185 um. The PFD's up and upb tracks lie 11.5
and 12.1 um above its axis and dnb and dn as far below it, so with the PFD against that edge and its axis near
y = 126.5 um they lie within 1 um of those ports' heights, and the top-level wires are about 35 um (up, upb) and 70 um (dn, dnb)
long. There is no top-level layout yet, so those wires are not drawn or extracted.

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
Metal3 to one Metal4 track of its net in its half's channel. A net keeps the same track index in both halves. Nets
whose tracks do not overlap share a line, filled from the NMOS side in order of their left ends, which gives six
lines a channel. Where a riser from the NMOS row passes within 0.61 um of an unrelated riser from the PMOS row, the
NMOS net takes the lower line, and the line pitch is 0.62 um, so via pads on adjacent lines keep the 0.21 um space.
An NMOS and a PMOS terminal of one net closer than that share one riser. reset and the NOR's stack node (both_n1)
never lie on adjacent lines where they overlap.

Only nets that cross the axis get a Metal3 spine. both_n1 and reset cross through the rows, in gaps widened to
1.2 um on either side of the NOR's column, which keeps their tracks short. vdd has its spine left of the rows and
rst right of them. vss crosses the axis on a Metal1 strip that joins the two substrate taps along the whole row.

## Extraction and mismatch

Magic extracts each finger as a device of its own, which would give every finger its own mismatch draw, while the
kit draws one length and width error for each instance. `make extracted` therefore writes
build/extracted/pfd_merged.spice with layout/merge_fingers.py given the schematic. The fingers that share gate,
bulk, model, length and diffusion nets are shared out again as the schematic's instances with that key, each with
its own width and fingers and the schematic's drain, and the script stops if the drawn and schematic widths
differ. The kit's model gives the drain of an even number of fingers the inner diffusions, as the PCell draws them.
Every capacitor is kept. signoff/pfd.toml and every configuration that holds the PFD (signoff/lacos.toml, and
benches/fullrun.toml) simulate that netlist. The extracted devices carry pre_layout=0, with which the kit's model
takes out part of each device's overlap and fringe capacitance, which the extraction is meant to hold.

## Results

From `signoff run signoff/pfd.toml -j 2` (extracted PFD, capacitance only):

| Figure | Value |
|---|---|
| Area | 3,121 um² (59.6 x 52.4 um) |
| Wiring capacitance, all nets | 161 fF |
| DRC, LVS | clean, 50 MOS, 9 ports matched |

| Net | Extracted wiring (fF) |
|---|---|
| reset | 13.9 |
| both_n1 | 8.1 |
| ref_x, fb_x | 9.16, 9.16 |
| ref_y, fb_y | 10.86, 10.07 |
| up_q, dn_q (flip-flop outputs) | 5.79, 8.50 |
| up_a (no partner) | 9.69 |
| up_b, dn_a | 6.53, 5.91 |
| up_c, dn_b | 11.50, 10.08 |
| up_wide, dn_wide | 10.66, 9.97 |
| up_n, dn_p (NAND and NOR stacks) | 5.90, 7.34 |
| up, upb | 6.39, 6.31 |
| dn, dnb | 3.86, 4.01 |
| ref, fb | 5.06, 5.06 |

The wiring figures are each net's total to ground and to other nets, from `signoff extract`. The schematic holds no
estimated wire loads. dn_q carries 2.7 fF more than up_q because it also feeds the NOR, as up_a does on the up side.

## Reset pulse

With ref and fb from one 50 ohm source, the model's reset-delay deck (the deck of fit_reset_delay in lacos/fits.py,
run by hand with the pump's extraction held by a 17.5 uA reference, vmid and vctrl at 0.6 V from sources) gives
these pulses at vdd/2. The narrow pulse is up, and the model takes the mean of up and dn as the reset delay.

| Corner | Narrow pulse (up), schematic / extracted | Mean of up and dn, schematic / extracted |
|---|---|---|
| tt | 136.9 / 132.1 ps | 165.5 / 161.6 ps |
| slow | 189.5 / 185.3 ps | 233.8 / 230.4 ps |
| fast | 97.8 / 93.3 ps | 118.5 / 114.5 ps |

The extraction shortens both pulses by 3 to 5 ps, the up pulse by 1.0 to 1.8 ps more than the down pulse. Most
of that comes from pre_layout=0 (Design failures, Up and down pulses unbalanced by the extraction).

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
cycles after two of settling. With the make-before-break drive the pairs cross near the rails, at 0.03 to 0.05 V
(up, upb) and 1.08 to 1.19 V (dn, dnb). The figure is the mean up less down width.

| Corner | Up less down, 20 samples (ps) | Mean, sigma (ps) | Up, down widths (ps) | CPU a sample |
|---|---|---|---|---|
| tt | -10.9 to +1.1 | -3.4, 2.7 | 153 to 161, 157 to 165 | 18.1 to 21.6 s |
| slow | -23.3 to -6.1 | -12.8, 3.8 | 215 to 225, 229 to 240 | 14.9 to 21.9 s |
| fast | -7.3 to +1.3 | -1.6, 1.9 | 108 to 115, 111 to 117 | 19.7 to 22.6 s |

These are from `signoff run signoff/pfd.toml -j 2`, which ended SIGNOFF OPEN in 10.5 minutes of wall time and 20.6
CPU minutes, with DRC, LVS and extraction clean. The row static_error_pfd_drawn (10 ps) is missed in 18 of 60
samples (1 at tt, 17 at slow) and stays in signoff/pending. Without mismatch the extracted PFD reads -2.9, -12.1
and -1.2 ps at tt, slow and fast (`signoff sim signoff/pfd.toml pfd --samples 0`), as the schematic did before
xmn_dn_q was set on the extraction (-1.6, -12.1 and +0.8 ps). The drivers are set for zero net charge in the offset
bench, and at slow the pump asks for a down pulse about 12 ps longer at the gates.

## In the offset bench

`signoff sim signoff/lacos.toml offset --corner CORNER --samples 8 -j 2` simulated the extracted PFD and pump with
the schematic receivers, filter, bias block and monitor, on the real feedback path. Beside it are the same bench's
figures with the schematic PFD and the extracted pump, from the runs recorded in Design failures (PFD rebuilt for
matching). The two netlists name their devices differently, so a sample does not draw the same mismatch in both.

| Figure, 8 samples | tt, extracted / schematic PFD | slow, extracted / schematic PFD | fast, extracted / schematic PFD |
|---|---|---|---|
| static_error (at most 10 ps) | 2.3 to 17.5 / 3.9 to 17.0 ps | 6.3 to 19.7 / 5.4 to 32.9 ps | 1.8 to 9.2 / 1.0 to 13.4 ps |
| samples over 10 ps | 4 / 1 | 4 / 5 | 0 / 1 |
| samples over 5 ps (static_error_monitor) | 7 / 6 | 8 / 8 | 5 / 2 |
| monitor_error (at most 8 ps) | 0.46 to 4.44 / 1.4 to 5.2 ps | 1.9 to 8.5 / 0.8 to 15.6 ps | 0.67 to 7.7 / 0.7 to 9.1 ps |
| monitor_zero_shift (within 0.5 ps) | -0.028 to -0.024 ps | -0.025 to -0.022 ps | -0.029 to -0.024 ps |
| CPU a sample | 77 to 96 s | 66 to 88 s | 55 to 73 s |

The runs took 6.2, 5.4 and 4.7 minutes of wall time and 703, 631 and 549 CPU seconds. Without mismatch the zeros at
0.35, 0.60 and 0.85 V are -2.1, -2.2 and +3.2 ps at tt, +3.7, +3.6 and -5.8 ps at slow and -4.3, -1.8 and +0.9 ps at
fast, within 2.3 ps of the schematic PFD's. The largest zeros lie at 0.85 V (tt samples 2, 3, 5 and 8, slow samples
4 and 7), where the pump's own mismatch dominates (Design failures, Steering switches' share at the window ends),
and at 0.60 V at slow (samples 2 and 3). static_error and static_error_monitor stay missed (signoff/pending), and
monitor_error is missed at slow in 2 of 8 samples (8.5 and 8.1 ps).
