# Pump, filter and bias failures

## Pump currents near zero
The first netlist drew 28 uA up and almost no down current. The bias diode had its drain and gate on an internal net and never saw the ibias pin, so the down sources were biased by leakage alone. The diode now sits on ibias itself.

## Replica amplifier offset
With the symmetrical OTA built from 1 um devices, the replica node settled 12 mV above vctrl at slow (16 mV after a first lengthening). Near 0.85 V the up source is close to triode, so 12 mV of drain difference between the main and replica sources gave 1.16% mismatch with no device mismatch at all. The cause was the NMOS output mirror of the OTA, whose output sat at vbp (about 0.58 V) while its diode sat near 0.3 V. We lengthened the loads and mirrors to 4 um and 8 um and stacked a diode-connected cascode on the NMOS mirror, so both halves see the same drain voltage. The systematic mismatch fell to 0.006% at tt and 0.03% at slow.

## Net charge with equal pulses
With equal 200 ps pulses at 0.6 V the pump first delivered -0.32 fC per cycle, about 6 ps of static error. The dump paths had one switch where the output paths had two, and the dump buffer carried the same 6 mV OTA offset, so each up and down source moved its large drain node at every transition. Copies of the enable switches, held on, were added to both dump paths, and the OTA fix above took the dump offset below 5 mV. The net charge is now 0.05 fC per cycle at 0.6 V at all three corners.

## Net charge at the low end of the window (open)
At vctrl = 0.35 V (tt) the net charge is +0.89 fC per cycle, about 18 ps of equivalent offset with 200 ps pulses. Run one at a time, the up pulse delivers 10.3 fC and the down pulse 8.5 fC, against 9.8 fC expected. The cause is not yet found. The PMOS steering and enable switches have only about 0.5 V of gate drive at this end. At 0.85 V the figure is -0.02 fC per cycle. This must be fixed before the offset bench is run across the window.

## Bias start-up at slow and cold
On a supply ramp at ss, 1.14/1.425 V and -40 C, the reference core settled with both transistors off. The dividers carried the whole current (about 40% of nominal) and the amplifier, whose input taps were then near 0.24 V, was off. The sense copy sank no more than the start-up resistor supplied, so the start-up device stayed nearly off. We moved the amplifier taps to three quarters of Vbe, doubled the sense copy and halved the sense resistor, so the sense node stays high until the core is near full current. The ramp now ends at 91 to 113 uA per output at tt, slow, fast and the slow-and-cold crossing.

## Window references over corners (open)
Without trim, vlo and vhi move with the HBT corner through Vbe. After centring, vhi is 0.764, 0.775 and 0.795 V at slow, tt and fast, and vlo is 0.410, 0.416 and 0.427 V. That is -2.3% at slow against the 2% band. At the slow-and-cold crossing vhi is 0.753 V (-3.4%) and vlo 0.405 V (-3.7%).
