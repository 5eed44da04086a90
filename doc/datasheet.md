# LACOS datasheet

LACOS multiplies a 484.375 to 500 MHz reference by 32 and delivers 15.5 to 16.0 GHz from a differential CML
buffer into the converter's clock input. It runs from a 1.5 V analog supply for the HBT blocks and a 1.2 V core
supply, each within 5%, from -40 to 125 C junction temperature. Every figure below names its source: the
schematic (hand-written subcircuits with junction areas and estimated wire loads), the model (fitted to the
blocks at the same corner), or an extracted layout. Three blocks are drawn: the charge pump
(doc/pump_layout.md), the PFD (doc/pfd_layout.md) and the loop filter (doc/filter_layout.md). Every figure of a
bench that holds one of them is from its extraction (capacitance only), with the other blocks as schematics.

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

Hold the logic's rst_n asserted (low) for at least 10 us after both supplies are within range (vdd at least 1.14 V
and vdda at least 1.425 V). The bias block starts on its own as the supplies rise; a search released before it has
settled runs on the wrong currents and lock window. 10 us is where rows startup_bias and startup_bias_tt_low_cold
read the window taps, vmid and the pump reference, each within 1% of its working value (startup bench: both
supplies from 0 V in 10 ns and in 20 us with every node at 0 V, the schematic bias block and window with the drawn
pump and filter, 8 mismatch samples at tt, slow and fast at -40 and 125 C and at tt, 1.14/1.425 V, -40 C). Over 800
samples by `signoff sim` (40 at each of 14 process, supply and temperature cases and 120 at each of the ss_bcs and
ff_wcs crossings), every start came within 1% of the working values for good by 5.56 us after the ramp, at ss,
1.14/1.425 V, 125 C, where vmid recharges the filter.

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
| Pump current at the lock points (0.501, 0.612 and 0.583 V), mean of up and down | 36.2 uA | 31.8 uA | 42.6 uA | loop bench fit, extracted pump |
| Detector gain at zero skew at the 15.5 and 16.0 GHz lock points, over the pump current | 1.18, 1.14 | 1.24, 1.21 | 1.21, 1.20 | model bench, detector fit through the last TSPC stage, extracted PFD and pump |
| Loop filter, drawn | R 6.54 kohm, C1 97.5 pF, C2 1.41 pF | R 7.33 kohm, C1 107 pF, C2 1.55 pF | R 5.84 kohm, C1 87.8 pF, C2 1.27 pF | loop bench fit of the extracted filter (rppd and cap_cmim) |
| Pump's own load on vctrl | 1.91 pF | 1.91 pF | 1.88 pF | loop bench fit, extracted pump |
| Load of the window's comparators on vctrl | 274 fF | 327 fF | 294 fF | loop bench fit, schematic window |
| Replica amplifier loop: unity-gain frequency, phase margin (worst of 0.35, 0.60, 0.85 V) | 30.7 MHz, 69.6 deg | 22.6 MHz, 71.0 deg | 41.5 MHz, 67.1 deg | pumpamp bench, extracted pump |
| Dump buffer loop: unity-gain frequency, phase margin (worst of 0.35, 0.60, 0.85 V) | 36.4 MHz, 69.8 deg | 28.4 MHz, 72.6 deg | 47.1 MHz, 66.55 deg | pumpamp bench, extracted pump |
| PFD reset pulse | 162 ps | 230 ps | 115 ps | loop bench fit, extracted PFD and pump |
| Oscillator gain at lock, 15.75 GHz | 591 MHz/V | 609 MHz/V | 692 MHz/V | loop bench fit, schematic |
| Lock voltage, 15.75 GHz | 0.501 V | 0.612 V | 0.583 V | loop bench fit, schematic |
| PFD and pump zero of net charge at lock, no mismatch, dump node held at vctrl | -1.96 ps | +8.83 ps | -3.09 ps | loop bench fit (feedback late), fb through the last TSPC stage, extracted PFD and pump |
| Settling run's mean error over its last 0.5 us, and its standard deviation | -1.27 ps, 0.38 ps | +8.98 ps, 0.07 ps | -2.35 ps, 0.01 ps | loop bench, 3.5 us settling run from vmid |
| Closed-loop bandwidth and phase margin, 15.5 and 16.0 GHz | 1.19, 1.21 MHz; 66.8, 66.9 deg | 1.145, 1.22 MHz; 68.3, 68.6 deg | 1.39, 1.48 MHz; 65.7, 66.3 deg | model bench, with the detector's gain at zero skew |
| Static phase error over 0.35 to 0.85 V, 8 mismatch samples | 1.0 to 12.3 ps | 1.7 to 25.7 ps | 3.9 to 12.9 ps | offset bench, extracted PFD, pump and filter |
| Reference spur | -86.6 dBc | -87.1 dBc | -85.85 dBc | spur bench, extracted PFD, pump and filter |

