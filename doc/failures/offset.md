# PFD and pump static offset

## Lock with the feedback 30 ps late
The closed loop locked with the feedback about 30 ps late at tt. On the offset testbench (two reference receivers, the PFD, the pump and the bias block, with vctrl held at 0.6 V) the net charge was zero at +26 ps of skew, and its slope was 87 uA against Icp = 50 uA. The pump alone, driven by ideal 200 ps pulses with 30 ps edges, was balanced to 0.05 fC.

We split the vctrl current into its up and down branches. At zero skew the down branch delivered 6.9 fC a cycle, as expected for its 136 ps pulse, while the up branch delivered only 4.7 fC. Replaying the PFD's own output waveforms into the pump from piecewise-linear sources gave the same -2.24 fC, so the PFD's timing was not at fault. Shifting up and upb by 15 ps changed nothing. The loss follows the shape of the switch gate waveforms.

There were three causes.

- The up and upb lines drive 12 um PMOS switch gates, three times the load of the 4 um NMOS switches on dn and dnb, from output inverters sized for 5 fF. The up edges took 60 to 80 ps and the pulses were nearly triangular.
- Each steering pair stops conducting near one rail (a PMOS pair when its gates rise past about 0.25 V, an NMOS pair when they fall past about 0.95 V). The charge that collects on the source node while both switches are off goes to whichever switch turns on next. The effective pulse therefore runs from the first edge of the switch that turns off to the first edge of the other, and any difference in edge shape between a signal and its complement moves charge. The pass-gate path gave upb and dnb slower edges than up and dn.
- The enable switches were a lone PMOS on the up side and a lone NMOS on the down side. At vctrl = 0.35 V the PMOS enable had 0.35 V of gate drive and sat in weak inversion, so the node between it and the steering switch floated from 0.1 to 0.56 V at each pulse and leaked for nanoseconds. This was the cause of the +0.89 fC seen at 0.35 V with equal pulses. The NMOS enable does the same near 0.85 V.

## Fixes
- Every enable switch in the pump, including the copies in the dump paths and the replica, is now a transmission gate of a 24 um PMOS and an 8 um NMOS.
- The up source is 60/8 um in place of 120/4 um, the same area for matching with half the drain capacitance. This cut the loss with 50 ps edges at 0.35 V from about 0.70 to 0.40 fC.
- The PFD output inverters are sized for the real switch loads (6/3 um on up and dn, 5/3.6 um on upb and dnb), with their pre-drivers and pass gates scaled up, and the same sizes are used on the down side so both flip-flops see equal loads. The outputs now have 10 to 90% edges near 40 ps.
- Weak cross-coupled inverters between up_i and up_t, and between dn_i and dn_t, align the complementary signals so that each pair switches with equal edges.

## Results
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

## Still open
- The zero is not yet within 3 ps at the ends of the window (up to +9.5 ps at slow and 0.85 V).
- The slope is still 1.3 to 1.9 times Icp. Part of it is the PFD itself. With the pump as its load, the PFD's pulse width difference grows by 62 ps for 40 ps of skew around zero, because the flip-flop that fired last resets sooner. The rest is the up source node, whose charge is not fully delivered within a 140 ps pulse. A longer reset pulse reduced this only slightly (from -0.96 to -0.80 fC at 0.6 V with a 228 ps pulse), so the reset delay was kept near 130 ps.
