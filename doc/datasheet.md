# LACOS datasheet

LACOS multiplies a 484.375 to 500 MHz reference by 32 and delivers 15.5 to 16.0 GHz from a differential CML
buffer into the converter's clock input. It runs from a 1.5 V analog supply for the HBT blocks and a 1.2 V core
supply, each within 5%, from -40 to 125 C junction temperature. Every figure below names its source: the
schematic (hand-written subcircuits with junction areas and estimated wire loads), the model (fitted to the
blocks at the same corner), or an extracted layout. The charge pump is the drawn block (doc/pump_layout.md), and
every figure of a bench that holds it is from its extraction (capacitance only) with the other blocks as
schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref_in | input | reference, 0.8 Vpp from a 50 ohm source, AC coupled inside |
| b4 to b0 | input | band code from the logic, 0/vdd |
| rst | input | holds both PFD flip-flops reset while high |
| en | input | enables the charge pump while high |
| preset | input | ties vctrl to vmid while high |
| outp, outn | output | 16 GHz CML output into 100 ohm differential with 150 fF per side |
| clk_ref4 | output | reference divided by 4 for the logic, 121 to 125 MHz |
| fb4, fbq | output | feedback divide-by-4, Johnson q0 and q1, for the logic's counters |
| above, below | output | outer window comparators, vctrl above 0.80 V or below 0.40 V |
| above_inner, below_inner | output | inner window comparators, vctrl above 0.70 V or below 0.50 V |
| mon_code5 to mon_code0 | input | monitor delay code from the logic, 0/vdd, changed while the reference is high |
| early | output | monitor decision to the logic's synchroniser, 1 while the delayed reference edge leads |
| vdd | supply | 1.2 V core: reference receiver, PFD, pump, converter, TSPC dividers, bias |
| vdda | supply | 1.5 V analog: oscillator, CML dividers, converter input pairs, output buffer, bias |
| vss | supply | ground |

The analog top level is circuits/lacos.sp. The logic (rtl/, doc/logic.md) drives b4 to b0 (band), en (pump_en)
and preset, reads the window and divide-by-4 outputs, and holds the lock flag and the registers. It drives the
monitor's code and reads its early output (doc/monitor.md).

## Registers

The register port is APB-like on its own clock pclk (paddr[3:0], pwdata and prdata of 32 bits, pready always
high). Status reaches pclk through two-stage synchronisers qualified by valid bits.

| Address | Register | Bits | Field | Access |
|---|---|---|---|---|
| 0x0 | CTRL | 0 | start: restart the band search | write 1 |
| 0x0 | CTRL | 1 | monitor_start: run the monitor sweep | write 1 |
| 0x4 | STATUS | 0 | lock (low while no_ref is set) | read |
| 0x4 | STATUS | 1 | cal_done | read |
| 0x4 | STATUS | 2 | cal_fail | read |
| 0x4 | STATUS | 3 | lost_lock, sticky | read, write 1 to clear |
| 0x4 | STATUS | 4 | no_ref | read |
| 0x4 | STATUS | 12:8 | band | read |
| 0x8 | MONITOR | 5:0 | reading, two's complement steps of 0.82 ps (nominal, no trim), feedback lag positive | read |
| 0x8 | MONITOR | 8 | valid | read |

## Start-up

After reset the logic presets vctrl to vmid, sets the bank to 10000 and runs five successive-approximation
decisions on counts of the feedback at fvco/32, then counts the centre code and the neighbour on the side of
its error and keeps the nearer. It freezes the band, releases preset and enables the pump, waits 3 us for the
loop to settle and reads the inner window pair. A lock point outside 0.50 to 0.70 V moves the band one code and
starts again, and a third attempt ends in cal_fail. Lock is declared after two count windows within one count
with the outer pair inside, and lost after one window four counts out or an outer comparator outside. The band
never changes after lock until CTRL.start. doc/logic.md gives every window and wait in clk_ref4 cycles.

The cold start takes 22.3 us from reset to lock at every corner (model bench's cold start, model fitted to the
schematic blocks, `signoff sim` at tt and fast and a hand run at slow), against the 10 us stretch row. Most of
it is the neighbour check's two 4.1 us windows, which resolve 7.8 MHz a count.

