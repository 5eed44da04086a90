# Static phase error monitor

The monitor (circuits/monitor.sp) reads the static phase error of the locked loop into the logic's MONITOR
register. The reference and the feedback each pass a small buffer into a delay line of switched loads. The
reference line takes the code mon_code[5:0] from the logic and the feedback line is held at mid code (32). A
sampler at the ends of the two lines says which delayed edge came first, and the logic's binary search
(rtl/lacos_monitor_sweep.sv) finds the largest code at which the delayed reference still leads. The reading is
that code less 32, times the nominal step of 0.82 ps, with no trim. It is the feedback's lag behind the reference
at the PFD inputs, the sign that the offset bench uses for its zeros, and it lies up to one step below the lag.

| Pin | Direction | Description |
|---|---|---|
| ref, fb | input | the PFD's input nets; the only load is one small inverter on each |
| code5 to code0 | input | mon_code[5:0] from the logic, 0/vdd |
| early | output | 1 while the delayed reference edge leads, to the logic's synchroniser |
| vdd, vss | supply | 1.2 V core |

## Design

Each line is six inverters. The first (2/2 um) is the only load on ref or fb, about 6 fF. Two loaded nodes,
a and c, fall on a rising input and are driven by equal 6/6 um inverters, which give about 0.4 ps per fF. The
inverter between them has long gates (0.26 um) for matching, since it reads the slowest edge, and the last
inverter gives the sampler sharp edges. Each transistor that times the rising edge is drawn as two or three
separate devices in parallel. The kit draws one 2 nm length error a device (1.5% of the current at 0.13 um), so
separate devices average it where the fingers of one device would not, and the lines then match to 1.0 to 1.4 ps
(sigma) at mid code.

A unit load is the smallest MIM capacitor (1.14 um square, 2 fF) below a 0.5 um switch to ground. Code bits 3 to
0 are binary (1, 2, 4 and 8 units) and bits 5 and 4 are decoded inside the block into three unary elements of 16
units. The carry at mid code, where every small reading falls, then swaps 15 binary units for one unary element,
as the carries at 16 and 48 do, and not all 31 units for one of 32. Every element but bit 0 puts half its units on node a and half on node c. The
feedback line is the same circuit with its switches tied to code 32, so the two lines match at mid code.

A switch must not open while its node is high. The bottom plate would then be pushed below ground at the next
fall, and the switch would conduct and load the node for that edge. The code therefore changes while the
reference is high and nodes a and c are low. The logic changes mon_code a clock-to-output delay after a rising
edge of clk_ref4, which follows a reference rising edge, so it changes in that half cycle, and it waits four
clk_ref4 cycles before it samples in any case.

The sampler is a StrongARM latch whose tail is clocked by the two delayed edges themselves through two tail
devices in parallel. It starts to resolve at the first edge while the later input is still low, and compares
the two inputs directly, with no clock delay or set-up time of its own to offset the reading. An earlier version
clocked the latch from a NOR of the two edges; by the time that clock arrived both inputs were near the rail and
the decisions were lost (doc/failures.md). The latch precharges while both inputs are low, through series PMOS
pairs stacked in opposite order on its two sides. Inverters pass its outputs to a NOR latch, which holds early
until the next decision. They keep the latch's state off the sense nodes, which would otherwise make the sampler
favour its last decision. early is taken from the latch's qb through one inverter, the shortest path from a win
of the reference, so that a narrow decision at slow settles about 0.4 ns after the edge.

| Part | Devices | Reason |
|---|---|---|
| input buffer | 2/2 um, the NMOS as two devices | matching, at about 6 fF on each PFD input |
| loaded stage drivers | 6/6 um, the NMOS as three devices | about 0.8 ps a unit with a 2 fF unit, and matching |
| reader of node a | 2/4 um at 0.26 um | matching on a slow edge |
| last inverter | 2/4 um | sharp edges into the sampler, which then resolves sooner |
| sampler input pair | two 2 um devices at 0.26 um a side | matching |
| switches | 0.5 um a unit | on-resistance a few ps against 2 fF |

The block has 116 transistors and 26 MIM capacitors. At tt it draws 0.36 mA (0.43 mW) at 500 MHz with code 32,
0.32 mW at slow and 0.46 mW at fast (a hand run of the block behind two receivers, schematic, supply current
averaged over four cycles), which is over the 0.3 mW aimed at. Most of it is the switched loads at mid code and
the current through the inverters that read the slow loaded nodes.

## Offset bench

The offset bench (benches/offset.py, doc/offset.md) finds the zero of net charge at 0.35, 0.60 and 0.85 V first.
It then runs one ngspice deck with a transient a voltage, the source skew set so that the skew at the PFD inputs
lands on that voltage's zero (the bracket's receiver offset taken out). The deck holds the sources, the receivers,
the PFD and the monitor on ref and fb, with 7 fF of wire on each. The pump's switch gates stand as 25 fF on each
PFD output, since the pump, its bias and the filter lie behind the PFD and do not reach the edges that the monitor
compares, and leaving them out halves the cost of the run.

