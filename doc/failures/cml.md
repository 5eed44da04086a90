# CML dividers, output buffer and converter

## Later divider stages did not divide

Stage 2 followed its 8 GHz clock or ran free near 20 GHz instead of dividing. Its NMOS clock switches got only about 0.2 Vppd differential, because a CML stage limited to 0.3 V single-ended by the base-collector rule was driving about 200 fF of switch gate through the coupling divider. An emitter follower in front of the coupling caps did not help, since its sink current slew-limited the falling edges.

We scaled the currents down stage by stage instead (0.6 mA a latch in stage 2 and 0.2 mA in stage 3), so each stage's switch gates are a light load on the stage before it. The cascade then divides at every corner and at slow and cold, and the dividers draw 5.8 mA in all.

## Coupling bias settled slowly

With 10 k clock bias resistors the last stage drifted by 30 ps a period for the first 2 ns. The feed resistors are now 5 k, and the bench measures from 1.5 ns.

## Converter stuck at slow and cold

A self-biased inverter with its feedback resistor across it had a gain near one at ss, 1.14 V and -40 C, so the CMOS output never switched. The input is now biased from a shorted replica inverter through 42 k, which removes the feedback load. At slow and cold the first stage still gives only about 2.2 and the converter output still does not switch. This is open.

## Output buffer headroom

At the slow and cold crossing, a swing of 0.6 Vppd, a 0.2 V tail and a base-collector forward voltage below 0.3 V could not all be met. The first cut keeps the base-collector and tail limits, and its swing falls short (see the figures).

## Output buffer swing with resistor loads

With 64 ohm loads the swing at 16 GHz stayed near 0.4 Vppd, and any resistor small enough to keep the collectors high at the slow-and-cold crossing also cut the swing below 0.6 Vppd. The resistor loads were replaced by a 1 nH centre-tapped coil (pi model, Q of 10) to vdda. The coil drops almost nothing at DC, so the collectors stay near vdda and the base-collector junctions keep their margin, while the coil resonates the 150 fF of converter load near 16 GHz. The freed margin was spent on drive: the pair went from 12 to 6 emitters and the coupling caps from 24 to 34 fF, and the base bias moved up to 0.12 V below vdda to hold the tail near 0.26 V at the slow-and-cold crossing.

With the oscillator driving it, the swing is 0.68 Vppd at the slow corner, where the oscillator itself gives only 0.83 Vppd at 14.4 GHz. The mirror gives a tail of about 10.5 mA at the slow corners against 11.8 mA at typical, because the tail runs at a lower drain voltage than its reference.

## Converter with a differential first stage

Two NMOS pairs with PMOS mirror loads, biased through 20 k from a divider and followed by inverters and a weak cross-coupled pair, switched at typical and fast with 50 to 52% duty. At the slow corners the mirror outputs swung only from about 0.3 to 0.8 V around a level that did not match the trip point of the following inverter, so the output stayed stuck. Longer devices and a lower gate bias did not fix it. The pair output needs a level that tracks the inverter trip point (or a self-biased second stage) before this version can replace the replica-biased inverters, which remain in place.