## Lock window

The window block holds four continuous-time comparators with hysteresis on the bias block's ladder: an outer
pair at 0.40 and 0.80 V, which qualifies lock, and an inner pair at 0.50 and 0.70 V, which accepts the band.
Only the comparators' gates load vctrl (0.23 to 0.30 pF), and nothing clocked touches it. The trip points with
8 mismatch samples a corner are in doc/results.md (rows window_high, window_low and the project's window rows)
and in doc/window.md.

## Loop

| Parameter | tt | slow | fast | Source |
|---|---|---|---|---|
| Divide ratio | 32 | 32 | 32 | three CML and two TSPC divide-by-2 stages |
| Pump current over the window, mean (up and down) | 36.2 uA | 31.5 uA | 42.1 uA | pump bench, extracted pump, first mismatch sample |
| Loop filter | R 10 kohm, C1 73 pF, C2 4.2 pF | R and C at their wcs corners | R and C at their bcs corners | rppd and cap_cmim |
| PFD reset pulse | 138 ps | 191 ps | 97.7 ps | loop bench fit, schematic PFD, extracted pump |
| Oscillator gain at lock, 15.75 GHz | 616 MHz/V | 587 MHz/V | 643 MHz/V | loop bench fit, schematic |
| Lock voltage, 15.75 GHz | 0.532 V | 0.512 V | 0.592 V | loop bench fit, schematic |
| PFD and pump zero of net charge at lock, no mismatch | +1.5 ps | -0.6 ps | -2.0 ps | loop bench fit (feedback late), extracted pump |
| Static phase error over 0.35 to 0.85 V, 8 mismatch samples | 4.7 to 12.0 ps | 7.0 to 18.0 ps | 4.2 to 9.8 ps | offset bench, extracted pump |
| Reference spur | -87.6 dBc | -88.4 dBc | -88.6 dBc | spur bench, extracted pump |

Every figure in this table is from the last clean-clone CI run (`signoff run` on signoff/pump.toml and
signoff/lacos.toml); the README and doc/results.md give every row of that run. The static phase error misses the
specification's 10 ps at tt and slow (pending). The offset bench's step limit was widened from 5 to 10 ps after
that run, which moved the zeros by at most 0.36 ps at fast.

The pump current was set to 35 uA, below the plan's 50 uA, because the oscillator's gain near lock is about
600 MHz/V rather than 400 MHz/V. The closed-loop bandwidth then stays between 1.4 and 1.8 MHz.

## Divide-by-4 stages

The reference and the feedback each pass a tspcdiv4, a two-stage Johnson counter of TSPC flip-flops, before the
logic. Its outputs step through 00, 01, 11 and 10 as (q1, q0), one state a rising input edge, so q0 and q1 are
both a quarter of the input rate and q1 lags q0 by one input period. Every state lies on the count, so the
stage has no reset. Both stages are placed in circuits/lacos.sp.

| Port | Direction | Description |
|---|---|---|
| clk | input | 500 MHz from refrx (reference) or from the last tspcdiv (feedback) |
| q0 | output | clk_ref4 or fb4, buffered for about 5 fF of cell inputs and 10 fF of wire |
| q1 | output | ref_q1 or fbq, buffered and loaded as q0 |

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Gray sequence errors, both paths | 0 | 0 | 0 | johnson bench, schematic |
| q0 duty cycle, path farthest from 50 % | 49.4 % | 49.1 % | 49.5 % | johnson bench, schematic |
| q0 to q1 delay | 1.001 periods | 1.002 periods | 1.001 periods | johnson bench, schematic |
| Power of one stage | 19.7 uW | 17.5 uW | 22.6 uW | johnson bench, schematic |

Each figure is the worst of -40 and 125 C, from `signoff sim` of the johnson bench at each corner. Sequence
errors are counted over 23 steps of each path after 8 ns of start-up.

## Phase monitor

The monitor sits on the PFD's input nets and reads the static phase error through the MONITOR register. The
logic's binary search finds the largest code at which the delayed reference still leads, and the reading is
(code - 32) x 0.82 ps, the feedback's lag behind the reference, with no trim. doc/monitor.md describes the block.

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Reading less the static error, 8 mismatch samples (at most 8 ps) | 3.13 ps | 5.84 ps | 6.38 ps | offset bench, schematic monitor |
| Mean step | 0.825 ps | 1.321 ps | 0.539 ps | offset bench, schematic, no mismatch |
| Largest step error | 0.31 ps | 0.70 ps | 0.22 ps | offset bench, schematic, no mismatch |
| Move of the lock point from code 0 to 63 | 0.047 ps | 0.066 ps | 0.038 ps | offset bench, schematic monitor, 8 mismatch samples |
| Power at 500 MHz, code 32 | 0.43 mW | 0.32 mW | 0.46 mW | hand run, schematic |

## Logic

The logic (rtl/, doc/logic.md) runs on clk_ref4 (125 MHz at most), counts the feedback on fb4 and serves the
register port on pclk, timed at 100 MHz. It goes through the kit's stock OpenROAD flow by flow/run.sh, and the
routed design is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners one at a time, with a
5% derate on cells and nets.

| Figure | Value | Source |
|---|---|---|
| Standard cells, fill excluded | 2206 (384 flip-flops, 122 clock buffers) | flow bench, routed |
| Cell area, fill excluded | 40,278 um2 at 47% of the core | flow bench, routed |
| Die | 330.6 um square | flow bench, routed |
| Worst setup slack | 1.22 ns at slow (1.68 ns at fast) | flow bench, routed, flow's own extraction |
| Worst hold slack | 0.082 ns at fast (0.266 ns at slow) | flow bench, routed, flow's own extraction |
| Violations left by the detailed router | 0 | flow bench, routed |
| Self-checking bench failures | 0 | logic bench, RTL in Icarus around the model |

The flow figures are from `signoff sim signoff/lacos.toml flow`, twice with the same result; the logic bench's
is from the last clean-clone CI run. No GDS of the logic is kept, and the flow's own LVS is not run.

## Full transistor run

The closed loop with every analog block on transistors, started from the preset code and vmid with 400 ps of
phase error, is run outside CI by `make fullrun` at typical, since it costs about 14 CPU seconds a nanosecond on
one thread (doc/fullrun.md). Its one recorded run (extracted pump, other blocks schematic, before the monitor was
placed) stopped at its chosen 580 ns of the 2.5 us that the settling run takes, after 8103 CPU seconds, and had
not settled.

| Figure | Full transistor run | Settling run, same edges |
|---|---|---|
| Start error | +400.8 ps | +384.9 ps |
| Deepest undershoot | -407.9 ps | -436.4 ps |
| Error over the last eight cycles | 277.0 ps | 284.0 ps |
| vctrl at the end | 0.5208 V | 0.5107 V |
| Largest edge difference from the settling run | 53.2 ps | |
| Count | 32 at every feedback cycle | |

Its oscillator runs a median 5.8 MHz below the fitted tuning curve, already in the twin run before the loop acts,
for a reason not yet traced (full_run in signoff/pending).

## Performance

The table of every row of the specification and of the project's own rows, with the worst figure at each
corner and the run that made it, is doc/results.md. It is generated from the last whole `signoff run`.

## Plots

- doc/tuning_tt.png: oscillator tuning, all 32 codes at 0.35, 0.42, 0.60, 0.78 and 0.85 V, tt, vco bench (schematic).
- doc/lock_transient_tt.png: phase error and vctrl of the settling run at tt on the extracted pump, with the
  model's prediction of the same start (loop bench of the last clean-clone CI run, drawn by doc/plots.py).
- doc/fullrun_tt.png: phase error of the full transistor run at tt against the settling run's over the same
  580 ns (`make fullrun`, drawn by doc/plots.py).
- doc/pump_layout.png: the drawn charge pump, drawn by layout/plot.py from the GDS that layout/pump.py writes.
- doc/phase_noise_slow.png: output phase noise by source at slow and 16.0 GHz, model bench's jitter estimate
  from .noise device noise and simulated sensitivities (doc/jitter.md).