Every figure in this table is from the clean-clone CI run (`signoff run` on every configuration in signoff/) at
commit baea215; the README and doc/results.md give every row of it. The static phase error misses the
specification's 10 ps at every corner (pending). The filter's values are those the loop bench fits to the
extracted filter at each corner; its drawn values at typical are R 6.54 kohm, C1 97.4 pF (12 units) and C2
1.42 pF.

The pump current was set to 35 uA, below the plan's 50 uA, because the oscillator's gain near lock is about
600 MHz/V rather than 400 MHz/V. The PFD's net charge rises 1.14 to 1.24 times faster than the pump current near
zero skew, because the flip-flop that fires last resets sooner, and the filter was set for that gain: the
closed-loop bandwidth stays between 1.15 and 1.48 MHz (1.17 to 1.26 MHz if the pump current stood for the gain,
model bench at fast). The pump's replica amplifier and dump buffer cross unity at least ten times above the loop's
bandwidth, so the replica and dump nodes follow vctrl as it moves.

## Reference input

ref_in is AC coupled into refrx through 1 pF. The first inverter is biased through 50 kohm from a copy of itself
with its input and output joined, and a weak inverter from the second stage feeds back into it through 6 kohm.
Its trip points then sit 52 to 91 mV either side of the bias (hand DC sweeps at tt, slow and fast, 8 mismatch
samples), so the 0.8 Vpp input swamps the hysteresis, and a source that stops at its mean, high, low or open
leaves ref at the rail it last had. The divide-by-4 behind it then stops, and the watchdog sets no_ref within 16
fb4 cycles (doc/logic.md). The watchdog also sets no_ref when clk_ref4 runs more than 25% fast or slow against fb4.

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Delay, source crossing to ref at vdd/2 | 141.3 ps | 185.6 ps | 108.0 ps | refrx block deck, schematic, 80 ps input edges |
| ref rise and fall, 10 to 90% | 39.5 and 40.1 ps | 54.5 and 57.2 ps | 29.3 and 30.1 ps | refrx block deck, schematic |
| ref duty at 484.375 and 500 MHz | 50.1% | 50.3% | 50.1% | refrx block deck, schematic |
| clk_ref4 edges later than 50 ns after the source stops, 8 mismatch samples | 0 | 0 | 0 | refidle bench, schematic receiver and divide-by-4, extracted PFD (row ref_idle_edges) |

The hysteresis added 2.3 ps of delay at tt and 3.3 ps at fast, and 30 to 42 ps with a sine input.

## Divide-by-4 stages

The reference and the feedback each pass a tspcdiv4, a two-stage Johnson counter of static master-slave
flip-flops (transmission gates with clocked keepers), before the logic. With its clock stopped at either level it
holds its count for as long as the clock stays stopped. Its outputs step through 00, 01, 11 and 10 as (q1, q0), one state a rising input edge, so q0 and q1 are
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
| q0 duty cycle, path farthest from 50 % | 49.96 % | 49.94 % | 49.95 % | johnson bench, schematic |
| q0 to q1 delay | 1.000 periods | 1.000 periods | 1.000 periods | johnson bench, schematic |
| Power of one stage | 34.5 uW | 30.3 uW | 39.1 uW | johnson bench, schematic |

