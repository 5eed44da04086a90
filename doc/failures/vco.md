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
