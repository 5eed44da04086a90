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
| vdda | supply | 1.5 V analog: oscillator, CML dividers, output buffer, bias |
| vss | supply | ground |

The analog top level is circuits/lacos.sp. The lock flag, the registers, the monitor and the logic that drives
b4 to b0, rst, en and preset are not built yet.

## Loop

| Parameter | Value | Source |
|---|---|---|
| Divide ratio | 32 (three CML and two TSPC divide-by-2 stages) | schematic |
| Charge pump current | 50 uA up and down | schematic, pump bench |
| Loop filter | R 10 kohm (rppd), C1 73 pF, C2 4.2 pF (cap_cmim) | schematic, filter fit of the loop bench |
| PFD reset pulse | 136 ps at tt | schematic, loop bench fit |
| Oscillator gain at lock | see the loop bench's kvco_lock_mhz_v | schematic |

## Performance

The table of every row of the specification and of the project's own rows, with the worst figure at each
corner and the run that made it, is doc/results.md. It is generated from the last whole `signoff run`.

## Plots

- doc/tuning_tt.png: oscillator tuning, all 32 codes at 0.35, 0.42, 0.78 and 0.85 V, tt, vco bench (schematic).
- doc/lock_transient_tt.png: phase error and vctrl of the settling run at tt, with the model's prediction of
  the same start (loop bench).