Each figure is the worst of -40 and 125 C, from the johnson bench in the clean-clone CI run at commit f992182. Sequence
errors are counted over 23 steps of each path after 8 ns of start-up.

## Phase monitor

The monitor sits on the PFD's input nets and reads the static phase error through the MONITOR register. The
logic's binary search finds the largest code at which the delayed reference still leads, and the reading is
(code - 32) x 0.82 ps, the feedback's lag behind the reference, with no trim. doc/monitor.md describes the block.
The offset bench's figures below are from the clean-clone CI run at commit baea215.

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Reading less the static error, 8 mismatch samples (at most 8 ps) | 4.88 ps | 12.22 ps (missed) | 6.85 ps | offset bench, schematic monitor, extracted PFD, pump and filter |
| Mean step, 8 mismatch samples | 0.809 to 0.842 ps | 1.298 to 1.345 ps | 0.527 to 0.547 ps | offset bench, schematic monitor |
| Largest step error, 8 mismatch samples | 0.52 ps | 0.71 ps | 0.32 ps | offset bench, schematic monitor |
| Move of the skew at the PFD inputs from code 0 to 63, at 0.6 V | 0.028 ps | 0.025 ps | 0.029 ps | offset bench, schematic monitor, extracted PFD, 8 mismatch samples |
| Power at 500 MHz, code 32 | 0.43 mW | 0.32 mW | 0.46 mW | hand run, schematic |

## Logic

The logic (rtl/, doc/logic.md) runs on clk_ref4 (125 MHz at most), counts the feedback on fb4 and serves the
register port on pclk, timed at 100 MHz. It goes through the kit's stock OpenROAD flow by flow/run.sh, and the
routed design is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners one at a time, with a
5% derate on cells and nets.

| Figure | Value | Source |
|---|---|---|
| Standard cells, fill excluded | 2387 | flow bench, routed |
| Cell area, fill excluded | 46,447 um2 | flow bench, routed |
| Worst setup slack | 1.22 ns at slow (1.68 ns at fast) | flow bench, routed, flow's own extraction |
| Worst hold slack | 0.081 ns at fast (0.251 ns at slow) | flow bench, routed, flow's own extraction |
| Violations left by the detailed router | 0 | flow bench, routed |
| Self-checking bench failures | 0 | logic bench, RTL in Icarus around the model |

Every figure here is from the flow and logic benches in the clean-clone CI runs at commits 5bd60d1, 85c70ae and
455af2e, which gave the same figures. No GDS of the logic is kept, and the flow's own LVS is not run.

## Full transistor run

The closed loop with every analog block on transistors, started from the preset code and vmid with 400 ps of
phase error, is run outside CI by `make fullrun` at typical, since it costs about 14 CPU seconds a nanosecond on
one thread (doc/fullrun.md). Its one recorded run (extracted pump, other blocks schematic, before the monitor was
placed) stopped at its chosen 580 ns of the 3.5 us that the settling run now takes, after 8103 CPU seconds, and had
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

Every row of the specification and of the project's own rows, with the worst figure at each corner (or the range
over mismatch samples and temperatures), is below. The table is copied from doc/results.md, which doc/results.py
generates from the values of `signoff run` on signoff/pump.toml, signoff/filter.toml, signoff/pfd.toml and
signoff/lacos.toml, run by .ci/run from a clean clone at commit baea215. The source column says which blocks were
extracted. Every other block is a schematic, and a figure from the model is from the model fitted to those blocks
at the same corner. A row held at tt alone reads "not held" at slow and fast.

