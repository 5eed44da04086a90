# Lock-window comparators

The window block (circuits/window.sp) compares vctrl with four taps of the bias block's ladder. The outer pair, at
vlo 0.40 V and vhi 0.80 V, qualifies lock. The inner pair, at 0.50 and 0.70 V, is read once the loop has settled
and decides whether the band is accepted. Every comparator is continuous-time, so nothing clocked touches vctrl,
and vctrl sees only four gates.

Each comparator is a differential pair with diode loads and cross-coupled loads 1.25 times the diodes, followed by
a single-ended stage and two inverters. The taps at 0.70 and 0.80 V use NMOS pairs. The taps at 0.40 and 0.50 V use
PMOS pairs, because an NMOS pair has no tail headroom there at the slow-and-cold crossing, and a PMOS pair has none
at 0.70 V on a 1.14 V supply. The 10 uA of ib_window enters an NMOS diode, and every tail takes 5 uA from it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vctrl | input | loop filter node, gate load only |
| vlo, vlo_inner, vhi_inner, vhi | input | ladder taps, 0.40, 0.50, 0.70 and 0.80 V, gate load only |
| ibias | input | 10 uA sourced from vdd into the block (ib_window) |
| above | output | high while vctrl is above vhi |
| below | output | high while vctrl is below vlo |
| above_inner | output | high while vctrl is above vhi_inner |
| below_inner | output | high while vctrl is below vlo_inner |
| vdd, vss | supply | 1.2 V core supply and ground |

The outputs are full-swing CMOS on vdd, each sized for a logic input pin and its wire. The instance in the analog
top level (circuits/lacos.sp) is:

    xwindow vctrl vlo vlo_inner vhi_inner vhi ib_window above below above_inner below_inner vdd vss window

## Hysteresis

A side of the pair flips only once it carries 1.25 times the other side's current. In weak inversion this gives 2 n
Vt ln(1.25) of hysteresis. We measured 9 to 17 mV for the NMOS pairs. The PMOS pairs sit closer to moderate
inversion and gave 15 to 24 mV, except at the fast-and-hot crossing (ff, 1.26 V, 125 C), where they gave 7.3 to 10
mV. That is below the weak-inversion figure. We take it to be the drain-induced shift of the 2 um inputs, as on the
NMOS side before its inputs were lengthened, but have not proved it. With 4 um PMOS inputs the crossing gave 11 mV
and tt gave 28 mV (DC sweep by hand, no mismatch), so we kept 2 um and its smaller gate load. Ripple on vctrl in
lock is about 0.1 mV at the reference frequency, and the comparators respond in about 1 us, so the smallest
hysteresis is still far above anything that could chatter an output.

Hysteresis moves each assert point outwards by half its width. On each side the inner and outer comparators are the
same circuit with the same hysteresis, so the guard band between the highest accepted lock point and the point
where lock is lost does not depend on it. What it costs is the distance of the outer trip points from the locked
0.35 and 0.85 V rows, about 6 mV on the high side and 10 mV on the low side.

Long input devices are needed on the NMOS side. With 1 um inputs, the drain of the side that was off rose to near
vdd, and the drain-induced shift of that device cancelled most of the hysteresis (about 2 mV in place of 12 mV).
The inputs are 4 um long, and the PMOS inputs 2 um.

## Offset

The input pairs are 8 by 4 um (NMOS) and 8 by 2 um (PMOS), and the PMOS side's NMOS loads are 4 um long, so the
kit's mismatch gives about 1 mV (1 sigma) for the NMOS comparators and 1 to 2 mV for the PMOS ones. The offset is
the mid-point of a comparator's two trip points less its tap voltage, read at the instants of the two edges.

## Load on vctrl

The four input gates and the block's wire load vctrl with 0.23 to 0.34 pF over 0.35 to 0.85 V, about 7% of the 4.2
pF ripple capacitor. At tt on the schematic (the deck of lacos.fits.fit_window_load, run by hand at 15 voltages: AC
admittance at 1 MHz with the bias block's ladder and ib_window) the load is 232 fF at 0.35 V, 283 fF at 0.53 V, 304
fF at 0.60 V and 342 fF at 0.70 V, where the above_inner pair turns on, and 280 fF at 0.85 V. The loop and model
benches fit it at each corner at the lock voltage and add it to C2, and the settling run holds it as a capacitor on
vctrl. It takes about 1 deg of phase margin and moves the bandwidth by less than 1% (model bench, doc/failures.md,
Model). When a comparator switches, vctrl departs from its ramp by 38 to 178 uV (kick_uv, window bench, all
corners). This happens only when vctrl crosses a tap, never once a reference cycle.

## Window bench

The window bench (benches/window.py) ramps a source from 0.3 to 0.9 V and back at 0.3 V/ms. The source drives vctrl
through 100 kohm, and vctrl carries the loop filter cell. The comparators' delay then moves a trip point by less
than 0.5 mV. A DC sweep of the block at tt, run by hand, agreed within 0.4 mV. Each output is loaded with 5 fF of
pin and 5 fF of wire. The taps and ib_window come from the bias block itself, with 8 mismatch samples a corner, so
the trip points carry the ladder's spread as well as the comparators' offsets. The bench sets abstol to 100 pA,
because at the default 1 pA the solver lost a comparator edge in some samples once the bias core had its
transistor arrays.
The ladder's own error is judged by the bias bench.

| Figure | Meaning |
|---|---|
| trip_high_v | vctrl at which above asserts on the way up |
| trip_low_v | vctrl at which below asserts on the way down |
| trip_inner_high_v, trip_inner_low_v | the same for the inner pair |
| hysteresis_*_mv, hysteresis_least_mv | assert less release point of each comparator, and the least of the four |
| offset_*_mv | mid-point of the two trip points less the tap |
| kick_uv | largest step of vctrl at an output edge, against its local straight line |
| power_uw | static power from vdd, ib_window included |

## Results

From `signoff sim signoff/lacos.toml window` with 8 mismatch samples at each corner (schematic). The two crossings
were run with --at temp=-40 and --at temp=125. The offset column is the wider of mean plus and minus 3 sigma.

| Corner | trip_high_v | trip_low_v | trip_inner_high_v | trip_inner_low_v | Offset, 3 sigma | Least hysteresis | Power |
|---|---|---|---|---|---|---|---|
| tt | 0.808 max | 0.387 min | 0.705 to 0.708 | 0.485 to 0.491 | 7.3 mV | 11.3 mV | 68 uW |
| slow | 0.808 max | 0.388 min | 0.706 to 0.709 | 0.486 to 0.492 | 7.3 mV | 11.7 mV | 63 uW |
| fast | 0.808 max | 0.387 min | 0.704 to 0.707 | 0.486 to 0.492 | 7.5 mV | 10.0 mV | 75 uW |
| slow, -40 C | 0.807 max | 0.388 min | 0.704 to 0.707 | 0.486 to 0.492 | 7.3 mV | 9.1 mV | 63 uW |
| fast, 125 C | 0.810 max | 0.393 min | 0.706 to 0.709 | 0.491 to 0.497 | 7.7 mV | 7.3 mV | 73 uW |

The largest offset is the 0.50 V comparator's, and the same 8 draws set it at every corner. A second draw at tt
(--seed 11) gave at most 5.1 mV. The bench takes 8 to 14 CPU seconds a sample.
