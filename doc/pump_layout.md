# Charge pump layout

The charge pump (subcircuits pump, pump_ota_dump and pump_ota_replica in circuits/pump.sp) is drawn by layout/pump.py, a KLayout script
that places the kit's SG13_dev PCells and draws every wire as a path with its vias. Its drawing functions
(devices, wires, vias and labels) are in layout/drawing.py, which the filter's and the PFD's scripts
(doc/filter_layout.md, doc/pfd_layout.md) share. `make layout` writes build/gds/pump.gds, and `make layout-plot`
draws doc/pump_layout.png from it with layout/plot.py. The script reads each device's w, l and ng, and the rppd and
cap_cmim sizes, from circuits/pump.sp when it runs, so a resized device only lengthens its row. It stops if a device
of the schematic is not placed, if a finger width is off the 10 nm grid (the PCell would draw it without contacts),
if a port has no wire or if any part of an NMOS's active area lies beyond the latch-up rule's reach (below).

![Pump layout](pump_layout.png)

## Floorplan

The devices sit in nine rows, each packed left to right with 0.6 um between device outlines.

| Row | Well | Devices |
|---|---|---|
| 0 | substrate | the three MIM capacitors and the three rppd resistors |
| 1 | substrate | dump buffer input pair and tail, dump sink |
| 2 | substrate | dump buffer NMOS mirror and its cascodes, bias mirror, the amplifiers' bias and start-up NMOS |
| 3 | substrate | down source and its replica (common centroid), down steering switches and the NMOS halves of every transmission gate |
| 4 | NWell | up source and its replica (common centroid), up steering switches and the PMOS halves of every transmission gate |
| 5 | NWell | dump buffer top current sources |
| 6 | NWell | dump buffer PMOS cascodes, dump source, vbp diode, the amplifiers' bias PMOS, PMOS of the preset switch and the inverters |
| 7 | substrate | replica integrator NMOS, vbp drive, fast pair and its tail, NMOS of the preset switch and the inverters |
| 8 | NWell | replica integrator PMOS |

Each transistor is one PCell with its fingers side by side. A poly bar above the fingers carries the gate to
Metal1, the sources are joined on Metal1 below the device and the drains on Metal2 across its middle. A 1 um high
tap strip runs under every transistor row, ptap1 tied to vss in the substrate rows and ntap1 tied to vdd in the
NWell rows. vss is the only substrate ground. The tap strip is the only n-tap of an NWell row, so no PMOS finger is
wider than about 15 um, which keeps every point of its active area within the 20 um of the latch-up rule (LU.a).
The latch-up rule LU.b asks the same of every part of the N+ active area outside NWell, to a substrate tie. A
substrate row that stands more than 18 um over its strip (rows 1, 2 and 7, whose mirror and input fingers are 20
to 24 um wide) has a second ptap1 strip along its top, 0.5 um over its gate bars, with its own riser to the vss
track of the channel above, since the row above it may be shorter or in NWell. The script then grows every
contacted P+ tie outside NWell into the octagon that fits inside a 20 um circle around it and stops if any N+
active area outside NWell is left over. The kit's KLayout deck checks LU.b on whole shapes and flags only an N+
shape that lies wholly beyond 20 um, so a finger whose foot is near a tie passes it whatever its height.

Above each row is a channel of Metal4 tracks at a 0.6 um pitch, one for every net the row reaches. Every device
terminal rises on Metal3 to its track. A net that reaches more than one channel gets a Metal3 spine beside the rows,
on the side nearer its terminals, and the spine joins its tracks. The exception is a net that reaches only the
channels of rows 3 and 4 (the switch nodes and the replica's output nodes). Its two tracks are joined by a short
Metal3 link across row 4, placed between the two groups of terminals at an x that keeps 0.8 um from every riser of
either row (0.65 um from one of its own net, for the via and pad spaces), and the script stops if it finds none. Metal5 and TopMetal1 are used only at the
capacitors. The bottom plate leaves through a Metal5 tab, and the top plate through a TopMetal1 tab that comes down
to a Metal5 island of its own. The ports are labelled on their Metal4 tracks.

The steering switches sit in the rows of their sources, each beside its transmission gate, and both halves of
every gate are in the two middle rows, so the switch nodes reach only the adjacent channels of rows 3 and 4. In
row 4 the PMOS halves of the down path's gates come first after the source group, so that they lie over the down
switches of row 3 and their links stay short. The wiring on the critical nodes (coupling included) is 27 fF on
up_source, 28 fF on dn_source and 26 to 37 fF on up_out, dn_out, up_dump and dn_dump. With spines in place of the
links these nodes carried 37 to 51 fF, and with the gates' halves in rows 2 and 6, as first drawn, 60 to 80 fF. The
rows can take longer devices, since only the row length and the tracks follow a change of size.

## Common centroid

The up source (xm_up_source) and its replica (xm_rep_up_source) are split into two 2-finger halves each and
placed B A A B in row 4, with A the main source and B the replica, so the main source's drains sit next to each
other and its track to the switches is short. The down source and its replica are split into 2-finger halves and
placed the same way in row 3. A dummy finger with the same width and length stands at each end of both groups,
with its gate, source and drain tied to the rail (vdd for the PMOS, vss for the NMOS). The four halves of a group
share one gate bar and one source bus.

LVS merges the halves back into the schematic's single devices and drops the shorted dummies, so the device list
of circuits/pump.sp is unchanged. Magic extracts every finger as a device of its own. The pump's own configuration
simulates that netlist, so its mismatch samples are drawn finger by finger. The benches of signoff/lacos.toml take
the same extraction with each device's fingers joined (`make extracted`, layout/merge_fingers.py), which costs
about half as much to simulate. Each joined device's mismatch follows its summed width.

## Results

From `signoff run signoff/pump.toml -j 2` in the clean-clone CI run at commit baea215 and `signoff extract
signoff/pump.toml pump` on the present floorplan (capacitance only):

| Figure | Value |
|---|---|
| Area | 109,452 um² (381.1 x 287.2 um) |
| Wiring capacitance, all nets | 4416 fF |
| vctrl, dump, rep, vbp, vbd wiring | 406, 321, 123, 141, 110 fF |
| Dump buffer fold nodes wiring | 211, 206 fF |
| DRC, LVS | clean, 73 devices and 11 ports matched |
| The kit's full KLayout deck (run_drc.py, every table) | only the density rules M1.j to M5.j, AFil.g, TM1.c and TM2.c, for a block not yet filled |

| Corner | Mismatch over 0.35 to 0.85 V, 20 samples | CPU |
|---|---|---|
| tt | 0.026 to 1.041 % | 76 s |
| slow | 0.039 to 0.805 % | 76 s |
| fast | 0.048 to 1.301 % | 76 s |

These are the row pump_mismatch_drawn from that run. The same run caught both planted faults: the via left out of
the vbp spine in the channel above the vbp diode's row fails LVS, and the replica integrator's inputs swapped fail
the mismatch row. The bench runs the pump alone from an ideal 17.5 uA reference current (`benches/pump.py
--alone`), so that the row is judged on the drawn block only. The dump buffer's large input pair and top devices
set the area, which is three times that of the pump before its amplifiers were rebuilt (35,106 um²), and the
longer rows put 2.5 times the wiring on vctrl and 2.2 times on dump.