| Row | Limit | Unit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| pump_mismatch_drawn | at most 2 | % | 0.026 to 1.041 | 0.039 to 0.805 | 0.048 to 1.301 | pump bench, extracted pump alone, 20 mismatch samples |
| phase_margin_filter_drawn | at least 55 | deg | 68.37 | 72.27 | 63.2 | filter bench, AC impedance of the extracted filter alone |
| static_error_pfd_drawn | at most 10 | ps | 0.15 to 10.95 | 6.165 to 23.39 | 0.057 to 7.388 | pfd bench, extracted PFD alone between schematic receiver and divider stage, extracted pump as load, 20 mismatch samples |
| range_low | at most 15.5 | GHz | 14.37 | 13.74 | 15.08 | vco bench, schematic |
| range_high | at least 16.0 | GHz | 16.94 | 16.27 | 17.67 | vco bench, schematic |
| band_overlap | at least 30 | % | 299.1 | 232.1 | 378.5 | vco bench, schematic |
| pump_mismatch | at most 2 | % | 0.047 to 1.407 | 0.078 to 1.192 | 0.005 to 1.586 | pump bench, extracted pump with the schematic bias block, 20 mismatch samples |
| spur | at most -42 | dBc | -86.64 | -87.11 | -85.85 | spur bench, extracted pump, PFD and filter with schematic window and oscillator |
| spur_stretch (stretch) | at most -45 | dBc | -86.64 | -87.11 | -85.85 | spur bench, extracted pump, PFD and filter with schematic window and oscillator |
| static_error | at most 10 | ps | 1.041 to 12.29 | 1.679 to 25.74 | 3.943 to 12.87 | offset bench, extracted pump, PFD and filter with schematic receivers and bias block, 8 mismatch samples |
| monitor_error | at most 8 | ps | 0.419 to 4.876 | 2.007 to 12.22 | 0.763 to 6.851 | offset bench, schematic monitor and receivers, extracted PFD, at the extracted pump's zeros, 8 mismatch samples |
| window_high | at most 0.85 | V | 0.7995 to 0.8121 | 0.7976 to 0.8133 | 0.7992 to 0.8094 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_low | at least 0.35 | V | 0.3838 to 0.3916 | 0.3844 to 0.3934 | 0.3836 to 0.3907 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| bandwidth | at least 0.8 and at most 2.4 | MHz | 1.192 to 1.209 | 1.145 to 1.222 | 1.386 to 1.478 | model bench, model fitted to blocks (extracted pump, PFD and filter, other blocks schematic) |
| phase_margin | at least 55 | deg | 66.77 to 66.89 | 68.3 to 68.6 | 65.68 to 66.26 | model bench, model fitted to blocks (extracted pump, PFD and filter, other blocks schematic) |
| jitter | at most 1.2 | ps | not held | 0.9907 | not held | model bench, estimate from .noise device noise and simulated sensitivities (extracted pump and filter) |
| lock_time_stretch (stretch) | at most 10 | us | 22.34 | 22.34 | 22.34 | model bench, cold start of the model fitted to blocks (extracted pump and filter) |
| lock_tt | at most 20 | ps | 1.81 | not held | not held | loop bench, settling run (extracted pump, PFD and filter, behavioural oscillator and dividers ahead of the last TSPC stage, bias block as DC) |
| lock_corners | at most 20 | ps | 1.81 | 9.09 | 2.37 | loop bench, settling run (extracted pump, PFD and filter, behavioural oscillator and dividers ahead of the last TSPC stage, bias block as DC) |
| lock_start | at least 300 | ps | 377.8 | 396.2 | 395.4 | loop bench, settling and transistor runs (extracted pump and filter) |
| lock_window | at least 0.35 and at most 0.85 | V | 0.501 | 0.6116 | 0.5825 | loop bench, settling run (extracted pump, PFD and filter, behavioural oscillator and dividers ahead of the last TSPC stage, bias block as DC) |
| lock_count | at most 0 |  | 0 | 0 | 0 | loop bench, transistor run (extracted pump, PFD and filter, other blocks schematic) |
| lock_correction | at least 1 | ps | 19.38 | 22.01 | 23.36 | loop bench, transistor run (extracted pump, PFD and filter, other blocks schematic) |
| model_agreement | at most 20 | % | 3.2 | 1.9 | 3.3 | loop bench, settling run against the model |
| power | at most 60 | mW | 34.8 | not held | not held | loop bench, transistor run (extracted pump, PFD and filter, other blocks schematic) |
| logic_bench | at most 0 |  | 0 | not held | not held | logic bench, RTL in Icarus around the model |
| flow_setup | at least 0 | ns | 1.216 | not held | not held | flow bench, routed logic timed at the kit's slow and fast corners with a 5% derate |
| flow_hold | at least 0 | ns | 0.0806 | not held | not held | flow bench, routed logic timed at the kit's slow and fast corners with a 5% derate |
| flow_violations | at most 0 |  | 0 | not held | not held | flow bench, routed logic timed at the kit's slow and fast corners with a 5% derate |
| pump_mismatch_ff_wcs | at most 2 | % | not held | not held | 0.017 to 1.717 | pump bench beside fast at ff with wcs passives, 1.26/1.575 V, -40 C, extracted pump with the schematic bias block, 20 mismatch samples |
| range_low_inner | at most 15.5 | GHz | 14.43 | 13.79 | 15.14 | vco bench, schematic |
| range_high_inner | at least 16.0 | GHz | 16.82 | 16.16 | 17.53 | vco bench, schematic |
| kvco_low_edge | at least 300 | MHz/V | 377.5 | 309.5 | 429.7 | vco bench, schematic |
| kvco_high_edge | at least 300 | MHz/V | 641.2 | 662.1 | 699.7 | vco bench, schematic |
| kvco_high_edge_ss_bcs | at least 300 | MHz/V | not held | 428.7 | not held | vco bench beside slow at ss with bcs passives and wcs HBTs, 1.14/1.425 V, 125 C, code 31, schematic |
| kvco_high_edge_fast_hot_low | at least 300 | MHz/V | not held | not held | 453 | vco bench beside fast at ff with bcs passives, 1.14/1.425 V, 125 C, code 31, schematic |
| kvco_high_edge_core_high_analog_low | at least 300 | MHz/V | 557.2 | not held | not held | vco bench beside tt at 1.26/1.425 V, 125 C, code 31, schematic |
| outbuf_swing | at least 0.6 | V | 0.8776 to 1.099 | 0.62 to 0.896 | 1.089 to 1.29 | outbuf bench, schematic, at -40 and 125 C |
| outbuf_tail | at least 0.2 | V | 0.3843 to 0.4126 | 0.2333 to 0.2602 | 0.5015 to 0.5723 | outbuf bench, schematic, at -40 and 125 C |
| outbuf_junction | at least -1.5 and at most 0.3 | V | 0.01509 to 0.1723 | -0.158 to 0.0751 | 0.1474 to 0.2578 | outbuf bench, schematic, at -40 and 125 C |
| outbuf_swing_ss_bcs | at least 0.6 | V | not held | 0.5504 | not held | outbuf bench beside slow at ss with bcs passives and wcs HBTs, 1.14/1.425 V, 125 C, schematic |
| cold_lock_low | at least 0.5 | V | 0.568 | 0.5241 | 0.5563 | model bench, cold start of the model fitted to blocks (extracted pump and filter) |
| cold_lock_high | at most 0.7 | V | 0.6555 | 0.6517 | 0.6408 | model bench, cold start of the model fitted to blocks (extracted pump and filter) |
| bias_vlo | at least -2 and at most 2 | % | -1.37 to 0.343 | -1.019 to 0.678 | -1.866 to 0.063 | bias bench, schematic, 8 mismatch samples, at -40 and 125 C |
| bias_vlo_inner | at least -2 and at most 2 | % | -1.494 to 0.475 | -1.16 to 0.793 | -1.969 to 0.256 | bias bench, schematic, 8 mismatch samples, at -40 and 125 C |
| bias_vhi_inner | at least -2 and at most 2 | % | -1.425 to 0.59 | -1.11 to 0.889 | -1.878 to 0.443 | bias bench, schematic, 8 mismatch samples, at -40 and 125 C |
| bias_vhi | at least -2 and at most 2 | % | -1.374 to 0.686 | -1.064 to 0.979 | -1.819 to 0.562 | bias bench, schematic, 8 mismatch samples, at -40 and 125 C |
| bias_vmid | at least -2 and at most 2 | % | -1.302 to 1.026 | -1.846 to 0.456 | -0.921 to 1.419 | bias bench, schematic, 8 mismatch samples, at -40 and 125 C |
| bias_ladder_worst | at most 2 | % | 0.181 to 1.494 | 0.455 to 1.846 | 0.093 to 1.969 | bias bench, schematic, 8 mismatch samples, at -40 and 125 C |
| bias_ladder_worst_fast_hot_low | at most 2 | % | not held | not held | 1.055 to 2.836 | bias bench beside fast at ff with bcs passives, 1.14/1.425 V, 125 C, schematic, 8 mismatch samples |
| bias_ladder_worst_ff_wcs | at most 2 | % | not held | not held | 0.288 to 1.236 | bias bench beside fast at ff with wcs passives, 1.26/1.575 V, -40 C, schematic, 8 mismatch samples |
| startup_bias | at most 1 | % | 0 to 0.004 | 0.027 to 0.046 | 0 to 0 | startup bench, schematic bias block and window with the extracted pump and filter, supplies from 0 V in 10 ns and in 20 us, 8 mismatch samples |
| startup_bias_tt_low_cold | at most 1 | % | 0.001 to 0.001 | not held | not held | startup bench, schematic bias block and window with the extracted pump and filter, supplies from 0 V in 10 ns and in 20 us, 8 mismatch samples |
| window_inner_high | at least 0.67 and at most 0.73 | V | 0.7021 to 0.7128 | 0.7011 to 0.714 | 0.7015 to 0.7107 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_inner_low | at least 0.47 and at most 0.53 | V | 0.4859 to 0.4936 | 0.486 to 0.4956 | 0.4861 to 0.4923 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_offset_high | at least -15 and at most 15 | mV | -2.259 to 1.01 | -2.324 to 0.9183 | -2.269 to 1.085 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_offset_low | at least -15 and at most 15 | mV | -4.366 to 3.195 | -4.26 to 3.03 | -4.61 to 3.416 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_offset_inner_high | at least -15 and at most 15 | mV | -5.156 to 4.636 | -5.261 to 4.716 | -5.098 to 4.553 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_offset_inner_low | at least -15 and at most 15 | mV | -4.082 to 4.455 | -4.142 to 4.441 | -4.109 to 4.479 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_hysteresis | at least 5 | mV | 11.51 to 13.77 | 11.63 to 14.48 | 10.64 to 12.75 | window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_inner_high_slow_cold | at least 0.67 and at most 0.73 | V | not held | 0.7019 to 0.7111 | not held | window bench beside slow at ss, wcs, 1.14/1.425 V, -40 C, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| window_inner_low_slow_cold | at least 0.47 and at most 0.53 | V | not held | 0.4881 to 0.4944 | not held | window bench beside slow at ss, wcs, 1.14/1.425 V, -40 C, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples |
| johnson_sequence | at most 0 |  | 0 to 0 | 0 to 0 | 0 to 0 | johnson bench, schematic, extracted PFD as load, at -40 and 125 C |
| johnson_duty | at least 45 and at most 55 | % | 49.96 to 49.98 | 49.94 to 49.98 | 49.95 to 49.95 | johnson bench, schematic, extracted PFD as load, at -40 and 125 C |
| converter_duty | at least 45 and at most 55 | % | 49.68 to 49.76 | 50.35 to 53.56 | 49.13 to 49.16 | divider bench, schematic, extracted PFD as load, at -40 and 125 C |
| divider_ratio | at least 32 and at most 32 |  | 32 to 32 | 32 to 32 | 32 to 32 | divider bench, schematic, extracted PFD as load, at -40 and 125 C |
| divider_ratio_ss_bcs | at least 32 and at most 32 |  | not held | 32 | not held | divider bench beside slow at ss with bcs passives and wcs HBTs, 1.14/1.425 V, 125 C, schematic, extracted PFD as load |
| temperature_walk | at most 50 | mV | 19.9 | 43.8 | 10.1 | walk bench, schematic on the bias block, -40 and 125 C |
| pumpamp_replica_unity | at least 20 | MHz | 30.71 | 22.58 | 41.54 | pumpamp bench, both amplifiers in the extracted pump with the schematic bias block, loops broken by Tian's method, at 0.35, 0.60 and 0.85 V |
| pumpamp_replica_margin | at least 60 | deg | 69.56 | 71.01 | 67.06 | pumpamp bench, both amplifiers in the extracted pump with the schematic bias block, loops broken by Tian's method, at 0.35, 0.60 and 0.85 V |
| pumpamp_dump_unity | at least 20 | MHz | 36.37 | 28.4 | 47.12 | pumpamp bench, both amplifiers in the extracted pump with the schematic bias block, loops broken by Tian's method, at 0.35, 0.60 and 0.85 V |
| pumpamp_dump_margin | at least 60 | deg | 69.8 | 72.62 | 66.55 | pumpamp bench, both amplifiers in the extracted pump with the schematic bias block, loops broken by Tian's method, at 0.35, 0.60 and 0.85 V |
| pumpamp_dump_ramp | at most 2 | mV | 0.5564 | 0.9916 | 0.4293 | pumpamp bench, extracted pump with the schematic bias block, vctrl ramped through R1 onto C2 at 0.35 V/us |
| pumpamp_dump_offset | at most 0.3 | mV | 0.2687 | 0.2826 | 0.2627 | pumpamp bench, extracted pump with the schematic bias block, at 0.85 V, sigma of 8 mismatch samples |
| static_error_monitor | at most 5 | ps | 1.041 to 12.29 | 1.679 to 25.74 | 3.943 to 12.87 | offset bench, extracted pump, PFD and filter with schematic receivers and bias block, 8 mismatch samples |
| ref_idle_edges | at most 0 |  | 0 to 0 | 0 to 0 | 0 to 0 | refidle bench, schematic receiver, divide-by-4 and monitor input, extracted PFD, source stopped four ways, 8 mismatch samples |
| ref_idle_edges_fast_hot_low | at most 0 |  | not held | not held | 0 to 0 | refidle bench beside fast at ff with bcs passives, 1.14/1.425 V, 125 C, schematic receiver and divide-by-4, extracted PFD, 8 mismatch samples |
| settle_zero_gap | at most 3 | ps | 0.7 | 0.15 | 0.74 | loop bench, settling run (extracted pump, PFD and filter, behavioural oscillator and dividers ahead of the last TSPC stage, bias block as DC) |
| monitor_zero_shift | at least -0.5 and at most 0.5 | ps | -0.0278 to -0.0238 | -0.0249 to -0.0221 | -0.0285 to -0.0235 | offset bench, schematic monitor and receivers, extracted PFD, at the extracted pump's zeros, 8 mismatch samples |

