# Loop filter layout

The loop filter (subcircuit filter in circuits/filter.sp) is drawn by layout/filter.py, a KLayout script that
places the kit's SG13_dev PCells and draws every wire as a path with its vias. It shares the drawing functions of
the pump's and the PFD's scripts (layout/drawing.py). `make layout` writes build/gds/filter.gds, and
`make layout-plot` draws doc/filter_layout.png from it with layout/plot.py. The script reads each device's size
from the schematic when it runs, and it stops if a device is not placed, if the array's units differ or if two top
plates would come closer than TopMetal1's 1.64 um space.

![Filter layout](filter_layout.png)

## Devices

| Device | Schematic | Drawn |
|---|---|---|
| R (xr1) | rppd w=1u l=38.8u b=0, 10.0 kohm at typical | one straight bar |
| C1 (xc1a to xc1i) | nine cap_cmim w=l=73.5u, 73.04 pF together | 3 x 3 array |
| C2 (xc2) | cap_cmim w=l=53u, 4.2 pF | one MIM |

C1 was two 156 um halves in the schematic. The kit's DRC holds a MIM device to 5625 um2 (MIM.g), so C1 is now nine
units of 5402 um2 each (doc/failures.md, Filter layout). The schematic has no estimated wire loads, and every bench
that holds the filter simulates its extraction.

| Port | Net |
|---|---|
| vctrl | control node, R's upper end and C2's top plate |
| vss | every bottom plate, the substrate tap and the resistor's substrate |

## Floorplan

The devices stand in one row, left to right: C2, a 1 x 1 um ptap1, R and the C1 array. Their tops are level with
the array's, so every terminal lies just under one channel of three Metal4 tracks (vctrl, nz and vss from the
bottom) at a 0.6 um pitch. Each terminal rises to its track on Metal3. The ports are labelled on their tracks.

The array's MIM edges are 1.3 um apart. One Metal5 sheet under the whole array joins the bottom plates, and
TopMetal1 straps 2 um wide join each top plate to its neighbours in both directions. Only the top-left unit has
tabs to the channel, a Metal5 tab from the bottom plate and a TopMetal1 tab down to a Metal5 island from the top
plate, as the pump's capacitors have. C2 has the same two tabs.

Every bottom plate is on vss, so the Metal5 plates' capacitance to the substrate lies between vss and the
substrate tap and loads neither vctrl nor nz.

## Results

From `signoff run signoff/filter.toml -j 1` on this layout (capacitance only), which ended SIGNOFF PASS in 48.9 s
of wall time and 48.5 s of CPU time with DRC and both planted faults:

| Figure | Value |
|---|---|
| Area | 65,297 um² (283.9 x 230.0 um) |
| DRC, LVS | clean, 11 devices and 2 ports matched |
| Wiring capacitance, all nets | 138 fF |
| Wiring on nz | 116.6 fF (114.8 fF of it to vss) |
| Wiring on vctrl | 15.6 fF (14.0 fF of it to vss) |
| Resistor body | 7.7 fF, a net of its own in the extraction |

Most of the wiring on nz and vctrl lies along the top plates' edges, about 44 aF for each um of plate edge. The
kit's cap_cmim model has a perimeter term of 40 aF/um of its own, so this part may be counted twice. It is 0.16% of
C1 and 0.4% of C2, and it was not traced further.

The row phase_margin_filter_drawn takes the filter bench (benches/filter.py), an AC analysis of the impedance seen
from vctrl with a 1 A AC current source as the stimulus (benches/filter.sp). The bench forms the open-loop gain
G(f) = Icp/(2 pi) Z(f) 2 pi Kvco/(j 2 pi f)/N with Icp = 35 uA, Kvco = 600 MHz/V and N = 32, finds where its
magnitude crosses unity and reads the phase margin there (lacos/margin.py). It also reads R, C1 and C2 from the
admittance at the ends of its 1 kHz to 100 MHz sweep, and from them the zero and pole. Each corner took 1.05 to
1.10 CPU seconds in that run.

| Corner | Phase margin | Unity gain | Zero | Pole | R | C1 | C2 |
|---|---|---|---|---|---|---|---|
| tt | 63.60° | 0.985 MHz | 217.6 kHz | 3.971 MHz | 10.00 kohm | 73.15 pF | 4.241 pF |
| slow | 62.24° | 1.068 MHz | 176.7 kHz | 3.225 MHz | 11.19 kohm | 80.47 pF | 4.664 pF |
| fast | 63.00° | 0.908 MHz | 270.5 kHz | 4.935 MHz | 8.94 kohm | 65.84 pF | 3.819 pF |

The row's limit is 55° at every corner. On the schematic (`signoff sim signoff/filter.toml filter --schematic`)
the margins were 63.63, 62.28 and 63.01°, so the extraction takes 0.01 to 0.04° away.

The same run caught both faults of the configuration:
- the straps between the array's rows left out of layout/filter.py, so that six top plates float (LVS)
- the zero resistor drawn a third of its length, in the schematic and so in the layout (the row read 31.8 to
  42.0°); signoff/lacos.toml plants the same patch against the model bench's phase_margin row

## In the IP's benches

signoff/lacos.toml gives the filter its layout, so every bench that holds it (model, loop, window, offset and spur)
simulates this extraction, which signoff makes from the GDS. The model bench at tt (`signoff sim signoff/lacos.toml
model --corner tt`, 157 CPU seconds) read a bandwidth of 1.565 to 1.703 MHz and a phase margin of 63.31 to 63.55° on
it, against 1.564 to 1.702 MHz and 63.35 to 63.58° with the schematic filter in the last whole run. At slow (264 CPU
seconds) it read 1.407 to 1.514 MHz, 62.90 to 63.23° and a jitter estimate of 0.998 ps with 0.105 ps from the
filter, against 1.407 to 1.514 MHz, 62.94 to 63.27° and 0.997 ps. The window bench at tt with 8 mismatch samples met
every window row, and its trip points lay within 0.2 mV of the same bench's with the schematic filter
(`--schematic`). The loop, offset and spur benches, the model bench at fast and the window bench at slow and fast
were not run with the extracted filter.
