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

Each line is six inverters. The first (0.5/1 um) is the only load on ref or fb, about 2 fF. Two loaded nodes,
a and c, fall on a rising input and are driven by equal 6/6 um inverters, which give about 0.4 ps per fF. The
inverter between them has long gates (0.26 um) for matching, since it reads the slowest edge, and the last
inverter gives the sampler sharp edges.

A unit load is the smallest MIM capacitor (1.14 um square, 2 fF) below a 0.5 um switch to ground. Code bits 3 to
0 are binary (1, 2, 4 and 8 units) and bits 5 and 4 are decoded inside the block into three unary elements of 16
units, so the carry at mid code, where every small reading falls, is from 15 binary units to one unary element
with no binary weight behind it. Every element but bit 0 puts half its units on node a and half on node c. The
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
favour its last decision.

| Part | Devices | Reason |
|---|---|---|
| input buffer | 0.5/1 um | least load on the PFD's inputs |
| loaded stage drivers | 6/6 um, 3 fingers | about 0.8 ps a unit with a 2 fF unit |
| reader of node a | 2/4 um at 0.26 um | matching on a slow edge |
| last inverter | 2/4 um | sharp edges into the sampler, which then resolves sooner |
| sampler input pair | 4 um at 0.26 um | matching |
| switches | 0.5 um a unit | on-resistance a few ps against 2 fF |

The block has 100 transistors and 26 MIM capacitors. At tt it draws 0.33 mA (0.39 mW) at 500 MHz with code 32,
0.29 mW at slow and 0.42 mW at fast (hand run of the block with two receivers, schematic), which is over the
0.3 mW aimed at. Most of it is the switched loads and the crowbar current of the inverters that read them.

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
resumes. The script reads the decisions back from the code pins, which must step as a binary search does and
agree with the sampler wherever it had resolved, and reads the last decision 0.3 ns after the others would be.
A near tie, where the sampler had not reached a rail, is taken as the pins show and printed as a comment. At 0.6 V
codes 0 and 63 follow for a cycle each.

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

FIGURES_TO_FILL