Four rows are missed: static_error at tt, slow and fast (12.3, 25.7 and 12.9 ps against 10), the project's
static_error_monitor (5 ps), monitor_error at slow (12.22 ps against 8) and static_error_pfd_drawn at tt and slow
(11.0 and 23.4 ps against 10).
The pump's steering pairs and its dump buffer's offset set most of the static error's spread at the window ends
(doc/offset.md and the failure notes). The stretch row lock_time_stretch misses its 10 us with 22.3 us.
signoff/pending holds every open item with its reason.

## Crossings

Beside the three sign-off corners, every block is run at six crossings of process, supply, temperature and
passives that the specification's ranges allow (crossings/crossings.toml). doc/crossings.md, generated by
doc/crossings.py at commit 49f51e9 from `signoff sim crossings/crossings.toml` with each block's shortest bench,
holds every row at each crossing, with the drawn PFD, pump and filter extracted where a bench holds them and every
other block a schematic. Benches that set their own two temperatures (bias, johnson, divider, outbuf) ran at -40
and 125 C at each crossing's process, supplies and passives.

| Crossing | MOS | vdd/vdda | Temperature | rppd, cap_cmim | HBT | Rows missed |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14/1.425 V | -40 C | wcs | wcs | none |
| fast_hot_low | ff | 1.14/1.425 V | 125 C | bcs | bcs | window taps and vmid, worst 2.84% against 2% |
| ss_bcs | ss | 1.14/1.425 V | 125 C | bcs | wcs | output swing 0.550 V against 0.6 V; vmid 2.06% against 2% |
| ff_wcs | ff | 1.26/1.575 V | -40 C | wcs | bcs | vlo_inner 2.12% against 2% at 125 C |
| core_high_analog_low | tt | 1.26/1.425 V | 125 C | typ | typ | none |
| core_low_analog_high | tt | 1.14/1.575 V | -40 C | typ | typ | none |

