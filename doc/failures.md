# Design failures

Each note gives what failed, its cause and the fix, block by block. Figures are from the schematic.

## Oscillator design failures

### Oscillation died at the slow corner on high codes

With 13.5 fF base coupling capacitors the base swing was about a third of the collector swing. At the slow corner (125 C, wcs HBT) with code 31 the kicked oscillation decayed to 0.08 Vppd within 8 ns. The loop gain at the lowest frequency, where the tank resistance is lowest, was just below one. We raised the coupling capacitors to 26 fF (4.2 um square), which restores a steady 0.73 Vppd or more on every code at slow.

### Base-collector junction above 0.3 V forward when cold

The larger base swing took the base-collector junction to 0.34 V forward at the fast corner and to 0.35 V at the slow-and-cold crossing, both on code 0 where the swing is largest. The base bias is one Vbe plus a resistor drop, and that drop was cut from 0.25 V to 0.18 V. The tail device was widened to 400 um to keep it near saturation on the lower emitter voltage. The worst case is now 0.26 V at fast and 0.25 V at slow-and-cold.

### Range too narrow for the corner spread

The first tuned range (14.80 to 16.68 GHz at typical) moved by minus 4.4% at slow and plus 4.6% at fast, which left the fast corner unable to reach 15.5 GHz at 0.5 V on code 31. The bank capacitors were scaled up by 15% and the fixed tank capacitor cut to match, giving 14.67 to 16.80 GHz at typical.

### Mid-code step twice the average

The step from code 15 to code 16 was 134 MHz against 53 MHz for the least significant bit. The switch off-capacitance does not scale with the bit weight, so the small bits switched too little. The bit capacitors were resized from measured single-bit steps, and the step at the major carry is now 57 MHz, close to its neighbours.

### Lock voltage walked 0.21 V with temperature

The first plate bias was a diode with a resistor under it. The diode ran at about 0.5 V of gate voltage, close to its zero temperature coefficient point, so the plate did not follow the varactor threshold at all. Two wide diodes in weak inversion replaced it. Their drift of about 1.2 mV/K also absorbs the drift of the junction capacitances in the tank. The walk at code 14 fell to 60 mV from -40 to 125 C, which still misses the 50 mV target. Most of what remains is between 27 and 125 C.

### Range fell 4% on the real loads

The first cut was centred on an estimate of 40 fF a side. With the first divider and the output buffer in place the whole range fell by about 4% rather than the expected 2.5%, so the divider and buffer inputs together act as roughly 70 fF a side at full swing. At slow, code 0 reached only 15.43 GHz at 0.70 V against the 16.0 GHz target. Cutting the fixed tank capacitor alone was not enough, because the corner spread between slow and fast is about 10% (mostly the MIM capacitor tolerance), and the range had to widen as well. The fixed capacitor was cut from 102 fF to 81 fF and every bank capacitor was enlarged by 15%, which gives 16.25 GHz at slow (code 0, 0.70 V) and 15.21 GHz at fast (code 31, 0.50 V).

### Oscillator gain below 300 MHz/V at the window edges

On the real loads, slow code 31 fell to 239 MHz/V between 0.78 and 0.85 V and fast code 31 gave 307 MHz/V between 0.35 and 0.42 V. The plate bias is built to drift with temperature to hold the lock voltage, so the tuning curve slides about 0.1 V down at the slow corner and up at the fast corner, and with two slices 0.3 V apart one edge always lost its slope. Spreading two slices to 0.45 V left a dip in the middle of the curve at slow on code 31. The varactor now has three slices a side on plates about 0.27 V apart, with the largest slice on the highest plate, and the total varactor width is 30% larger than in the first cut. Slow code 31 now gives 307 MHz/V at the high edge, and fast code 31 gives 410 MHz/V at the low edge.

### Transient abort with the highest plate near 1.29 V

One trial placed the top plate at 1.29 V (0.58 V above the lowest). At fast, code 0 and 0.35 V the first time step failed with a time step too small on a varactor gate node, so that point had no frequency. The upper plate resistor was shortened to put the top plate at 1.26 V, and the same point then ran normally. The cause inside the varactor model was not found, so the top plate should not be raised further without checking that point again.

### Tail current 2.1 mA

The tail device runs with about 0.16 V on its drain and so delivered 2.1 mA from a ratio of 25. The ratio was raised to 30 (480 um), which gives 2.52 mA at typical and 2.59 mA at fast. The PMOS copies were widened to 40 um so the plate copy still has about 0.19 V of headroom at slow with the higher top plate.

### Base-collector junction at 0.33 V with the larger tail

With 2.5 mA in the tail the swing at fast on code 0 grew to 2.0 Vppd and the base-collector junction reached 0.33 V forward. Lowering the base bias drop by 40 mV gained only 13 mV there and starved the tail at slow, so it was not kept. The base coupling capacitors were cut from 26 fF to 19 fF (3.6 um square) instead. The worst case is now 0.28 V at fast and 0.25 V at the slow-and-cold crossing, both on code 0 and counting the start-up overshoot. Slow code 31 still starts and holds 0.55 Vppd at 8 ns, because the larger tail current makes up for the weaker base drive.

### Gain at the high edge below 300 MHz/V at the hot crossings

The crossings table at commit a606a57 read 204.9 MHz/V at fast_hot_low, 172.9 at ss_bcs and 266.3 at
core_high_analog_low between 0.78 and 0.85 V (vco bench, schematic). With the second divider stage on its 400 uA
tails the vco bench read 181.6 MHz/V at ss_bcs. In every sweep at these crossings the gain there fell steadily
with the code, so code 31 was the worst.

The plate string is built to fall with temperature faster than the varactor threshold, so that the tuning curve
slides down by 0.10 to 0.15 V from -40 to 125 C and the varactor gives up the capacitance that the tank's
junctions gain. The vco bench feeds the string from a fixed 100 uA, so every step also moves with the resistor
corner. We read the plates at each corner and crossing (operating point, hand-run deck) and placed the step of
each slice's small-signal capacitance against vctrl at those plates:

| Case | Top plate | Step of the high slice | Gain of code 31, 0.78 to 0.85 V |
|---|---|---|---|
| tt | 1.262 V | 0.86 V | 443 MHz/V |
| slow | 1.236 V | 0.86 V | 353 MHz/V |
| ss_bcs | 1.098 V | 0.74 V | 182 MHz/V |
| fast_hot_low | 0.972 V | 0.71 V | 204 MHz/V |
| core_high_analog_low | 1.106 V | 0.79 V | 268 MHz/V |
| ff_wcs | 1.391 V | 1.01 V | 462 MHz/V |

The gains are from hand runs of code 31 with the bench's calibrated start, at commit d3fa416. At the three hot
crossings the window's top lay on the flat upper end of the high slice. Of the 138 mV by which the top plate at
ss_bcs sat below slow, the rhigh part of the top step gave 25 mV and the rppd steps and foot 108 mV, so the rhigh
corner was the smaller share. Temperature alone was enough to miss the row, as core_high_analog_low has typical
resistors.

We made three attempts, each checked with hand runs of code 31 at every corner and crossing and with the walk
bench at tt, slow and fast.

- The top step all in rsil (4.8 kohm, +3100 ppm/K), with the top plate unchanged at 27 C. It rose 67 to 83 mV at
  125 C. Code 31 gave 278, 272 and 336 MHz/V at ss_bcs, fast_hot_low and core_high_analog_low. The walk bench
  gave 65.5 mV at tt and 45.7 mV at fast, worst heated from 0.70 V, and stopped at slow with the hot relock above
  0.80 V (15.822 GHz off the curve). Since the high slice no longer slid when hot, it kept at 0.70 V the
  capacitance that balances the tank's drift. Not kept.
- A wider high slice, with rsil in the top step and in the foot. The slice at 2.6 um alone gave 272, 294 and 393
  MHz/V, but walked 68.0 mV at fast and 53.8 mV at tt, every heated walk downwards. At 3.2 um with both rsil
  parts, ss_bcs gave 359 and fast_hot_low 412 MHz/V, and the walk 31.5, 22.1 and 13.4 mV at slow, fast and tt.
  But the walk bench's gain from 0.60 to 0.70 V rose from 652 to 918 MHz/V at tt and from 595 to 847 at fast
  (cold), which would move the loop's bandwidth, set for about 600 MHz/V, toward its 2.4 MHz limit. Not kept.
- The high slice at 3.2 um, the mid slice cut from 1.26 to 0.9 um, the top step on rppd alone (5.0 kohm), and the
  foot 1.8 kohm of rppd with 1.2 kohm of rsil. The vco bench met every row at the three corners and six crossings
  (least gain at the high edge 376.2 MHz/V at ss_bcs, at the low edge 308.0 MHz/V at ff_wcs), and the walk bench
  gave 11.4, 23.0 and 25.0 mV at tt, slow and fast. But the outbuf deck read 0.594 V of swing at slow and 125 C
  against 0.6 V (0.643 V before), because the wider slice's channel loss took the oscillator's own swing there
  from 0.937 to 0.860 Vppd. A shorter slice has less channel resistance for its capacitance. At 4.57 by 0.35 um
  the swing came back to 0.633 V but the walk at slow reached 55.0 mV. At 4 by 0.4 um it is 0.620 V with a walk
  of 43.8 mV at slow. This is kept.

The rsil part of the foot lifts all three plates by about 30 mV from -40 to 125 C. The wider high slice slides as
before, so it still gives back capacitance at 0.70 V when hot, and its lower end now reaches the window's top at
125 C. The narrower mid slice holds down the gain in the middle of the window. Integrated from 10 kHz to 100 MHz
the noise on the plates fell by 2 to 9% (.noise of each plate with an ideal 100 uA feed, hand-run deck at tt and
slow, with the 3.2 by 0.5 um slice), as the rhigh part with its large flicker noise is gone. The jitter estimate
was not run again.

The vco bench (signoff sim at each corner and crossing, schematic, the kept design) gives the figures below,
with the code of least gain at the high edge in parentheses.

| Case | range_low | range_high | band_overlap | range_low_inner | range_high_inner | kvco_low_edge | kvco_high_edge |
|---|---|---|---|---|---|---|---|
| tt | 14.368 GHz | 16.942 GHz | 299.1% | 14.426 GHz | 16.819 GHz | 377.5 MHz/V | 641.2 MHz/V (31) |
| slow | 13.743 GHz | 16.273 GHz | 232.1% | 13.789 GHz | 16.163 GHz | 309.5 MHz/V | 662.1 MHz/V (28) |
| fast | 15.075 GHz | 17.666 GHz | 378.5% | 15.143 GHz | 17.532 GHz | 429.7 MHz/V | 699.7 MHz/V (31) |
| slow_cold | 13.762 GHz | 16.357 GHz | 270.2% | 13.818 GHz | 16.232 GHz | 352.0 MHz/V | 653.8 MHz/V (31) |
| fast_hot_low | 15.062 GHz | 17.591 GHz | 346.4% | 15.138 GHz | 17.492 GHz | 471.1 MHz/V | 453.0 MHz/V (31) |
| ss_bcs | 14.939 GHz | 17.401 GHz | 360.6% | 15.005 GHz | 17.295 GHz | 433.6 MHz/V | 428.7 MHz/V (31) |
| ff_wcs | 13.883 GHz | 16.504 GHz | 203.7% | 13.931 GHz | 16.384 GHz | 307.3 MHz/V | 567.8 MHz/V (31) |
| core_high_analog_low | 14.357 GHz | 16.894 GHz | 287.5% | 14.415 GHz | 16.788 GHz | 374.4 MHz/V | 557.2 MHz/V (31) |
| core_low_analog_high | 14.376 GHz | 16.956 GHz | 294.6% | 14.433 GHz | 16.825 GHz | 357.0 MHz/V | 672.3 MHz/V (31) |

The low edge is now the thinner one. It reads 309.5 MHz/V at slow (351.2 in the clean-clone CI run at commit
85c70ae) and 307.3 MHz/V at ff_wcs (302.3 in the crossings table).

The walk bench (schematic, on the bias block) gives 20.0 mV at tt (code 12), 43.8 mV at slow (code 5) and
10.3 mV at fast (code 22), against 31.8, 32.9 and 42.4 mV at commit d3fa416. Slow walks 41.0 to 43.8 mV up when
heated, about evenly at the three lock points. The bench's gains from 0.50 to 0.70 V are 601 and 718 MHz/V at tt
when cold (603 and 652 before), 601 and 737 MHz/V at slow when hot (623 and 584) and 561 and 660 MHz/V at fast
when cold (548 and 595).

The outbuf deck gives a least swing of 0.878, 0.620 and 1.089 V at tt, slow and fast (0.909, 0.643 and 1.124 V in
the clean-clone CI run), all at 125 C, with its tail and junction rows met. At ss_bcs and 125 C the oscillator's
swing falls from 0.983 to 0.901 Vppd and the buffer's from 0.598 to 0.550 V (outbuf deck at that crossing, before
and after), which widens the open miss crossing_outbuf_swing. There the plates sit lowest and vctrl 0.60 V falls
on the lossy part of the wider high slice's step.

The vco bench now runs the three hot crossings as rows beside the sign-off corners: ss_bcs beside slow,
core_high_analog_low beside tt, and fast_hot_low beside fast, whose MOS and passive corners it shares (slow
shares only its supplies and temperature). Each case measures code 31 at 0.78 and 0.85 V from its own
calibration, which took 16.7 CPU seconds in a hand run of the same decks at ss_bcs. The cases read 428.7 MHz/V
(ss_bcs), 453.0 (fast_hot_low) and 557.2 (core_high_analog_low), the same as the full sweeps at those
crossings. The bench took 4.5, 5.0 and 5.4 CPU minutes at tt, slow and fast with its case.

## CML dividers, output buffer and converter

### Later divider stages did not divide

Stage 2 followed its 8 GHz clock or ran free near 20 GHz instead of dividing. Its NMOS clock switches got only about 0.2 Vppd differential, because a CML stage limited to 0.3 V single-ended by the base-collector rule was driving about 200 fF of switch gate through the coupling divider. An emitter follower in front of the coupling caps did not help, since its sink current slew-limited the falling edges.

We scaled the currents down stage by stage instead (0.6 mA a latch in stage 2 and 0.2 mA in stage 3), so each stage's switch gates are a light load on the stage before it. The cascade then divides at every corner and at slow and cold, and the dividers draw 5.8 mA in all.

### Second stage ran free at ss, 125 C with bcs passives

At ss, 1.14/1.425 V, 125 C with bcs resistors and capacitors and wcs HBTs, the second stage ran at 6.2 to
7.8 GHz instead of 4 GHz, so the chain gave no feedback edge (divider bench, `make crossings` at commit
0746863, schematic). With 600 uA tails into 420 ohm the stage free-ran at 8.1 to 14.3 GHz with no input, two to
three times its 4 GHz output, and needed more than 0.18 Vppd of clock to divide at 8 GHz. The first stage gives
it only 0.23 Vppd at that crossing, against 0.30 at tt.

The tails are now 400 uA into 1.0 kohm (ntail=4, lload=16u). The stage free-runs at 4.3 to 7.8 GHz, near its
output rate, where a divider needs the least clock, and divides 0.13 Vppd at 8 GHz at ss, tt and ff with either
passive corner (hand-run stage deck, 6 to 10 GHz in, schematic). The lower tail also loads the first stage less,
which now gives 0.24 Vppd at that crossing. The chain counts 32 at the three corners and the six crossings, at
-40 and 125 C (divider bench, schematic), and draws 0.4 mA less.

### Coupling bias settled slowly

With 10 k clock bias resistors the last stage drifted by 30 ps a period for the first 2 ns. The feed resistors are now 5 k, and the bench measures from 1.5 ns.

### Converter stuck at slow and cold

A self-biased inverter with its feedback resistor across it had a gain near one at ss, 1.14 V and -40 C, so the CMOS output never switched. The input is now biased from a shorted replica inverter through 42 k, which removes the feedback load. At slow and cold the first stage still gave only about 2.2 and the converter output still did not switch. The converter was later rebuilt around an HBT pair and an NMOS pair (see "CML-to-CMOS converter at every crossing").

### Output buffer headroom

At the slow and cold crossing, a swing of 0.6 Vppd, a 0.2 V tail and a base-collector forward voltage below 0.3 V could not all be met. The first cut keeps the base-collector and tail limits, and its swing falls short (see the figures).

### Output buffer swing with resistor loads

With 64 ohm loads the swing at 16 GHz stayed near 0.4 Vppd, and any resistor small enough to keep the collectors high at the slow-and-cold crossing also cut the swing below 0.6 Vppd. The resistor loads were replaced by a 1 nH centre-tapped coil (pi model, Q of 10) to vdda. The coil drops almost nothing at DC, so the collectors stay near vdda and the base-collector junctions keep their margin, while the coil resonates the 150 fF of converter load near 16 GHz. The freed margin was spent on drive: the pair went from 12 to 6 emitters and the coupling caps from 24 to 34 fF, and the base bias moved up to 0.12 V below vdda to hold the tail near 0.26 V at the slow-and-cold crossing.

With the oscillator driving it, the swing is 0.68 Vppd at the slow corner, where the oscillator itself gives only 0.83 Vppd at 14.4 GHz. The mirror gives a tail of about 10.5 mA at the slow corners against 11.8 mA at typical, because the tail runs at a lower drain voltage than its reference.

### Converter with a differential first stage

Two NMOS pairs with PMOS mirror loads, biased through 20 k from a divider and followed by inverters and a weak cross-coupled pair, switched at typical and fast with 50 to 52% duty. At the slow corners the mirror outputs swung only from about 0.3 to 0.8 V around a level that did not match the trip point of the following inverter, so the output stayed stuck. Longer devices and a lower gate bias did not fix it. The pair output needs a level that tracks the inverter trip point (or a self-biased second stage) before this version can replace the replica-biased inverters, which remain in place.

### Output buffer junction at 0.33 V after the oscillator was re-centred

The re-centred oscillator swings 1.6 Vppd at fast, and with 34 fF coupling capacitors the buffer's
base-collector junction reached 0.331 V forward at fast (outbuf deck, sign-off run). The coupling capacitors
are now 25 fF (4.1 um square). At fast the junction peaks at 0.264 V, and at slow and 125 C the swing is still
0.646 Vppd.

### Output buffer swing at ss with bcs passives (open)

At ss, 1.14/1.425 V and 125 C with bcs resistors and capacitors and wcs HBTs, the swing was 0.598 Vppd against
0.6 (outbuf deck, `make crossings` at commit 0746863, schematic). The bcs corner takes about 10% off the 25 fF
coupling caps, so the pair gets less of the oscillator's 0.98 Vppd. The oscillator's later high-edge mend (see
the oscillator's notes) took its swing there to 0.90 Vppd and the buffer's to 0.550 Vppd. Three attempts, each
on the outbuf deck by hand or the outbuf bench at the three corners and six crossings, -40 and 125 C, schematic:
- A tail of 124 or 128 fingers in place of 120 gave 0.603 and 0.607 Vppd there on the earlier oscillator, but
  lowered the tail to 0.224 and 0.216 V at slow and 125 C, since the larger base current drops more across the
  5 kohm base feeds.
- Caps of 4.2 um square (26 fF) gave 0.616 Vppd on the earlier oscillator with every other buffer row met, and
  0.568 Vppd on the mended one.
- Caps of 4.5 um square (30 fF) with the base bias resistor 4.8 um long (bases about 7 mV lower) gave 0.617 Vppd,
  a junction of 0.291 V at fast and -40 C and a tail of 0.222 V at slow and 125 C. The tank then saw about 4 fF
  more a side, the walk bench at slow picked code 4 in place of 5, and the temperature walk read 55.8 mV against
  50 (clean-clone CI run at commit 74b636b). With 26 fF it read 48.3 mV, on the same code.

The buffer keeps its 25 fF caps, with which the walk reads 43.8 mV at slow. The swing at the crossing stays
listed at 0.550 Vppd. A mend that does not load the tank more, such as a tail current that holds its value
against its drain voltage (10.7 mA at slow against 12.8 mA at fast today), is the next step.

## Pump, filter and bias failures

### Pump currents near zero
The first netlist drew 28 uA up and almost no down current. The bias diode had its drain and gate on an internal net and never saw the ibias pin, so the down sources were biased by leakage alone. The diode now sits on ibias itself.

### Replica amplifier offset
With the symmetrical OTA built from 1 um devices, the replica node settled 12 mV above vctrl at slow (16 mV after a first lengthening). Near 0.85 V the up source is close to triode, so 12 mV of drain difference between the main and replica sources gave 1.16% mismatch with no device mismatch at all. The cause was the NMOS output mirror of the OTA, whose output sat at vbp (about 0.58 V) while its diode sat near 0.3 V. We lengthened the loads and mirrors to 4 um and 8 um and stacked a diode-connected cascode on the NMOS mirror, so both halves see the same drain voltage. The systematic mismatch fell to 0.006% at tt and 0.03% at slow.

### Net charge with equal pulses
With equal 200 ps pulses at 0.6 V the pump first delivered -0.32 fC per cycle, about 6 ps of static error. The dump paths had one switch where the output paths had two, and the dump buffer carried the same 6 mV OTA offset, so each up and down source moved its large drain node at every transition. Copies of the enable switches, held on, were added to both dump paths, and the OTA fix above took the dump offset below 5 mV. The net charge is now 0.05 fC per cycle at 0.6 V at all three corners.

### Net charge at the low end of the window
At vctrl = 0.35 V (tt) the net charge was +0.89 fC per cycle, about 18 ps of equivalent offset with 200 ps pulses. Run one at a time, the up pulse delivers 10.3 fC and the down pulse 8.5 fC, against 9.8 fC expected. At 0.85 V the figure was -0.02 fC per cycle. The cause was the lone PMOS enable switch in weak inversion, found and fixed with the PFD and pump static offset below.

### Bias start-up at slow and cold
On a supply ramp at ss, 1.14/1.425 V and -40 C, the reference core settled with both transistors off. The dividers carried the whole current (about 40% of nominal) and the amplifier, whose input taps were then near 0.24 V, was off. The sense copy sank no more than the start-up resistor supplied, so the start-up device stayed nearly off. We moved the amplifier taps to three quarters of Vbe, doubled the sense copy and halved the sense resistor, so the sense node stays high until the core is near full current. The ramp now ends at 91 to 113 uA per output at tt, slow, fast and the slow-and-cold crossing.

### Bias start-up: the low state with mismatch

A supply-ramp run with mismatch at ss, 1.14/1.425 V and -40 C found a sample of the bias block resting with its
core transistors off, at vmid 0.26 V, vhi 0.33 V and a 6.8 uA pump reference, and the bias bench (an operating
point) could not see it. In that state the two dividers carry the current alone and hold the amplifier's taps
equal, so the amplifier has nothing to correct. The start path sensed the mirror's current: a copy of 20 uA at full
current against a 95 kohm resistor from vdd. At 40% current the copy still sank 8 uA, so the sense node sat near
0.36 V, below the threshold of the two long start devices at -40 C, and mismatch between the copy, its mirror and
the core decided whether they conducted at all.

The startup bench (benches/startup.sp) ramps both supplies from 0 V with every node at 0 V, in 10 ns and in 20 us,
with the top level's pump, filter and window on the block, and reads the taps, vmid and the pump reference 10 us
after the ramp against the same sample's operating point. On the old block, `signoff sim` with 8 samples at
slow_cold and at tt, 1.14/1.425 V, -40 C gave 50 to 96% from the working values at 10 us in every sample; runs of
60 us with 40 samples took 14 to 32 us at slow_cold and 12 to 23 us at the tt case to come within 2% (none of those
80 samples rested to the end of its run in this bench).

Fix: the start-up now tells the two states apart by the core's junction current. An HBT with its base on core_x
copies one x transistor's current (1.3 to 2.6 uA at the corners' operating points, and only leakage while the
junctions are off) into a PMOS diode on vdda; twice that current pulls a node ok up against a pull-down of about 1
uA from the amplifier's own resistor bias. While ok is low a PMOS with source and well on the mirror gate pulls the
gate down. Once started, ok sits within 0.06 V of vdda (operating points at ss and ff, -40 and 125 C, and tt, 27 C)
and holds that device off with its gate above its source. The start-up runs from vdda alone, and the block no
longer draws the sense path's 20 uA from vdda and 11 uA from vdd.

The old start path's leakage had raised the taps by up to 0.09% at 125 C (operating points, no mismatch), and the
new devices move the kit's mismatch draws of every device after them, so bias_ladder_worst at fast read 2.067%
(fast, 125 C, sample 8 of 8; 40 samples: mean of the worst 0.964% against 0.987% before, 1 of 40 over 2% against
0). Two attempts to win it back failed: the ladder mirror at four times its area with 16 um length raised the worst
to 2.771% (its longer channel moved the taps about 0.2% down at ff, 125 C), and the amplifier's input pair at 120/12 um
moved every tap about 0.4% up and gave 2.093%. The amplifier's loads at 16/16 um, four times their area at the same
W/L, halve their mismatch (sigma goes with the root of the area) and leave the taps' nominals within 0.07%:
bias_ladder_worst reads 1.969% at fast and 1.846% at slow (8 samples), 1.969% over 40 samples at fast, 125 C.

With the new start-up and those loads, `signoff sim` of the startup bench with 40 samples (seeds 1 to 40) at each
of 14 cases, ss with wcs passives, tt and ff with bcs passives, each at 1.14/1.425 and 1.26/1.575 V at -40 and 125
C and ss also at the two mixed supply pairs at -40 C, and at the ss_bcs and ff_wcs crossings at -40 and 125 C and
at 1.14/1.425 V, -40 C, ran 800 samples: every one left the low state, the largest distance from the working values
10 us after the ramp was 0.040% (ss, 1.14/1.425 V, -40 C), and the slowest came within 1% of them for good 5.56 us
after the ramp (ss, 1.14/1.425 V, 125 C), where vmid recharges the filter through the preset switch. A run took 11
to 18 CPU seconds. In a first set of those runs, with the default tolerances, 3 to 12 samples of 40 at 125 C or the
high supplies stopped on a time step too small in an HBT about 0.115 us into the 10 ns ramp; the deck now runs
Gear's method with abstol 1e-10 and reltol 1e-4, which ran all of them.

### Window references over corners
Without trim, vlo and vhi move with the HBT corner through Vbe. After centring, vhi is 0.764, 0.775 and 0.795 V at slow, tt and fast, and vlo is 0.410, 0.416 and 0.427 V. That is -2.3% at slow against the 2% band. At the slow-and-cold crossing vhi is 0.753 V (-3.4%) and vlo 0.405 V (-3.7%). The ladder was later moved to four taps fed from vdda (see "Bias window ladder").

### Pump amplifiers as built, measured by the pumpamp bench

The pumpamp bench holds the extracted pump idle as in lock, fed from the schematic bias block, and cuts the
replica and dump loops at their gates. Two AC runs at each cut give the loop gain by Tian's method at vctrl 0.35,
0.60 and 0.85 V. A transient then ramps vctrl from 0.5 to 0.7 V and back at 0.35 V/us and steps it by 20 mV.

