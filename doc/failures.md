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