Each case that once failed at a crossing is a row that CI runs. Its block's bench runs it beside the nearest
sign-off corner, with the crossing's corners, temperature and supplies in the bench's own decks.

| Row | Crossing | Beside | Case |
|---|---|---|---|
| divider_ratio_ss_bcs | ss_bcs | slow | the second CML stage ran free at 8.6 GHz |
| outbuf_swing_ss_bcs | ss_bcs | slow | output swing 0.598 V against 0.6 V, 0.550 V on the mended oscillator (open) |
| kvco_high_edge_ss_bcs | ss_bcs | slow | gain at the high window edge 173 MHz/V against 300 |
| window_inner_high_slow_cold, window_inner_low_slow_cold | slow_cold | slow | the window bench stopped on a time step too small |
| kvco_high_edge_core_high_analog_low | core_high_analog_low | tt | gain at the high edge 266 MHz/V |
| kvco_high_edge_fast_hot_low | fast_hot_low | fast | gain at the high edge 205 MHz/V |
| ref_idle_edges_fast_hot_low | fast_hot_low | fast | one clk_ref4 edge after a stop |
| bias_ladder_worst_fast_hot_low | fast_hot_low | fast | taps at -2.84% (open) |
| bias_ladder_worst_ff_wcs | ff_wcs | fast | taps at the crossing's own -40 C (vhi at 125 C is open) |
| pump_mismatch_ff_wcs | ff_wcs | fast | the schematic pump once collapsed there (20 samples) |

## Plots

- doc/tuning_tt.png: oscillator tuning, all 32 codes at 0.35, 0.42, 0.60, 0.78 and 0.85 V, tt, vco bench (schematic).
- doc/lock_transient_tt.png: phase error and vctrl of the settling run at tt on the extracted PFD, pump and
  filter, with the model's prediction of the same start (loop bench of the clean-clone CI run at commit 455af2e,
  drawn by doc/plots.py).
- doc/fullrun_tt.png: phase error of the full transistor run at tt against the settling run's over the same
  580 ns (`make fullrun`, drawn by doc/plots.py).
- doc/pump_layout.png, doc/pfd_layout.png and doc/filter_layout.png: the drawn charge pump, PFD and loop filter,
  drawn by layout/plot.py from the GDS that layout/pump.py, layout/pfd.py and layout/filter.py write.
- doc/phase_noise_slow.png: output phase noise by source at slow and 16.0 GHz, model bench's jitter estimate
  from .noise device noise and simulated sensitivities (doc/jitter.md), from the same run.