Each transient settles for one reference cycle and then takes the six decisions of the search, one reference
cycle each (the bench is noiseless). We chose one transient with `stop when`, `alter` and `resume` over six
transients, since it runs the operating point and the settling cycle once. The control script stops 1.05 ns after
each source falling edge, reads early, moves the code sources (each behind 2 kohm, the logic's output) and
resumes. The bench then reads the decisions back from the code pins, which must step as a binary search does
and agree with the sampler wherever it had resolved, and reads the last decision 0.3 ns after the others.
A near tie, where the sampler had not reached a rail, is taken as the pins show and printed as a comment. So is a
decision whose level just before the next edge differs from the one read, which settled after the code moved.
The logic samples early many cycles after each code change, so such a decision would stand in the chip and is an
error of the bench's one cycle a decision. At 0.6 V codes 0 and 63 follow for a cycle each.

The bench prints:

| Figure | Meaning |
|---|---|
| monitor_error_ps | largest magnitude over the three voltages of the reading less the mean skew at the PFD inputs over the six decisions of the same transient |
| monitor_error_signed_ps | the same with its sign |
| monitor_reading_0p35_ps and so on | the reading at each voltage |
| monitor_skew_0p35_ps and so on | the measured static error that the reading is compared with |
| monitor_zero_shift_ps | skew at the PFD inputs at code 63 less that at code 0, at 0.6 V, which is how far the code moves the lock point |
| monitor_step_ps | mean delay a code of the reference line, (code 63 less code 0) / 63 |
| monitor_step_error_ps | largest step error (DNL) over the adjacent codes of the line run, signed |
| monitor_line_offset_ps | reference line less feedback line at code 32 |

The line run drives both lines of the block from one source through a receiver each at about 700 MHz and steps
the code through 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 62 and 63, a code a cycle. Those are both ends, both
sides of every binary and unary carry and the first binary steps, so the step error covers every carry but not
every code. A full sweep of 64 codes cost 70 CPU seconds at tt and was left out of the bench.

## Figures

Every figure is from the offset bench in the clean-clone CI run at commit 5bd60d1, with the default 8 mismatch
samples and the monitor as a schematic. The zeros come from the extracted PFD, pump and filter with the schematic
receivers, divider stage and bias block, and the search and line runs hold the schematic receivers and monitor
with the extracted PFD.

| Figure | tt | slow | fast |
|---|---|---|---|
| monitor_error (at most 8 ps) | 0.59 to 4.75 ps | 1.15 to 9.55 ps | 0.56 to 7.95 ps |
| monitor_error_signed | -4.75 to 1.66 ps | -9.55 to 7.10 ps | -4.62 to 7.95 ps |
| static error that the monitor read | 2.9 to 20.7 ps | 4.7 to 20.4 ps | 0.9 to 10.4 ps |
| monitor_zero_shift (within 0.5 ps) | -0.028 to -0.024 ps | -0.025 to -0.022 ps | -0.029 to -0.024 ps |
| monitor_step | 0.809 to 0.842 ps | 1.298 to 1.345 ps | 0.527 to 0.547 ps |
| monitor_step_error | 0.28 to 0.52 ps | 0.50 to 0.71 ps | 0.14 to 0.32 ps |
| monitor_line_offset | -0.82 to 3.30 ps (sigma 1.47) | -1.48 to 4.54 ps (sigma 2.04) | -0.82 to 2.53 ps (sigma 1.17) |
| CPU time of the whole bench | 68 to 85 s a sample | 71 to 98 s | 67 to 83 s |

monitor_error is missed at slow in 2 of 8 samples, both at the largest zeros, where the slow corner's long step
adds most of the error. An earlier run with the schematic PFD and the receiver copy on the feedback input read
within 3.13, 5.84 and 6.38 ps.

The nominal step of 0.82 ps is the tt step of the line without mismatch (0.825 ps, samples 0). The step is 57%
longer at slow and 35% shorter at fast, more than the 30% that the plan allowed, so the reading's error is largest
where the static error is large. The static error itself is over its own 5 ps target (static_error_monitor) in
most samples, which is the condition that the plan set for this budget. At slow 6 of the 24 search transients
named a decision that settled after the code moved (none at tt and fast), and their readings stand as the pins
followed them.

The two loaded nodes do not weigh a unit equally. Without mismatch at tt a unit on node a (bit 0 alone) adds
0.76 ps and a unit on node c about 1.1 ps, against a mean step of 0.825 ps. The steps into codes 2, 4 and 8, which
come to one unit on node c, are the longest (+0.22 to +0.31 ps), and the unary carries into codes 16, 32 and 48
are within 0.08 ps of the mean.

Without mismatch the readings at tt were 4.10, -4.92 and -6.56 ps against measured static errors of 4.93, -4.78
and -6.58 ps (monitor_error 0.83 ps). The whole bench took 77 CPU seconds a sample at tt with samples 0, beside
the loop bench, against 33 seconds before the monitor was added, on a less loaded machine. Run by hand beside the
loop bench, the search deck took 39 and the line run 13 CPU seconds at tt, so the monitor adds about 45 to 50 seconds
a sample, at or a little over the 45 that were planned for it.

The loop bench's transistor run holds the monitor at mid code in the whole top level. At tt (`signoff sim
signoff/lacos.toml loop --corner tt`, 31 CPU minutes with the final design) it drew 33.5 mW against 33.1 mW in the last whole run, with
no count error and 15.13 ps of correction, and its other figures were those of that run. slow and fast were not run
with the monitor in place.
