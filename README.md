# LACOS

LACOS is a 16 GHz sampling-clock PLL on IHP SG13G2, a hard IP block for an RF-sampling ADC. It multiplies a
484.375 to 500 MHz reference by 32 to give 15.5 to 16.0 GHz from a differential CML buffer. The loop is an
integer-N, type II, third-order charge-pump PLL designed at transistor level in hand-written ngspice
subcircuits. Its charge pump runs on the 1.2 V core supply with a replica branch whose node an amplifier holds
at the control voltage, so the up and down sources see equal drain voltages across the lock window and their
currents match without trim.

```
ref_in ─ refrx ─ ref ─┬──────────────► pfd ─ up/dn ─► pump ─ vctrl ─┬─ filter
                      ├─► monitor ◄─ fb ─┘                           ├─► window ─ above/below ─► logic
                      └─► tspc÷4 ─ clk_ref4 ─► logic ◄─ fb4 ─ tspc÷4 │
                                                 │                   └─► vco ─┬─► outbuf ─► out_p/out_n
                                                 │                            └─► cml÷2 ×3 ─► cml2cmos ─► tspc÷2 ×2 ─► fb
                                                 └─ band[4:0], preset, pump_en, mon_code[5:0], lock
bias ─► pump, vco, cml, outbuf; vmid to the pump's preset switch; vlo, vlo_inner, vhi_inner, vhi and ib_window to the window
```

The monitor is not built yet, and the divide-by-4 stages (circuits/tspcdiv4.sp) and the lock-window
comparators (circuits/window.sp) run in their own benches but are not placed in circuits/lacos.sp yet. They are
listed in signoff/pending. The logic (rtl/, described in doc/logic.md) runs in its cocotb bench around the model,
but has not been through the OpenROAD flow.

## Results

Every row is run by `signoff run signoff/lacos.toml` at the typical, slow and fast corners. The whole table,
with the worst figure at each corner and its source, is doc/results.md, generated from the last whole run by
doc/results.py. All figures are from the schematic or from the model fitted to it. No block is drawn yet, so
no figure is from an extracted layout.

| Row | Limit | tt | slow | fast | Run (source) |
|---|---|---|---|---|---|
| range_low | at most 15.5 GHz | 14.47 | 13.84 | 15.18 | vco bench (schematic) |
| range_high | at least 16.0 GHz | 17.06 | 16.40 | 17.77 | vco bench (schematic) |
| band_overlap | at least 30 % | 250 | 189 | 301 | vco bench (schematic) |
| pump_mismatch | at most 2 %, 20 samples | 0.52 | 0.41 | 0.62 | pump bench (schematic, mismatch) |
| bandwidth | 0.8 to 2.4 MHz | 1.54 to 1.68 | 1.41 to 1.51 | 1.47 to 1.73 | model bench (model fitted to the schematic) |
| phase_margin | at least 55 deg | 63.4 | 63.0 | 63.4 | model bench (model fitted to the schematic) |
| lock_tt, lock_corners | at most 20 ps | 3.96 | 4.45 | 1.17 | loop bench, settling run (schematic, behavioural oscillator and divider) |
| lock_window | 0.35 to 0.85 V | 0.533 | 0.496 | 0.610 | loop bench, settling run |
| lock_start | at least 300 ps | 386.7 | 381.3 | 400.3 | loop bench, settling and transistor runs |
| lock_count | at most 0 | 0 | 0 | 0 | loop bench, transistor run (schematic) |
| lock_correction | at least 1 ps | 9.35 | 6.98 | 11.86 | loop bench, transistor run against its twin (schematic) |
| model_agreement | at most 20 % | 13.0 | 15.4 | 11.0 | loop bench, settling run against the model |
| power | at most 60 mW | 32.7 | | | loop bench, transistor run (schematic) |

