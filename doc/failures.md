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

## CML dividers, output buffer and converter

### Later divider stages did not divide

Stage 2 followed its 8 GHz clock or ran free near 20 GHz instead of dividing. Its NMOS clock switches got only about 0.2 Vppd differential, because a CML stage limited to 0.3 V single-ended by the base-collector rule was driving about 200 fF of switch gate through the coupling divider. An emitter follower in front of the coupling caps did not help, since its sink current slew-limited the falling edges.

We scaled the currents down stage by stage instead (0.6 mA a latch in stage 2 and 0.2 mA in stage 3), so each stage's switch gates are a light load on the stage before it. The cascade then divides at every corner and at slow and cold, and the dividers draw 5.8 mA in all.

### Coupling bias settled slowly

With 10 k clock bias resistors the last stage drifted by 30 ps a period for the first 2 ns. The feed resistors are now 5 k, and the bench measures from 1.5 ns.

### Converter stuck at slow and cold

A self-biased inverter with its feedback resistor across it had a gain near one at ss, 1.14 V and -40 C, so the CMOS output never switched. The input is now biased from a shorted replica inverter through 42 k, which removes the feedback load. At slow and cold the first stage still gives only about 2.2 and the converter output still does not switch. This is open.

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

### Window references over corners (open)
Without trim, vlo and vhi move with the HBT corner through Vbe. After centring, vhi is 0.764, 0.775 and 0.795 V at slow, tt and fast, and vlo is 0.410, 0.416 and 0.427 V. That is -2.3% at slow against the 2% band. At the slow-and-cold crossing vhi is 0.753 V (-3.4%) and vlo 0.405 V (-3.7%).

## Reference receiver, PFD and TSPC divider: design failures

### PFD reset pulse three times too long

The first PFD merged rst into the reset path with a NOR of the two flip-flop outputs, two delay inverters loaded by a cap_cmim, a second NOR for rst and a final inverter. At tt the reset pulse came out near 350 ps against the 120 ps aim. Each gate of the loop cost 35 to 60 ps with its real fan-out, and the loop had seven transitions.

We moved rst into the flip-flops as its own stacked PMOS and parallel NMOS on the precharge node, so it no longer sits in the reset loop. The reset net is now driven straight by a NOR of the two dynamic output nodes, and the loop is three transitions long. A 2.2 fF cap_cmim on the reset net trims it. The pulse is now 136 ps at tt, 188 ps at slow and 98 ps at fast. No inverter delay stage is left, because the bare loop already reaches about 128 ps at tt.

### Complementary PFD outputs out of step

The upb and dnb paths use an always-on pass gate in place of the second inverter of the up and dn paths. With a 0.5 um NMOS and 1 um PMOS pass gate, upb crossed 8 ps ahead of up on the rising edge and 13 ps ahead on the falling edge. Shrinking the pass gate to 0.35 um and 0.7 um brought the worst skew to 3.5 ps at tt and under 3 ps at slow and fast.

### TSPC bench operating point at slow and cold

At the slow-and-cold crossing (ss, 1.14 V, -40 C) the tspcdiv bench stopped before its first step because the operating point did not converge. Gmin and source stepping both failed, and a .nodeset on the latch nodes did not help. The output latch of each divider floats while the clock is low, so only junction leakage fixes its level, and at -40 C that leakage is too small for the solver. The bench now sets rshunt to 1 Tohm, which gives every node a DC path and leaks about 1 pA, far below the junctions. The circuit is unchanged.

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
