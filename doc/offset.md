# Static phase error and reference spur

Two command benches judge the PFD, the pump and the filter in lock. The offset bench (benches/offset.py) finds
the reference-to-feedback skew at which the pump delivers no net charge, which is where the loop settles, and
the spur bench (benches/spur.py) runs the same blocks in steady lock at that skew and turns the control ripple
at the reference frequency into a spur with the oscillator's simulated gain. The measurements are in
lacos/static.py, lacos/spur.py and lacos/measure.py, with their tests in tests/test_static.py and
tests/test_spur.py.

## Offset bench

A 500 MHz trapezoid source (0.8 Vpp, 80 ps edges, 50 ohm) feeds the reference receiver. The feedback comes from
the last TSPC divide-by-2 stage, as in the loop. Its 1 GHz clock is a pulse source (40 ps edges, 50 ohm) through two
inverters sized as the first stage's output buffers, so the clock has the edges that the first stage gives it. A
whole first stage at 2 GHz would add fifteen switching devices and a second divider state to set. The last stage's
latch floats while its clock is low, so its state is set by .ic, and the skew is the clock source's delay.

Each input carries what it carries in the loop besides the PFD: 7 fF of wire, 6 fF for the monitor's input
inverters and 8 fF for the divide-by-4 clock gates. The monitor and the rings stand as capacitance because the
rings need a starting state and cost a quarter of the run. The PFD drives the pump, fed by the bias block, and the
pump drives the filter with 20 fF of wire. A source holds vctrl at 0.35, 0.60 and 0.85 V in turn, so its current
is the pump's net output. The PFD is held reset until 0.3 ns before the first edge.

The receiver and the divider stage differ in delay by corner and sample, so a first transient at zero source skew
measures the skew at the PFD inputs, and the clock source's delay is moved by that amount before the bracket.

At each voltage two transients are run, with the feedback 10 ps early and 10 ps late. Each runs from the operating
point through two reference cycles of settling and the counted one, and stops 0.35 ns after the counted cycle
ends. The net charge into vctrl is integrated over that cycle, from half a period before its reference edge to
half a period after it, with a step limit of 5 ps. The skew of each transient is measured at the PFD inputs (rising crossings at vdd/2),
so a mismatch between the two paths moves the bracket but not the result. The zero of net charge is taken
from the straight line through the two points. All six transients are one ngspice run, the voltage and the skew
being parameters changed by alterparam.

We use these conventions:

- Skew is the feedback edge less the reference edge, so a late feedback is positive.
- Net charge is positive when the pump sources into vctrl.
- The zero is the skew at which the net charge is zero. A positive zero means the loop locks with the feedback
  late.

The charge must rise with skew, or the measurement fails as a swapped edge or sign. A zero outside the bracket is
bracketed again, with two more transients 10 ps either side of the source skew at which the first line crosses
zero, all such voltages in one more ngspice run. If the second zero still lies outside its bracket it is
extrapolated along the line, and the bench prints a comment saying so. It fails if the zero lies more than one
bracket width beyond it. The second bracket was added when a slow mismatch sample put the zero at 0.85 V 20 ps
beyond the first bracket, near -30 ps. A hand sweep of eight skews from -30 to +20 ps at tt and 0.60 V (schematic)
checked the line. Inside the bracket the points lie within 0.003 fC a cycle of the line through -10 and +10 ps, and
the two-point zero is 0.03 ps from a fit of five points. At +20 ps that line is 0.04 fC (0.7 ps) off and at -30 ps
0.07 fC (1.1 ps), so an extrapolated zero carries an error of the order of half a picosecond.

The bench prints:

| Figure | Meaning |
|---|---|
| static_error_ps | largest magnitude of the three zeros |
| static_error_signed_ps | the same zero with its sign |
| zero_0p35_ps, zero_0p60_ps, zero_0p85_ps | the zero at each control voltage |
| cpu_s | CPU time of the script and its ngspice run |