The first amplifiers were both pump_ota, with a 3.5 uA tail and a 2 pF Miller capacitor, and the replica amplifier
drove the gates of both 60/8 um up sources. `signoff sim signoff/lacos.toml pumpamp --corner C` at commit dce54c9
(extracted pump, vctrl from 1 kohm into 4.2 pF, nominal except for the sigma over 8 samples) gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| Replica loop, least unity-gain frequency | 1.89 MHz | 0.69 MHz | 2.65 MHz |
| Replica loop, least phase margin | -5.2 deg | 5.6 deg | -20.8 deg |
| Dump loop, least unity-gain frequency | 2.17 MHz | 1.39 MHz | 3.14 MHz |
| Dump loop, least phase margin | 24.2 deg | 31.2 deg | 15.6 deg |
| Dump node's largest distance from vctrl on the ramps, offset included | 33.2 mV | 43.9 mV | 24.6 mV |
| Dump offset at 0.85 V, nominal | 0.38 mV | 0.69 mV | 0.41 mV |
| Dump offset at 0.85 V, sigma | 0.871 mV | 0.878 mV | 0.859 mV |
| Replica node's ringing over the run's last 0.5 us, peak to peak | 88 mV | 37 mV | 149 mV |
| CPU time a run | 17 to 23 s | 19 to 25 s | 21 to 29 s |

All six rows missed at every corner. The replica loop had no phase margin at tt and fast and oscillated at 1.9 and
2.2 MHz from the first ramp on, and at slow it rang at 1.4 MHz, the period of the slow settling run's ringing in
the fourth design review (V2). vbp also sets the main up source, whose current goes into the dump node, so the dump
node moved with that oscillation and its 20 mV step did not settle in 2 us at tt and fast. The dump offset's sigma
was about three times the 0.3 mV asked. Two checks by hand at tt backed the method. The closed-loop response from
vctrl gave the replica loop within 0.3% and 0.3 deg, but not the dump loop, which vctrl also reaches through the
replica amplifier and the up source, so the bench cuts both loops. Operating points rerun with reltol 1e-6 moved
the offsets by at most 2 nV.

Both amplifiers were then rebuilt (see "Pump amplifiers" below). The replica loop now has two paths from rep, the
integrator's input and the fast pair, so cutting one gate leaves the loop closed through the other. The bench now
cuts every gate on rep and on dump, names each cut device from the schematic in its log (X46 for xm_rep_fast_p,
X191 for the integrator's input, X7 for the dump buffer's), and stops if a gate on the node belongs to no listed
amplifier or a listed amplifier has none. Its vctrl stands for the loop filter as set for the detector's gain. C1
is a short next to R1 at the loops' crossings, so the source sits behind 6.5 kohm and vctrl carries 2.6 pF (C2
and the window's gates).

`signoff sim signoff/lacos.toml pumpamp --corner C -j 2` at commit 23c7f84, extracted pump, nominal run and 8
mismatch samples at each corner:

| Figure | tt | slow | fast |
|---|---|---|---|
| Replica loop, unity-gain frequency | 31.1 to 37.0 MHz | 22.9 to 28.2 MHz | 42.0 to 48.1 MHz |
| Replica loop, phase margin | 69.5 to 73.2 deg | 71.0 to 76.7 deg | 66.9 to 70.9 deg |
| Dump loop, unity-gain frequency | 37.0 to 43.8 MHz | 28.9 to 31.6 MHz | 47.9 to 59.7 MHz |
| Dump loop, phase margin | 69.7 to 70.8 deg | 72.7 to 74.9 deg | 66.2 to 66.5 deg |
| Dump node's largest distance from vctrl on the ramps, offset included | 0.49 mV | 0.91 mV | 0.38 mV |
| Dump offset at 0.85 V, nominal | -0.004 mV | -0.23 mV | +0.07 mV |
| Dump offset at 0.85 V, sigma of 8 samples | 0.156 mV | 0.179 mV | 0.147 mV |
| Replica node's largest distance from vctrl on the ramps | 1.23 mV | 1.75 mV | 0.94 mV |
| CPU time a run | 16.8 to 22.8 s | 21.5 to 28.2 s | 19.8 to 26.5 s |
| CPU time, nominal and 8 samples | 2.9 min | 3.6 min | 3.4 min |

Each range is over 0.35, 0.60 and 0.85 V. Over the 8 samples the least crossings are 30.5, 22.5 and 40.9 MHz
(replica) and 35.9, 28.3 and 46.1 MHz (dump), the least margins 68.8, 70.7 and 66.05 deg (replica) and 69.5, 72.4
and 66.0 deg (dump), and the dump node's ramp distance reaches 0.74, 1.15 and 0.58 mV. Neither node rings after
the step. All six rows are met at the three corners and are off the pending list.

Against the hand decks of "Pump amplifiers" (Result), which drove vctrl straight from a source and fed the pump an
ideal 17.5 uA, the dump loop crosses 7 to 10% lower with up to 3 deg more margin. The dump buffer's 990 um² pair
ties vctrl to the dump node through its two gate capacitances in series, so a vctrl behind R1 moves with part of
the loop's own signal. We reran the bench's deck by hand on the same files with vctrl straight from its source and
got the hand decks' dump figures within 0.1 MHz and 0.1 deg at all three corners (39.8 to 48.6 MHz and 68.7 deg at
tt, 31.3 to 34.7 MHz and 72.1 to 73.8 deg at slow, 51.6 to 66.2 MHz and 63.2 to 64.7 deg at fast). The same
coupling pulls vctrl toward the dump node on a ramp, so the ramp row reads 0.37 to 0.54 of what a stiff vctrl
gives. By hand with vctrl from its source the row's figure is 1.22, 1.68 and 1.04 mV at tt, slow and fast, and
1.22, 1.51 and 1.02 mV with the offset taken off, beside the hand decks' 1.16 to 1.29, 1.50 to 1.58 and 0.92 to
1.05 mV after a 35 mV ramp. The row holds either way. At tt the bench's earlier vctrl, 1 kohm into 4.2 pF
(`--samples 0`, commit 278779a), gave the dump loop 38.1 to 45.3 MHz and 68.1 to 68.6 deg and the ramp row
0.96 mV.

The replica loop crosses up to 5% lower than in the hand decks, with margins within 3 deg of theirs. vctrl's
impedance takes 2 to 3% off its crossing, and the pump's bias current moves the rest. The bias block gives 17.8,
15.6 and 20.5 uA at tt, slow and fast (operating point of the bench's deck by hand). With vctrl from its source and
an ideal 17.5 uA the deck gave the hand decks' replica figures at slow (22.9 to 28.7 MHz, 71.6 to 79.1 deg) and
fast (43.7 to 50.5 MHz, 64.6 to 68.6 deg). The offset sigma over 8 samples (0.147 to 0.179 mV) lies beside the hand
decks' 0.146 to 0.163 mV from seeds 1 to 8. The bench's netlist holds the bias block, so its draws are not the
same, and eight samples give the sigma to about 25%. The hand decks' 64 seeds (0.200 to 0.209 mV) are the better
estimate. The step's settling within 1 mV (74 to 81 ns) is now mostly vctrl's own rise behind R1 (about 30 ns),
so it says little about the buffer.

We also ran the bench's deck by hand at slow with a ramp that reaches 0.85 V (0.5 to 0.85 V at 0.35 V/us and
back), not as a row. The replica node lags vctrl by up to 8.3 mV at the top of the rise and 8.9 mV early in the
fall, against 1.75 mV on the bench's 0.5 to 0.7 V ramp, and is back within 0.5 mV of its resting level 405 ns after
the rise ends. With vctrl straight from its source it lags 9.7 and 9.2 mV. From 0.815 to 0.85 V with vctrl from a
source and 17.5 uA, as in "Pump amplifiers" (Still open), it lags 11.7 mV, the figure given there. The dump node
lies up to 1.0 mV from vctrl on these ramps (1.76 mV with the stiff vctrl).

## Reference receiver, PFD and TSPC divider: design failures

### PFD reset pulse three times too long

The first PFD merged rst into the reset path with a NOR of the two flip-flop outputs, two delay inverters loaded by a cap_cmim, a second NOR for rst and a final inverter. At tt the reset pulse came out near 350 ps against the 120 ps aim. Each gate of the loop cost 35 to 60 ps with its real fan-out, and the loop had seven transitions.

We moved rst into the flip-flops as its own stacked PMOS and parallel NMOS on the precharge node, so it no longer sits in the reset loop. The reset net is now driven straight by a NOR of the two dynamic output nodes, and the loop is three transitions long. A 2.2 fF cap_cmim on the reset net trims it. The pulse is now 136 ps at tt, 188 ps at slow and 98 ps at fast. No inverter delay stage is left, because the bare loop already reaches about 128 ps at tt.

### Complementary PFD outputs out of step

The upb and dnb paths use an always-on pass gate in place of the second inverter of the up and dn paths. With a 0.5 um NMOS and 1 um PMOS pass gate, upb crossed 8 ps ahead of up on the rising edge and 13 ps ahead on the falling edge. Shrinking the pass gate to 0.35 um and 0.7 um brought the worst skew to 3.5 ps at tt and under 3 ps at slow and fast.

### TSPC bench operating point at slow and cold

At the slow-and-cold crossing (ss, 1.14 V, -40 C) the tspcdiv bench stopped before its first step because the operating point did not converge. Gmin and source stepping both failed, and a .nodeset on the latch nodes did not help. The output latch of each divider floats while the clock is low, so only junction leakage fixes its level, and at -40 C that leakage is too small for the solver. The bench now sets rshunt to 1 Tohm, which gives every node a DC path and leaks about 1 pA, far below the junctions. The circuit is unchanged.

### Divider ran free with the reference stopped

The receiver was AC coupled and biased by a resistor from its first inverter's output to its input, so with its
source stopped every inverter drifted back to its trip point and ref rested near mid-supply (0.632 V at tt). The
TSPC divide-by-4 on ref then ran free at about 300 MHz. The refidle bench (`signoff sim signoff/lacos.toml refidle
--corner tt --samples 0`, schematic, the old receiver) counted 60, 53, 53 and 59 clk_ref4 edges later than 50 ns
after the source stopped at its mean, high, low and open (225 in all), and a first hand run of the same stops, with
the whole monitor cell on ref, saw clk_ref4 rise again 32.3 ns after a stop at the mean and then every 3.3 to 3.4
ns. The watchdog on fb4 saw clk_ref4 toggle and never set no_ref.

The input is now biased through 50 kohm from a replica of the first inverter with its input and output joined, and
a weak inverter from second drives first back through 6 kohm, so the first inverter has hysteresis. The replica's
trip point lies inside the hysteresis band, with the thresholds 52 to 91 mV either side of it over the three
corners with 8 mismatch samples (DC sweeps by hand), and 0.8 Vpp swamps it. Once the source stops, bias returns to
the replica's level and first, second and ref stay at the rails they last had. The bias node's mean is still the DC
level of its only resistor, so a bench whose source starts at its mean starts with the receiver at its running
state, as before. The output inverters are unchanged.

The refidle bench loads ref with the PFD held in reset, the divide-by-4 and the monitor's reference line at code
32, whose input buffer is the monitor's only load on ref, with 20 fF for the sampler's input behind it. With 8
mismatch samples it now reads no clk_ref4 edge after 50 ns at tt, slow and fast, with ref at 0 V after a stop at
the mean, high or open and at vdd after a stop low. Each sample took 13 to 25 CPU seconds for all four stops. The
johnson bench with the new receiver meets its rows at tt, slow and fast with the same figures as before (duty 49.37
to 49.41, 49.11 to 49.18 and 49.52 to 49.56%).

The cost on ref's edges, from the refrx block bench (benches/blocks/refrx.sp, 80 ps edges, schematic, no mismatch,
run by hand), is below. Delay runs from the source crossing its mean to ref's rise at vdd/2, and rise and fall are
10 to 90%. The figures are equal at 484.375 and 500 MHz within 0.3 ps.

| Corner | Delay (ps) | Rise (ps) | Fall (ps) | Duty at 484.375 and 500 MHz (%) |
|---|---|---|---|---|
| tt, before | 139.0 | 39.0 | 40.1 | 50.4 |
| tt, now | 141.3 | 39.5 | 40.1 | 50.1 |
| slow, before | 185.8 | 54.6 | 57.4 | 50.5 |
| slow, now | 185.6 | 54.5 | 57.2 | 50.3 |
| fast, before | 104.7 | 28.7 | 30.0 | 50.4 |
| fast, now | 108.0 | 29.3 | 30.1 | 50.1 |

With the block bench's 0.8 Vpp sine the delay grows by 30 to 42 ps (270.4, 327.0 and 215.2 ps at 500 MHz), since
the band's edge is reached later on a slow slope, and the duty moves to 50.2 to 50.6%. The receiver draws 58.9,
47.7 and 81.9 uA running at 500 MHz (41.2, 37.7 and 45.3 before), most of the rise being the replica, and 54 to 56,
35 to 36 and 96 to 101 uA stopped (99, 63 and 179 before, with all three inverters at mid-supply).

Two attempts came first:
- A resistor from a keeper inverter on first back to the bias node, beside the old feedback resistor, made the
  bias node itself bistable. It kept ref at a rail after every stop at tt, but its DC state (0.418 V at tt) lies
  0.18 V from its running mean, so every bench that starts its source at the mean would start the receiver about
  20 ps from its running timing and settle over about 17 ns (the block bench, which starts that way, read 146.2 ps
  of delay at tt where the old receiver read 139.0 ps). It was dropped.
- A keeper inverter from second with 0.5 um long gates and no resistor gave the band, but its gates on second
  slowed ref's rise by 2.1 to 3.5 ps at tt, so the keeper is now a narrow short inverter behind a resistor.

With no input at all the operating point can land on the unstable balance of the hysteresis loop (ref 1.15 V at tt
in a DC run of the receiver alone). Any disturbance resolves it, and the benches start from a running source.

### One clk_ref4 edge at the fast and hot crossing

At the fast-and-hot-at-low-supply crossing (ff, 1.14 V, 125 C, bcs passives) the refidle bench with 8 mismatch
samples reads one clk_ref4 edge in every sample, after the stop low, 84.6 ns after the stop in sample 1 (`signoff
sim crossings/crossings.toml refidle --corner fast_hot_low --samples 8`). ref is held at vdd there, and the TSPC
divider's dynamic nodes leak until its state flips once. With ref held low (the other three stops) no edge comes
within the bench's 150 ns, and the slow_cold, ss_bcs and ff_wcs crossings read none. In the logic bench's
reference_stray case (a stray clk_ref4 edge every 80 reference periods after a stop) the watchdog's rate check
keeps no_ref set throughout, where the quiet check alone released it.

We tried a receiver whose bias sits above the band, through 10 kohm to the replica and 40 kohm to vdd, so that ref
always rests low. At the same crossing it read no edge within the bench's 150 ns (hand run, no mismatch), but its
crossings move to the band's ends, which cost 24 to 49 ps of delay, 2.1 to 3.4 ps of rise and a duty of 46.2 to
48.0% at tt, slow and fast (38.3 to 38.8% with the sine), on the block bench by hand. Nor would it cure the
divider: with ref held low at this crossing, here by the present receiver after a stop high, the divider's state
node s0 drifts up as well, and clk_ref4 and the inverted state reach mid-supply about 400 ns after the stop (hand
run to 400 ns).

The divider holds a stopped clock only dynamically. With ref held high, a0 floats up through the clocked PMOS until
the evaluate pair discharges b0. A weak PMOS keeper on b from s (0.15 um wide) put the flip off to 248 ns with a
0.13 um gate but a0 still rose towards vdd, and a weak NMOS keeper on a from b (0.15/1 um) fought a's rise in every
precharge phase and left b1 and s1 at intermediate levels, so neither was kept. At slow and 125 C the divider held
both levels for 1 us with its nodes drifting by under 0.1 V (hand run).

Since ref's edge shape sets the PFD's zero of net charge, the hysteresis receiver was kept and the divider was
rebuilt as a static ring. Each flip-flop is now a master and a slave latch, each a transmission gate into an
inverter with a clocked inverter as its keeper, and two inverters inside the cell make both clock phases from clk.
The cell has 44 devices in place of 28. The state nodes s0 and s1 keep their meaning (high for q0 and q1 high), and
the outputs and their buffers are unchanged. A stopped clock at either level leaves one latch of each flip-flop
transparent from a driven node and the other held by its keeper. No node is left floating.

The refidle figures below are from the schematic with 8 mismatch samples, and the johnson figures from the schematic
without mismatch (`signoff sim` of each bench at commit fbf6606). The duty before is from the last whole run at
commit 85c70ae, and the power before from a johnson run at commit d3fa416.

| Check | Before | Now |
|---|---|---|
| ref_idle_edges at tt, slow and fast | 0 | 0 |
| ref_idle_edges at fast_hot_low | 1 in each sample | 0 |
| ref_idle_edges at the other five crossings | 0 at slow_cold, ss_bcs and ff_wcs | 0 |
| johnson_sequence at tt, slow and fast, -40 and 125 C | 0 | 0 |
| johnson_duty at tt, slow and fast, -40 and 125 C (%) | 49.11 to 49.57 | 49.94 to 49.98 |
| Divider power at 500 MHz, tt (uW) | 19.2 to 19.7 | 33.8 to 34.5 |
| Load on clk at tt, slow and fast, rise and fall (fF) | 8.3 to 10.6 | 8.9 to 9.5 |
| Delay from clk to q0 at tt (ps) | 198 | 247 |

The load is the charge drawn from a source with 40 ps edges over one edge divided by vdd, with the cell's 2 fF of
wire, and the delay runs from clk to q0 at vdd/2 (hand deck of both cells side by side, no mismatch). The old
ring drew 10.2 fF on a rising clock and 8.6 fF on a falling one at tt. The new input inverter (2.4/1.2 um) draws
9.2 fF on both, and the 8 fF that the offset and spur benches put on ref and fb for the divider still stands. The
extra 50 ps of delay is common to both paths, and the logic sees fb4 against clk_ref4 as before. The johnson bench also
reads 0 sequence errors and 49.94 to 49.98% at the six crossings (`signoff sim crossings/crossings.toml johnson`,
no mismatch).

A hand run of the refidle deck at fast_hot_low without mismatch, watched for 1 us after the stop, kept every state
and latch node of the reference divider within 0.1 mV of its rail from 50 ns after each of the four stops. The
refidle bench now runs this crossing beside the fast corner (row ref_idle_edges_fast_hot_low). Each sample took
12.0 to 15.8 CPU seconds at tt, slow and each crossing, and 24.9 to 30.8 at fast with the crossing case.

## PFD and pump static offset

### Lock with the feedback 30 ps late
The closed loop locked with the feedback about 30 ps late at tt. On the offset testbench (two reference receivers, the PFD, the pump and the bias block, with vctrl held at 0.6 V) the net charge was zero at +26 ps of skew, and its slope was 87 uA against Icp = 50 uA. The pump alone, driven by ideal 200 ps pulses with 30 ps edges, was balanced to 0.05 fC.

We split the vctrl current into its up and down branches. At zero skew the down branch delivered 6.9 fC a cycle, as expected for its 136 ps pulse, while the up branch delivered only 4.7 fC. Replaying the PFD's own output waveforms into the pump from piecewise-linear sources gave the same -2.24 fC, so the PFD's timing was not at fault. Shifting up and upb by 15 ps changed nothing. The loss follows the shape of the switch gate waveforms.

There were three causes.

- The up and upb lines drive 12 um PMOS switch gates, three times the load of the 4 um NMOS switches on dn and dnb, from output inverters sized for 5 fF. The up edges took 60 to 80 ps and the pulses were nearly triangular.
- Each steering pair stops conducting near one rail (a PMOS pair when its gates rise past about 0.25 V, an NMOS pair when they fall past about 0.95 V). The charge that collects on the source node while both switches are off goes to whichever switch turns on next. The effective pulse therefore runs from the first edge of the switch that turns off to the first edge of the other, and any difference in edge shape between a signal and its complement moves charge. The pass-gate path gave upb and dnb slower edges than up and dn.
- The enable switches were a lone PMOS on the up side and a lone NMOS on the down side. At vctrl = 0.35 V the PMOS enable had 0.35 V of gate drive and sat in weak inversion, so the node between it and the steering switch floated from 0.1 to 0.56 V at each pulse and leaked for nanoseconds. This was the cause of the +0.89 fC seen at 0.35 V with equal pulses. The NMOS enable does the same near 0.85 V.

### Fixes
- Every enable switch in the pump, including the copies in the dump paths and the replica, is now a transmission gate of a 24 um PMOS and an 8 um NMOS.
- The up source is 60/8 um in place of 120/4 um, the same area for matching with half the drain capacitance. This cut the loss with 50 ps edges at 0.35 V from about 0.70 to 0.40 fC.
- The PFD output inverters are sized for the real switch loads (6/3 um on up and dn, 5/3.6 um on upb and dnb), with their pre-drivers and pass gates scaled up, and the same sizes are used on the down side so both flip-flops see equal loads. The outputs now have 10 to 90% edges near 40 ps.
- Weak cross-coupled inverters between up_i and up_t, and between dn_i and dn_t, align the complementary signals so that each pair switches with equal edges.

### Results
The offset testbench runs the two reference receivers, the PFD, the pump and the bias block with vctrl held by a source. At each control voltage it integrates the vctrl current over six cycles at -10 ps and +10 ps of skew (fb minus ref) and interpolates the zero of the net charge. Figures beyond that bracket are extrapolated. The earlier circuits were run on the same testbench for comparison.

| corner | vctrl (V) | zero before (ps) | slope before (uA) | zero after (ps) | slope after (uA) |
|---|---|---|---|---|---|
| tt | 0.35 | +23.4 | 98 | +4.4 | 86 |
| tt | 0.60 | +21.3 | 94 | +1.8 | 87 |
| tt | 0.85 | +27.6 | 79 | +5.2 | 82 |
| slow | 0.35 | +33.7 | 85 | +4.1 | 73 |
| slow | 0.60 | +38.9 | 80 | +6.0 | 75 |
| slow | 0.85 | +43.5 | 66 | +9.5 | 67 |
| fast | 0.35 | +19.3 | 116 | +4.4 | 111 |
| fast | 0.60 | +15.3 | 114 | +1.1 | 112 |
| fast | 0.85 | +8.2 | 97 | -0.6 | 109 |

Pump mismatch with 20 mismatch samples over 0.35 to 0.85 V stays at or below 0.48% at tt, 0.46% at slow and 0.54% at fast.

### Still open
- The zero is not yet within 3 ps at the ends of the window (up to +9.5 ps at slow and 0.85 V).
- The slope is still 1.3 to 1.9 times Icp. Part of it is the PFD itself. With the pump as its load, the PFD's pulse width difference grows by 62 ps for 40 ps of skew around zero, because the flip-flop that fired last resets sooner. The rest is the up source node, whose charge is not fully delivered within a 140 ps pulse. A longer reset pulse reduced this only slightly (from -0.96 to -0.80 fC at 0.6 V with a 228 ps pulse), so the reset delay was kept near 130 ps.

## Closed-loop failures

### Loop closed with ideal blocks first

The settling run was first closed with an XSPICE PFD and a behavioural pump (benches/loop/ideal.sp) around the
transistor filter and the behavioural oscillator. It locked from 448 ps to 5 ps in 3 us at tt. The pump and the
PFD were then put back on transistors one at a time with `--ideal`, and the reference receiver and bias last.

### Receiver start-up set the wrong starting error

The reference source was a pulse whose value at time zero is its low level, so the operating point charged the
receiver's coupling capacitor 0.4 V away from its running value. The receiver's edges then wandered for about
50 ns, the PFD saw a missing reference edge, and the settling run started 817 ps from lock with a large dip of
vctrl. The source is now a trapezoid that starts at its mean value, and the PFD is held reset until the
receiver has settled.

### Transistor run read a correction of the wrong sign

The first transistor run started 691 ps from lock and read a correction of -45 ps. The reference receiver
inverts, so the reference edges fell half a period away from where the bench placed them, and the PFD's first
event was a feedback edge. The bench now measures the receiver's edges in the twin run, moves the reference so
that the feedback lags it by 400 ps, and releases the PFD reset 0.3 ns before the first counted reference edge.
The run then starts 401 ps from lock and reads +6.1 ps at tt.

### Static phase error of 30 ps

The settling run locked, but held +32 ps between reference and feedback after 2.5 us, against 20 ps. The cause was in the PFD and pump, and its fix is the note on the PFD and pump static offset above.
### Model agreement of 576% at fast

The first model bench fitted the PFD and pump's charge at five fixed skews, with the PFD running from the start.
At fast, with the feedback 300 ps early, the PFD settled into the reading a period away (up on for about
1.7 ns a cycle) and the fit read +71 fC a cycle, so the model ran away and missed the settling run by 576%.
A PFD between two fixed edges holds whichever reading its first edge gives it. The fit now holds the PFD reset
until 0.3 ns before the earlier edge of each pair, and the same corner reads -13.6 fC at -300 ps.

### Settling error at slow after the oscillator's high-edge mend

The settling run at slow ended 20.77 ps from lock over its last eight reference cycles against 20, where it read
4.66 ps before (loop bench, clean-clone CI runs at commits 45a190f and f992182). The mend moved the slow
corner's lock point at 15.75 GHz from 0.512 to 0.612 V, with 609 MHz/V there and a zero of net charge of +6.5 ps
without mismatch (+6.2 ps before). The run's behavioural feedback edge turned out to hold it about 15 ps late of
its detector's zero, and with the real last stage on fb it reads 6.85 ps (next note).

### Settling run and detector fit on feedback edges the loop does not have

The settling run's feedback was a behavioural tanh edge through 200 ohm, and the loop bench's detector and dump
fits drove fb through a copy of the reference receiver. In the loop fb comes from the last TSPC stage, whose edge
the PFD reads differently, so the run came to rest where neither fit put the zero of net charge. Both now drive fb
as the offset bench does: a 1 GHz clock through 50 ohm and two inverters sized as the first stage's output
buffers, then tspcdiv with its latch set, and the offset bench's loads on ref and fb. In the settling run the
phase integrator emits that clock (twice the feedback phase, held low until mid-way through a low half-cycle,
so the stage starts from its set state). In the fits a pulse source gives it, with the skew on the clock. The
fit_ref deck now also measures the stage's delay from a clock edge to fb, and the integrator's phase and the
fits' clock are placed with it, so the runs start as before. The delay is 256, 356 and 190 ps at tt, slow and
fast.

At slow, `signoff sim signoff/lacos.toml loop --corner slow` with three simulations at a time (extracted pump,
PFD and filter), before (commit 91391d7) and after (commit c18e469). The mean and sigma are over the edges of the
settling run's last 0.5 us.

| Figure, slow | Old edges | Last stage on fb |
|---|---|---|
| Detector fit's zero of net charge | +6.47 ps | +6.97 ps |
| Settling run's mean error, last 0.5 us | +22.53 ps | +8.20 ps |
| Its standard deviation | 5.96 ps | 6.25 ps |
| Mean less the detector's zero | 16.06 ps | 1.23 ps |
| Largest error, last eight cycles (lock_corners) | 20.77 ps | 6.85 ps |
| Model agreement | 7.9% | 5.7% |
| Start error, settling run | 405.0 ps | 403.4 ps |
| Bench CPU on the shared machine | 2220 s | 2339 s |

The detector's zero hardly moved, so nearly all of the old 16 ps lay in the settling run's own edge. The same
bench at tt and fast (commit fb55b6b, same decks) gave the figures below. The transistor runs' figures
(correction, count, power) and the lock voltages printed as in the clean-clone CI run at commit f992182, and the
settling run's start error moved by up to 2 ps.

