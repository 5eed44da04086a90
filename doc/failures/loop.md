# Closed-loop failures

## Loop closed with ideal blocks first

The settling run was first closed with an XSPICE PFD and a behavioural pump (benches/loop/ideal.sp) around the
transistor filter and the behavioural oscillator. It locked from 448 ps to 5 ps in 3 us at tt. The pump and the
PFD were then put back on transistors one at a time with `--ideal`, and the reference receiver and bias last.

## Receiver start-up set the wrong starting error

The reference source was a pulse whose value at time zero is its low level, so the operating point charged the
receiver's coupling capacitor 0.4 V away from its running value. The receiver's edges then wandered for about
50 ns, the PFD saw a missing reference edge, and the settling run started 817 ps from lock with a large dip of
vctrl. The source is now a trapezoid that starts at its mean value, and the PFD is held reset until the
receiver has settled.

## Transistor run read a correction of the wrong sign

The first transistor run started 691 ps from lock and read a correction of -45 ps. The reference receiver
inverts, so the reference edges fell half a period away from where the bench placed them, and the PFD's first
event was a feedback edge. The bench now measures the receiver's edges in the twin run, moves the reference so
that the feedback lags it by 400 ps, and releases the PFD reset 0.3 ns before the first counted reference edge.
The run then starts 401 ps from lock and reads +6.1 ps at tt.

## Static phase error of 30 ps

The settling run locked, but held +32 ps between reference and feedback after 2.5 us, against 20 ps. A
transient of the PFD and pump alone, with both inputs through their own receivers and vctrl held at 0.6 V,
gave -2.24 fC a cycle with aligned inputs, so the loop settles about 26 ps late to cancel it. The pump alone
with ideal equal pulses gave +0.055 fC, so the charge comes from the PFD's output waveforms acting on the pump.