Not yet built, and so open in signoff/pending: spur, static_error, monitor_error, flow_setup,
flow_hold and flow_violations. The window rows (window_high, window_low and the project's window_* rows) have a
bench but no figures in the table until the next whole run.

The jitter row is printed by the model bench at the slow corner alone. It is an estimate from .noise device
noise and simulated sensitivities, and doc/jitter.md describes it. `signoff sim signoff/lacos.toml model
--corner slow` gave 0.59 ps from 10 kHz to 100 MHz at 16.0 GHz (model fitted to the schematic), in 494 to 535
CPU seconds for the whole bench. The stretch rows spur_stretch and lock_time_stretch are not measured yet.

The logic bench (row logic_bench) has not been part of a whole run yet. Run alone with
`signoff sim` at tt it wrote 74 case results with no failed check in 122 CPU seconds.

The figures are from the last whole `signoff run` of this tree, run by .ci/run from a clean clone on eight
cores. Its spec check took 38 minutes. Its CPU time per corner was about 18 to 21 minutes for the vco bench,
3 to 4 minutes for the model bench, 29 to 31 minutes for the loop bench (of which the settling run is about 17)
and a few seconds a sample for the pump bench. The jitter estimate came later and adds about 5 CPU minutes
to the model bench at slow, which is not yet in a whole run.

The vco, model and loop benches have been made cheaper since that run. The vco bench starts every point from
calibrated running values and simulates 2 ns a point in place of 3.5 ns, the model and loop benches share one
set of fits (lacos/fits.py) that runs only the points it uses, and the loop bench runs its settling run, its
transistor run with the twin and its detector fit side by side. Their rows were checked one bench and one
corner at a time with `signoff sim` on a machine shared with other jobs (load 2 to 15 on eight cores), so
the CPU times below read high against a quiet machine.

| Bench | Corner | CPU (min) | Wall (min) | Run |
|---|---|---|---|---|
| vco | tt | 11.7 | 11.7 | bench code with one worker in place of three |
| vco | slow | 15.2 | 16.7 | bench code with one worker in place of three |
| vco | fast | 16.6 | 18.1 | bench code with one worker in place of three |
| model | tt | 2.9 | 6.1 | signoff sim |
| model | slow | 3.0 | 7.6 | signoff sim |
| model | fast | 2.9 | 5.5 | signoff sim |
| loop | tt | 33.3 | 40.9 | signoff sim, 2 us settling run, before the twin fix (doc/failures.md) |
| loop | tt | 8.9 | 10.0 | transistor run and twin alone, after the twin fix |
| loop | slow | 22.5 | 14.3 | signoff sim, 2 us settling run |
| loop | slow | 23.5 | 20.6 | fits, detector fit and the 2.5 us settling run alone |
| loop | fast | 33.0 | 20.0 | signoff sim, 2.5 us settling run |

## Use

The sign-off command `signoff` must be on the PATH, with ngspice 45 and the IHP SG13G2 PDK under `PDK_ROOT`.
The project does not ship or test `signoff`. It is the project's sign-off, and only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Run the tests (this is what CI runs before `signoff run`):

    make test

Run the closed loop at the typical corner and write the lock-transient plot (doc/lock_transient_tt.png):

    make loop

Other targets: `make vco` (tuning curves, doc/tuning_tt.png), `make pump`, `make johnson` (both divide-by-4 paths,
and fast at 1.14 V and 125 C), `make window` (lock-window comparators, doc/window.md), `make jitter` (model bench at slow and doc/phase_noise_slow.png), `make divider` (divider chain and converter at typical and at the slow-and-cold crossing), `make outbuf` (output
buffer at typical, fast and the slow-and-cold crossing), `make signoff` (every bench at every corner) and `make
results` (doc/results.md from the last whole run). `CORNER=slow` or `CORNER=fast` selects another corner.

For the logic, `make lint` runs Verilator's lint and a Yosys synthesis, `make logic` runs the cocotb bench, and
`make tables` remakes the oscillator tables that the bench reads (tests/cases/oscillator_*.csv) from the vco
bench at four corners, about 20 CPU minutes each. The logic needs Icarus Verilog, Verilator and Yosys with
read_slang on the PATH.

The Python packages (numpy, scipy, matplotlib, pytest, cocotb) are installed by `make venv` into .venv from
requirements.txt, and the sign-off benches run with that environment first on the PATH.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and circuits/lacos.sp, the analog top level |
| rtl/ | the logic, one SystemVerilog module a file, with its timing constants in lacos_pkg.sv |
| benches/ | sign-off benches (vco.py, pump.py, window.py, johnson.py, bias.py, divider.py, walk.py, model.py, loop.py, logic.py), the output buffer deck, the block decks under blocks/ and the logic's cocotb cases and testbench under logic/ |
| lacos/ | measurements, the ngspice runner, the stimuli, block fits and closed-loop runs that the model and loop benches share, the loop model, its cold start and jitter estimate, and the plant that the logic bench drives |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes and plots |
| tests/ | unit tests of the measurements, the model and the plant; oscillator tables and their generator in cases/; planted faults in faults/ |