| Figure | tt | slow | fast |
|---|---|---|---|
| Detector fit's zero | +0.40 ps | +6.97 ps | -0.95 ps |
| Settling mean, last 0.5 us | -15.25 ps | +8.20 ps | -3.98 ps |
| Standard deviation | 7.19 ps | 6.25 ps | 5.55 ps |
| Gap (settle_zero_gap) | 15.65 ps | 1.23 ps | 3.03 ps |
| Last eight cycles (lock_corners) | 15.34 ps | 6.85 ps | 8.07 ps |
| Model agreement | 12.9% | 5.7% | 8.9% |
| Start error (lock_start) | 378.1 ps | 398.0 ps | 395.9 ps |
| Bench CPU on the shared machine | 2273 s | 2339 s | 2561 s |

Four benches shared the machine, and the unchanged bench took 2220 CPU seconds at slow there, about 2.4 times
the 15.0 to 15.7 minutes a corner of the clean-clone CI run. Run side by side, the first 300 ns of the slow
settling deck took 116.1 CPU seconds against 104.5 with the old edge, and the slow detector deck 85.2 against
91.1. The whole bench is about 5% dearer, which puts it near 16 to 16.5 CPU minutes a corner on the CI run's
machine. This is an estimate.

### Detector fit into the loop filter read 0.57 of the charge

To give the detector and dump fits the load on vctrl that the settling run has, the fits were moved from vctrl
held by a source onto the loop filter at the lock point, held only at DC, with the window block's gates beside it
(commit c4412e2). The sense source then sat between the filter and vctrl, and the pump's own 1.8 to 2.0 pF on
vctrl took its share of each cycle's charge without passing through it: at tt the fit read about 0.57 of the
charge that the held deck reads, and the dump sensitivity and the table's slope fell with it. The zero of net
charge, which the filter leaves alone to first order, read -2.34 ps against -1.99 ps held (hand runs of the tt
detector deck, extracted pump and PFD). The fits went back to vctrl held by a source (commit 6ef3997); the
filter's effect on the zero is within 0.35 ps at tt.

### Settled mean away from the detector's zero at tt and fast

settle_zero_gap is missed at tt by 12.65 ps and at fast by 0.03 ps. At tt the pump presets vctrl to vmid,
0.600 V, while the band locks at 0.501 V, so the loop swings to -631 ps at 0.35 us and is still closing on its
zero at 2.5 us (-15 ps, model -14.9 ps mean over the same 0.5 us with its dump node left out). At fast the
approach is nearly done (the same model reads -3.0 ps against a zero of -0.95 ps) and the run rings 5.6 ps (sigma)
about it. Both corners carry the ringing of the next note. A longer settling run would read the zero at tt, but
at 2.5 us the run is already the largest part of the bench's CPU, so it was not lengthened.

Fix. With the rebuilt pump amplifiers (next note) the ringing is gone, and at slow and fast the gap was met
within 2.5 us. At tt the run was still approaching: a hand run of the tt settling deck lengthened to 4 us read a
mean over the last 0.5 us of +1.32, +0.82, -1.26 and -2.03 ps ending at 2.5, 3.0, 3.5 and 4.0 us (sigma 2.01,
0.86, 0.36 and 0.12 ps) against a zero of -1.99 ps, so 3.29 ps of gap at 2.5 us and 0.73 ps at 3.5 us. The
settling run now stops at 3.5 us at every corner. It still starts from the preset at vmid, as the loop does, rather
than nearer lock. `signoff sim signoff/lacos.toml loop --corner C` (extracted pump, PFD and filter) then gave:

| Figure | tt, 3.5 us | slow, 2.5 us | fast, 3.5 us |
|---|---|---|---|
| Detector fit's zero | -1.99 ps | +8.38 ps | -3.12 ps |
| Settling mean, last 0.5 us | -1.29 ps | +6.94 ps | -2.46 ps |
| Standard deviation | 0.37 ps | 0.52 ps | 0.01 ps |
| Gap (settle_zero_gap) | 0.70 ps | 1.44 ps | 0.66 ps |
| Last eight cycles (lock_corners) | 1.83 ps | 7.7 ps | 2.48 ps |
| Model agreement | 3.2% | 2% | 3.3% |
| Bench CPU | 1235 s | 1024 s | 1282 s |

The slow column is from the run before the change, on an idle machine; the whole run at the end of this work
gives every corner at 3.5 us (README). The longer run was estimated at about 1.4 times the settling run's CPU;
the bench took 20.6 and 21.4 CPU minutes at tt and fast here and 23.0 to 24.2 a corner in that whole run, within
its 30.

### Settling run rang on the pump's replica amplifier

With the last stage on fb the settling run at slow still rang about its zero with a period near 0.68 us. A
damped sine was fitted to its error from 1.0 to 2.5 us and to the model's, which holds the dump node as a step
response (lacos.model.Dump), and the model was replayed from the bench's own fits with the dump node left out.

| Slow, 1.0 to 2.5 us | Transistors | Model | Model without the dump node |
|---|---|---|---|
| Centre | +5.9 ps | +6.1 ps | |
| Amplitude at 1.0 us | 22.3 ps | 7.6 ps | |
| Decay time | 1.27 us | 2.20 us | |
| Period | 0.677 us | 0.584 us | |
| Sigma, last 0.5 us | 6.25 ps | 4.04 ps | 0.01 ps |

So the model rings only through its dump node, and it holds a third of the transistors' amplitude. To see what
it leaves out, a hand deck of the detector fit at slow (extracted pump and PFD, zero skew, dump node free) stepped
vctrl 20 mV up and ran 1.5 us. The dump node overshot by 6.6 mV at 0.32 us and stayed within 2.4 mV of vctrl
from 0.6 us on. The replica node rang about vctrl on its own with a period near 0.72 us, at -19.7, +16.9, -14.4,
+13.3 and -11.2 mV near 0.06, 0.42, 0.78, 1.13 and 1.49 us, while vbp swung over 5 mV. The pump's net charge a
cycle less the dump node's share (73 fF/V of node offset) reached 0.4 fC at 0.3 us and 1.6 fC (50 ps of detector
skew) at 1.5 us and had not settled. The detector table is measured with vctrl held, so the model holds none of
this. It points at the replica amplifier's own lightly damped loop, which every move of vctrl starts, for most of
the ringing, as the fourth design review's runs with ideal amplifiers found (V2). At fast the model's dump node
rings more than the transistors do (sigma 21.6 against 5.6 ps over the last 0.5 us). The amplifiers are being
made fast in the pump itself, and the model's dump node was not changed here.

Fix. The replica amplifier and the dump buffer were rebuilt to cross unity at 22 to 60 MHz with 66 to 77 degrees
of margin (pumpamp bench, section "Pump amplifiers"). On the rebuilt pump the slow settling run's standard
deviation over its last 0.5 us fell from 6.25 to 0.52 ps, and the fast run's from 5.55 to 0.01 ps (table of the
note above), and the model agrees within 2 to 3.3%. The model's dump node was left as it is.

## Johnson divide-by-4

### Operating point of the reference path at -40 C

The first johnson bench stopped at tt and -40 C before its first step, because the operating point did not
converge. Gmin stepping, source stepping and the transient operating point all failed, and at slow and cold every
node of the reference receiver was left at NaN. The feedback path alone converged, and so did the divider alone
with its clock held at mid-supply by a source. The receiver's output rests near mid-supply at DC, which leaves all
nine inversions of the reference ring half on, and the solver could not find that point with the house 1 Tohm
shunt. At slow and cold an .ic on the ring's state nodes and on the receiver's output did not help, and neither did
more gmin or source steps. Without a shunt the whole deck converged except at slow and cold. The bench now sets
rshunt to 10 Gohm, which converges at every corner at both ends of the temperature range (100 Gohm still failed at
slow and cold). It leaks about 0.1 nA, which moves a 2 fF dynamic node by under 0.1 mV in a 1 ns clock phase. The
circuit is unchanged. The top-level decks will meet the same point once the divider is placed on ref, so their
shunt may need the same value.

### Top level had no operating point with both rings placed

With both divide-by-4 stages in circuits/lacos.sp, the transistor run's operating point failed at tt with a
timestep too small, with or without a 10 Gohm shunt, while the same top level without them converged (one
`signoff sim` deck each way). The reference ring's clock rests near mid-supply, and the solver finds no point
for a ring of half-on stages. The transistor run now starts both rings from a state (.ic on s0 low and s1 high),
and its operating point then converged at tt, slow and fast; .nodeset on the same nodes did not help.

The static ring holds its state in the master latches while its clock is high, so an .ic on s0 and s1 alone was
overridden. In a hand run of the top level at tt (schematic, 0.3 ns) with ref resting high, the reference ring
started with s1 low and the feedback ring with s0 high. The .ic now also sets the master nodes m0 low and m1 high,
and both rings then started and stayed at q1 high, q0 low. This was not run at slow or fast.

## Lock-window comparators

### Hysteresis cancelled by the input devices
The first comparators had 1 um input devices and cross-coupled loads 1.25 times the diodes, which should give
about 12 mV of hysteresis at tt. The NMOS comparators measured 1.5 to 2.5 mV. Before a flip, the drain of the
side that was off sits near vdd and the other near 0.7 V, and the drain-induced shift of the short NMOS input
favours the side that is about to take over, by nearly as much as the load ratio holds it back. The NMOS inputs
are now 4 um long (12 mV at tt, 9 to 17 mV over corners with mismatch), and the PMOS inputs 2 um.

### Transient stopped with a timestep too small
With the PMOS input pairs' n-well tied to their tail, 2 to 3 of 8 mismatch samples at tt stopped near
t = 3.47 ms with "timestep too small, trouble with node vlo", as the 0.50 V comparator switched on the way
down. Gear integration ran through, and so did the same sample with the n-well on vdd. Decoupling capacitors on
the shared tail biases alone did not help (3 of 8 still failed). The n-well is now on vdd, and the PMOS tails
and their diode are 16 by 2 um so that the 0.50 V comparator's tail keeps 0.1 V at the slow-and-cold crossing.
No sample has failed since, in 40 runs at tt, slow, fast and slow at -40 C.

### Transient stopped at a comparator flip at -40 C
The window bench still stops with "timestep too small" in 2 of 8 mismatch samples at the slow-and-cold crossing
(samples 1 and 5), in 1 of 8 at ff with wcs passives (sample 5) and in 1 of 8 at tt with the core supply low and
the analog supply high (sample 6). All three crossings are at -40 C. The other three crossings and tt, slow and
fast run all 8 samples and meet every window row (window bench with 8 samples at commit d3fa416, schematic
window and bias block, extracted filter).

Each stop falls on the first step of a comparator's flip, with trap at steps of up to 1 us.

| Crossing | Sample | Time | vctrl | Comparator |
|---|---|---|---|---|
| slow_cold | 1 | 3.797 ms | 0.394 V, falling | 0.40 V |
| slow_cold | 5 | 0.424 ms | 0.410 V, rising | 0.40 V |
| ff_wcs | 5 | 1.732 ms | 0.802 V, rising | 0.80 V |
| core_low_analog_high | 6 | 3.805 ms | 0.391 V, falling | 0.40 V |

We read it as the solver and not the circuit. The failing decks were rerun by hand with one setting changed at a
time.
- The flip itself is bounded. With a 0.1 us maximum step the 0.40 V comparator's output rises from 10 to 90% in
  about 150 ns, the flip kicks the ladder taps by 0.35 mV, and the bias core's nodes move by less than 10 uV.
- Every node of the comparators has device capacitance. With 10 fF more on each comparator and driver node, 2 of 32
  slow-and-cold runs still stopped.
- The stop moves with the step grid, not with the device draws. On the 8 slow-and-cold samples trap stopped samples
  1 and 5 at a 1 us maximum step, sample 3 at 0.9 us, samples 3 and 7 at 0.8 us, and none at 0.7 or 1.2 us (5 of 40
  runs). The four failing samples run through with the same models without mismatch.
- The step that crosses the flip is far longer than the comparator's regeneration time (of the order of 1 ns by
  hand estimate), so its static solution ends inside the step and Newton diverges. With ngspice's debug output the
  iterate turns NaN, and every resistor of the bias block reports a voltage beyond its model's vmax. No retry
  recovers from it down to the 1e-17 s minimum step. The node that the log names (vhi, xbias.gate, xbias.core_x or
  an HBT of the core) is only the first one in the node order.
- The HBTs' self-heating is not the cause. With selft=0 on every HBT, 1 of 24 slow-and-cold runs still stopped.
- Trap also rings from step to step after each flip. At 1 us steps the input of the below_inner driver alternates
  by 2.4 mV, and at 0.1 us steps the 0.40 V comparator's output alternates between 1.132 and 1.147 V on the 1.14 V
  supply. Gear does not ring.

We tried three mends in the bench's simulation settings, each first on the known failing runs. These are the four
crossing samples, the two sign-off samples that stopped with gear and three slow-and-cold runs at 0.8 and 0.9 us
steps. Gear, which ran the crossing samples through, was also run as the window bench at tt, slow and fast with 8
samples.
1. Gear integration ran the four failing crossing samples through, but stopped 2 of the 24 sign-off samples in the
   same way (tt sample 8 at 0.744 ms, fast sample 8 at 2.811 ms), where trap runs all 24. The trip points moved by
   up to 0.33 mV.
2. Tighter step control did not help. With trtol=1 slow-and-cold sample 5 still stopped with trap, and tt sample 8
   with gear. A 0.25 us maximum step cost 19 CPU seconds a sample against 7 and still stopped slow-and-cold sample
   3 at 3.800 ms. The voltage-based truncation (newtrunc) changed nothing.
3. Newton and the linear solver did not help either. With itl4=500 the first stop was passed, but 2 of 6 runs
   stopped at a later flip, and with itl4=5000, 4 of 10 did after 34 CPU seconds each. KLU ran the 9 known failing
   runs through, yet on the 8 slow-and-cold samples at four step grids it stopped 4 of 32 runs against 5 of 32 with
   the default solver. With pivtol=1e-10, 3 of 9 stopped.

Each setting only moves the stop to other samples and grids. A fourth try, 1 pS from every node to ground
(rshunt) to tie the kit resistors' thermal nodes, ran the four crossing samples through but stopped fast sample 7
at 1.415 ms.

The fix is a 0.1 us maximum step, which takes each flip in two or three steps. All 72 samples ran through on the
first grid tried (8 each at tt, slow, fast and the six crossings, `signoff sim` of the window bench, schematic),
and every window row is met at each of them. The trip points moved by under 0.6 mV and the least hysteresis rose
by 0.1 to 0.6 mV, since the flips are no longer smeared over a 1 us step. A sample now takes 44 to 61 CPU seconds
against about 7. The window bench runs the slow-and-cold crossing beside the slow corner as two rows
(window_inner_high_slow_cold and window_inner_low_slow_cold).

