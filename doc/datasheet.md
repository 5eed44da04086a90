# LACOS datasheet

LACOS multiplies a 484.375 to 500 MHz reference by 32 and delivers 15.5 to 16.0 GHz from a differential CML
buffer into the converter's clock input. It runs from a 1.5 V analog supply for the HBT blocks and a 1.2 V core
supply, each within 5%, from -40 to 125 C junction temperature. Every figure below names its source: the
schematic (hand-written subcircuits with junction areas and estimated wire loads), the model (fitted to the
schematic blocks at the same corner), or an extracted layout. No block has been drawn yet, so no figure is
from an extracted layout.

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref_in | input | reference, 0.8 Vpp from a 50 ohm source, AC coupled inside |
| b4 to b0 | input | band code from the logic, 0/vdd |
| rst | input | holds both PFD flip-flops reset while high |
| en | input | enables the charge pump while high |
| preset | input | ties vctrl to vmid while high |
| outp, outn | output | 16 GHz CML output into 100 ohm differential with 150 fF per side |
| vdd | supply | 1.2 V core: reference receiver, PFD, pump, converter, TSPC dividers, bias |
| vdda | supply | 1.5 V analog: oscillator, CML dividers, converter input pairs, output buffer, bias |
| vss | supply | ground |

The analog top level is circuits/lacos.sp. The lock flag, the registers, the monitor and the logic that drives
b4 to b0, rst, en and preset are not built yet.

## Loop

| Parameter | tt | slow | fast | Source |
|---|---|---|---|---|
| Divide ratio | 32 | 32 | 32 | three CML and two TSPC divide-by-2 stages |
| Pump current at lock (up and down) | 36.4 uA | 31.6 uA | 42.7 uA | loop bench fit, schematic |
| Loop filter | R 10 kohm, C1 73 pF, C2 4.2 pF | R and C at their wcs corners | R and C at their bcs corners | rppd and cap_cmim |
| PFD reset pulse | 139 ps | 193 ps | 98.5 ps | loop bench fit, schematic |
| Oscillator gain at lock, 15.75 GHz | 609 MHz/V | 587 MHz/V | 617 MHz/V | loop bench fit, schematic |
| Lock voltage, 15.75 GHz | 0.534 V | 0.497 V | 0.611 V | loop bench fit, schematic |
| PFD and pump zero of net charge | +4.6 ps | +5.5 ps | +0.5 ps | loop bench fit (feedback late), schematic |

The pump current was set to 35 uA, below the plan's 50 uA, because the oscillator's gain near lock is about
600 MHz/V rather than 400 MHz/V. The closed-loop bandwidth then stays between 1.4 and 1.8 MHz.

## Divide-by-4 stages

The reference and the feedback each pass a tspcdiv4, a two-stage Johnson counter of TSPC flip-flops, before the
logic. Its outputs step through 00, 01, 11 and 10 as (q1, q0), one state a rising input edge, so q0 and q1 are
both a quarter of the input rate and q1 lags q0 by one input period. Every state lies on the count, so the
stage has no reset. It is built and measured in the johnson bench, but is not placed in circuits/lacos.sp yet.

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

## Performance

The table of every row of the specification and of the project's own rows, with the worst figure at each
corner and the run that made it, is doc/results.md. It is generated from the last whole `signoff run`.

## Plots

- doc/tuning_tt.png: oscillator tuning, all 32 codes at 0.35, 0.42, 0.60, 0.78 and 0.85 V, tt, vco bench (schematic).
- doc/lock_transient_tt.png: phase error and vctrl of the settling run at tt, with the model's prediction of
  the same start (loop bench).
- doc/phase_noise_slow.png: output phase noise by source at slow and 16.0 GHz, model bench's jitter estimate
  from .noise device noise and simulated sensitivities (doc/jitter.md).