After the zeros the bench runs the phase monitor's search at each of them and its line run, and prints the
monitor's figures, which doc/monitor.md describes. The monitor reads the static error itself rather than the
bracket's imposed skew.

## Spur bench

The spur bench first finds the lock point for 16 GHz. The oscillator with its coil, first two dividers and
output buffer (as the vco bench drives it) is run at codes 0 and 31 at 0.6 V, the code for 16 GHz is predicted
from them, and that code is run at 0.5, 0.6 and 0.7 V. If 16 GHz lies outside those points the code moves by one,
at most three times. A quadratic through the three points gives the lock voltage and the oscillator's gain there.

Two bracketing transients at the lock voltage then give that corner's zero of net charge, as in the offset bench.
The benches share no results, so the spur bench finds its own.

The steady-lock run has the same reference and feedback paths, PFD, pump and filter, with the window comparators
and the bias block's taps on vctrl as in the analog top level, 20 fF of wire and 50 fF for the oscillator's varactor
channels. No source is on vctrl. It starts at the lock voltage (.ic on vctrl and the divider's latch, so the
filter's inner node starts there too) with the source skew that puts the PFD inputs at the zero, and runs ten
reference cycles. The component of vctrl at 500 MHz is taken
over the last four cycles after removing the drift, which is found from the mean of each cycle. The drift is the
charge on C2 relaxing into C1 with a time constant near 40 ns, and it reads 6 to 8 uV a cycle. The window
outputs must not move over the same cycles.

For a sinusoidal FM ripple of amplitude A at fref, narrow-band FM gives each sideband half the modulation index,
so

    spur_dbc = 20 log10(Kvco A / (2 fref))

The bench prints spur_dbc, ripple_uv (A), kvco_mhz_v, lock_v, zero_ps and cpu_s.

## Results

Every figure below is from the schematic. Each run is `signoff sim signoff/lacos.toml BENCH --corner CORNER`
with the options given.

| Corner | Run | zero at 0.35 V (ps) | zero at 0.60 V (ps) | zero at 0.85 V (ps) | static_error_ps | CPU |
|---|---|---|---|---|---|---|
| tt | --samples 0 | +6.41 | +0.86 | -0.12 | 6.41 | 63 s |
| slow | --samples 0 | +5.78 | +0.94 | +4.56 | 5.78 | 66 s |
| fast | --samples 0 | +6.05 | +1.05 | -1.64 | 6.05 | 57 s |

With mismatch (--samples 8 -j 2) the zeros spread far more than they move between corners:

| Corner | static_error_ps | static_error_signed_ps | sigma of a zero | over 10 ps | over 5 ps | CPU a sample |
|---|---|---|---|---|---|---|
| tt | 2.28 to 12.03 | -3.94 to +12.03 | 4.4 to 5.0 ps | 2 of 8 | 4 of 8 | 64 to 70 s |
| slow | 3.06 to 16.79 | -4.31 to +16.79 | 5.3 to 6.6 ps | 2 of 8 | 5 of 8 | 62 to 72 s |
| fast | 3.13 to 10.20 | -4.68 to +10.20 | 3.4 to 3.8 ps | 1 of 8 | 4 of 8 | 53 to 65 s |

In each sample the three voltages move together, and the worst sample is sample 4 at every corner. The
locked static_error row (10 ps) and the project's static_error_monitor row (5 ps) are missed on the schematic,
and both stay pending until the PFD and pump are changed. In 8 of the 24 samples at least one zero lay outside
the bracket and was extrapolated, by up to 7.4 ps beyond its end. The receivers' mismatch moves the bracket as
measured at the PFD by up to 7 ps (-17.27 and +2.73 ps in slow sample 8), which accounts for part of that.

| Corner | Code | lock_v (V) | kvco_mhz_v | zero_ps | ripple_uv | spur_dbc | CPU |
|---|---|---|---|---|---|---|---|
| tt | 10 | 0.5552 | 645.8 | +3.21 | 114.32 | -82.64 | 96 s |
| slow | 3 | 0.6394 | 593.3 | +0.55 | 134.60 | -81.95 | 101 s |
| fast | 20 | 0.5687 | 660.5 | +2.53 | 95.89 | -83.97 | 100 s |

The spur is about 40 dB inside its -42 dBc row and its -45 dBc stretch row. At tt the steady-lock run with a
1 ps step in place of 5 ps gave 114.24 uV against 114.32 uV, and a relative tolerance of 1e-4 gave the same
114.31 uV, so the step does not set the figure.

On the extracted pump the zeros spread further. The figures below are from the clean-clone CI run (`signoff
run`, 8 mismatch samples a corner, the pump's extraction with its fingers joined, the PFD as above), at a 5 ps
step limit. Failure notes give the causes and the attempts.

| Corner | zero at 0.35 V (ps) | zero at 0.60 V (ps) | zero at 0.85 V (ps) | static_error_ps |
|---|---|---|---|---|
| tt | +2.3 to +11.9 | -7.0 to -0.3 | -12.0 to -2.7 | 4.7 to 12.0 |
| slow | -0.4 to +12.5 | -11.2 to -1.6 | -18.0 to -3.2 | 7.0 to 18.0 |
| fast | +2.4 to +9.8 | -4.2 to +1.3 | -8.1 to -1.4 | 4.2 to 9.8 |

The extraction tilts the zero with the control voltage, positive at 0.35 V and negative at 0.85 V, and mismatch
spreads each zero by about 4 ps (sigma). The locked static_error row is missed at tt and slow, and the project's
5 ps row in 20 of 24 samples. After that run the step limit went from 5 to 10 ps, which at fast moved the zeros by
at most 0.36 ps sample by sample and halved the CPU time (32 against 57 seconds a sample).

## Schematic and extracted blocks

The first tables above are from the schematic pump with its estimated wire loads. The pump is now drawn, and
signoff puts its extraction in place of the schematic in both benches, since both list the pump among their cells.
Both benches take every block from signoff's netlist and probe no node inside the pump. The PFD, receiver, divider
stage, filter, bias block and window remain schematics. The spur in the clean-clone CI run, on the extracted pump,
was -87.6, -88.4 and -88.6 dBc at tt, slow and fast.

The tables above predate the real feedback path and the rebuilt PFD. Their figures on both benches are in
doc/failures.md (Feedback edge from a copy of the reference receiver, and PFD rebuilt for matching).

## Drawn PFD, pump and filter

The PFD and the filter are now drawn as well, and both benches simulate all three extractions, with the real
feedback path and the rebuilt PFD. The figures below are from the clean-clone CI run at commit 5bd60d1 (8 mismatch
samples a corner).

| Corner | zero at 0.35 V (ps) | zero at 0.60 V (ps) | zero at 0.85 V (ps) | static_error_ps | over 10 ps | over 5 ps | CPU a sample |
|---|---|---|---|---|---|---|---|
| tt | -7.1 to +3.2 | -6.3 to +5.7 | -5.5 to +20.7 | 2.9 to 20.7 | 5 of 8 | 7 of 8 | 68 to 85 s |
| slow | -1.6 to +12.2 | -3.5 to +17.9 | -19.3 to +20.4 | 4.7 to 20.4 | 4 of 8 | 7 of 8 | 71 to 98 s |
| fast | -5.6 to +0.1 | -4.0 to +3.0 | -4.1 to +10.4 | 0.9 to 10.4 | 1 of 8 | 5 of 8 | 67 to 83 s |

The worst zeros are at 0.85 V, where the pump's steering pairs and the dump buffer's offset, acting on the up
source in triode, set most of the spread (failure notes, Steering switches' share at the window ends). The
locked static_error row is missed at every corner and the project's 5 ps row in 19 of 24 samples. The spur in the
same run is -84.9, -87.6 and -86.4 dBc at tt, slow and fast, with zeros of -0.7, +6.8 and -1.6 ps in its steady
lock (no mismatch).