### Bias block's HBT thermal node lost at ff with wcs passives
After the loop filter was set for the detector's gain at lock (R 6.54 kohm, C1 97.4 pF, C2 1.42 pF), `make
crossings` stopped window-bench sample 1 of 8 at ff with wcs passives at 1.417 ms, vctrl near 0.71 V and rising,
with "timestep too small" at the bias block's HBT thermal node (xbias.xq_x1.t) after the model's temperature
limiting received NaN. The filter sets the step grid through vctrl, and the 0.1 us step had been found on the
earlier filter. The failing deck was rerun by hand three ways: as it was, it stopped at the same time; with
Gear's method, and with a 0.05 us step, it ran through. On sample 2 of the same crossing Gear's method moved every
trip point by under 0.04 mV and every offset and hysteresis by under 0.07 mV against trap, at the same 45 CPU
seconds. Gear at 1 us steps had stopped 2 of 24 sign-off samples (above); at the 0.1 us step the window bench with
Gear ran all 8 samples at tt, slow (with its slow-and-cold crossing), fast and ff with wcs passives (`signoff
sim` at each, schematic window and bias block, extracted filter), with every window row met and the trip points
within 0.05 mV of the trap figures of the clean-clone CI run at commit 455af2e. The bench now uses Gear's method
at the 0.1 us step; a sample costs 47 to 48 CPU seconds as before.

After the bias block's start-up was rebuilt (see "Bias start-up: the low state with mismatch"), `make crossings` at
commit 37cebec stopped three window-bench samples of 48 on a time step too small at a comparator flip, 2.5 to 3.5
ms into the ramp, in the core's HBTs or its transfer node: ff_wcs samples 4 and 7 and core_low_analog_high sample
8. The bias block's nodes were still within 0.1 uV there in a run that went through, so the block does not ring.
Rerun by hand, all three ran with trap and with reltol 1e-4 added to Gear's method (on ff_wcs sample 1 reltol 1e-4
moved the trip points by under 0.02 mV at the same CPU time). With reltol 1e-4 `make crossings` at commit f9e08b5
then stopped slow_cold sample 8 at 3.83 ms, which Gear's method at the default reltol and trap both ran. Since each
setting stops a different sample, the bench runs Gear's method at the default reltol and runs a sample that it
stops again on trap, printing a line that says so.

## Bias window ladder

### Taps drifted with vdd, temperature and the start-up leak
The four-tap ladder was first fed from the vdd mirror, as the two-tap one had been. Over the sign-off corners with
both supplies at their ends and at -40, 27 and 125 C (hand runs of the bias block with its consumers), the taps
spread from -4.8% to -0.2% around their nominals before centring, so no centring could hold 2%. Three causes were
found, in order of size.

- The ladder current passed the transfer copy, the NMOS transfer mirror and the vdd PMOS mirror. The ladder copy
  had 0.35 V across it at 1.14 V and the transfer sink's drain moved one for one with vdd, so the taps moved about
  3% between 1.14 and 1.26 V of vdd. This was most of the slow-and-cold error seen before.
- The start-up device (1/2 um, gate on the sense node at about 0.1 V) leaked up to 0.2 uA into the mirror gate at
  ff and 125 C. The amplifier balances that leak with an input offset, which the core turns into extra PTAT
  current, and every tap rose by about 2% at fast and hot.
- The core's PTAT share left I R rising by about 0.5% from -40 to 125 C once the leak was gone.

The ladder copy now hangs on vdda beside the 100 uA outputs, a straight copy of the core gate with 0.6 V of
headroom at 1.425 V, and the vdd supply no longer reaches the taps. The start path is two 1/20 um devices in
series, which leak under 30 nA at ff and 125 C. The PTAT resistor went from 60.8 to 61.8 um with the Vbe
dividers shortened to hold the core current at typical. Each ladder segment has about 70 ohm of contacts, so the
segment lengths were set from the measured ohms per micrometre rather than from the nominal sheet resistance.

A copy of the core gate into the amplifier tail (to take the tail off vdda) was tried and dropped. With only a
2 uA resistor share left, the core stayed in its 40% state on a supply ramp at ss, 1.14/1.425 V and -40 C.

The taps now stay within -1.9% and +1.9% over every MOS, resistor and HBT corner (tt, ss, ff, sf, fs against typ,
bcs and wcs), both supply ends and -40, 27 and 125 C, and within -0.7% and +0.7% on the three sign-off corners.
Most of what remains is the HBT corner, about 0.9% either way, which a bandgap without trim cannot remove.

### Taps spread under mismatch
With 8 mismatch samples at tt and 27 C the four taps moved together by 1.75% (sigma), from -0.7% to +4.1% of
their nominals, and the window bench's trip points followed them (trip_high_v up to 0.839 V). Hand runs of the
bias bench's operating point at tt and 27 C, with mismatch on one group of devices at a time (16 samples each),
gave the shares below. The npn13G2 model draws 10% of area mismatch for every instance whatever its Nx, so one
unit and one eight-emitter device put 3.7 mV of error on a 54 mV PTAT voltage.

| Group | Before (tt, 27 C) | After (fast, 125 C) |
|---|---|---|
| Core transistors (x and y) | 2.2% | 0.57% |
| Amplifier input pair | 1.15% | 0.13% |
| Core PMOS pair | 0.67% | 0.12% |
| Amplifier PMOS mirror | 0.49% | 0.07% |
| Core resistors | 0.45% | 0.08% |
| Ladder PMOS | 0.32% | 0.08% |
| Ladder resistors | 0.12% | 0.13% |

Fast and 125 C is where the new taps spread most. There the core transistors' share is 0.57%, against 0.37% at
tt and 27 C (24 samples), because their Vt share of error grows with temperature while Vbe falls.

The x branch is now eight units wide with an eighth of the divider resistance, so its transistors carry eight
times the current of the y transistors, and with 10-emitter y devices the PTAT voltage is Vt ln(80) = 113 mV.
Each side has 16 instances. The amplifier pair went from 10/2 um to 60/6 um and its mirror from 4/2 um to 8/8 um.
Every PMOS mirrored from the core gate is 8 um long instead of 2 um, and the y dividers are 2 um wide. The PTAT
resistor and dividers were then set for a flat tap over -40 to 125 C at tt and about 0.3% above centre, since
the mismatch samples sit on average 0.2 to 0.4% below the nominal run. The transfer copy is 0.5% wider to hold
the vdd side's currents. At tt the start-up deck ends at 17.82 uA of ib_pump and 100.3 uA of ib_vco (17.78 and
99.9 uA before), and the block starts at tt, slow, fast and slow at -40 C.

An array of 16 unit and 128 eight-emitter devices (0.31% at 27 C) was tried first and dropped. Its internal
nodes made a transient time step of the block 13 times slower, which the loop bench's settling run could not
carry, and it stopped two of eight window samples at tt with a time step too small. With the 32 instances kept,
the window bench at fast still lost a comparator edge (time step too small, in the core or the transfer mirror)
in one or two of eight samples. A 1 Tohm shunt on every node, Gear integration, 0.25 us steps and self-heating
off in the core each moved the failure to another sample, and self-heating off also left the operating point
unsolved in one sample at slow and 125 C. A current tolerance of 100 pA (abstol) in place of the default 1 pA ran
every failing sample through, and the window bench now sets it.

The figures below are from `signoff sim` runs of the schematic, bias bench with 8 mismatch samples at -40 and
125 C of each corner, and window bench with 8 samples at each corner. The window figures before the change are from its earlier run at
tt only.

| Figure | Before | After |
|---|---|---|
| Tap error, tt | -1.3% to +5.3% | -1.4% to +0.9% |
| Tap error, slow | -1.3% to +5.3% | -1.1% to +1.2% |
| Tap error, fast | -1.3% to +5.4% | -1.9% to +0.6% |
| vmid error, all three corners | -1.7% to +5.7% | -1.7% to +1.1% |
| Tap sigma at -40 C and 125 C | 1.5% and 2.2% | 0.42 to 0.46% and 0.63 to 0.67% |
| trip_high_v, worst | 0.839 V (tt) | 0.816 V (slow) |
| trip_inner_high_v, worst | 0.737 V (tt) | 0.715 V (slow) |
| trip_low_v, worst | | 0.384 V (fast) |
| trip_inner_low_v, worst | | 0.485 V (tt) |

Without mismatch the taps now stay within -0.23% and +0.62%, and vmid within -0.66% and +0.66%, at -40, 27 and
125 C of the three corners. At the crossings of MOS and HBT corners the HBT corner still moves the taps by about
1%, and with the 8 samples they reach -2.8% at ff with HBT bcs, 1.14 V and 125 C (listed as pending).

### vmid buffer offset (open at crossings)
The buffer's mirror diode sits at vdd less one Vsg while its output sits at 0.6 V, so its systematic offset moves
with vdd, the MOS corner and temperature by about 0.6% either way. Longer input and load devices (2 um) reduced that
only slightly and made the undershoot after a 20 uA, 20 ns current kick four times larger with only the 1 pF
capacitor on vmid, so they were not kept. The loads were
narrowed to 14 um, which puts the diode near 0.6 V at 1.2 V, and the vmid tap sits 1.9 mV low to centre the rest.
vmid holds -1.1% to +0.9% on the sign-off corners, but goes to -2.5% and +2.6% where the MOS and HBT corners
cross (ss with HBT bcs at 1.14 V of vdd, ff with HBT wcs at 1.26 V and 125 C), in 10 of the 540 hand-run
conditions. All figures here are
from operating points of the schematic.

### Taps and vmid at the fast crossings (open)
At ff with bcs passives and HBTs, 1.14/1.425 V and 125 C (fast_hot_low) the taps reach -2.78% and vmid
-2.57% in one of 8 mismatch samples, and at ff with wcs passives, 1.26/1.575 V and 125 C (ff_wcs) vhi reaches
-2.01% (`signoff sim crossings/crossings.toml bias --corner CROSSING --samples 8`, schematic). Both misses are
in the same sample. Without mismatch the taps sit at -1.15% at fast_hot_low and 125 C against -0.22% at fast
and 125 C, and the 8 samples spread them by 0.66% (sigma). Hand runs of the bias bench's operating point with
the kit's mismatch switched off on all but one group (24 samples at fast_hot_low and 125 C) split the spread
into 0.48% from the core transistors, 0.21% from the MOS devices (0.13% the amplifier pair) and 0.13% from the
resistors.

The systematic part is the core amplifier. Its 60/6 um input pair has an output conductance near a fiftieth
of its gm in this kit, and its output (the core gate, one core Vsg below vdda) sits 0.10 to 0.22 V below its
mirror diode. That leaves 1.8 to 6.5 mV of input offset, which moves with vdda, the MOS corner and
temperature. Each mV of offset is about 0.75% on the taps, and at vdda = 1.425 V, ff and 125 C the offset is
1.2 mV larger than at 1.575 V. The 2/4 um tail device also runs out of drain voltage at 125 C and loses up to
40% of its current. The vmid buffer does the same on its own scale. Its 1 um pair sees its mirror diode at vdd
less one Vsg against vmid at 0.6 V, which gives -5 to +9 mV of offset over the corners and crossings.

The fix that was tried in three attempts:
- The amplifier tail takes two core units through a copy of the core gate beside the start-up resistor,
  through a 16/4 um mirror, and the loads are 14/8 um, at the core PMOS's current density. The gate and
  amp_load then sit within 50 mV of each other everywhere, and the offset is 0 to 1.5 mV.
- More core transistors, with the ten-emitter side larger, for a larger PTAT voltage over more instances.
- A 2 um wide ladder, which halves its resistors' spread.
- NMOS cascodes on the vmid buffer's input pair with their gates on vhi, which brings its offset to -2.5 to
  +3 mV.

The PTAT resistor, the Vbe dividers and the ladder were set again each time to hold ib_vco at 100.5 uA at tt
and 27 C (100.3 before) and to centre the taps over the three corners and six crossings at -40 and 125 C.
Without mismatch the taps then spread from -0.8% to +0.8% at those points, and most of that is the HBT corner
(bcs against wcs), which no untrimmed bandgap removes. The outputs moved by 0.1 to 0.45%.

| Attempt | Core transistors | Tap sigma, fast_hot_low, 125 C | Bias bench, 8 samples | Window bench, 8 samples |
|---|---|---|---|---|
| 1 | 32 single against 64 ten-emitter (Vt ln 160) | 0.32% | at most 0.69% at fast, 1.03% at fast_hot_low, 1.02% at ff_wcs | tt: 2 runs stop |
| 2 | 16 single against 64 ten-emitter (Vt ln 320) | 0.39% | every row met at tt, slow, fast and the six crossings, worst 1.47% (ff_wcs, 125 C) | tt and slow run, fast: 2 runs stop |
| 3 | 16 single against 32 ten-emitter (Vt ln 160) | not run | not run | fast: 2 runs stop |

Every stop is a time step too small at an HBT of the block (an x core transistor or the ib_vco consumer
diode) partway along the window bench's ramp. The block as it stands runs all 8 samples at fast. A larger
compensation capacitor (28 um square) on attempt 2 stopped 4 samples at fast, so the stop is not a ringing
core loop. The window bench's solver tolerance is where the earlier stops of this kind were cured, and that
bench was not changed here. Since attempt 2 meets every bias row but costs two window runs at fast, the block
was left as it was, and the bias bench carries both crossings as rows (bias_ladder_worst_fast_hot_low, open at
2.78%, and bias_ladder_worst_ff_wcs, met at 1.19% at -40 C).

With the window bench later moved to a 0.1 us step (see the lock-window comparators), attempt 1 (commit d2aefed)
was run again. It met every bias row at tt, slow, fast and the six crossings with 8 samples at -40 and 125 C
(worst 1.28% at ss_bcs and 125 C, 1.03% at fast_hot_low), and the window bench ran all 8 samples at tt and slow
with every row met, but stopped fast sample 3 at 1.742 ms, at the 0.80 V comparator's flip, in the bias core
(also with the core's self-heating switched off). A 0.05 us step ran all 8 samples at fast, at 130 CPU seconds a
sample against 50, and the larger core made the divider bench 35 to 45% slower (20 to 30 CPU seconds a run at tt).
Together that would take about 80 CPU minutes more from a whole run held to 240 minutes of benches, so the block
was kept as it is.

Attempt 2 gave these worst errors (`signoff sim`, schematic, bias bench, 8 samples at -40 and 125 C):

| Run | Taps before (%) | Taps, attempt 2 (%) | vmid before (%) | vmid, attempt 2 (%) |
|---|---|---|---|---|
| tt | -1.42 to +0.92 | -0.58 to +0.26 | -1.15 to +0.69 | -0.56 to +0.63 |
| slow and slow_cold | -1.09 to +1.24 | -0.27 to +0.74 | -1.71 to +0.11 | -0.36 to +0.73 |
| fast | -1.90 to +0.55 | -0.93 to 0.00 | -0.75 to +1.10 | -0.62 to +0.60 |
| fast_hot_low | -2.78 to +0.08 | -1.24 to -0.11 | -2.57 to -0.33 | -1.04 to +0.05 |
| ff_wcs | -2.01 to +0.35 | -1.47 to -0.41 | -0.68 to +1.19 | -1.02 to +0.09 |
| ss_bcs | | +0.09 to +1.07 | | -0.07 to +0.89 |
| core_high_analog_low | | -0.72 to +0.10 | | -0.56 to +0.58 |
| core_low_analog_high | | -0.54 to +0.38 | | -0.58 to +0.49 |

Load size alone (4/8 um loads on the resistor tail) or a one-unit copy in the tail was tried first and left
the taps' spread over the corners and crossings at 1.74% and 1.48% without mismatch, against 1.78%, because
the tail device was starved at 125 C.

## Jitter estimate

### Pushing read from the bias input came out near zero

The first estimate took the tail's frequency gain from two 3.5 ns transients with the oscillator's 100 uA input
moved by 5 uA either way. It read -62 kHz for 10 uA, while the frequency of each run was still drifting by
about 3 MHz after 1.5 ns, and a third run at 100 uA did not fall between the two. The input also moves the
varactor plates, whose gain has the opposite sign. The bench now pushes 10 uA into each plate and draws 250 uA
from the tail, one at a time, and solves the frequency changes against the plate shifts at the operating point.
Differences between runs agree within about 1% between the first and second halves of the window.

### Holding the tail node made the base bias look like tail noise

The slow noise of the tail current was first read as the current into a source that held the tail node. The
tail device sits near triode, and a held node turns any base voltage noise into tail current, so the base bias
read 0.37 ps. The tail current is now read as the pair's common-mode current at the tank, held at vdda, and the
tail push is repeated there to refer it back. The base bias then reads 0.13 ps.

### Edge run had no operating point

The first edge run had the PFD active from the start. The reference receiver's self-biased output sits at
mid-supply at DC, and the PFD and pump together had no operating point that gmin or source stepping could find.
The PFD is now held reset for the first nanosecond, as in the loop runs.

### Edge stages took 405 CPU seconds

The 26 held stages first shared one deck, so each of 156 single-frequency noise analyses solved every copy.
One small deck a stage, two at a time, takes about 15 CPU seconds.

### Jitter over the plan's budget

The estimate at slow is 0.59 ps against the row's 1.2 ps, so the row holds, but the plan budgets 0.3 ps. Slow
noise on the varactor plates from the unit bias copy that feeds the plate string is the largest source, with the
oscillator's bias input behind it. Filtering the plate string or feeding it from a quieter source is not done
here.

## Logic

### Capture four counts wrong after reset

The first frequency comparator counted rising and falling edges of fb4 in two counters of their own. The fb4
domain's reset is released on a rising edge, so the rising-edge counter missed one more edge than the
falling-edge counter, and every capture that took the falling-edge copy read four counts more than one that
took the rising-edge copy (count_capture case, 285 of 611 captures four counts off). The falling-edge copy is
now taken from the rising-edge counter on each falling edge, so both hold the same count from reset. With a
single counter for every Johnson state, as a check of the case itself, 24 of 611 captures read four counts
wrong.

### Watchdog reported a missing reference in lock

In a cold start that moved the code, the watchdog raised no_ref half a microsecond after lock, with the
reference running, and lock and pump_en dropped for a moment. Its toggle flipped on every clk_ref4 edge, and in
lock fb4 rises together with clk_ref4, so the synchroniser sampled the toggle right at each change. With the
feedback edge a few femtoseconds early and late in turn, it read the same level for more than 10 cycles. The
toggle now flips on every second clk_ref4 edge, so each flip is seen within one fb4 cycle, and the watchdog
limit is 10 quiet fb4 cycles.

### Watchdog blind to a false clk_ref4

The watchdog only counted fb4 cycles in which clk_ref4 had not moved, so a divide-by-4 running free behind a
receiver at mid-supply kept it quiet, and the plant froze clk_ref4 whenever the reference stopped, so the logic
bench never saw that case. The plant now lets each case choose whether clk_ref4 freezes or runs on at a given
rate. In the new reference_fast case, clk_ref4 runs on at 2.5 times its rate after lock, and the old watchdog
failed 4 checks (pump_en never dropped and STATUS read no_ref 0). The watchdog now also counts clk_ref4 cycles
over a sliding window of 32 fb4 cycles and sets no_ref beyond 25% either way. The same case then sees no_ref and
the pump disabled 9.1 fb4 cycles after the stop. A stopped divider that leaks its state now and then gave the old
watchdog a moment without no_ref at every second stray edge, and the reference_stray case (a stray edge every 80
reference periods) now holds no_ref throughout.

### Plant skipped a feedback edge

The first plant model lost a feedback edge when the edge fell so close to the end of a reference period that
the solver placed it just past the period. The PFD then held the pump up for a whole period, vctrl jumped by
17 mV and the loop slipped (monitor case, about 35 us into lock). The plant now counts the edges it has sent and
sends an overdue edge at once.

### Monitor reading failed on a step boundary

With a static error of exactly 0 ps the sweep read -1 step, which is the floor of the error in steps and so
one step away, and the check failed it by floating-point rounding (0.8 ps plus a few parts in 10^16 against
0.8 ps). The check now allows 1 fs of slack.

## CML-to-CMOS converter at every crossing

### Inverter chain linear at slow and cold

In the divider-chain bench at ss, 1.14 V and -40 C the replica-biased converter drew no edges at all. The
block deck showed why. The first inverter's output swung 0.42 Vpp, but the two gain inverters after it each
had a gain just below one at 2 GHz (0.36 and 0.34 Vpp), because an inverter held at its trip point of about
0.57 V has both devices near threshold there. The output driver never crossed its trip point and the output
stayed low. A larger signal at the first gate is the only cure, since scaling the inverters keeps
their fan-out and their gain.

### One MOS pair in front of the inverters

An NMOS pair on vdda with resistor loads, fed directly from the third divider, gave only 0.43 to 0.52 Vpp a
side. With 0.36 Vppd at its gates the pair stays linear, and its loads were slow to charge. The first
self-biased inverter still had a gain of about one at slow and cold. In the block deck the output read 61%
duty in its first window, and the TSPC stage after it ran at 0.97 GHz instead of 1 GHz. Larger loads gave less
swing, not more, as they settled more slowly.

### Two MOS pairs drew too much

Two NMOS pairs in cascade switched at every crossing with 51 to 53% duty, but drew 0.9 mW at typical and
1.2 mW at fast. The tails are mirrored from a resistor on vdda, so they carry 1.6 times more current at fast
than at slow and cold. With their currents cut by about a third the slow-and-cold output read 70% duty in its
first window.

### Divider count read 31 at typical

The first divider bench matched each feedback edge to its nearest 16 GHz edge and counted 31 and then 32 at
tt. The chain's delay sat within 1 ps of half an input period and drifted while the couplings settled, so the
nearest edge changed once. The bench now divides each feedback period by the input period and rounds it,
which a drift of a few picoseconds cannot move.

### Operating point of the divider chain at slow and cold

The chain deck's operating point failed at ss and -40 C, because the tspcdiv latches float while their clock
is low. The bench uses the same 1 Tohm shunt on every node as the tspcdiv block deck.

### What cured the converter

An HBT pair now takes the third divider's output. It switches fully on 0.36 Vppd, where a MOS pair stays
linear, so an NMOS pair after it also switches fully and gives 0.48 to 0.55 Vpp a side. That swing is
AC-coupled into an inverter held at its own trip point by a 42 k feedback resistor, followed by two gain
inverters and the driver. Only one side is converted, and the other pair output carries a matching capacitor.
The HBT loads hang from vdda as the divider's do, so the HBT pair's swing is also its base-collector forward
voltage. It is 0.25 V at slow and cold and 0.37 V at fast and -40 C (cml2cmos block deck), where the tail current is
highest. A smaller load cut that to 0.32 V, but the slow-and-cold duty then rose to 55 to 57%, and it was not
kept.

In the divider bench (schematic, fed by the bias block) the chain divides by 32 and the converter's duty is
49.1 to 53.6% at the three corners at -40 and 125 C. Slow and cold is the highest. The converter draws 0.39 mW
there, 0.54 mW at typical and 0.72 mW at fast and 125 C.

### Second divider stage runs free at slow, hot and best-case passives

A hand run of the divider bench at ss, 1.14/1.425 V and 125 C with the bcs resistor, capacitor and HBT
sections gave no feedback edges, with 100 uA sources and again with the real bias block. In the run with
100 uA sources the first stage divided but swung only 0.23 Vppd, and the second stage ran at 8.6 GHz instead
of 8 GHz, so the third stage gave 4.3 GHz to the converter. The converter was not the cause, because the
cml2cmos block deck at the same crossing, with the third stage clocked at 4 GHz, gives 50.5% duty at 2 GHz.
The same divider run at -40 C divides by 32. This crossing is not one of the sign-off corners, and it is open in the pending list.

## Oscillator temperature walk

### Lock voltage walked 90 mV at slow on the real bias block

The first walk bench run (oscillator on the bias block with both loads, schematic) gave 27.9 mV at tt,
90.0 mV at slow and 17.4 mV at fast. Every corner was worst when heated from a 0.70 V lock point. At slow the
walks heated from 0.50, 0.60 and 0.70 V were +18, +39 and +90 mV, and cooled they were -16, -31 and -56 mV.
The hot curve flattened at the top of the window (417 MHz/V from 0.75 to 0.80 V, against 642 MHz/V cold).

Operating points of the same deck showed that the bias block's output hardly moves with temperature (101.7 to
100.8 uA at tt), but the plate chain's own copy of it rose by 10% from -40 to 125 C at tt, by 19% at slow and
by 4% at fast. Both mirrors of that copy have 0.5 um channels, so the copy follows their drain voltages, and at
slow and -40 C the top plate sat at 1.31 V, only 0.12 V below vdda, where the 40 um PMOS copy leaves
saturation. A chain current that rises with temperature widens the plate steps when hot. At slow the top plate
fell by 0.14 V over the range against 0.22 V for the low plate, so the top slice stayed too far inverted when
hot.

We made three attempts.

- rhigh in both plate steps, sized to keep the 125 C values. The steps stayed flat at tt, but slow still
  walked +78 mV from 0.70 V and now +26 mV from 0.50 V (hand run of the bench's decks on code 6, curve points
  0.1 V apart). The taller cold steps raised the top plate at slow and -40 C, the copy starved further, and
  every plate sat lower when cold.
- The same split sized to keep the -40 C values, with the high slice 40% larger to hold the gain at the top
  edge. Slow fell to 17 mV, but tt moved to -55 mV from 0.60 V (same hand run, code 14). Both corners moved
  by 35 to 78 mV together, so the gap between slow and tt, which is the starvation, was untouched. It was not
  kept, also because the lower top plate at 125 C takes gain from the slow high edge.
- A plate chain with its own mirror at about 50 uA (NMOS copy 6.5/0.5 um, PMOS pair 1000/1 um near weak
  inversion), its resistors and diodes scaled for half the current so that the slow plates at 125 C stay
  within 10 mV of their old values, and 30% of the top step in rhigh. The copy's rise from -40 to 125 C fell
  to about 8% at tt and 15% at slow. This is kept.

With the third, the walk bench gives 25.4 mV at tt (code 13), 34.7 mV at slow (code 6) and 21.9 mV at fast
(code 24). Slow is worst heated from 0.70 V (+34.7 mV) and tt and fast cooled from 0.50 V (+25.4 and
+21.9 mV). The top plate still sits about 70 mV below vdda at slow and -40 C, and the remaining starvation
there is why slow reads about 35 mV more positive than tt and fast. A further step would need a lower top
plate with a larger high slice, checked against the slow high-edge gain.

The vco bench still passes every row after the change (schematic, signoff sim at each corner). Against the
last whole run, kvco_high_edge is 342.0 MHz/V at slow (was 316.2), 439.5 at tt and 527.6 at fast,
kvco_low_edge is 352.6, 398.5 and 437.7 MHz/V, range_low_inner is 13.89, 14.53 and 15.25 GHz and
range_high_inner is 16.32, 16.97 and 17.67 GHz at slow, tt and fast.

The rhigh part of the top step was taken out again when the gain at the high edge was mended at the hot
crossings ("Gain at the high edge below 300 MHz/V at the hot crossings" above).

## Model

### Window comparators' load left out of the loop filter
The model took C2 from the filter's step response alone, and the settling run had only the 20 fF wire estimate
on vctrl, while the transistor run holds the window block, whose four comparator gates load vctrl with 0.23 to
0.34 pF (doc/window.md). The model's phase margin was therefore about 1 deg high, and the settling run was not
the loop that the transistor run holds.

The loop and model benches now fit the load at each corner (lacos.fits.fit_window_load): the window block on the
bias block's ladder taps and ib_window, and the imaginary part of its admittance at 1 MHz at the lock voltage,
where 100 kHz and 10 MHz read within 2.2%. The load stands beside C2 in the model, and the settling run holds it as
a capacitor on vctrl, since the comparators do not switch there. The cold starts hold one C2 for all eleven
targets, so they take the load at vmid. The fit takes about 5 CPU seconds.

| Corner | Bench | Window load (fF) | Figure | Last CI run | Now |
|---|---|---|---|---|---|
| tt | model | 304 and 291 | bandwidth, MHz | 1.564 to 1.702 | 1.571 to 1.708 |
| tt | model | | phase_margin, deg | 63.35 to 63.58 | 62.43 to 62.67 |
| slow | model | 285 and 331 | bandwidth, MHz | 1.407 to 1.514 | 1.412 to 1.518 |
| slow | model | | phase_margin, deg | 62.94 to 63.27 | 61.94 to 62.44 |
| slow | model | | jitter, ps | 0.9973 | 1.0087 |
| tt | loop | 283.5 | model_agreement, % | 8.7 | 8.6 |
| slow | loop | 294.5 | model_agreement, % | 10.0 | 10.1 |
| fast | loop | 296.1 | model_agreement, % | 6.7 | 6.6 |
| tt | loop | | lock_tt and lock_corners, ps | 7.94 | 7.79 |
| slow | loop | | lock_corners, ps | 13.46 | 13.03 |
| fast | loop | | lock_corners, ps | 7.86 | 7.66 |
| tt, slow, fast | loop | | lock_window, V | 0.5317, 0.5121, 0.5932 | 0.5319, 0.5122, 0.5932 |

The model bench's figures are from `signoff sim` at tt and slow (model fitted to the extracted pump and the other
blocks' schematics), and its cold starts printed the CI run's lock points and lock time. The loop figures are from
the loop bench's settling run and the model at each corner (`signoff sim`, with the run-time changes of "Loop
bench over 30 CPU minutes a corner"). At tt the settling run's deck differed from the unchanged bench's only
by the window's capacitor, and at every corner the settling run's figures moved by 0.15 to 0.43 ps over the last
eight cycles, against 0.24 ps between the 10 and 5 ps ceilings at tt.

### Bandwidth over its row at fast with the detector's gain

The model bench took the mean of the pump's DC up and down currents as the detector's gain in the bandwidth and
phase margin. The loop bench's own detector table rises faster than that near zero skew, because the flip-flop
that fires last resets sooner. The model bench now fits the same table (lacos.fits.fit_detector, vctrl held at the
lock voltage, the bias block at its operating point) at the lock point of each range end, and takes its slope
between the -15 and +15 ps points (lacos.model.detector_gain) in place of Icp. The jitter estimate's loop gain
takes the slope too. On the first filter (10 kohm, 73 pF, 4.2 pF) the slope put the bandwidth over 2.4 MHz at
fast.

| Corner | Icp (uA) | Detector gain (uA) | Ratio | Bandwidth with Icp (MHz) | With the gain (MHz) | Phase margin with the gain (deg) |
|---|---|---|---|---|---|---|
| tt | 36.32 to 36.59 | 48.05 to 48.37 | 1.322 to 1.323 | 1.599 to 1.679 | 2.106 to 2.209 | 59.28 to 59.67 |
| slow | 31.77 to 31.84 | 41.22 to 41.42 | 1.297 to 1.301 | 1.485 to 1.622 | 1.912 to 2.068 | 57.77 to 58.69 |
| fast | 42.42 to 42.62 | 57.90 to 58.29 | 1.365 to 1.367 | 1.783 to 1.936 | 2.435 to 2.630 | 59.39 to 60.01 |

Each figure is from `signoff sim signoff/lacos.toml model` at the corner (model fitted to the extracted pump, PFD
and filter, the other blocks schematic), the Icp column's bandwidth from the bench as it was and the rest from the
bench with the slope. The jitter estimate at slow went from 0.954 to 0.857 ps with the higher gain. The filter was
then set for the measured gain (Loop filter layout, Values), which gives 1.185 to 1.639 MHz and 68.08 to 70.02 deg
at the three corners, and 0.943 ps at slow.

The loop bench at slow on the new filter (`signoff sim signoff/lacos.toml loop --corner slow`, 1960 CPU seconds)
read a model agreement of 6.7% and 15.89 ps over the settling run's last eight cycles. Over its last 0.5 us the
error still moved between 15.1 and 22.2 ps about a mean of 19.4 ps, against a detector zero of 6.47 ps, so the
last eight cycles fell on a low part of that swing and lock_corners at slow stays listed. The loop bench was not
run at tt or fast on the new filter.

### Pump's load on vctrl left out of C2

The model put the window block's gates beside C2 but not the idle pump, whose amplifiers' inputs, steering and
enable switches and preset switch also load vctrl. The load fit (lacos.fits.fit_vctrl_load) now holds the window
block and the idle pump (en high, preset low, up and dn off) together on vctrl and reads each through its own
sense source. The pump adds 0.403 to 0.423 pF at the three corners, against 0.28 to 0.33 pF of window gates. The
model takes both beside C2, and the settling run, which holds the pump itself, keeps only the window's. With Icp as
the gain the pump's load moved the bandwidth at tt from 1.599 to 1.605 MHz at 15.5 GHz (model bench).

### Rebuilt pump's load over the filter's allowance

C2 was drawn at 2.3 pF for 3.6 pF on vctrl at typical, with the pump's load allowed up to 1.0 pF. The rebuilt
pump's dump buffer has a 990 um2 input pair a side on vctrl, and the pump now puts 1.82 to 2.01 pF there, so the
loop held about 4.5 pF on vctrl. With it the model bench at tt read 1.217 to 1.233 MHz and 65.08 to 65.18 deg (its
detector fit then fed fb from a copy of the reference receiver). We trimmed C2 by the excess, to 1.42 pF drawn
(30.6 um square), which brings the total back to 3.6 pF at typical.

The loads below are from lacos.fits.fit_vctrl_load, the model bench's own fit, run by hand on the bench's netlist
(extracted pump, schematic window and bias block) at nine control voltages from 0.35 to 0.85 V. It took about 10
CPU seconds a corner. The model bench's own fits at its lock points fall inside these ranges (Loop filter
layout, Values).

| Corner | Pump (pF) | Window (pF) | Both at 0.60 V (pF) |
|---|---|---|---|
| tt | 1.829 to 1.968 | 0.232 to 0.342 | 2.185 |
| slow | 1.881 to 2.005 | 0.234 to 0.467 | 2.233 |
| fast | 1.820 to 1.955 | 0.235 to 0.350 | 2.177 |

The pump's load is largest at 0.35 V. The window's load rises near its taps (0.342 pF at 0.70 V at tt) and
reaches 0.467 pF at slow and 0.85 V.

#### Figures on the trimmed filter
`signoff run signoff/filter.toml -j 1` ended SIGNOFF PASS (phase_margin_filter_drawn 68.37, 72.27 and 63.20 deg at
tt, slow and fast, both faults caught). The model bench (`signoff sim signoff/lacos.toml model`, MODEL_SIMULATIONS=3,
model fitted to the extracted pump, PFD and filter, the detector fit's fb from the real last divide-by-2 stage) and
the spur bench at slow gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| bandwidth (MHz) | 1.193 to 1.211 | 1.146 to 1.223 | 1.389 to 1.481 |
| phase_margin (deg) | 66.80 to 66.92 | 68.31 to 68.61 | 65.71 to 66.29 |
| Icp (uA) | 36.32 to 36.59 | 31.77 to 31.84 | 42.43 to 42.63 |
| Detector gain (uA) | 41.44 to 43.15 | 38.60 to 39.50 | 51.01 to 51.83 |
| Pump load at lock (fF) | 1887 to 1904 | 1900 to 1911 | 1882 to 1890 |
| lock_v_low, lock_v_high of the cold starts (V) | 0.568, 0.6555 | 0.5241, 0.6517 | 0.5563, 0.6408 |
| jitter (ps) | not run | 0.990 | not run |
| spur (dBc) | not run | -86.97 | not run |
| Bench CPU (s) | 529 | 872 (model), 94 (spur) | 692 |

Both rows hold at both range ends of every corner. The detector's gain is 1.14 to 1.24 times Icp on the rebuilt
pump, against 1.30 to 1.37 on the first, so the bandwidth now sits lower in its row than the filter's R was chosen
for (Loop filter layout, Values). Every cold start locked without a move or cal_fail, within 22.34 us.

The logic bench's plant now takes the same loop at typical, with the detector's gain as its ideal PFD's pump
current (R 6.54 kohm, C1 97.5 pF, C2 3.61 pF with its loads, 42.3 uA). `signoff sim signoff/lacos.toml logic` ran its
76 cases with 0 failures in 123 CPU seconds, and the slowest cold start took 2704 clk_ref4 cycles.

#### Jitter at slow on the rebuilt pump
The estimate still meets the row (0.990 ps against 1.2 ps). The last figures, in the jitter note, are from the
clean-clone CI run at commit 5bd60d1, on the first pump and filter with Icp as the loop's gain.

| Source | Then (ps) | Now (ps) |
|---|---|---|
| Varactor plate bias | 0.875 | 0.848 |
| Cross-coupled pair | 0.249 | 0.254 |
| Oscillator bias input | 0.206 | 0.225 |
| Dividers and converter | 0.203 | 0.210 |
| Base bias | 0.139 | 0.172 |
| Pump | 0.162 | 0.156 |
| Tail | 0.157 | 0.127 |
| Filter resistor | 0.107 | 0.111 |
| Varactor devices and gate resistors | 0.096 | 0.087 |
| Coil loss | 0.091 | 0.091 |
| Reference receiver | 0.048 | 0.047 |
| Oscillator loads, capacitor bank | 0.032, 0.022 | 0.032, 0.017 |
| PFD | 0.032 | 0.032 |
| Pump bias reference | 0.079 | 0.007 |
| Oscillator, all of the above marked vco | 0.966 | 0.947 |
| Total, 10 kHz to 100 MHz | 1.010 | 0.990 |

The pump's share did not grow with the smaller up sources (40/2 um, 80 um2 where they were 480). In the bench's
.noise run of the pump's output current, the main and replica up sources give 69, 61 and 52% of the pump's noise
power at 10 kHz, 100 kHz and 1 MHz, and the two down sources 24, 32 and 35%. The pump bias reference's share fell
tenfold. A replica loop fast enough to carry the reference's noise into the up current as well as the down
current would do that, but it was not checked. The old pump's own breakdown was not run, so neither share is
traced further.

#### vmid buffer presetting the filter
vmid drives vctrl through the pump's preset switch while preset is high, so the buffer carries the filter's
101 pF, 98 pF of it behind the zero resistor. A hand deck held the bias block (schematic, its outputs into their
diodes), the window block, the extracted pump with en low and preset from a 500 ohm driver with 100 ps edges, and
the extracted filter, with vctrl and C1 started at 0, 0.35, 0.85 or 1.2 V. Each run took 12 to 21 CPU seconds.

| Corner | vctrl within 5 mV of vmid after (us) | vctrl from vmid after the 4.1 us hold (mV) | C1 from vmid after the hold (mV) |
|---|---|---|---|
| tt | 2.5 from 0.35 and 0.85 V, 3.4 from a rail | 0.9 and 2.3 | 3.0 and 7.3 |
| slow | 3.7 and 4.8 | 3.7 and 8.8 | 9.8 and 23.2 |
| fast | 1.7 and 2.4 | 0.2 and 0.4 | 0.6 and 1.6 |

From 50 ns after preset rose, no run took vmid, vctrl or C1 past vmid's own level, and vctrl settled without a turn but
for a 0.6 mV kick where a window comparator flipped, so the single-stage buffer is stable into the new filter. As
preset rises, its gate edge kicks vmid up by 20 to 40 mV for under 0.3 ns. The buffer slews at the start,
and its output resistance sags vmid by up to 5.5 mV while C1 still draws current at slow. The logic bench's plant
presets through an ideal vmid and R alone, so after a move it starts the loop nearer vmid than this. The up to
23 mV left on C1 at slow must be taken up by the loop after the release, and no run covered that with the real
buffer.

## Model cold start

### Lock time of 22.3 us against the 10 us stretch row

The model's cold start (model bench, model fitted to the schematic blocks) locks every one of its eleven
targets without a move, but only after 21.6 to 22.3 us. With `signoff sim signoff/lacos.toml model` the worst is
22.34 us at tt and at fast, and a hand run at slow (below) gives the same. The time is set by the logic's
windows, not by the loop, so it is 2705 clk_ref4 cycles at every target and corner. At 15.5 GHz the two
neighbour windows of 512 cycles take 8.5 us, the two fine decisions 4.2 us, the three coarse ones 3.2 us and
the waits between windows 0.6 us, and the settling wait, the inner check and the two lock windows add 5.8 us
after the pump is enabled. The plan's 10 us assumed shorter final windows, but a 512-cycle window is what gives
the final comparison its 8 MHz a count. Before the logic dropped to one neighbour and a 375-cycle settling wait
the same bench gave 26.8 to 27.7 us. Not fixed: the stretch row gates nothing, and the window lengths belong to
the logic.

| Corner | Run | lock_time_us | lock_v_low (V) | lock_v_high (V) | Cold start CPU (s) | Bench CPU (s) |
|---|---|---|---|---|---|---|
| tt | signoff sim, build/signoff/model_tt | 22.34 | 0.5592 | 0.6547 | 196 | 398 |
| slow | hand run without the jitter estimate | 22.34 | 0.5295 | 0.6603 | 136 | 365 |
| fast | signoff sim, build/signoff/model_fast | 22.34 | 0.5536 | 0.6447 | 230 | 455 |

Every figure is from the model fitted to the schematic blocks, with the oscillator's new plate bias. No start
moved a code or ended in cal_fail.

### Detector fit over the bench's CPU budget

The first version fitted the PFD and pump's charge against skew at vmid for the cold start, as the loop bench
does. The cold start then took 367 to 420 CPU seconds a corner, about 190 of them in the detector's five
transients, against 4 CPU minutes. Replaying the same runs' fits without the detector, with the reset overlap's
charge at each pulse pair instead, gave the same lock points to 0.1 mV and the same lock times to 0.01 us at all
three corners, because the lock point is set by the oscillator and the detector moves only the static phase. The
model bench now leaves the detector out, and the cold start takes 164 to 186 CPU seconds a corner.

### Sequencer copy ten cycles short of the logic

The first Python copy of the sequencer locked a test target (a linear oscillator table, 15.77 GHz) in 3342
clk_ref4 cycles, while the logic itself in Icarus, driven by the logic bench's harness around the same plant,
took 3352. Both chose the same codes and moves and locked at the same voltages. The copy tested its timers
after decrementing them at the same edge, so every wait ended one cycle early. It now reads every register as
it stood before the edge, as the logic's nonblocking assignments do, and gives 3353 cycles, which a test
counts from the package's constants. A case with one move now takes 4436 cycles in both. Two of the eleven tt targets then ended on the neighbouring code, since a
target within a count of the midpoint between two codes can go either way.

### Sequencer copy behind the logic's one-neighbour check

After the logic changed, the model's copy of the sequencer still counted both neighbours of the centre code, so
its cold start took one 512-cycle window and one band settle more than the logic's. Two of its tests also
failed, because they looked for the old settling wait of 500 cycles in the package text. The copy now counts
the centre and then only the neighbour on the side of the centre's error, as lacos_sequencer does, and the tests
take the values they change or garble from the package as it stands. The other changes of the logic (watchdog
toggle and length, the status handshake's reset value, POSITION_BITS written out) leave the cold start as it
was. The watchdog can only trip during a search if the feedback runs about five times faster than
clk_ref4, and the status only reaches the register port.

We compared the copy with the logic in Icarus, driving lacos_logic through the logic bench's harness around the
copy's own plant (constant 35 uA pump, 10 kOhm, 73 pF and 4.2 pF). On the linear table of the copy's tests
(15.5, 15.77 and 16.01 GHz, and 15.77 GHz with vmid at 0.45 V, which needs a move) and on the tt table at the
eleven targets of the model bench, both ended on the same code with the same moves and locked at the same
voltage to 0.1 mV. The logic locked 2704 cycles after the release of reset without a move and 3662 with one,
and the copy one cycle later in every case, because it counts from the plant's start.

The model bench at slow could not be run through signoff, because the jitter estimate's noise deck stops first
on the bias block's new ports ("Too few parameters for subcircuit type bias"). The slow figures here come from a
hand run of the same bench with the jitter estimate left out, on signoff's slow header and netlist of that run.

## Bench run time

### Oscillator points still settling after the measurement window

The vco bench ran each point from the operating point with the tank pushed 0.2 V apart and measured from 1.5
to 3.5 ns. Shorter windows moved the gain at the window edges more than the frequencies. At slow on code 31,
Kvco between 0.78 and 0.85 V read 287 MHz/V over 0.8 to 1.6 ns and 303 MHz/V over 1 to 2 ns, against 316
MHz/V with the old window and 318 MHz/V after 17 ns. Several nodes take nanoseconds to reach their running
values: the 100 uA bias inputs into the large mirror gates, the varactor gates behind 20 kohm (the swing
pulls them about 13 mV low as it builds), the plate and base bias, the divider clock bias, the bank's bottom
plates and the HBT self-heating nodes (about 5 ns). The .ic across the tank also sets about 40 mA in the
coil, so the swing starts at twice its running value.

Two cheaper sweeps failed. Stepping the band code inside one transient left the bank plates unsettled and read
code 16 0.35% low after the major carry. Stepping vctrl inside one transient moved the varactor gates through
their own capacitance and read 0.03 to 0.1% low. Setting the slow nodes from one calibration at code 16 and
measuring from 0.3 to 1 ns agreed with the old method within 0.04% at five points a corner, but still read
297 MHz/V at slow on code 31.

The bench now calibrates the slow nodes at codes 0 and 31 (two runs each), starts every point from values
interpolated in the code (bank plates by the state of their bit) with a 100 fC kick across the tank, and
measures from 1 to 2 ns. At slow on code 31 this reads 315 MHz/V. At five points a corner the vco bench now
agrees with the old method within 0.05% (GHz, schematic, one vco bench run a corner against old-method runs of
the same points):

| Code, vctrl | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| 0, 0.35 V | 16.7214 | 16.7137 | 16.1161 | 16.1090 | 17.3927 | 17.3857 |
| 8, 0.78 V | 16.3088 | 16.3063 | 15.6559 | 15.6529 | 17.0291 | 17.0310 |
| 16, 0.60 V | 15.5734 | 15.5703 | 14.9425 | 14.9392 | 16.2897 | 16.2883 |
| 24, 0.42 V | 14.9310 | 14.9287 | 14.3101 | 14.3079 | 15.6419 | 15.6404 |
| 31, 0.85 V | 14.6971 | 14.6976 | 14.0401 | 14.0400 | 15.4432 | 15.4461 |

### Transistor run and twin started with opposite divider states

After the fits moved into lacos/, the tt transistor run read a correction of -1045 ps and started 612 ps from
lock. Its feedback edges sat 1.02 ns (half a period) before the twin's from the first edge on. The main run
enabled the pump from time zero and the twin did not, so the two decks had different operating points, and
the dividers' latches settled into opposite states. Any change of the lock voltage can flip them, and here
0.5304 V did. The main run now enables the pump at 1 ns, while the PFD is still reset, so both runs share
every source at time zero and start from the same operating point.

### Settling run length

The settling run takes most of the loop bench's CPU time, so a 2 us run was tried in place of 2.5 us. At tt
its error over the last eight reference cycles was 43 ps at 1.25 us, 19 ps at 1.5 us, 12 ps at 1.75 us and
3.5 ps at 2 us. At slow the loop was still settling at 2 us: the error read -50 ps at 1.5 us, -34 ps at
1.75 us and -14 ps at 2 us, against 4.45 ps after 2.5 us in the last whole sign-off run. Both pass the 20 ps row, but at slow the figure would
be a settling tail rather than the settled error, so the run keeps its 2.5 us.

### Model bench ran its simulations one after the other

The model bench at slow took 416 s of wall time and 637 CPU seconds (`signoff sim signoff/lacos.toml model
--corner slow`, extracted pump, other blocks schematic, on the shared eight-core machine at a load of 2 to 7).
Its fits, fifteen band-search points and two tunings ran one after the other at 7 to 30 s each, and so did the
jitter estimate's runs beside the cold starts. The faults rerun this bench, so its slow corner set the length of
that phase while five cores sat idle.

Each run now starts once the runs that it reads have ended, three at a time:

- the PFD and filter fits beside the band searches, which need only vmid
- the searches for 15.5 and 16.0 GHz at once, sharing each code's run, with codes 0 and 31 together
- each tuning after its own search, and the cold starts after both
- the jitter estimate's four chains side by side (kicks and the noise at their bias points, sensitivities and the
  slow noise, pump and filter noise, edge paths and their stages)

With all three slots shared, the second cold-start run waited behind the jitter's long transients and the bench
took 286 s at a load of about 6. With one slot kept for the cold starts it took 222 s at the same load. They now
hand that slot to the jitter estimate when they end, and the bench took 223 s and 530 CPU seconds at a load of 4
to 7. Back to back at a load of 8 to 9, it took 334 s before the change and 294 s after (524 and 551 CPU
seconds), since runs side by side gain little when every core is busy. An idle machine was not available.
In each run every printed figure, all 54 decks (but for the run folder in their include lines) and all 51 data
files were the same byte for byte. The cold starts' surface is still fitted to the search points in the order
that one search after the other visits them, because the order of a least-squares fit's rows can move its last
bits.

### Loop bench's transistor runs stay one after the other

The main transistor run takes its reference delay and the release of its PFD from the twin's first feedback
edge, so the two can't go side by side. At tt they took 7.4 and 7.6 minutes beside a settling run of 17.0
minutes, which sets the bench's length (`signoff sim signoff/lacos.toml loop --corner tt`, 18.5 minutes and
2118 CPU seconds). The band search now runs beside the PFD, filter and receiver fits, and the bench took 72 s
from the end of the pump fit to the end of its tuning, against 101 s for the same runs in the last whole run.
Every figure, the loop.json summary and the settling, twin and main data were the same as that run's at tt, byte
for byte.

### Twin and main runs set the loop bench's length once the monitor was placed
In the clean-clone CI run with the monitor in the top level, the twin and main runs took 15.1 and 9.3 minutes
at tt and 16.6 and 11.2 minutes at fast, one after the other, against settling runs of 22.2 and 20.4 minutes.
The loop bench at fast ended 30.2 minutes after it started and 4 minutes after the other two, and from 32 minutes
into the run only the three loop benches ran. The main run only needs the twin's first counted feedback edge, at
about 4.7 ns of the twin's 28 ns, so a pilot run of the twin's deck to 5.8 ns now places the main run's
reference, and the twin and main runs go side by side after it. The pilot takes the same steps as the twin up to
its end. Run by hand on the CI run's tt twin deck, it gave the first counted edge 1e-5 fs from the twin's, so the
main deck is the same text as before, in about 2 CPU minutes. The bench checks that the twin's edge lies within
0.1 ps of the pilot's, and the loop bench now runs four simulations at a time. The changed loop bench at tt
(`signoff sim signoff/lacos.toml loop --corner tt`, on a lightly loaded machine) printed every figure as the CI
run did, its twin and main data were the same files byte for byte, and it took 914 s of wall time and 2418 CPU
seconds. At slow, where the first counted edge falls latest (5.30 ns against the pilot's 5.83 ns), the same
check gave the same result in 957 s and 2440 CPU seconds. The whole run has not been repeated with this change.

### Oscillator points not shortened

The vco bench spends its CPU time in transient steps. A point takes 1.5 to 1.9 ms a step (hand runs of its decks,
with the machine's load) at the 1.25 ps ceiling with about three Newton iterations a step, and its operating point
about ten iterations, so the time follows the simulated length (164 points of 2 ns and 18 ns of calibration a
corner). The trap rule's own frequency error fixes the step, and a point at tt on code 0 and 0.35 V read 0.41%
lower at 2.5 ps than at 1.25 ps. KLU refused the deck's .ic and stopped, and reltol=2e-3 left 4904 of 4959
iterations. Only shorter points could bring the bench to 12 CPU minutes a corner, about 55% of its CI figure at
fast. The bench as it stands took 423, 598 and 540 CPU seconds at tt, slow and fast on this machine (`signoff sim`
with two workers, at a load of 3 to 8), against 18.5, 20.1 and 21.8 CPU minutes in the clean-clone CI run, where
every core was busy.

Shorter windows were read from the bench's own runs, since a run to an earlier stop takes the same steps up to it.
The table gives the change of each figure against the bench's window of 1 to 2 ns (MHz/V, and MHz for fmin;
schematic, the unchanged vco bench by `signoff sim` at each corner on this machine).

| Window | Simulated length | tt kvco low, high | slow kvco low, high | fast kvco low, high | slow fmin |
|---|---|---|---|---|---|
| 0.8 to 1.6 ns | 81% | -1.0, +0.8 | -3.9, -4.3 | -1.0, +1.7 | +3.1 |
| 0.6 to 1.4 ns | 72% | -1.7, +1.4 | -6.9, -8.7 | -1.3, +2.8 | +6.5 |
| 0.5 to 1.2 ns | 62% | -2.2, +1.5 | -9.1, -11.4 | -1.5, +3.5 | +9.2 |

At slow the high codes are still settling inside the bench's window. On code 31 at 0.85 V the swing left by the
kick falls from 0.88 to 0.70 Vppd over about 1.5 ns, and the frequency falls with it. Two 40 ns runs from the
bench's starts at slow on code 31 read 14.009833 and 14.034009 GHz over their last 4 ns at 0.78 and 0.85 V. The
bench reads 78 and 69 ppm above them and 343.6 MHz/V at the high edge, against 345.4 MHz/V from the long runs.
Every window in the table moves the slow figures further from the long runs than that.

Better starts did not shorten the settling. A restart at slow on code 31 and 0.85 V from the 40 ns run's final
slow-node values, with the plate mirror's gate, the plate chain and the base bias's emitter also set, read 452 ppm
high over 0.5 to 1 ns and 71 ppm over 1 to 2 ns, as the bench's own start does. With the kick scaled so that the
first swing matched the running swing, and the slow nodes taken from two runs at that code and voltage with the
same kick, it read -254 ppm over 0.2 to 0.6 ns, +69 ppm over 0.5 to 1 ns, then +5 and -14 ppm over the next two
half nanoseconds. About 1 ns after any kick is spent before the frequency holds within tens of ppm. A kick matched
at one voltage also misses at the others, since the running swing at slow on code 31 is 0.61 Vppd at 0.6 V and
0.70 Vppd at 0.85 V. A run of the same kind with every node saved shows where the rest goes. The first divider's
emitter nodes and the second divider's outputs move by 20 to 38 mV over the first 0.5 ns as the dividers start to
divide from their balanced operating point. Setting those nodes from a snapshot of the run before, taken at a
rising zero crossing of the tank, removed most of it, and a third run at that point then read within 21 ppm of its
last nanosecond from 0.1 ns on. A step of vctrl inside one transient, from 0.35 to 0.42 V at tt on code 0, read
301 ppm low 0.1 to 0.4 ns after the step and 64 ppm low 1 to 1.5 ns after it against the bench's own point, so
chained points settle no sooner.

Points away from the calibration's own code and voltage still settled over about 1 ns. With starts interpolated
from runs at codes 0 and 31 and 0.6 V, with the divider snapshot, and with each kick set for the point's running
swing as read from an earlier run, the frequency over 0.3 to 0.9 ns lay 50 ppm below the point's own 1 to 2 ns
figure on code 31 at 0.85 V, and 36 and 20 ppm above it on code 0 at 0.85 V and code 8 at 0.78 V (slow). A
difference of 20 ppm between the two points of a window edge is 4 to 5 MHz/V of gain, more than the bench's own
error at slow, so a short window would move the gain figures. The bench is unchanged.

The plate mirror's gate (xvco.pgateplate, 2000 um^2 of PMOS gate at about 50 uA) is not among the calibrated nodes
and relaxes over about 7 ns. In a 30 ns run at tt on code 0 and 0.85 V the frequency rose 154 ppm above its final
value at 8 to 10 ns and came back, while the bench's window read within 1 ppm of the last 4 ns. The bench's
frequencies therefore hold to about 0.015%.

### Walk bench windows

Read from the walk bench's own runs at tt (code 13), a shorter window moved the walk. Against 33.0 mV over 1.5 to
2.5 ns it read 3.1 mV less over 1.0 to 2.0 ns, 1.6 mV less over 1.2 to 2.2 ns and 0.6 mV less over 1.5 to 2.2 ns,
and 0.6 mV more over 1.8 to 2.5 ns. The points are still settling, so the window stays. The cold curve now takes
its 0.60 V point from the pick's run, which wrote the same file byte for byte, and the bench runs one transient
fewer.

### Divider bench step

The divider bench steps at 2 ps in place of 1.25 ps. Its 16 GHz input is a source, so no tank sets a period that
the trap rule could shift, and its figures are a count, a duty and a power. Hand runs of the bench's own decks
with only the step changed gave these figures at slow and -40 C, where the converter's duty lies farthest from 50%
(schematic).

| Step | duty_pct | duty_min_pct | duty_max_pct | Power (uW) | Time points |
|---|---|---|---|---|---|
| 0.625 ps | 53.563 | 53.107 | 53.894 | 393.83 | 21937 |
| 1.25 ps | 53.565 | 53.020 | 53.860 | 393.83 | 10977 |
| 1.6 ps | 53.563 | 52.969 | 53.851 | 393.84 | 8579 |
| 2.0 ps | 53.562 | 52.936 | 53.845 | 393.84 | 6867 |
| 2.5 ps | 53.624 | 53.310 | 54.653 | 395.39 | 5497 |

At 2.5 ps the least and largest duty moved by 0.29 and 0.79 % and the power by 1.6 uW, so that step was not kept.
At 2 ps the least duty moves by 0.084 %, as far as the 1.25 ps figure already lies from the 0.625 ps one (0.087
%), and the mean that the row judges moves by 0.003 %. At tt and 125 C the least duty read 49.405, 49.409 and
49.420 % at 0.625, 1.25 and 2 ps.


### Loop bench over 30 CPU minutes a corner
The clean-clone CI run gave the loop bench 41.2, 41.7 and 43.9 CPU minutes at tt, slow and fast, against the
plan's 30. The CPU seconds that this machine gives for the same work change from day to day: on a later day the
unchanged bench at tt (`signoff sim signoff/lacos.toml loop --corner tt`, two simulations at a time, extracted
pump, other blocks schematic) took 1572 CPU seconds (26.2 minutes) and printed every figure as the CI run did.
Each change below was measured against that run on the same day.

- The pilot run is gone. The twin writes its rawfile as it runs (ngspice -r), and the main run is placed and
  started as soon as the twin has passed its first counted feedback edge.
- The main run stops 0.4 ns after its tenth counted feedback edge, about 25 ns against 28.4 ns, and the twin at
  26.3 ns, 0.4 ns after the tenth counted edge that follows the latest first counted edge possible.
- The transistor runs use KLU. Over the first 4 ns of the tt twin it took the same 3261 time points and 10678
  iterations as Sparse 1.3, the feedback edge moved by 0.002 fs, and the run took 66.5 against 74.0 CPU seconds
  side by side (factor and solve 4.4 against 8.2 s). In the settling run, whose matrix is small, KLU saved
  nothing (52.8 s against 52.8 s over 200 ns).
- The detector and dump-charge runs take a 5 ps ceiling in place of 2 ps. Against the same nine runs at 1 ps
  (tt, CI decks) the 2 ps fit moved the charges by up to 0.3 aC and the zero by 0.003 ps, and the 5 ps fit by up
  to 1.3 aC and 0.014 ps. Replayed with the settling run, the model agreement read 8.698, 8.699 and 8.697% with
  the 2, 1 and 5 ps tables. The nine runs took 70 CPU seconds against 160.
- The dump-charge fit's run at zero skew and zero offset was the detector fit's zero-skew run, byte for byte, so
  the dump fit now takes that charge from the detector fit and runs its offset run alone.

| Loop bench, same day | CPU | Wall time (2 at a time) |
|---|---|---|
| tt, unchanged | 1572 s (26.2 min) | 15.8 min |
| tt, changed, with the window load (Model) | 1315 s (21.9 min) | 12.0 min |
| slow, changed | 1260 s (21.0 min) | 11.0 min |
| fast, changed | 1278 s (21.3 min) | 12.4 min |

In the changed bench the settling run took 599, 588 and 511 CPU seconds at tt, slow and fast, the twin 296, 252
and 325, the main run 274 at slow and 289 at fast, the detector fit 74, 72 and 54, and the dump fits about 15.
Every figure of the transistor runs (start error, correction, count error and power) printed as in the CI run at
all three corners. The settling run's figures moved with the window load (Model), and the 5 ps pulsed fits
alone moved the model agreement by 0.001% at tt (replay above).

The unchanged bench's CPU seconds at tt were 1.54 times this day's in the pilot's check run (2418 s) and about
1.65 times in the CI run (41.2 minutes without the pilot, against about 25 here), so the changed bench would read
about 34 to 36 CPU minutes a corner on the machine of those runs, still over 30. This is an estimate. The settling run is now nearly half of the bench,
and none of the attempts below shortened it without moving its figures.

We measured how closely the settling run's own figures are known with the tt deck at a 5 ps ceiling (518,041
points, 963 CPU seconds). Against the bench's 10 ps it read 8.18 against 7.94 ps over the last eight cycles,
384.99 against 384.89 ps at the start, 0.53173 against 0.53174 V at the end and a model agreement of 8.699
against 8.698%, and no edge of the 1228 lay more than 0.32 ps from the 10 ps run's.

Three attempts on the settling run were not kept:

- A longer ceiling between edges. ngspice reads the ceiling from the analysis each time a paused run resumes,
  so it holds for the whole transient, but trtol can change at a `stop when time > t` pause. We ran the first
  200 ns at tt with a 50 ps ceiling, trtol 0.1 in windows around every rising and falling edge of ref and fb
  (placed from the CI run's errors, half of the run) and 7 between. It took 29,841 time points with 8,029
  rejected and 80 CPU seconds, against 21,570 points and 43 s at 10 ps, and moved an edge by up to 1.23 ps.
- A reference source without breakpoints. The trapezoid's corners cut the step after each of them, which adds
  11% of the settling run's points. The same trapezoid from a B source took 7% fewer points over 200 ns but no
  less CPU, and moved an edge by up to 0.49 ps.
- An end once settled. At tt the largest error over the last eight cycles read 20.8, 11.5, 11.8, 15.9, 15.9,
  8.0, 2.1, 3.0, 3.7 and 7.9 ps with the run cut at 1.6, 1.7 and so on to 2.5 us. From 1.7 us on the loop wanders
  between 2 and 16 ps, as the dump node follows vctrl, so a run stopped by the 20 ps of the rows would
  print a different figure for each stop. The model agreement's largest difference falls at 0.41 us and would
  not move.

### Loop bench's start in the sign-off
In the CI run the loop bench started after the vco, pump, spur, offset, window and model benches, which is the order
of the first rows that name each bench in the locked limits file. signoff/lacos.toml lists the model bench third and
the loop bench seventh, ahead of spur, offset and window, so the order of [[bench]] entries does not set it.
`signoff help` does not describe the order, and no key of a bench sets a priority (its keys are as_printed, cell,
command, deck, may_fail, minutes, name, no_corners and post). We found nothing in the project's configuration that
starts the loop bench earlier without editing the locked file. What the project can change is the CPU of the benches
ahead of it and the loop bench's own length, which its settling run sets.

## Sign-off configuration

### Mismatch rows judged at typical alone
The bias rows and the window's own rows were given `samples = 8` without a corner list, and a row with samples
is run at the typical corner unless it names its corners. The clean-clone run therefore judged them at tt alone,
although the window bench ran at slow and fast for the locked rows. Both groups now name tt, slow and fast; the
bias bench at slow and fast and the window bench's logs at slow and fast met every row.

### Settling run stopped by its own time-out
With three loop benches and other runs sharing eight cores, each settling run passed its 40-minute wall-clock
limit after about 25 CPU minutes and the bench failed. The limit is now 70 minutes, inside the bench's 75.

## Pump layout

### Poly contacts outside the gate bar
The first DRC run found 38 contacts outside GatPoly (Cnt.g), all on two-finger minimum-length switches. The gate
bar spanned the fingers only, and a contact centred on the outer finger, rounded to 10 nm, stood 10 nm past the
bar's end. The bar now reaches 0.15 um beyond the outer contact centres.

### Estimated wire loads refused by LVS
LVS refused circuits/pump.sp because its four estimated wire loads (cw_*) are ideal capacitors. For a while
`make layout` wrote a copy of the schematic without them for LVS. Once every bench took the extracted pump, the
loads left circuits/pump.sp and LVS reads the schematic itself.

### Long tracks on the switch nodes
With every spine on the left and the steering switches two rows away from their sources, the source nodes carried
73 to 91 fF of wiring and the whole pump 2239 fF. The switches moved into their sources' rows and each spine now
runs on the side nearer its net's terminals, which cut the source nodes to 19 to 43 fF and the whole pump to
1837 fF.

### Mismatch row judged on the schematic
The first whole run of signoff/pump.toml met the mismatch row in every sample at every corner on the extracted
pump, but failed the row because the pump bench also holds the bias block, which has no layout. The row stays open
until the bias block is drawn or the bench stops holding it.

### Fault builds side by side
With the filter's and the PFD's scripts in `make layout`, `signoff run signoff/pump.toml -j 2` built its two faults
side by side and one build stopped as KLayout started: /tmp/SVaricap_code_pre.py not found. The kit's PCell library
writes each module that has defines to $TMPDIR/NAME_pre.py, loads it and removes it, so KLayout runs that start
together share those files. Four runs started together with one TMPDIR failed in 4 of 20 rounds, with a TMPDIR
each in none. `make layout` now gives KLayout build/klayout as its TMPDIR, one for each copy of the project.

### NMOS fingers beyond the substrate ties' reach
Three parts of the pump's NMOS active area lay more than 20 um from every substrate tie (LU.b): the tops of the
dump buffer's 24 um mirror fingers in row 2, past the end of row 3's shorter strip, and of the replica
integrator's 20 um mirror fingers in row 7, under an NWell row. Each substrate row had one tie strip, along its
foot, and the kit's KLayout deck checks LU.b on whole shapes, passing any shape that a tie's reach touches at all.
Every substrate row taller than 18 um over its strip now has a second strip along its top, and layout/pump.py
stops if any part of the N+ active area outside NWell is beyond 20 um of a tie. The pump is 4.2 um taller.

## Pump amplifiers

### Both amplifiers slower than the loop
We measured the two amplifiers as built by hand decks, with the loop broken at the amplifier's input gate by double
injection (schematic pump, ideal 17.5 uA reference, vctrl from a source, 0.35, 0.60 and 0.85 V). The replica loop
crossed at 0.65 to 2.8 MHz with -17 to 54 degrees of phase margin over the three corners, and the dump loop at 1.5 to
3.1 MHz with 19 to 38 degrees. After a 20 mV step of vctrl at fast the replica node went into a limit cycle of 126 mV
peak to peak. The replica amplifier drove 10 pF of source gates at vbp from a 3.5 uA tail, so the second pole of
its Miller loop sat near gm_up/C_vbp, about 4 MHz, and both amplifiers had mirrors with about 1 pF of gate at a
few uA. Both amplifiers were rebuilt, as below.

### Attempts
Each figure is from the hand decks above on the schematic unless it says extracted.

1. Dump buffer as a folded cascode with a 600 um² pair at L = 4 um, 40 uA of tail, into the PMOS dump source with
   Miller compensation, biased from ibias. It reached 22 to 50 MHz with 16 to 32 degrees. The pair's own transit
   (gm over gate capacitance near 30 MHz at 20 uA) gave the amplifier 30 to 45 degrees of lag at the crossing.
   Shorter pairs at the same area (L = 1.5 to 2 um) removed most of it.
2. Tail at 80 uA with top devices at 60 uA. The operating point latched with dump at 0 V, since one side of the
   pair could take more than its top device gives. The top devices now carry 1.2 times the tail.
3. Nulling resistor of 2.9 kohm with a 0.86 pF Miller capacitor and a 600 um² pair. The phase margin reached 62 to
   64 degrees, but above the crossing the loop gain flattened near gm1 Rc and the gain margin was 4 to 9 dB. The
   kept design has the same resistor with 0.73 pF, a shorter and larger pair and a slower mirror, and keeps 11.5 dB
   or more.
4. Amplifier currents from ibias. The crossing moved 2.4 to 3.5 times from slow to fast, because a weak-inversion
   gm follows 1/T and the bias block's current moves too (31.5 to 42.1 uA of pump current). The amplifiers now have
   a constant-gm bias of their own, whose gm follows 1/R, and the spread is 2.1 to 2.2 times (extracted).
5. Offset. Eight seeds are a poor estimate of the sigma: with an 810 um² pair the sigma over 64 seeds was 0.23 mV on
   the extraction, while seeds 1 to 8 read 0.32 to 0.35 mV at the three corners. The pair is now 990 um² a side.
6. Replica loop with vbp held by a wide diode and a folded-cascode integrator behind an R-C network (6 kohm, 6 pF).
   It reached 14 to 37 MHz with 9 to 34 degrees, since the integrator's mirror pole (about 5 MHz) and the network's
   zero both sat in the band. An integrator on its own capacitor with a fast pair beside it, both steering the
   diode, moved the zero out of the way.
7. Up sources 60/4 um. With them the transfer from vbp to rep flattened above about 50 MHz (a gain of 2 at 300 MHz
   through the sources' transcapacitance), which we read as about 35 degrees lost at the crossing. Sources of 40/1.5 um met
   the loop rows but took pump_mismatch_drawn to 1.75% at fast (sample 4, flat over the window, main against
   replica source), so they are 40/2 um.
8. Start-up by a PMOS leaking 0.4 uA into the constant-gm loop alone. It needed about 4 us to bring vtop near its
   operating point after the supply ramp. A start-up circuit (start pulls vtop down until gm_gate rises) now
   brings both amplifiers within 1 mV of vctrl 1.8 to 3.8 us after a 1 us supply ramp ends (extracted).

### Result
Hand decks as above on the extracted pump with joined fingers (`make extracted`, build/extracted/pump_merged.spice):

| Figure | tt | slow | fast |
|---|---|---|---|
| Replica loop crossing | 31.9 to 38.2 MHz | 22.9 to 28.7 MHz | 43.7 to 50.5 MHz |
| Replica loop phase margin | 68.8 to 72.7 deg | 71.6 to 79.1 deg | 64.6 to 68.6 deg |
| Dump loop crossing | 39.8 to 48.5 MHz | 31.2 to 34.7 MHz | 51.6 to 66.1 MHz |
| Dump loop phase margin | 68.7 deg | 72.0 to 73.8 deg | 63.2 to 64.7 deg |
| Dump lag at the end of a 0.35 V/us ramp of 35 mV | 1.16 to 1.29 mV | 1.50 to 1.58 mV | 0.92 to 1.05 mV |
| Dump within 0.5 mV after a 20 mV step | 49 to 54 ns | 69 to 71 ns | 36 to 43 ns |
| Dump offset sigma, 64 seeds | 0.204 mV | 0.209 mV | 0.200 mV |
| Dump offset sigma, seeds 1 to 8 | 0.153 mV | 0.163 mV | 0.146 mV |
| Dump less vctrl without mismatch | 0.000 mV | -0.17 to -0.23 mV | +0.07 mV |
| Replica offset sigma, 64 seeds | 1.11 mV | 1.10 mV | 1.10 mV |
| Load on vctrl at 1 MHz | 1.83 to 1.97 pF | 1.91 to 2.01 pF | 1.82 to 1.95 pF |
| Pump supply current | 1.09 to 1.26 mA | 1.15 to 1.33 mA | 1.07 to 1.26 mA |

Each range is over 0.35, 0.60 and 0.85 V (the ramp and step from 0.35, 0.60 and 0.815 V). The gain margins are 11.5
dB or more. The pump drew 0.15 mA before, so the amplifiers add about 1.2 mW at typical. The dump buffer's input
pair puts about 1.3 pF on vctrl and the wiring 0.4 pF; the pump as built before put 0.34 pF (schematic) and 0.16 pF
of wiring there.

The sign-off runs on the same extraction: `signoff run signoff/pump.toml -j 2` ended SIGNOFF PASS with
pump_mismatch_drawn at 0.10 to 0.84, 0.07 to 0.70 and 0.10 to 0.98% (tt, slow, fast) and both faults caught.
`signoff sim signoff/lacos.toml pump` gave pump_mismatch at 0.015 to 0.93, 0.075 to 0.72 and 0.016 to 1.10% and
pump_mismatch_ff_wcs at 0.05 to 1.21% (before: 0.05 to 0.59, 0.01 to 0.47, 0.05 to 0.68 and 0.05 to 0.72%), the
smaller up sources' matching being the difference. The offset bench at tt with 8 samples (`signoff sim
signoff/lacos.toml offset --corner tt --samples 8`) gave static_error at 3.8 to 10.9 ps with 1 of 8 over 10 ps and
monitor_error at 0.35 to 4.44 ps, against 2.9 to 20.7 ps with 5 of 8 over and 0.59 to 4.75 ps from the same bench
on the pump before. The draws differ between the two netlists, so this compares spreads, not samples.

The loop bench (`signoff sim signoff/lacos.toml loop`, extracted pump, PFD and filter) at tt gave lock_tt at 5.54
ps (8.15 before), model_agreement at 9.0% and power at 34.82 mW (33.58 before), in 2064 CPU seconds. At slow the
settling run now holds flat: over its last 0.5 us the error is +23.4 ps with 0.17 ps peak to peak, where the
settling run of the LACOS design review (fourth review, V2) rang 22 ps peak to peak on the schematic pump. Its detector fit's zero is +7.9 ps, so lock_corners reads 23.29 ps against 20
(20.77 before), and the rest of the gap lies between the settling run's feedback edge and the detector fit's, not
in the amplifiers (model_agreement 9.4%, 2185 CPU seconds). The loop bench at fast and the model and spur benches
were not run on the new pump.

### Still open
- During a ramp from 0.815 to 0.85 V at slow the replica node lags by up to 11.7 mV (extracted), against 1.4 mV
  lower in the window, and recovers within about 150 ns. Near 0.85 V the fast pair's drain at vbp leaves it in
  triode, so the slower integrator carries the loop there.

## PFD layout

### Layout script errors passed as success
KLayout exits with status 0 and prints nothing when a script raises SystemExit with a message, so a guard in a
layout script (a device not placed, a port with no wire) left the old GDS in place and `make layout` went on. The
pump's, the filter's and the PFD's scripts now stop through drawing.fail, which prints the message and exits with
status 1.

### Pump-style channels loaded the flip-flop nodes
The first PFD layout used the pump's scheme, a channel above every row and a side spine for every net that reaches
two rows. Nearly every net reaches both rows, so every net ran out to a spine. The extraction held 298 fF of
wiring, with 23.5 fF on ref_y and 44 fF on reset against the estimated 1 and 3 fF. Each half now has one channel
between its NMOS row and its upside-down PMOS row, and only nets that cross the axis have spines. That cut the
wiring to 143 fF and reset to 23 fF.

### Risers of the two rows in a loop
A channel shared by both rows means a riser from below and one from above can stand at the same x, and then the
NMOS net must take the lower track. With columns that paired xmn_ref_b (gate ref) with xmp_ref_c (gate ref_x) and
xmn_ref_c with xmp_ref_b, each pair asked the opposite order, and the script found no order. Each column now pairs
the two devices that share a gate.

### DRC on the first drawn cell
- TM1.a at the reset capacitor. The PCell's TopMetal1 over a 1.2 um plate is 1.26 um wide against 1.64 um, so the
  top plate's tab now covers the whole plate when the plate is that small.
- pSD.b across the axis. The two substrate taps' implants lay 0.24 um apart against 0.31 um, so the NMOS rows
  moved out by 0.05 um.
- M3.b, M4.b and V3.b. Via pads on adjacent tracks stood 0.2 um apart where two risers passed close, and two risers
  of one net 0.26 um apart left a notch. The track pitch is now 0.62 um, and such risers share one.

### Reset coupled to the NOR's stack node
With the right-hand spines at the 0.62 um track pitch and their tracks side by side, reset and both_n1 coupled by
9.3 fF, rst and reset by 3.1 fF. The spines are now 2 um apart and reset and both_n1 never take adjacent tracks,
which left reset at 15.3 fF and the coupling at 3.1 fF.

### Pulses widened by the extracted wiring
The extracted flip-flop and reset nodes carry 9 to 15 fF where the schematic estimated 1 to 3 fF, so the reset loop
is slower. At tt without mismatch the pfd bench read up and down pulses of 148 and 133 ps on the schematic, and
228 and 214 ps on the extraction (`signoff sim signoff/pfd.toml pfd --corner tt --samples 0`, with and
without `--schematic`). The
reset pulse that removes the dead zone is therefore about 80 ps longer than the 136 ps set on the schematic. Not
mended here, since the PFD is being resized and its reset timing must be set again on the extraction.

### Drawn PFD row missed by design of the drivers
The pfd bench holds the PFD alone to 10 ps of up less down width at the switch gates. The up and down drivers are
unequal on purpose (circuits/pfd.sp), because the pump's up branch delivers less charge for the same gate pulse,
and the offset bench trimmed them for zero net charge at zero skew. At the gates the up pulse is therefore longer.
Without mismatch the schematic read 15.4, 21.5 and 12.2 ps at tt, slow and fast (`signoff sim signoff/pfd.toml pfd
--schematic --samples 0`). The extracted PFD read 13.6 ps at tt without mismatch, and with 20 mismatch samples
+14.7, +20.2 and +10.9 ps on average at tt, slow and fast with a sigma of 7 to 13 ps (`signoff run
signoff/pfd.toml`). The row can only be met once the drivers are
balanced at the gates and the pump's own share is mended in the pump, as the plan's make-before-break drive
intends.

The rebuilt PFD, drawn, reads -10.9 to +1.1, -23.3 to -6.1 and -7.3 to +1.3 ps at tt, slow and fast with 20
mismatch samples, a sigma of 1.9 to 3.8 ps, and is over 10 ps in 18 of 60 samples, 17 of them at slow (`signoff run
signoff/pfd.toml -j 2`). Without mismatch it reads -2.9, -12.1 and -1.2 ps, so the slow corner's miss is again the
drivers' balance for zero net charge, which there asks for the longer down pulse at the gates.

### Input skew left by the alignment
The bench moves the feedback clock until the edges at the two PFD inputs coincide. A first version aligned with a
10 ps step limit and measured with 5 ps, and the two runs placed the edges 0.39 ps apart. The receiver's input
coupling still settles and moves the reference edge by 0.1 ps a cycle, so an edge aligned at the second cycle drifted
0.3 ps by the last counted one. The second alignment pass now uses the pulses' 5 ps step and the middle counted edge,
and the three counted cycles see -0.1, 0 and +0.1 ps, whose mean cancels in the mean width difference.

### Layout script left behind by the rebuilt PFD
The rebuilt PFD has 50 MOS with other names, and its down drive is one tap shorter than its up drive (three taps
and a NOR against four taps and a NAND), so the halves are no longer copies and `make layout` stopped on the
unknown devices. The partners are now named by function: dn and dnb take the places of upb and up, the NOR's
inputs on dn_q and dn_b those of the NAND's on up_a and up_c, and dn_q, dn_a and dn_b those of up_q, up_b and up_c.
up_a's place below the axis stays empty, so the tracks of dn_q and up_a, which both feed a tap and a gate input,
run over the same columns.

### Reset and the NOR's stack node on long spines
The first drawing of the rebuilt PFD gave each net its own track (21 a channel) and ran every net that crosses the
axis to a spine right of the rows. The cell was 62.4 x 71.0 um and the extraction held 187 fF of wiring, with
20.3 fF on reset and 12.5 fF on both_n1 (`signoff extract signoff/pfd.toml pfd`). Sharing a line between tracks
that do not overlap cut the channel to 7 tracks, but reset rose to 22.3 fF and both_n1 to 14.3 fF, since their
tracks still ran some 20 um out to the spines beside rst, ref and fb. Those two spines now pass through the rows
in widened gaps beside the NOR's column, which left reset at 13.9 fF, both_n1 at 8.1 fF and 161 fF in all.

Every device also stands against its half's channel rather than on its row's rail, so that the flip-flops'
devices, whose fingers are 0.5 to 4 um against the taps' 6 to 7.6 um, have short risers. Only their rail straps
grow.

### Drains and sources swapped in the merged extraction
Magic may name either diffusion of a finger its drain, and merge_fingers.py kept the first finger's order. With an
even number of fingers the kit's model gives the drain the inner diffusions and the source the outer ones, 1.4 to
1.8 times larger, so 23 of the 50 devices had the larger junction on their output. With the extracted wiring removed
and pre_layout=1 restored, the extraction then read up and down pulses of 170.2 and 173.3 ps in the pfd bench at tt
against the schematic's 166.6 and 168.3 ps. Each shared-out instance now takes the schematic's drain, as the
PCell draws it, and the same run reads the schematic's widths exactly. The pump's merge, which joins fingers
without the schematic, still keeps Magic's order, and at least 10 of its 55 joined devices have the schematic's
source as their drain with an even number of fingers. That was read from build/extracted/pump_merged.spice and not
simulated or changed here.

### Up and down pulses unbalanced by the extraction
With the layout above, the reset pulses on the extraction were 4 to 5 ps shorter than on the schematic at every
corner (the model's reset-delay deck by hand), but the pfd bench read the up pulse less the down pulse 6.4, 7.6 and 5.5 ps lower than the schematic at tt, slow and fast (-8.0, -19.7 and -4.8 ps
against -1.6, -12.1 and +0.8 ps, `signoff sim signoff/pfd.toml pfd --samples 0`, with and without
`--schematic`). Runs of the bench's deck by hand at tt on copies of the extraction split that shift:

| extraction at tt | up less down |
|---|---|
| as extracted | -8.0 ps |
| wiring removed | -5.4 ps |
| wiring removed, pre_layout=1 | -1.6 ps |
| wiring of the taps, NAND, NOR and drivers removed | -7.1 ps |
| wiring of the flip-flops, NOR and reset removed | -2.0 ps |
| feedback flip-flop's wiring replaced by a mirror of the reference one's | -8.8 ps |

So about 3.7 ps come from the kit's post-layout device model (pre_layout=0 takes part of the overlap and fringe
capacitance out of every device, and the extraction's wiring puts its share back), and most of the rest from the flip-flops' wiring,
although it is symmetric. We read this as dn_q's high threshold (10 um PMOS against 3 um NMOS), which makes the
down pulse start earlier and end later as fb_y's edges slow, while up_q switches near mid-supply. The layout cannot
remove that, so xmn_dn_q, the down width that evens the pulses, went from 3 to 3.24 um. At 4 um the bench read
+10.0, +7.1 and +8.1 ps, and at 3.36 um -0.5, -8.5 and +0.5 ps. At 3.24 um it reads -2.9, -12.1 and -1.2 ps, and
the schematic, which has no wire loads, now reads +4.2, -3.2 and +5.2 ps.

The offset bench on the extracted pump, without mismatch, gives these zeros at 0.35, 0.60 and 0.85 V (hand runs of
benches/offset.py on the netlist that `signoff sim signoff/lacos.toml offset --samples 0` wrote, with the PFD
swapped, and that command itself for the extracted PFD at fast):

| PFD | tt | slow | fast |
|---|---|---|---|
| schematic, xmn_dn_q 3 um | -1.0, -2.1, +1.0 ps | +3.7, +3.4, -5.8 ps | -2.0, -1.5, -0.5 ps |
| extracted, 3 um | +1.9, +1.7, +7.1 ps | +9.6, +9.4, 0.0 ps | not run |
| extracted, 3.36 um | -3.8, -4.0, +1.5 ps | +1.1, +0.9, -8.5 ps | not run |
| extracted, 3.24 um | -2.1, -2.2, +3.2 ps | +3.7, +3.6, -5.8 ps | -4.3, -1.8, +0.9 ps |

With 3.24 um the extracted zeros lie within 2.3 ps of the schematic's at every corner and point. On the schematic
the change shortens the down pulse at vdd/2 from 199.8 to 194.2 ps at tt (the model's reset-delay deck by hand).

## Filter layout

### MIM halves over the kit's largest MIM
C1 was drawn as the schematic had it, two 156 x 156 um cap_cmim halves. DRC (`signoff run signoff/filter.toml
--only drc,lvs`) failed both on MIM.g, which holds a MIM device to at most 5625 um2, while LVS passed. C1 is now
nine equal 73.5 x 73.5 um units (5402 um2 each, 73.04 pF together against 73.06 pF before) in a 3 x 3 array, in
circuits/filter.sp and in the layout, and the fault patch that shortens the zero resistor was rebased onto the new
schematic.

### Top plates closer than TopMetal1's space
The first array put the units' MIM edges 1.2 um apart so that their Metal5 bottom plates abutted. The PCell insets
the top plate by only 0.21 um at 73.5 um (0.51 um at 156 um), so the top plates stood 1.62 um apart and DRC found 24
places under TM1.b (1.64 um). The units are now 1.3 um apart with one Metal5 sheet drawn under the whole array,
and the script reads the inset from the PCell and stops if the plates would come closer than 1.64 um.

### Filter noise outside its group
Magic's extraction gives the resistor body of the zero resistor a net of its own, and signoff ties it to ground
through a resistor (Rfloat0) placed directly under the filter instance. A hand-run .noise deck on the extraction
gave that resistor 5.9e-15 V/rtHz at v(fvctrl), and the filter's noise group matched only paths below xfilter, so
the jitter estimate at slow would have stopped with "device xfilter belongs to no noise group", as it once did for
the pump. The group now takes xfilter itself as well.

## Zero of net charge

### Zero of 6 ps at the low end of the window

The offset testbench (two reference receivers, the PFD, the pump and the bias block, vctrl held by a source)
was run by hand at tt, slow and fast with each corner's model sections, temperature and supplies, on the
schematic and without mismatch. Before this change the zero of the net charge sat at these skews (feedback
minus reference), with the slope of the charge against skew in brackets.

| corner | 0.35 V | 0.60 V | 0.85 V |
|---|---|---|---|
| tt | +6.4 ps (62 uA) | +0.9 ps (62 uA) | +0.1 ps (59 uA) |
| slow | +5.8 ps (52 uA) | +1.0 ps (53 uA) | +5.0 ps (47 uA) |
| fast | +6.1 ps (80 uA) | +1.0 ps (80 uA) | -1.5 ps (77 uA) |

To find the cause, a copy of the testbench was run at zero skew with a zero-volt source in series with each
output switch in a copy of the pump. At tt and 0.35 V the up branch delivered 4.44 fC a cycle and the down
branch 4.83 fC, while at 0.85 V both delivered 5.16 fC. Over the same range the DC current rises only from
35.3 to 37.0 uA, so the up pulse loses about 11 ps of its width at the low end of the window.

Two effects set the up charge.

- The up switches have their bulk at vdd. At vctrl 0.35 V the up source node sits at 0.58 V, so a switch
  conducts only once its gate is within about 0.15 V of ground. Both up switches are then off for much of
  each edge, and the edge shapes of up and upb decide where the pulse starts and ends.
- At vctrl 0.85 V the up source node is only 20 mV above vctrl at slow. If both up switches are off at the
  start of a pulse, the source leaves saturation, so its charge is lost instead of being held on the node
  and delivered once the output switch turns on.

### Attempts

Each attempt was first run on the zero-skew copy. The table gives the net charge a cycle there, in fC, at
0.35, 0.60 and 0.85 V. A charge q moves the zero by about -q over the slope, which is 42 to 80 uA, so
0.1 fC is about 1.3 to 2.4 ps. The limit of 3 ps is 0.13 to 0.24 fC.

| attempt | tt | slow | fast |
|---|---|---|---|
| starting point | -0.39, -0.05, 0.00 | -0.30, -0.05, -0.23 | -0.48, -0.08, +0.12 |
| 1, crossings moved to the rail that turns each pair on | -0.47, -0.26, -0.57 | -0.32, -0.25, -0.10 | -0.58, -0.30, -1.05 |
| 2, down switches 12 um, as heavy as the up switches | -0.74, 0.00, +0.06 | -0.39, +0.07, -0.16 | -0.94, -0.08, +0.20 |
| 3, up driver PMOS 4 um | -0.30, -0.06, -0.13 | -0.20, -0.06, -0.19 | -0.37, -0.08, -0.24 |
| 4, as 3 with a smaller up pass gate | -0.12, -0.10, -0.45 | 0.00, -0.10, -0.19 | -0.31, -0.21, -1.24 |
| 5, as 3 with the upb driver PMOS at 3.5 um | -0.04, +0.16, +0.06 | +0.08, +0.20, +0.12 | -0.10, +0.14, -0.08 |
| 6, as 3 with the upb driver PMOS at 4 um | -0.12, +0.09, 0.00 | -0.01, +0.12, +0.01 | -0.19, +0.07, -0.13 |

1. The up and upb drivers were given weaker PMOS and stronger NMOS devices, and the dn and dnb drivers the
   reverse, so that each steering pair crosses near the level that turns it on. The spread over vctrl fell at
   tt, but the up pulse at half supply shrank to 114 ps against 151 ps for the down pulse, and the charge at
   fast and 0.85 V reached -1.05 fC. Rejected.
2. The down switches in the pump (dn_out, dn_dump and rep_dn_out) were widened from 4 to 12 um, so that dn and
   dnb carry the same gate load as up and upb. The down edges then came 7 ps later and matched the up edges,
   but the wider NMOS switches delivered 0.37 fC more at 0.35 V, which doubled the error there. Rejected.
3. The PMOS of the up driver went from 6 to 4 um. Up rises more slowly than upb, which lengthens the up pulse
   where the switches need their gates near ground (0.35 V) against mid-supply (0.85 V). The spread over
   vctrl fell from 0.39 to 0.24 fC at tt and to 0.14 fC at slow, with the up pulse still short at every point.
4. The up pass gate was cut to 0.45 and 0.9 um, which moved both upb edges 9 ps later. At 0.85 V the later
   upb fall left both up switches off at the start of the pulse, and the charge there fell by 1.0 fC at fast.
   This is the headroom loss above, and the attempt was rejected.
5. With attempt 3, the PMOS of the upb driver went from 5 to 3.5 um, which delays only the rise of upb and
   so the end of the up pulse. The charge crossed zero, and slow at 0.6 V reached +0.20 fC, about -4 ps with the
   testbench's slope there.
6. The upb driver PMOS at 4 um lies between attempts 3 and 5 and was kept.

### Result

The PFD's up driver PMOS is 4 um (was 6 um) and its upb driver PMOS 4 um (was 5 um). The pump is unchanged.
The offset testbench, run by hand on the schematic as above, now gives these zeros.

| corner | 0.35 V | 0.60 V | 0.85 V | CPU time |
|---|---|---|---|---|
| tt | +2.2 ps (55 uA) | -1.6 ps (57 uA) | 0.0 ps (54 uA) | 381 s |
| slow | +0.3 ps (47 uA) | -2.4 ps (48 uA) | -0.3 ps (42 uA) | 407 s |
| fast | +2.6 ps (70 uA) | -1.0 ps (72 uA) | +1.7 ps (73 uA) | 367 s |

The reset path is unchanged, so the pulse is still shortest at fast. There, at 0.35 V and zero skew, the up
branch delivered 3.80 fC, which is 93 ps of its 40.8 uA DC current for a pulse 96 ps wide at half supply, so
the pump still turns fully on. The pump bench with 20 mismatch samples reads 0.084 to 0.734% at tt and 0.053
to 0.593% at slow. The johnson bench meets its rows at tt, slow and fast and the divider bench at tt and slow.

### Still open

- The margin is small: 0.4 ps at fast and 0.35 V, and 0.6 ps at slow and 0.6 V. The zero is higher at the
  ends of the window than at 0.6 V at every corner, and no change tried here moved the middle alone.
- The slope is still 1.3 to 1.7 times the pump current, because the PFD's pulse width difference grows with
  skew. The loop bench's detector fit interpolates between its points at 0 and +-40 ps of skew, so its zero will differ from
  the figures above. The loop and model benches were not run after this change.

## Offset and spur benches

### No operating point with the divide-by-4 rings on ref and fb
The first offset deck loaded both receiver outputs with their tspcdiv4 stages. Source stepping failed and the
transient operating point ran for 12 CPU minutes without a step, because a ring clocked from a receiver output
at mid-supply has no point the solver finds (as in the top level). The rings are now replaced by 8 fF each, the
gate capacitance of their 5.2 um of clock devices, which also saves a quarter of each step.

### Every control voltage gave the same zero
The first deck moved the vctrl source with `alter` before each `reset`, and all three voltages read +6.41 ps.
The `reset` that applies a new skew rebuilds the circuit from the deck and drops the alter. The voltage is now a
parameter changed by alterparam, like the skew.

### Transients over budget
Three settling and four counted cycles at a 2 ps step took 57 CPU seconds a transient, about 6 minutes for the six
of a sample against the 1 minute planned. With no step limit the same run took 105 s. The net charge a cycle is
within 0.002 fC (0.03 ps) of its final value after one cycle, so the bench now settles for two and counts one, and
a 5 ps step limit agrees with 2 ps to 0.001 fC a cycle (10 ps was 0.01 fC out). A sample now takes 53 to 72 CPU seconds.

### Drift fitted with the harmonics leaked into the fundamental
The first ripple measurement fitted an offset, a straight line and six harmonics of fref together. A ramp over
whole cycles is not orthogonal to the harmonics above the sixth, and on a 100 ps pulse train the fundamental read
4% high in the unit test. The drift is now taken from the mean of each cycle and removed before a single-bin
Fourier sum over whole cycles.

### Static error over 10 ps with mismatch
With 8 mismatch samples the zero of net charge reached +12.03 ps at tt, +16.79 ps at slow and +10.20 ps at fast
(sample 4 each time), against the 10 ps static_error row, and 4 or 5 of 8 samples at each corner exceed the 5 ps
project row. The nominal zeros are within 6.5 ps at every corner, and the sigma with mismatch is 3.4 to 6.6 ps at
each voltage, with the three voltages moving together. A hand run of sample 4 at 0.60 V with the skew at its zero (+8.7 ps) saved the
PFD outputs. The up pulse was 5.8 ps longer than the down pulse, against 0.3 ps without mismatch, while upb
was 0.4 ps shorter than dnb, against 4.9 ps longer. A DC current mismatch would need 4% to explain 5.8 ps on a
139 ps pulse, and the pump bench reads under 0.8%. Most of the spread therefore comes from the timing of the true
and complement switch drives, which the pump's steering pairs turn into charge, and the PFD's delay from ref to
up exceeds that from fb to dn by 8 ps nominally and 13 ps in sample 4. Not fixed yet; the rows stay pending.

## Loop bench run time

### Where the time went
The loop bench took 38.6, 39.9 and 38.5 CPU minutes at tt, slow and fast in the last clean-clone CI run, against
20. We reran its tt decks from that run by hand on the same machine, one ngspice thread each, while other
simulations shared the cores, so every figure below reads somewhat higher than the CI run's. The last row is
the whole bench's printed CPU time less the runs above it.

| Run (tt) | CPU before | CPU after | Time points |
|---|---|---|---|
| Settling run, 2.5 us at a 10 ps ceiling | 27.7 min | 16.1 min | 269,484 |
| Twin transistor run | 8.0 min | unchanged | 22,964 |
| Main transistor run | 7.2 min | unchanged | 22,971 |
| Detector fit, five transients | 4.0 min | 2.1 min | |
| Reset-delay fit | 0.6 min | 0.3 min | |
| Pump, filter and receiver fits, band search, tuning and Python | about 2.6 min | unchanged | |

Device evaluation is 86% of the settling run's time (ngspice's rusage over its first 50 ns gave 32.6 s of
38.1 s in matrix load and 2.7 s in factoring). The deck needs 2.8 to 3.1 Newton iterations a time point, and
the bias block, run on its own with the same step, cost 0.65 ms of the 1.94 ms that one iteration of the whole
deck takes. KLU in place of Sparse 1.3 cut the factoring time from 2.65 to 2.21 s over those 50 ns, about 1%
of the run, so it was not taken.

### Maximum step
Nearly every time point of the settling run sits on its 10 ps ceiling (250,000 of 269,484), so a larger ceiling
looked like the largest saving. ngspice takes one ceiling for the whole transient, and we found no way to keep
10 ps at the reference edges with longer steps between them, so we compared single ceilings. We ran the first
200 ns of the tt deck at each and compared the phase error at each of the 96 reference edges and vctrl there.

| Ceiling | CPU | Time points | Largest edge difference from 5 ps | Largest vctrl difference |
|---|---|---|---|---|
| 5 ps | 219 s | 41,456 | | |
| 10 ps (the bench) | 135 s | 21,571 | 0.17 ps | 0.026 mV |
| 20 ps | 68 s | 11,548 | 1.84 ps | 0.37 mV |
| 50 ps | 67 s | 6,603 | 7.3 ps | 1.6 mV |
| 50 ps, trtol=1 | 103 s | 11,795 | 0.61 ps | 0.13 mV |

At 50 ps a time point cost 10.2 ms against 6.3 ms at 10 ps, so halving the points again saved nothing. The
error of a larger ceiling is not only the interpolation of the edges, because vctrl drifts with it, which points
at the pump's charge in the pulses. Every larger ceiling misses 0.1 ps at an edge by a factor of 6 or more, so
the settling run keeps 10 ps.

### Bias block at its operating point
In the settling run, the reset-delay fit and the detector fit, the bias block only sets DC levels. The pump takes
its reference current from it, and vmid only matters while preset holds vctrl before the run starts. These
three decks now take the block as its own pump reference device (xm_out_pump, copied from circuits/bias.sp) with
the gate held at core_vdd, and vmid from a source. Both voltages come from the operating point that the pump fit
already solves with the whole block, printed with ten decimals. The transistor runs keep the whole block. `python3
benches/loop.py --full-bias` runs the settling run and the detector fit with the whole block again.

The DC must be exact, so the gate voltage is taken from the whole block with every load. Leaving out only the
five HBT diodes on the oscillator, divider and buffer outputs, which the settling run does not use, moved vctrl
by 1.2 mV and the phase error by 6 ps within the first 200 ns at tt.

| Figure (schematic) | tt, whole block | tt, operating point | slow, whole block | slow, operating point |
|---|---|---|---|---|
| Settling start error | 385.25 ps | 385.25 ps | 382.14 ps | 382.15 ps |
| Settling error, last eight cycles | 3.972 ps | 3.969 ps | 4.585 ps | 4.593 ps |
| vctrl at the end | 0.52989 V | 0.52989 V | 0.51031 V | 0.51031 V |
| Largest edge difference | | 0.111 ps | | 0.047 ps |
| Edges more than 0.1 ps apart | | 22 of 1228 | | 0 of 1228 |
| PFD reset pulse | 139.4265 ps | 139.4248 ps | | |
| Detector charges at five skews | | equal to 0.0001 fC | | |

The whole-block columns are the settling runs of the last CI run, and the operating-point columns are the
settling runs of the changed loop bench under `signoff sim` at tt and slow. The reset pulse and the detector
charges compare hand runs of the CI decks at tt with and without the block. For reference, the 10 ps run itself
differs from a 5 ps run by up to 0.17 ps at an edge over the first 200 ns.

Both bench runs printed every figure exactly as the CI run did. At tt these were detector zero 4.74 ps, settling
error 3.97 ps, vctrl 0.5299 V, model agreement 13.7%, start error 385.3 ps, correction 7.89 ps, count error 0
and 33.11 mW, and at slow 4.92 ps, 4.59 ps, 0.5103 V, 15.4%, 382.1 ps, 7.43 ps, 0 and 26.35 mW. The model bench
at tt, which shares the reset-delay fit, also printed its figures unchanged. At fast the changed loop bench
printed every figure as the CI run did too, and its settling run's edges stayed within 0.06 ps of the CI run's.

| Loop bench | CPU | Wall time |
|---|---|---|
| tt, last CI run | 38.6 min | 30 min |
| tt, old decks on the loaded machine (estimate from the runs above) | about 50 min | |
| tt, changed bench on the loaded machine | 36.2 min | 18.9 min |
| slow, last CI run | 39.9 min | 31 min |
| slow, changed bench on the loaded machine | 34.8 min | 17.9 min |
| fast, last CI run | 38.5 min | 25 min |
| fast, changed bench on the loaded machine | 33.6 min | 18.8 min |

The settling run and the twin and main runs, which go one after the other, now take about the same wall time,
so neither alone sets the bench's end.

### What is left
The loop bench is still over 20 CPU minutes, and the transistor runs are now almost half of it. They must keep
every block on transistors at the oscillator fit's 1.25 ps step, and the twin needs its ten cycles. The settling
run's remaining cost is the PFD, the pump and the receiver, which all switch. Its length stays at 2.5 us (the
note on the settling run length above). The vco bench was not changed.

## Extracted pump in the IP's benches

### Fingers as separate devices
Magic extracts every finger of the drawn pump as a device of its own, so the pump's 53 transistors became 161
instances. With the extraction in place the settling run at slow had taken 28 CPU minutes and was still running,
against about 16 on the schematic, and the offset bench took 89 CPU seconds a corner nominal against 64. The
benches of signoff/lacos.toml now take the same extraction with the fingers of each device joined into one
instance with ng fingers and the summed width (layout/merge_fingers.py, run by `make extracted`; every capacitor
is kept).

The first joined netlist also summed Magic's junction areas and perimeters onto each device. With it the whole IP's
transistor run at tt stopped at its operating point (gmin and source stepping failed), while the same deck with
Magic's separate fingers, or with the schematic pump, converged. The joined devices now leave their junctions to
the kit's model, which computes them from w and ng for the PCell's own diffusion, as the schematic does, and the
deck converges. The offset bench at tt without mismatch (`signoff sim`) read +7.75, -5.48 and -10.14 ps at 0.35, 0.6
and 0.85 V on the separate fingers and +6.41, -4.79 and -8.85 ps with the summed junctions. The difference was
not traced further.

### Noise groups after extraction
The jitter estimate failed at slow with "device xpump belongs to no noise group", because the extracted
resistors sit directly under the pump instance. Every noise source under xpump is now the pump's.

## Static error on the extracted pump

### Zero moved with the control voltage after extraction
With the pump's extraction in place of its schematic, the offset bench without mismatch at tt gave zeros of
+7.75, -5.48 and -10.14 ps at 0.35, 0.60 and 0.85 V, against +2.15, -1.65 and -0.25 ps on the schematic
(`signoff sim signoff/lacos.toml offset --corner tt --samples 0`, with and without `--schematic`).

To find the cause we ran a copy of the bench deck at zero skew, with a zero-volt source between each
transmission gate and vctrl or dump, on copies of the extracted netlist with some of the wiring capacitors
changed. The table gives the net charge into vctrl in fC a cycle at tt. At the bench's slope 0.1 fC is about
1.8 ps, and a positive charge gives a negative zero.

| pump netlist | 0.35 V | 0.60 V | 0.85 V |
|---|---|---|---|
| schematic | -0.12 | +0.10 | +0.02 |
| extraction without its wiring capacitors | -0.08 | +0.12 | +0.05 |
| extraction | -0.41 | +0.30 | +0.55 |
| extraction with every coupling capacitor split to ground | -0.43 | +0.32 | +0.53 |
| only the wiring of up_source and dn_source | -0.33 | +0.14 | +0.26 |
| only the wiring of up_out, dn_out, up_dump and dn_dump | -0.15 | +0.25 | +0.30 |
| only the wiring of dump | -0.09 | +0.14 | +0.08 |

Coupling plays no part. The load on the source nodes and on the four switch nodes each gives about half of the
change, and the dump node none. Against the run without wiring, the up branch lost 0.36 fC at 0.35 V and the down
branch 0.31 fC at 0.85 V, which are the ends of the window where each pair conducts only with its gates near a
rail.

The saved gate waveforms show why. At 0.35 V the up pair's dump switch turned off when up rose through 0.15 V,
34 ps before upb fell to 0.15 V and turned the output switch on, and at the end of the pulse both were off for
20 ps. The down pair at 0.85 V, whose switches conduct only with the gate above about 1.05 V, had gaps of 28 and
42 ps. In each gap the source current charges the source and switch nodes (up_source moved 27 mV at 0.35 V and
dn_source 43 mV at 0.85 V). We read the change as that charge returning through both paths once the switches
conduct again, so that the wiring on each side sets how much of it reaches vctrl. This reading was not tested
further than the table above. At 0.60 V both pairs cross with the switches on and the nodes hardly move.

### Mismatch spread from the PFD's flip-flops
The same zero-skew deck at 0.60 V was run with the kit's mismatch models (mos_tt_mismatch, seeds 1 to 4, not the
sign-off's samples) and with mismatch switched off (mm_ok=0) in every device but those of one block or group. The
receivers and the bias block were held without mismatch. The nominal net charge was +0.30 fC.

| varied | seed 1 | seed 2 | seed 3 | seed 4 |
|---|---|---|---|---|
| PFD and pump | -0.39 | -0.45 | | |
| PFD | -0.38 | -0.36 | -0.20 | +0.31 |
| pump | +0.12 | +0.07 | | |

Within the PFD (seeds 1 and 4) the flip-flops moved the charge by -0.31 and +0.20 fC and their output inverters
(up_q, dn_q) by +0.17 and -0.08 fC. The alignment inverters, the up and down drivers and the reset NOR each moved
it by 0.09 fC or less. Inside the flip-flops the evaluate pair, the reset discharge NMOS and the output PMOS
contributed about equally (0.06 to 0.16 fC each) and the precharge stack nothing. These are 1 to 4 um devices at
0.13 um with 3 to 10 mV of threshold sigma, and their spread of about 0.35 fC (6 ps) is most of the static error
with mismatch. The pump's own mismatch adds about 0.1 fC.

### Attempts
1. Transmission gates beside their steering switches. The layout script placed the NMOS halves of every
   transmission gate in row 3 and the PMOS halves in row 4, next to the switches, instead of rows 2 and 6, and the
   main sources moved to the middle of their common-centroid groups (B A A B). The switch nodes fell from 60 to
   80 fF of wiring to 37 to 51 fF and the source nodes from 43 and 29 fF to 37 and 26 fF, and the area grew from
   31,187 to 35,769 um². The zero-skew charge became -0.36, +0.31 and +0.44 fC, so about a fifth of the change
   went away. Kept.
2. PFD flip-flops and reset NOR four times wider, the reset capacitor 8.6 fF and the flip-flops' output inverters
   twice as wide. On the schematic without mismatch the zeros moved to +6.1, -0.1 and -0.7 ps at tt, +5.4, -1.8
   and -2.0 ps at slow and +5.6, +0.7 and 0.0 ps at fast. With the output inverters at their old size they were
   +5.8, +0.2 and -3.9 ps at tt and +5.5, -1.3 and -5.2 ps at slow, and with the kit's mismatch (seed 1) on the
   extracted pump the up pulse shrank to 0.42 fC. Rejected, since it broke the +-3 ps held on the schematic and
   the reset timing.
3. Make-before-break drivers. Each switch gate was driven by a NOR (up pair) or NAND (down pair) of a flip-flop
   output and its copy delayed by two inverters, so the switch that turns on moves first and both conduct across
   every edge. A first version latched each pair from the other gate's level. Its loop through the 25 fF gate
   nodes took 80 to 150 ps against a flip-flop pulse of 130 ps, and upb and dn glitched. Rejected.
4. The open-loop form of attempt 3. With the second set of delays below, the up pair overlapped by 114 and 44 ps
   and the down pair by 27 and 112 ps at mid-supply. The table gives the zero-skew charge in fC at 0.35, 0.60 and 0.85 V at tt.

   | drivers | extracted pump | schematic pump |
   |---|---|---|
   | delays of 1 and 4 um inverters (overlaps near 100 ps) | -0.37, -0.35, -0.79 | -0.72, -0.63, -1.20 |
   | delays of 2 and 6 um inverters | +0.41, +0.21, -0.12 | +0.35, +0.23, -0.25 |
   | as above, output gates slower and dump gates faster | +0.73, +0.63, +0.28 | +0.67, +0.69, +0.17 |

   With the second set the extracted and schematic charges differ by only +0.06, -0.02 and +0.12 fC, against -0.24,
   +0.21 and +0.42 fC with the present drivers and the layout of attempt 1, so the wiring no longer moves the
   zero. The schematic itself then slopes by 0.6 fC over the window (about -6 to +5 ps), and changing the edge
   rates did not move that slope. The PFD's mismatch spread was unchanged (-0.39, -0.29 and +0.38 fC for seeds 1,
   2 and 4). Not kept, because the schematic zeros left +-3 ps.

### Result
The pump keeps attempt 1 and the PFD is unchanged. With 8 mismatch samples on the extracted pump
(`signoff sim signoff/lacos.toml offset --corner CORNER --samples 8 -j 3`) the zeros are:

| corner | 0.35 V | 0.60 V | 0.85 V | static_error_ps | over 10 ps | over 5 ps | CPU a sample |
|---|---|---|---|---|---|---|---|
| tt | +1.8 to +15.2 | -12.4 to +3.3 | -17.6 to +4.3 | 6.3 to 17.6 | 6 of 8 | 8 of 8 | 86 to 104 s |
| slow | -1.5 to +16.7 | -21.5 to +1.7 | -25.6 to +4.1 | 11.4 to 25.6 | 8 of 8 | 8 of 8 | 83 to 102 s |
| fast | +2.7 to +12.3 | -5.9 to +4.1 | -11.5 to +3.5 | 5.7 to 12.3 | 6 of 8 | 8 of 8 | 72 to 81 s |

Before the change tt gave 8.1 to 20.7 ps. Both rows are still missed, static_error by up to 15.6 ps (slow) and
static_error_monitor by up to 20.6 ps. DRC and LVS of the pump are clean, the planted open via still fails LVS,
and the pump's mismatch row reads 0.035 to 0.461 % at tt with 20 samples. On the schematic without mismatch the
present bench gives +2.15, -1.65 and -0.25 ps at tt, +0.22, -2.55 and -0.87 ps at slow and +2.60, -1.05 and
+1.52 ps at fast, 44 to 48 CPU seconds each.

### Still open
- The PFD's flip-flops and their output inverters need wider and longer devices for matching, with the reset
  loop and the driver balance set again at every corner.
- The make-before-break drivers of attempt 4 remove the wiring's effect, but their own slope over the window must
  be trimmed to within +-3 ps at tt, slow and fast before they can replace the present drivers.

### Feedback edge from a copy of the reference receiver
The offset and spur benches drove the PFD's fb input from a second reference receiver, while in the loop the
feedback edge comes from the last TSPC stage. With that stage in the benches (its 1 GHz clock through two inverters
sized as the first stage's buffers, doc/offset.md), its 3/1.5 um output inverter gave fb edges of 80 ps (rise) and
72 ps (fall, 10 to 90%) against the receiver's 55 and 57 ps. The PFD's flip-flops fire well above vdd/2, so the
slower edge reached them later and the zero moved by about 10 ps. The monitor's input inverters read the same
edges differently again, and at slow the monitor read 15.7 ps away from the zero against its 8 ps row.

The tspcdiv output buffers are now the receiver's two output inverters (2.5/1 um and 5/2 um), so ref and fb have the
same edges into equal loads (55 and 57 ps at tt). The tspcdiv block deck at slow then divides up to 4.0 GHz
against 4.5 GHz before. The zeros at tt, from `signoff sim signoff/lacos.toml offset --corner tt --samples 0`
(extracted pump, other blocks schematic, PFD unchanged):

| feedback path | 0.35 V | 0.60 V | 0.85 V | monitor_error |
|---|---|---|---|---|
| second reference receiver | +4.97 ps | -4.78 ps | -6.59 ps | 0.83 ps |
| last tspcdiv stage, 3/1.5 um output | -4.31 ps | -14.48 ps | -16.30 ps | 7.64 ps |
| last tspcdiv stage, 5/2 um output | +5.30 ps | -4.59 ps | -6.48 ps | 0.52 ps |

### PFD rebuilt for matching
With the real feedback edge in the offset bench, the old PFD gave zeros of +5.30, -4.59 and -6.48 ps at tt without
mismatch, and with 8 mismatch samples a static error of 3.8 to 17.8 ps at tt, 3.3 to 12.3 ps at fast and 7.1 to
23.9 ps at slow (over 10 ps in 15 of 24 samples). The PFD's flip-flops, their output inverters and the output
drivers were 1 to 4 um devices at 0.13 um, and the pump's steering pairs were driven break-before-make, so each
pair was off for 20 to 40 ps at its end of the window.

The PFD is now built as follows (circuits/pfd.sp, 50 MOS against 48):

- The flip-flops keep their topology. The evaluate pair, the reset discharge NMOS and the output PMOS are 6, 8 and
  8 um at 0.2 um (six to ten times the old area). The precharge stack went from 1 to 3 um, because the 1 um stack
  left the larger x node at 0.8 V after the half cycle at slow.
- Each flip-flop drives a chain of taps (inverters at 0.16 to 0.26 um). The out switch's gate (upb, dn) comes from
  a NAND or NOR of two taps two stages apart and the dump switch's gate (up, dnb) from the tap between them, so the
  switch that turns on moves one gate delay before the one that turns off, at both ends of the pulse.
- All four outputs come from final inverters, of one size on each side, so up and upb (and dn and dnb) have the
  same edges. The weak alignment inverters are gone.
- Both pairs overlap by 24, 32 and 44 ps at fast, tt and slow, about 1.3 times their 10 to 90% edges.

Each figure below is a hand run of the offset bench's deck (ngspice with the kit's MOS mismatch section, seeds 1 to
8, not the sign-off's samples), with mismatch switched off (mm_ok=0) in every device but those of one group. The
receiver and divider stage, bias block and filter were held without mismatch except where named. The figure is the
sigma of the zero at 0.60 V at tt over the 8 seeds. Groups are not independent draws, so they do not add exactly.

| group varied | old PFD | new PFD |
|---|---|---|
| every device of PFD, pump, receiver and divider stage | 4.48 ps | 2.31 ps |
| PFD | 4.62 ps | 2.36 ps |
| flip-flops | 3.25 ps | 1.15 ps |
| flip-flop output inverters (old) or taps (new) | 2.52 ps | 1.05 ps |
| output drivers and pass gates (old) or NAND, NOR and final inverters (new) | 2.22 ps | 0.55 and 0.47 ps |
| alignment inverters | 0.89 ps | none |
| reset NOR | 0.21 ps | 0.17 ps |
| pump | 3.62 ps | 3.32 ps |
| receiver and last divider stage | 0.60 ps | 0.57 ps |

At 0.85 V everything but the pump gives 3.6 ps (old) and 2.2 ps (new) at tt, and the PFD alone 6.2 and 3.0 ps at
slow, while the pump's share grows to 7.8 ps at tt and 10.7 ps at slow (next note). The PFD's share misses the
1.5 ps of the plan's budget. The device areas are six to ten times the old ones rather than nine to sixteen, because the input load
(about 19 fF on ref and fb with the precharge) already slows both inputs from 55 to 71 ps at tt and 97 ps at slow.

#### Attempts
Each zero is from the offset bench's deck run by hand without mismatch, extracted pump, at 0.35, 0.60 and 0.85 V.

1. Out switches' gates from a NOR (up pair) or NAND (down pair) of taps one stage apart, dump switches' gates from
   an inverter. At tt the zeros were -4.5, +1.8 and +10.6 ps. With 30 ps of overlap and 25 to 43 ps edges the
   pairs' gate waveforms crossed at 0.22 V (up) and 1.09 V (down), where the switches are off at the window ends.
2. Larger NOR, NAND and taps, so the overlap reached 35 to 60 ps. The mismatch of the taps gave a sigma of 3.0 ps
   (2.5 ps from up_q alone, which drove the NOR's 20 um PMOS). With up_q and dn_q at 8/6 um and 0.2/0.26 um the
   PFD's sigma fell to 2.0 ps (6 seeds).
3. The NOR and NAND trimmed by width at tt gave +0.3, -1.0 and +0.7 ps there, but +27.4, +25.0 and +14.4 ps at slow,
   where the 1 um precharge stack left the x nodes at 0.8 V. With a 3 um stack, a width trim at all three corners
   reached +6.8, +3.5 and +3.4 ps at tt, +6.3, +2.7 and -2.7 ps at slow and +6.7, +5.0 and -8.1 ps at fast. The
   NOR's and NAND's rise and fall on the out switches' gates differed by 10 to 30 ps, and we read the residue as
   the out switch's channel charge, which then does not cancel over a pulse.
4. All four outputs from equal inverters, the NAND and NOR one stage earlier. After a width trim at tt the zeros
   were +0.2, -0.8 and +0.2 ps at tt, -2.4, -2.6 and -3.4 ps at fast, and +11.9, +9.3 and -0.5 ps at slow. The same
   deck at slow with vdd at 1.26 V gave +13.5, +12.5 and +9.3 ps, so most of the slope at slow comes from the
   pump's headroom at 1.14 V.
5. As 4 with overlaps shortened to about 1.3 edge times and widths trimmed at all three corners together. Kept.
6. The reset NOR's PMOS at 20 um in place of 12 um, to shorten the reset loop. The mean of the up and down pulses
   fell from 124, 173 and 245 ps to 106, 151 and 216 ps at fast, tt and slow, but the down pair's overlap at the
   start of a pulse fell to 8 ps at fast and the zeros moved to -4.9 to -7.7 ps at tt. Rejected.

#### Result
Without mismatch the zeros are -1.1, -1.8 and +0.8 ps at tt, +4.9, +4.2 and -5.0 ps at slow and -1.2, -1.2 and -0.5
ps at fast (hand runs as above). The slow corner misses the plan's +-2 ps at both ends of the window.

With 8 mismatch samples (`signoff sim signoff/lacos.toml offset --corner CORNER --samples 8 -j 3`, extracted pump,
other blocks schematic, real feedback path) the figures are, against the old PFD on the same bench:

| corner | static_error_ps, old PFD | static_error_ps, new PFD | over 10 ps, old / new | over 5 ps, old / new | monitor_error_ps, old / new |
|---|---|---|---|---|---|
| tt | 3.8 to 17.8 | 3.9 to 17.0 | 5 / 1 of 8 | 7 / 6 of 8 | 0.8 to 4.6 / 1.4 to 5.2 |
| slow | 7.1 to 23.9 | 5.4 to 32.9 | 7 / 5 of 8 | 8 / 8 of 8 | 4.2 to 8.8 / 0.8 to 15.6 |
| fast | 3.3 to 12.3 | 1.0 to 13.4 | 3 / 1 of 8 | 7 / 2 of 8 | 1.8 to 10.6 / 0.7 to 9.1 |

With ref and fb from one source (the model's fit of the reset delay, hand runs), the narrow pulse (up) is 101,
141 and 196 ps wide at fast, tt and slow and the mean of up and dn, which the model takes as the reset delay, 124,
173 and 245 ps, against 98, 138 and 191 ps for the old PFD. The slow corner is over the plan's 190 ps by the
overlaps, which attempt 6 could not shorten. No dead zone is left, since both flip-flops fire at every edge.

The spur bench at tt gives -83.9 dBc with a zero of -1.07 ps at the lock point. The divider and johnson benches
at tt meet their rows as before. The loop bench at tt (`signoff sim signoff/lacos.toml loop --corner tt`) gives
lock_tt 7.77 ps, lock_correction 12.57 ps, model_agreement 8.6%, power 34.1 mW and a reset delay of 173.4 ps, in
1320 CPU seconds and 572 s of wall time. Its settling run took 269,486 steps in 533 s of wall time. The PFD has
50 MOS against 48, so at the 25 us a switching MOS a step of the tool notes the settling run costs about 13 s
more. The offset bench took 46 to 82 CPU seconds a sample, the calibration transient and the divider stage
included. The model bench at slow, whose jitter estimate follows the edges through the PFD's taps, gives 1.0015 ps
of jitter (0.033 ps from the PFD) and the same bandwidth and phase margin as before.

monitor_zero_shift stays within 0.13 ps. static_error is missed at every corner and static_error_monitor in 16 of
24 samples. monitor_error is missed at slow and fast with either PFD on the real feedback path. Its worst samples
are the largest zeros (at slow sample 5, -32.9 ps read with the step 60% long) and the monitor's own offset (fast
sample 2 read 9 ps high at zeros within 2.3 ps). The largest zeros lie at 0.85 V (tt sample 5, slow samples 3, 5
and 8) or 0.35 V (fast sample 5), where the pump's own mismatch dominates (next note).

With the PFD drawn and extracted (layout/pfd.py, xmn_dn_q at 3.24 um, doc/pfd_layout.md) the same bench gives the
figures below (`signoff sim signoff/lacos.toml offset --corner CORNER --samples 8 -j 2`, extracted PFD and pump,
other blocks schematic), beside the schematic PFD's above. A sample does not draw the same mismatch in both, since
the two netlists name their devices differently.

| corner | static_error_ps, extracted / schematic PFD | over 10 ps | over 5 ps | monitor_error_ps, extracted / schematic PFD | monitor_zero_shift_ps, extracted |
|---|---|---|---|---|---|
| tt | 2.3 to 17.5 / 3.9 to 17.0 | 4 / 1 of 8 | 7 / 6 of 8 | 0.46 to 4.44 / 1.4 to 5.2 | -0.028 to -0.024 |
| slow | 6.3 to 19.7 / 5.4 to 32.9 | 4 / 5 of 8 | 8 / 8 of 8 | 1.9 to 8.5 / 0.8 to 15.6 | -0.025 to -0.022 |
| fast | 1.8 to 9.2 / 1.0 to 13.4 | 0 / 1 of 8 | 5 / 2 of 8 | 0.67 to 7.7 / 0.7 to 9.1 | -0.029 to -0.024 |

Without mismatch the extracted PFD's zeros are -2.1, -2.2 and +3.2 ps at tt, +3.7, +3.6 and -5.8 ps at slow and
-4.3, -1.8 and +0.9 ps at fast (PFD layout, Up and down pulses unbalanced by the extraction). static_error is
missed at tt and slow, static_error_monitor in 20 of 24 samples, and monitor_error at slow in 2 of 8 samples.

### Steering switches' share at the window ends
The same hand deck at 0.85 V with only the pump's devices varied gives a sigma of 7.8 ps at tt (8 seeds, new PFD).
In four of those seeds the zero moved by -8.9, -9.8, +5.7 and +14.1 ps with the new drive and by -8.1, -9.2, +4.8
and +12.7 ps with the old one, so the drive scheme changes this share by about a tenth. Split further at tt, the
steering switches and their transmission gates give 7.2 ps, the current sources with every device on their source
nodes 7.5 ps, the two amplifiers 1.2 ps and the dump buffer's amplifier alone 2.5 ps. The two down steering
switches alone give 4.1 ps and the two up steering switches 1.3 ps. At 0.60 V the pump gives
3.3 ps. With an earlier form of the new drive (6 seeds) the dump buffer's amplifier gave 1.4 ps of that and the
replica's amplifier under 0.1 ps.

At 0.85 V the down switches conduct with about 0.2 V of overdrive. Our reading, not tested further than the groups
above, is that a threshold difference between the out and dump switch then moves their common source node by
nearly as much whenever the current moves between them, and that node's capacitance carries the difference into
vctrl at each pulse. The up switches would do the same at 0.35 V. The PFD does not set this share, which exceeds the plan's 1.5 ps for the whole zero, so static_error cannot be met with the
pump as drawn whatever the PFD. Not fixed here; the pump is not changed.

### Transmission gates as steering switches
Each of the four steering switches was made a transmission gate, as the previous note suggested: a 4/0.13 um NMOS
beside each up switch, driven from up (out) and upb (dump), and a 12/0.13 um PMOS beside each down switch, driven
from dnb (out) and dn (dump), with both halves copied into the replica branch (commit "Pump steering switches as
transmission gates"). The conducting switch is then in triode at both window ends, and the source node rests
within 20 to 40 mV of vctrl or dump instead of a threshold from the gate (up_source 0.37 V at 0.35 V, dn_source
0.83 V at 0.85 V, tt). The attempt was rejected on the extraction and the pump is unchanged.

The figures are hand runs of the offset bench's deck (lacos.static bracket at -10 and +10 ps, bracketed again around
a zero outside, calibration delay from the bench at each corner), the PFD as its schematic, the kit's MOS mismatch
section with seeds 1 to 8 and mismatch switched off (mm_ok=0) in every device outside the group. They are not the
sign-off's samples, whose draws follow another device order. The sigma of the zero is over the 8 seeds, and with
8 seeds it is itself uncertain by about a quarter, so the groups do not add exactly.

| group varied | vctrl | present pump, extracted | present pump, schematic | transmission gates, schematic |
|---|---|---|---|---|
| PFD, pump, receiver and divider stage, tt | 0.35 V | 3.61 ps | | 4.29 ps |
| PFD, pump, receiver and divider stage, tt | 0.85 V | 2.46 ps | | 4.08 ps |
| pump, tt | 0.35 V | 1.51 ps | 2.59 ps | 2.37 ps |
| pump, tt | 0.85 V | 2.94 ps | 4.44 ps | 3.77 ps |
| down steering switches (with their new halves), tt | 0.85 V | 3.51 ps | | 0.98 ps |
| up steering switches (with their new halves), tt | 0.85 V | | | 0.77 ps |
| sources and bias mirror, tt | 0.85 V | | | 0.26 ps |
| enable and dump-enable gates, tt | 0.85 V | | | 0.30 ps |
| dump buffer (amplifier, dump source and sink), tt | 0.35 V | 1.31 ps | | 1.11 ps |
| dump buffer (amplifier, dump source and sink), tt | 0.85 V | 3.31 ps | | 2.20 ps |
| replica amplifier, tt | 0.85 V | | | 0.02 ps |
| pump, slow | 0.35 V | | 2.77 ps | 2.87 ps |
| pump, slow | 0.85 V | | 7.56 ps | 6.64 ps |
| PFD, pump, receiver and divider stage, slow | 0.35 V | | 5.02 ps | 4.12 ps |
| PFD, pump, receiver and divider stage, slow | 0.85 V | | 9.26 ps | 6.45 ps |

The gates remove the down switches' share at 0.85 V (3.5 ps on the extracted pump, 1.0 ps with the gates on the
schematic), but the pump's share hardly moves, because the dump buffer's offset then sets it. These decks read the
pump's share at 0.85 V and tt as 2.9 ps on the extraction, against 7.8 ps in the previous note; the difference was
not traced. With the switches in triode both source nodes follow dump while their
current is dumped, so an offset of dump against vctrl moves both nodes at every pulse. A 2 mV source in series
with the dump amplifier's vctrl input moved the zero by 1.71, 1.38 and 3.39 ps/mV at 0.35, 0.60 and 0.85 V at tt
(104, 88 and 172 fC/V at zero skew), against 0.85, 1.04 and 2.40 ps/mV for the present pump, and by 6.3 ps/mV at
slow and 0.85 V. Moving only the up path's dump connection gave 129 fC/V at 0.85 V and the down path's 44 fC/V, so
most of it is the up source itself, which is in triode at 0.85 V and whose channel charge follows its drain. At
slow and 0.85 V the dump buffer alone spreads the zero by 4.2 ps (its input pair 3.0 ps, the NMOS mirrors and
cascodes 2.2 ps, the PMOS loads 1.2 ps, the output stage nothing), which is about 0.66 mV of offset sigma. Halving
that offset takes four times the input pair's 80 um² a side, and those gates sit on vctrl next to the 4.2 pF of C2.

The drive has a hazard of its own. The PFD's overlap is make-before-break for the original halves (both gates of
the up pair low, both of the down pair high), so the added halves, which take the other gate of the pair, are both
off during each overlap. At the window ends, where only the added halves are strong, each pair then breaks before
it makes for one overlap (30 to 45 ps), as the old drive did.

#### Attempts
Zeros without mismatch at 0.35, 0.60 and 0.85 V, hand runs as above.

| attempt | tt | slow | fast |
|---|---|---|---|
| present pump, schematic (`signoff sim ... --schematic --samples 0`) | +0.1, -0.2, +3.0 | +6.0, +6.9, +0.3 | -1.4, -1.3, -1.7 |
| present pump, extracted as drawn before | -1.0, -2.1, +1.0 | +3.8, +3.3, -5.5 | -2.0, -1.4, -0.5 |
| 1, gates with 4 um NMOS and 12 um PMOS halves, PFD unchanged, schematic | -4.1, -3.1, +4.7 | +2.0, -0.2, +3.9 | -4.7, -2.2, -2.0 |
| 2, as 1 with the down output inverters at 13.4/10.1 um | -26.9, -7.0, +5.4 | -20.9, -2.0, +3.0 | -26.0, -8.0, -2.2 |
| 2, as 1 with the down output inverters at 7.4/3 um | -9.8, -3.8, +5.2 | | |
| 3, halves of 2 um NMOS and 6 um PMOS | +0.5, -1.2, +1.8 | +11.3, +4.1, 0.0 | -2.1, -1.2, -3.2 |
| 3, halves of 3 um NMOS and 9 um PMOS | -2.9, -2.1, +3.7 | +5.0, +2.2, +2.5 | -3.5, -1.6, -1.8 |
| 3, halves of 4 um NMOS and 9 um PMOS | -3.8, -1.1, +4.6 | +3.1, +3.1, +3.6 | -4.3, -0.9, -1.6 |
| 4, added halves from four inverters in the pump (true make-before-break for both halves) | -0.8, +3.9, +8.6 | +7.5, +11.3, +10.5 | -2.0, +3.7, +3.9 |
| 5, attempt 1 drawn and extracted | +2.4, +0.9, +15.2 | +10.6, +1.5, +10.3 | +0.2, +1.2, +9.8 |
| 5, as drawn with the down output inverters at 9.8/4 um | -5.6, +6.5, +30.2 | | |

1. The added PMOS halves tripled the gate load on dn and dnb (about 8 to 33 fF), so with the PFD as it is their
   edges slowed from 22 to 36 ps at tt and 49 ps at slow, and the overlaps fell to about 0.9 edge times.
2. Larger down output inverters restore the edges, but their larger inputs load the NOR and the tap behind them
   unequally, so the down pair's overlap at the start of the pulse fell to 17 ps while the one at its end grew to
   42 ps (13.4/10.1 um, tt). The zero at 0.35 V followed the inverters' size from -4 to -27 ps. The other PFD
   devices were not to be changed, so this was not taken further.
3. The halves' widths trade the window ends against each other across the corners. Small halves put slow at
   0.35 V over +11 ps, large ones tt and fast at 0.35 V near -4 ps, and no pair of widths held +-2 ps at all three.
4. An inverter in the pump in front of each added half gives both halves an overlap, at the cost of that
   inverter's delay and its own mismatch. The zeros rose to +8.6 ps at tt and +11.3 ps at slow without a trim.
5. Drawn with the added halves in the steering rows (each beside the enable half on its own output node), the
   extraction put 18 to 25 fF of wiring and 5 to 7 fF of coupling between the complements on up, upb, dn and dnb.
   The down edges reached 58 to 70 ps at tt and the zero at 0.85 V +15.2 ps. Stronger down inverters made it
   worse (+30.2 ps). A first drawing with the new nets on spines beside the rows had put 82 to 94 fF on the source
   nodes and 44 to 53 fF on each switch gate.

We read the pump's remaining spread at the window ends as the dump buffer's offset acting on the up source in
triode, which no choice of switch removes. What is left to try is an offset well below 0.3 mV on dump without the
input capacitance on vctrl (a larger input pair on the dump amplifier alone, or chopping), or more headroom for
the up source at 0.85 V.

#### Result
The pump keeps its single steering switches. The layout now joins the nets of the two steering rows by short links
(doc/pump_layout.md), which takes the switch nodes from 37 to 51 fF of wiring to 19 to 26 fF and leaves the source
nodes at 36 and 26 fF. Hand runs as above on that extraction give zeros of -1.1, -1.2 and +1.6 ps at tt, +3.7,
+4.7 and -3.3 ps at slow and -2.1, -0.9 and +0.1 ps at fast without mismatch. With 8 mismatch samples
(`signoff sim` of the offset bench at each corner, -j 1, extracted pump and filter, the PFD as its schematic since
its layout script does not yet match circuits/pfd.sp):

| corner | static_error_ps | over 10 ps | over 5 ps | monitor_error_ps | CPU, wall |
|---|---|---|---|---|---|
| tt | 2.9 to 11.5 | 2 of 8 | 7 of 8 | 0.50 to 4.91 | 593 s, 599 s |
| slow | 5.8 to 21.9 | 2 of 8 | 8 of 8 | 0.72 to 9.46 | 606 s, 611 s |
| fast | 0.8 to 6.2 | 0 of 8 | 2 of 8 | 0.66 to 8.20 | 547 s, 552 s |

monitor_zero_shift stays within 0.031 ps. The worst zeros lie at 0.85 V (tt sample 7 at -10.1 ps and sample 2 at
+11.5 ps, slow sample 7 at -21.9 ps). The pump bench at tt reads 0.049 to 0.592 % with 20 samples (43 CPU
seconds) and the spur bench at tt -83.2 dBc (50 CPU seconds), on the same extraction.

### Offset bench over its CPU budget on the extracted pump
On the extracted pump the offset bench took 72 to 104 CPU seconds a sample against the minute budgeted (94 s at
tt without mismatch, against 57 s on the schematic), and 1306 of the 1498 steps of a transient sat at the 5 ps
limit.
Each transient now stops 0.35 ns after the counted cycle ends instead of running through the next one, and the
cycle's closing edge is taken a source period after its reference edge. Repeated sample by sample with 8
samples, the zeros moved by 0.04 ps at most at tt and at fast, and a transient has 1129 points instead of 1498.
The CPU time fell from 86 to 104 s to 57 to 76 s a sample at tt but not at fast (72 to 81 s before, 78 to 86 s
after), so on this shared machine the gain is within the spread of the CPU figures, and the bench is still over
its budget. A
10 ps step limit on top of that halved the time again (44 to 60 s a sample) and held the zeros within 0.20 ps at
tt and 0.13 ps at slow, but moved one by 0.39 ps at fast, so the limit stays at 5 ps.

### Model agreement with the extracted pump
With the extracted pump in the settling run, the model agreement rose from 15.4 to 29.7% at slow and from 12.0 to
24.3% at fast (first whole run with the drawn pump), against 20. The transistor response undershoots to about -570
ps as the model does, then returns faster and stalls twice, for about 0.2 us near -150 ps and again near -40 ps,
while vctrl stays within 1 mV of the lock voltage. The model, whose detector table holds the charge at 0, +-40 and
+-300 ps of skew at the lock voltage, decays smoothly.

The cause is the pump's dump node. While a source's pulse is off, its current flows into the dump node, which the
dump buffer (the second pump_ota with xm_dump_source) holds at vctrl. Each switching of a steering pair moves the
source node between the dump node and vctrl, so any offset of the dump node from vctrl adds charge to the cycle.
We measured it at slow on the extracted pump from the CI run's netlist, in hand runs of the detector deck with the
dump node brought out as a port:

- With the dump node held at vctrl by a source, the charge a cycle is steady from the second pulse on, within
  0.001 fC. Held 10 mV above vctrl, the node adds 0.52 fC a cycle at zero skew (52 fC/V). Left free over 60 cycles
  at -150 ps of skew, it rises to 9 mV within 30 ns and decays over hundreds of nanoseconds, and the charge
  follows it at 56 fC/V within 0.5 aC rms. The schematic pump gives 41 fC/V in the same run, so the drawn wiring
  on the source nodes adds about a third.
- The buffer is slow. With the pump idle, the node's move after a current step into it peaks at 30 ns, crosses
  zero at 200 ns and rings for about 1 us. After a step of vctrl it hardly moves for 40 ns, reaches the step at
  200 ns, overshoots by 40% at 300 ns and settles after about 1.5 us. The schematic pump's current-step response is
  within 0.7 mV of the extracted pump's, whose peak is 8.5 mV.
- In the settling run, rerun by hand with the dump node, the zero node and the pump's output current saved, the
  dump node lags vctrl by up to 72 mV while vctrl falls at 0.35 V/us, and by -39 mV on the way up. At 52 fC/V
  that is 3.7 fC at the worst edge, where the held table gives 15.3 fC. After the first 100 ns the charge at
  every edge is within 0.9 fC of the held table plus 52 fC/V times the node's offset (1.7 fC before, while vctrl
  is 0.1 V above the lock voltage, where the table was not taken).

The detector fit left the node free over its three counted cycles, so its table held a few millivolts of offset.
With the node held at vctrl the table reads 6 to 7% more charge at -300, -40, +40 and +300 ps. The pump's enable
also puts about 45 fC on vctrl 0.3 ns before the first counted edge, so vctrl stands 11 mV above the filter's
zero node there. The model started with its filter at rest at that vctrl, so its integrated charge was 11 mV too
high, and it pulled in about 40 ps faster over the first 100 ns.

#### Attempts
We replayed the model against the CI run's settling run at slow, with fits from the hand runs above, adding one
change at a time.

| Model | Agreement at slow |
|---|---|
| The CI bench's (five skews, dump node free in the fit) | 29.3% |
| Table at seven skews with the dump node held at vctrl | 23.3% |
| Plus the dump node moved by the net charge (current-step response, 52 fC/V) | 22.0% |
| Plus the dump node following vctrl (vctrl-step response) | 17.4% |
| Plus the start from the settling run's zero node | 10.1% |

The node's charge alone, with either response, changes little, because in the settling run the node's offset is
mostly its lag behind vctrl. What remains is the buffer's large-signal recovery: after the 72 mV excursion the
node comes back more slowly than its small-signal responses predict (45 mV against 33 mV at 0.41 us).

#### Fix
The model now carries the dump node (lacos.model.Dump): its rest offset, the charge per volt of offset, and its
two step responses, one value a reference period. The loop bench fits them at each corner (lacos.fits.fit_dump:
two pulsed runs at zero skew and two short runs of the idle pump), takes the detector table with the node held
at vctrl at nine skews (0, +-15, +-40, +-150 and +-300 ps), and starts the model from vctrl and the zero node at
the first edge of the settling run. The detector and dump fits took 4.6 to 7.2 minutes of wall time a corner on
a loaded machine, beside a settling run of about 18 minutes.

#### Result
The loop bench, run with `signoff sim` at one corner at a time on the extracted pump, reads the model agreement
below. Every other figure of the bench is the same as in the CI run, and the whole run has not been repeated.

| Corner | CI run | Now | Dump node sensitivity | Bench CPU |
|---|---|---|---|---|
| tt | 23.5% | 8.7% | 53.1 fC/V | 2031.7 s (CI 2286.1 s) |
| slow | 29.3% | 10.0% | 51.9 fC/V | 2262.5 s (CI 2358.0 s) |
| fast | 24.0% | 6.7% | 65.2 fC/V | 2193.9 s (CI 2432.4 s) |

The circuit fix would be a dump buffer well above the loop's bandwidth, so the node stays at vctrl as the
control voltage moves. That changes the drawn pump and every row that holds it, and it was not done here.

### Whole run over its 45 minutes
The first whole runs with the drawn pump took about 49 minutes of wall time. The sign-off starts the benches in
the order of their rows, so the loop bench, the longest, started about 15 minutes in, after the vco, pump, spur,
offset and window benches had used the cores, and the faults after it took about 10 more. Two changes were made after it,
each checked with `signoff sim` only; the whole run has not been repeated with them:

- The offset bench's step limit went from 5 to 10 ps. At fast with 8 mismatch samples the zeros moved by at most
  0.36 ps sample by sample, and the CPU time fell from 57 to 32 seconds a sample.
- The model bench runs its jitter estimate and its cold starts side by side, since they share no runs. This
  shortens the slow corner's model bench, which is also the longest rerun of the faults. The cold starts no longer
  print their own CPU time, which could not be told apart from the jitter runs beside them.

### Whole run of 78.8 minutes at commit 6ef3997
The CI run of commit 6ef3997 (the rebuilt pump amplifiers, the pumpamp bench, the filter set for the detector's
gain and the last TSPC stage on fb) took 78.8 minutes against 45, and failed on the pending row settle_zero_gap,
which it met. Its spec check of signoff/pfd.toml took 57.8 minutes, where neither that bench nor its block had
changed and the same check took 20.5 minutes in the next run. On this machine with nothing else running, `signoff
sim` gave the changed benches 1023 CPU seconds for the loop bench at slow (about 10 minutes of wall time, most of
it the settling run) and 327 for the model bench at slow, near the earlier runs' figures. The next clean-clone run
(commit 455af2e, with the settling run lengthened to 3.5 us) took 33.1 minutes. The slow run is put down to the
machine that day, which could not be checked from here. The 33.1-minute run was on an idle machine, with the
loop bench's settling run as its longest chain.

### Left as found in the final read
- The offset bench's deck (lacos/static.py, detector) and the loop bench's detector fit (lacos/fits.py,
  fit_detector) build nearly the same receivers, PFD and pump around a skew parameter. They differ in the filter,
  the divide-by-4 loads, the release of the PFD, the step and, since the loop's fit holds the pump's dump node at
  vctrl, the dump node, so joining them would move the loop's figures, and they were left apart until both can be
  rerun together.
- layout/merge_fingers.py reads device lines with a parser of its own beside lacos/netlist.py, because it must
  write the file back line for line.
- The offset bench's bracket deck still loads ref and fb with the 10 fF estimate for wire and the monitor's
  input, while its search deck holds the monitor itself behind 7 fF of wire. Both inputs carry the same load in
  either deck, so the zero should move little, but putting the monitor into the bracket deck moves the
  static_error figures and waits for a run at every corner. The two decks now share their sources, receivers
  and released PFD (lacos/static.py), with every deck's text unchanged.
- fits.fit_dump runs the pulsed pump at zero skew with the dump node at vctrl, which is also one of the
  detector fit's nine runs. Taking that charge from the detector fit would save one short transient a corner
  beside the settling run, off the bench's longest path, and couple the two fits, so both runs stay.
- The loop bench, the model bench and the full run assemble the block fits three ways: the first two run the
  pump, reset-delay and filter fits side by side, and the full run, outside CI, calls fits.fit_blocks.
- The pump's finger merge keeps Magic's order of drain and source, while the PFD's now takes the schematic's
  (layout/merge_fingers.py with the schematic and cell). Read from build/extracted/pump_merged.spice, at least 10
  of the pump's 55 joined devices have an even number of fingers with the schematic's source as their drain, so
  the kit's model puts the larger junction on the other side. The schematic form of the merge stops on the
  pump's dummies and split halves (24 extracted devices with no schematic instance), so the pump keeps the plain
  merge until it can take them. Its effect on the zero was not measured.

## Logic flow

### Clock pins blocked at the side edges
In the first run the pins sat on the left and right edges, with Metal3 pins. The detailed router left 4 Metal3
spacing violations between VDD and the clock nets fb4, clk_ref4 and pclk, at 1.06 um from the left edge and at
the right edge, and did not clear them in later iterations. Each of those pins lay in line with a Metal1 rail,
and the VDD shape in each violation is where that rail's via stack climbs to the ring at the side edge. The
pins were moved to the top and bottom edges, where the rails do not meet the ring, and the next run routed
with no violation.

### Routing time
The first complete run took 13.3 CPU minutes, of which 9.3 went to detailed routing and 1.8 to global routing
(1.5 minutes of it pin access). Each of the router's first iterations took about 2 CPU minutes on Metal2 shorts
and spacing errors scattered over the cells' pins, although global routing used only 22% of Metal2. With one
free site on either side of every cell the bench took 9.0 CPU minutes (detailed routing 5.8, global routing 0.9),
which is still more than the few minutes aimed at for a bench that runs beside the ngspice benches. Two free
sites took the flow alone from 8.8 to 7.7 CPU minutes, with two more router iterations, so one was kept.

## Full transistor run

### The full run stopped short of settling
The full run costs about 14 CPU seconds a nanosecond on one thread (8103 s for 580 ns at tt), so the 2.5 us that
the settling run takes would need about 9.7 CPU hours. The one recorded run was stopped at 580 ns so that it
would end in the time set aside for it. It covers the first swing through zero and the undershoot to -408 ps, and had not
settled (277 ps over its last eight cycles). No cheaper deck was tried, since the step is the oscillator fit's
own. `make fullrun` keeps 2.5 us as its default for a longer run.

### Oscillator below its fitted cubic in the full run
In the full run the tank runs a median 5.8 MHz below the cubic that the band fit gives at the same vctrl. Its error
falls 7.0 ps a cycle at the start against 7.9 in the settling run, it crosses zero 8 cycles later, and it ends its
span 10 mV higher in vctrl, which at 616 MHz/V is about the offset. The fit runs the oscillator alone on an ideal
100 uA bias into a fixed load, while the top level takes ib_vco from the bias block and drives the real dividers
and buffer. The offset is already there before the loop acts. In the recorded run's twin, with vctrl held at vmid
by the preset and the PFD reset, the tank ran at 15.7866 GHz from 3 ns on (read by hand from twin.dat) against the
fit's 15.7928 GHz at 0.6006 V, 6.4 MHz below once the 0.3 mV higher vctrl is allowed for. So the ripple on vctrl is
not its cause. The cause was not traced further, and no fix was made.

## Monitor

### Switches opened with their node high
The first line run stepped the code half a period before each measured edge, which in the receivers' inverted
sense is while the line's loaded nodes are high. Codes with bit 0 on then read up to 4 ps slow, and code 7 read
faster than code 6. A switch that opens with its node high leaves the bottom plate at ground, so the next fall
pushes it about 1 V below ground, the switch conducts as if its source were that plate, and the element loads the
falling edge. With the code moved while the reference is high (nodes a and c low), the same codes held still gave
steps within 0.3 ps of the held-code runs. Every bench and the logic now change the code in that half cycle.

### A sampler clocked from a NOR of its inputs lost its decisions
The first sampler clocked its StrongARM latch from a NOR of the two delayed edges and an inverter. The clock came
80 ps after the first edge, when both inputs were within 0.2 V of the rail, so the latch compared two nearly equal
voltages. Loaded unevenly by its own SR latch, it kept its last decision over a dead band of about 10 ps, and the
search at tt read 12.8 ps for a skew of 4.9 ps. The tail is now clocked by the two edges through two tail devices
in parallel, and inverters isolate the sense nodes from the latch. The same search read 4.0 ps.

### Decisions not settled when read at slow
At slow the sampler's output settled 0.4 ns after the edge and a control script reading 0.81 ns after the
reference edge took an unsettled decision, so the code on the pins did not follow the sampler. The last inverters
and the latch were made stronger, which brought the output to 0.34 ns after the edge, and the read moved to 1.05 ns
after the source edge, 0.15 ns before the loaded nodes rise at slow. A decision that is still between the rails
when read is a near tie, taken as the pins show it.

### Step tracks the MOS corner more than planned
The step is 0.82 ps at tt, 1.32 ps at slow and 0.54 ps at fast (schematic, no mismatch), which is +60% and -34%
against the plan's 30%. With 8 mismatch samples the worst monitor_error at slow was 7.87 ps against 8 before
the sampler's output was shortened, most of it this term on a static error of 12.6 ps, and 5.84 ps after. The step is set by the drive of the loaded stages, and the slow corner joins the ss
devices, 125 C and 1.14 V with MIM capacitance 10% up. A resistor-dominated stage would track the poly and MIM
corners instead, which move the same way at slow (about +25%), and it would need drivers four times larger. The
reading's error from the step is that fraction of the static error, so it is largest where the static error is.

### Lines mismatched by each transistor's length error
With 8 mismatch samples the first lines differed by up to 7.5 ps at mid code (sigma 2.5 ps at tt), and
monitor_error reached 9.1 ps at slow and 8.3 ps at fast in the same sample. The kit draws a 2 nm length error for
each transistor, 1.5% of the current at 0.13 um, and one draw serves all the fingers of a device. With about 300
ps through six stages and a 0.5 um input device, that alone gave a sigma of about 2 ps a line. The input buffer
went from 0.5/1 um to 2/2 um, and each transistor that times the rising edge is drawn as two or three separate
devices in parallel, so that the model averages their length errors as separate transistors in the layout
would. The sigma at mid code fell to
1.0 to 1.4 ps, and monitor_error to 3.1, 7.9 and 6.3 ps at tt, slow and fast (5.8 ps at slow after the
sampler's output was shortened).

### Decisions at slow settled after the code moved
At slow without mismatch the search at +3.79 ps read one step (0.82 ps) where the line alone gives three. The
sampler had called the delayed reference first, by 1.03 ps at its inputs, but early rose 0.57 ns after that edge:
0.3 ns for the latch to resolve so narrow a lead and 0.28 ns through the NOR latch (q rises a stage after qb) and
two output inverters. The control script had read the old level 0.5 ns after the edge and moved the code on it.
The bench could not see this, since the old level sat on a rail. Two changes tried first and not kept, two more
inverters before the sampler and precharge through two series pairs on every sense node, did not touch the
cause. early is now taken from qb through one inverter and the latch's series PMOS are three times wider, which
brings such a decision to early 0.15 ns sooner, and the bench compares each decision with the sampler's level
just before the next edge and names any that settled after the code moved.
