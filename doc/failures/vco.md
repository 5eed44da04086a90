# Oscillator design failures

## Oscillation died at the slow corner on high codes

With 13.5 fF base coupling capacitors the base swing was about a third of the collector swing. At the slow corner (125 C, wcs HBT) with code 31 the kicked oscillation decayed to 0.08 Vppd within 8 ns. The loop gain at the lowest frequency, where the tank resistance is lowest, was just below one. We raised the coupling capacitors to 26 fF (4.2 um square), which restores a steady 0.73 Vppd or more on every code at slow.

## Base-collector junction above 0.3 V forward when cold

The larger base swing took the base-collector junction to 0.34 V forward at the fast corner and to 0.35 V at the slow-and-cold crossing, both on code 0 where the swing is largest. The base bias is one Vbe plus a resistor drop, and that drop was cut from 0.25 V to 0.18 V. The tail device was widened to 400 um to keep it near saturation on the lower emitter voltage. The worst case is now 0.26 V at fast and 0.25 V at slow-and-cold.

## Range too narrow for the corner spread

The first tuned range (14.80 to 16.68 GHz at typical) moved by minus 4.4% at slow and plus 4.6% at fast, which left the fast corner unable to reach 15.5 GHz at 0.5 V on code 31. The bank capacitors were scaled up by 15% and the fixed tank capacitor cut to match, giving 14.67 to 16.80 GHz at typical.

## Mid-code step twice the average

The step from code 15 to code 16 was 134 MHz against 53 MHz for the least significant bit. The switch off-capacitance does not scale with the bit weight, so the small bits switched too little. The bit capacitors were resized from measured single-bit steps, and the step at the major carry is now 57 MHz, close to its neighbours.

## Lock voltage walked 0.21 V with temperature

The first plate bias was a diode with a resistor under it. The diode ran at about 0.5 V of gate voltage, close to its zero temperature coefficient point, so the plate did not follow the varactor threshold at all. Two wide diodes in weak inversion replaced it. Their drift of about 1.2 mV/K also absorbs the drift of the junction capacitances in the tank. The walk at code 14 fell to 60 mV from -40 to 125 C, which still misses the 50 mV target. Most of what remains is between 27 and 125 C.

## Range fell 4% on the real loads

The first cut was centred on an estimate of 40 fF a side. With the first divider and the output buffer in place the whole range fell by about 4% rather than the expected 2.5%, so the divider and buffer inputs together act as roughly 70 fF a side at full swing. At slow, code 0 reached only 15.43 GHz at 0.70 V against the 16.0 GHz target. Cutting the fixed tank capacitor alone was not enough, because the corner spread between slow and fast is about 10% (mostly the MIM capacitor tolerance), and the range had to widen as well. The fixed capacitor was cut from 102 fF to 81 fF and every bank capacitor was enlarged by 15%, which gives 16.25 GHz at slow (code 0, 0.70 V) and 15.21 GHz at fast (code 31, 0.50 V).

## Oscillator gain below 300 MHz/V at the window edges

On the real loads, slow code 31 fell to 239 MHz/V between 0.78 and 0.85 V and fast code 31 gave 307 MHz/V between 0.35 and 0.42 V. The plate bias is built to drift with temperature to hold the lock voltage, so the tuning curve slides about 0.1 V down at the slow corner and up at the fast corner, and with two slices 0.3 V apart one edge always lost its slope. Spreading two slices to 0.45 V left a dip in the middle of the curve at slow on code 31. The varactor now has three slices a side on plates about 0.27 V apart, with the largest slice on the highest plate, and the total varactor width is 30% larger than in the first cut. Slow code 31 now gives 307 MHz/V at the high edge, and fast code 31 gives 410 MHz/V at the low edge.

## Transient abort with the highest plate near 1.29 V

One trial placed the top plate at 1.29 V (0.58 V above the lowest). At fast, code 0 and 0.35 V the first time step failed with a time step too small on a varactor gate node, so that point had no frequency. The upper plate resistor was shortened to put the top plate at 1.26 V, and the same point then ran normally. The cause inside the varactor model was not found, so the top plate should not be raised further without checking that point again.

## Tail current 2.1 mA

The tail device runs with about 0.16 V on its drain and so delivered 2.1 mA from a ratio of 25. The ratio was raised to 30 (480 um), which gives 2.52 mA at typical and 2.59 mA at fast. The PMOS copies were widened to 40 um so the plate copy still has about 0.19 V of headroom at slow with the higher top plate.

## Base-collector junction at 0.33 V with the larger tail

With 2.5 mA in the tail the swing at fast on code 0 grew to 2.0 Vppd and the base-collector junction reached 0.33 V forward. Lowering the base bias drop by 40 mV gained only 13 mV there and starved the tail at slow, so it was not kept. The base coupling capacitors were cut from 26 fF to 19 fF (3.6 um square) instead. The worst case is now 0.28 V at fast and 0.25 V at the slow-and-cold crossing, both on code 0 and counting the start-up overshoot. Slow code 31 still starts and holds 0.55 Vppd at 8 ns, because the larger tail current makes up for the weaker base drive.
