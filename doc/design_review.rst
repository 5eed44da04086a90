Design review
=============

The cases below are the findings of the LACOS design review: R1 to R11 on the plan before design work, S1 to
S5 on the revised plan, T1 to T8 on the first loop's netlists, failure notes and a quick temperature run, U1
to U7 on the drawn pump, the monitor and the flow, and V1 to V8 on the drawn PFD and filter, the crossings and
the settling runs; W1 came from a supply-ramp run with mismatch.
Each was worked as a concrete case, the plan was changed for it, and no limit was eased. The last column names
the run or row that covers each case, or the part that will once it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan centred the open-loop crossover on the bandwidth row, but the row is the closed-loop -3 dB
       bandwidth. At x1.44 loop gain it reached 3.07 MHz against the 2.4 MHz limit.
     - High
     - Icp 50 uA, R 10 kohm, C1 73 pF, C2 4.2 pF and Kvco 400 MHz/V give 1.42 MHz closed loop (0.93 to
       2.05 MHz over the gain spread) and at least 62 degrees.
     - Rows bandwidth and phase_margin (model bench). Unit test of the model on a known
       loop (fc 1.00 MHz, x = 4.3 gives 1.505 MHz and 63.8 degrees), with the model.
   * - R2
     - At the slow corner a target midway between codes needed 0.81 to 0.91 V to lock with Kvco near
       170 MHz/V, above the window. Lock never came and cal_fail never fired.
     - High
     - Kvco of at least 300 MHz/V inside the window at every corner. Count at fvco/32 using the Johnson
       state bits. Retry one code towards the window after eight windows outside, cal_fail after two moves.
     - Project rows kvco_low_edge and kvco_high_edge (vco bench). Logic bench, case band_step_slow (16
       targets across one band step with the slow table).
   * - R3
     - Counting whole fb/4 cycles resolved 62 MHz only in 2 us a decision, so cold start took 36 us at
       typical and 128 us at slow.
     - Medium
     - fvco/32 counting gives 32 MHz in a 1 us window. The search then takes about 8 to 10 us.
     - Row lock_time_stretch (model bench's cold start, 22.3 us at every corner, a stretch row that misses)
       and the logic bench's cold-start cycle counts (2704 clk_ref4 cycles).
   * - R4
     - With the reference stopped in lock, clk_ref4 stops, lock stays high and vctrl falls to 0.15 V. At
       power-up with no reference nothing is ever reported.
     - High
     - A watchdog on the feedback divide-by-4 drops lock and sets lost_lock and no_ref after 16 cycles.
     - Logic bench, case reference_stop (stopped low and high in lock, and a power-up with no reference).
   * - R5
     - A vhi from a 10% reference let lock be declared up to 0.895 V, outside the 0.85 V window.
     - High
     - vlo 0.42 V and vhi 0.78 V from a reference held within 2%, comparator offset under 15 mV (3 sigma).
     - Rows window_high and window_low (window bench, 8 mismatch samples a corner, with the bias block's own
       ladder). The taps are now 0.40 and 0.80 V (T1), held by the bias bench's rows (T6).
   * - R6
     - A part locked at -40 C locks at 0.73 V. At 125 C the varactor threshold falls by 0.13 V and the lock
       point moves to 0.86 V, outside the window, and the band may not change.
     - High
     - The varactor plate is biased from a voltage that tracks the MOS threshold, and the walk at a frozen
       code is budgeted at 50 mV from -40 to 125 C.
     - Row temperature_walk (walk bench, see S5), and the logic bench's case temperature_ramp, which locks on
       the slow process table at -40 C and ramps to the 125 C table with the band frozen.
   * - R7
     - The sign-off CPU budget summed to 222 minutes against 150, and about 295 with the faults, which is
       148 minutes on two cores.
     - Medium
     - Offset bench by bracketing with short transients, oscillator bench at the window edges only, loop
       bench with its own fits, faults on short rows.
     - Each bench prints cpu_s. The README records the CPU time of each bench of the last whole run.
   * - R8
     - A behavioural oscillator stepped like a real one made the settling run 45 minutes long.
     - Medium
     - The oscillator and dividers are one phase integrator of the fitted f(code, vctrl) that emits the
       feedback edges, at a 10 ps maximum step.
     - Loop bench, settling run (settle_error_ps, settle_vctrl_v), CPU time in the README.
   * - R9
     - From 100 ps the loop removes about 6 ps in ten cycles, less than the drift from trap's frequency pull
       and the fit's error, so the sign of the correction was unreadable.
     - Medium
     - Both runs start at least 300 ps from lock, the fit and the transistor run share one maximum step, and
       the correction is taken against a twin run with the pump disabled.
     - Rows lock_start, lock_correction and lock_count (loop bench, transistor run and twin). The planted swap of
       up and down that must read negative is not built, since as a fault it would rerun the 25-minute loop
       bench at every corner (updown_swap_case, pending).
   * - R10
     - At slow the band step is 68 MHz and 160 MHz/V over 0.5 V covers 80 MHz, an overlap of 17%.
     - Medium
     - Kvco of at least 300 MHz/V, as in R2.
     - Row band_overlap (vco bench, least over all 31 adjacent pairs).
   * - R11
     - An 8 mA buffer gave 0.54 Vppd into the converter load, and with 150 ohm loads its tail had -0.025 V at
       the slow-and-cold crossing.
     - Medium
     - 12 mA with about 75 ohm collector loads, keeping at least 0.2 V on the tail.
     - Output buffer deck (make outbuf) at tt, fast and the slow-and-cold crossing, and row power
       (loop.tran_power_mw).
   * - S1
     - At slow, half a step plus one count leaves 66 MHz of error. At 300 MHz/V that is 0.22 V, more than
       the 0.18 V from vmid to either search-window edge, and the temperature walk adds 50 mV.
     - High
     - The neighbour check counts 512 clk_ref4 cycles a code, 7.8 MHz a count, and the inner check moves
       the code when the lock point still falls outside 0.50 to 0.70 V.
     - Logic bench, cases cold_start (tables of four corners), inner_move and band_step_slow.
   * - S2
     - The pump is specified as a drawn block with DRC, LVS and extracted capacitance back in the loop. Only
       schematics exist, and 5 fF on a source drain that moves 0.1 V a cycle is already 10 ps of static
       error.
     - High
     - The pump is drawn by layout/pump.py from the kit's PCells, with the up and down sources and their
       replicas in common-centroid groups with dummies, and passes DRC and LVS in signoff/pump.toml. Every
       bench of signoff/lacos.toml that holds the pump simulates its extraction (capacitance only, fingers
       joined). The extracted wiring moved the zero of net charge by up to 10 ps across the window; placing the
       transmission gates beside their steering switches cut the switch nodes from 60-80 fF to 37-51 fF.
     - Clean-clone CI run: pump.toml DRC, LVS and pump_mismatch_drawn (0.54% worst), both planted pump faults
       caught; spur -87.6 to -88.6 dBc; static_error 12.0, 18.0 and 10.1 ps at tt, slow and fast, missed and
       pending (lacos:spec:static_error, lacos:spec:static_error_monitor); model_agreement 8.7, 10.0 and
       6.7% once the model follows the pump's dump node (23.5 to 29.3% without it). The monitor row reads 3.1,
       5.8 and 6.4 ps on the schematic monitor (doc/monitor.md).
   * - S3
     - The Johnson state bits and the Gray counter are not captured together. A window edge that falls
       between the Johnson wrap and the counter's increment reads four counts low, two bands.
     - High
     - Two counter copies clocked on opposite edges of the feedback divide-by-4, selected by the captured
       Johnson bits, with equal synchroniser latency on every bit.
     - Logic bench, case count_capture (capture edge swept in 0.87% steps of the fb4 period, with a 300 ps
       clock-to-output delay on the counters).
   * - S4
     - The range rows pass at 0.35 and 0.85 V, but the window only lets lock stand between about 0.44 and
       0.76 V, so a required frequency could end in cal_fail.
     - High
     - Measure both range ends between 0.50 and 0.70 V and widen the bank until both pass there.
     - Project rows range_low_inner and range_high_inner (vco bench).
   * - S5
     - No run checks that a frozen band holds lock from -40 to 125 C. A 1% change of tank capacitance over
       temperature moves the lock point by 0.2 V.
     - High
     - An oscillator row that freezes the code at one temperature extreme and finds the control voltage for
       the same frequency at the other, both ways, at each process corner.
     - Row temperature_walk (walk bench): the oscillator on the real bias block and loads, the code nearest
       15.75 GHz at 0.60 V and -40 C, lock points 0.50, 0.60 and 0.70 V, both directions, at most 50 mV.
   * - T1
     - At slow, calibrated at -40 C midway between two codes, the lock point of 0.715 V walks 50 mV to
       0.765 V, past an upper trip point of 0.758 to 0.769 V, and lock is lost with the band frozen.
     - High
     - An inner comparator pair at 0.50 and 0.70 V, read after the loop has settled. Outside it the
       sequencer presets again and moves one code, and ends in cal_fail after two moves. The outer pair moves
       to 0.40 and 0.80 V.
     - circuits/window.sp with rows window_inner_high and window_inner_low (window bench); the logic bench's
       cases cold_start, inner_move and band_step_slow; rows cold_lock_low and cold_lock_high (model bench,
       eleven targets at every corner); row temperature_walk.
   * - T2
     - A switched-load monitor step tracks gate delay, so at fast a 10 ps static error reads up to 14.4 ps
       and the monitor misses its 8 ps row. A binary line's major carry adds a jump where small readings fall.
     - High
     - Hold the static error to 5 ps after extraction and make the line's upper bits unary.
     - The offset bench holds the 5 ps as the project row static_error_monitor. In the clean-clone CI run it is
       missed in 19 of 24 samples (4.3 to 18.0 ps), so it stays pending with static_error. The monitor is built
       as a schematic with its two upper bits unary (doc/monitor.md). Its step is 0.825, 1.32 and 0.54 ps at
       tt, slow and fast (+60% and -35%), its largest step error 0.22 to 0.70 ps, and the step at the mid-code
       carry is 0.07 ps off the mean at tt. With 8 mismatch samples monitor_error reaches 3.1, 5.8 and 6.4 ps at
       tt, slow and fast in the clean-clone CI run.
   * - T3
     - The offset bench's bracketing transients impose +-10 ps of skew, so a perfect monitor read there fails
       the row while a wrong one can pass.
     - High
     - Run the monitor in a transient of its own with the skew set to the interpolated zero of net charge.
     - The offset bench finds the zero at each control voltage, runs the monitor's search in a transient of
       its own with the skew at the PFD inputs on that zero, and prints the reading less the skew measured in
       the same transient (row monitor_error, doc/monitor.md).
   * - T4
     - The built benches took 165 CPU minutes and 36 minutes of wall time, and the new benches would bring
       the run to about an hour.
     - Medium
     - One reference cycle a monitor decision, a CPU figure for every new bench before it is written, and
       cheaper vco and loop benches.
     - The README's table of CPU time a bench and the whole run's wall time from the last clean-clone run:
       22.3 minutes for the whole of CI and 21.4 for signoff/lacos.toml at commit 85c70ae, within the 45.
   * - T5
     - The CML-to-CMOS converter did not switch at ss, 1.14 V and -40 C, so the loop could not lock cold at
       the slow corner.
     - High
     - A new converter: an HBT pair and an NMOS pair on vdda, AC-coupled into a self-biased inverter.
     - Rows converter_duty and divider_ratio (divider bench) at -40 and 125 C at every corner, and the
       crossings table (doc/crossings.md).
   * - T6
     - The window ladder drifted to -3.4% at the slow-and-cold crossing against its 2% budget.
     - High
     - The ladder is fed from vdda by a direct copy of the core's mirror, with a longer start-up path and a
       re-centred PTAT share.
     - Rows bias_vlo, bias_vlo_inner, bias_vhi_inner, bias_vhi, bias_vmid and bias_ladder_worst (bias bench)
       at -40 and 125 C at every corner, and the window bench.
   * - T7
     - The PFD and pump's zero of net charge reached +9.5 ps at slow and 0.85 V on the schematic, leaving
       little of the 10 ps row for the layout.
     - High
     - Bring the zero within +-3 ps at 0.35, 0.6 and 0.85 V at every corner before the pump is drawn. The
       PFD's up driver PMOS went from 6 to 4 um and its upb driver PMOS from 5 to 4 um, so up rises more
       slowly than upb and upb rises later. On the schematic the zero is now +2.2, -1.6 and 0.0 ps at tt,
       +0.3, -2.4 and -0.3 ps at slow and +2.6, -1.0 and +1.7 ps at fast (0.35, 0.6 and 0.85 V), from +6.4
       ps at tt and 0.35 V before.
     - The PFD and pump offset testbench, run by hand at tt, slow and fast on the schematic without
       mismatch. Pump bench with 20 mismatch samples at tt and slow, johnson bench at every corner and
       divider bench at tt and slow. On the extracted pump the offset bench in the clean-clone CI run, with 8
       mismatch samples a corner, gives zeros up to 12.0, 18.0 and 9.8 ps at tt, slow and fast, so the row it
       protects is pending (lacos:spec:static_error).
   * - T8
     - At slow the walk at a frozen code was +41 mV from 0.60 V but +77 mV from 0.70 V, because the
       oscillator's gain falls by a fifth with temperature.
     - High
     - The plate chain gets its own mirror near weak inversion at about 50 uA, and part of the top plate
       step is rhigh, whose resistance falls with temperature.
     - Row temperature_walk (walk bench) at every corner, lock points 0.50, 0.60 and 0.70 V, both directions.
   * - U1
     - With the reference stopped, the AC-coupled receiver drifted back to mid-supply and the TSPC divide-by-4
       behind it ran free at about 300 MHz, so clk_ref4 kept toggling, no_ref was never set and the pump was
       never gated off.
     - High
     - The receiver's input is biased from a replica of its first inverter, which has hysteresis of 52 to 91
       mV either side, so a stopped source leaves ref at a rail. The watchdog also counts clk_ref4 against fb4
       over 32 fb4 cycles and sets no_ref beyond 25% either way.
     - Project row ref_idle_edges (refidle bench, source stopped at its mean, high, low and open, 8 mismatch
       samples at every corner). Logic-bench cases reference_fast (clk_ref4 on at 2.5 times its rate) and
       reference_stray. One edge at the fast-and-hot crossing at low supply is listed (crossing_ref_idle).
   * - U2
     - The static-error benches drove the PFD's fb input from a copy of the reference receiver, whose edges
       differ from the last TSPC stage's, so the zero they read was not the loop's.
     - High
     - The offset and spur benches drive fb through the last tspcdiv stage clocked at 1 GHz. Its output
       inverters are now the receiver's, so ref and fb reach the PFD with the same edges.
     - Offset and spur benches. The zero at tt with both feedback paths is recorded in the failure notes.
   * - U3
     - With 8 mismatch samples the static error reached 12.0, 18.0 and 10.1 ps at tt, slow and fast, the
       PFD's small timing devices and the pump's steering switches setting the spread.
     - High
     - The PFD's timing devices are five to ten times their old area at 0.16 to 0.26 um, and it drives the
       steering pairs make-before-break from equal inverters, which halved its share of the spread (2.4 ps
       sigma at 0.60 V, tt). The pump's steering pairs at the window ends still spread a zero by 3 to 11 ps
       sigma. Transmission-gate steering switches removed the down switches' share but moved the extracted
       zero at 0.85 V to +15 ps and were not kept.
     - Rows static_error and static_error_monitor (offset bench, 8 mismatch samples at every corner, drawn
       PFD, pump and filter): 2.9 to 20.7, 4.7 to 20.4 and 0.9 to 10.4 ps at tt, slow and fast, pending with
       the attempts in the failure notes. The table of each device group's share is there too.
   * - U4
     - The static-error and spur rows name an extracted PFD and filter, but both were schematics.
     - Medium
     - The PFD (layout/pfd.py) and the filter (layout/filter.py) are drawn, each with its own configuration,
       and their extractions replace the schematics in every bench that holds them.
     - DRC, LVS and rows static_error_pfd_drawn (signoff/pfd.toml) and phase_margin_filter_drawn
       (signoff/filter.toml), with a layout fault in each configuration.
   * - U5
     - At ss, 125 C with bcs passives the second CML divider runs free, so the loop cannot lock at that legal
       crossing, and the crossings table predates the drawn pump.
     - High
     - The second divider stage on 400 uA tails into 1 kohm, free-running near its 4 GHz output. The
       oscillator's high varactor slice wider and its top plate step on rppd alone. A static divide-by-4. The window bench at a 0.1 us step, which the solver needs at the
       comparators' flips. Each case is run by its own bench beside the nearest sign-off corner, with the
       crossing's corners, temperature and supplies in the bench's own decks.
     - Rows divider_ratio_ss_bcs, outbuf_swing_ss_bcs, kvco_high_edge_ss_bcs, window_inner_high_slow_cold and
       window_inner_low_slow_cold beside slow; kvco_high_edge_core_high_analog_low beside tt;
       pump_mismatch_ff_wcs (20 samples), kvco_high_edge_fast_hot_low, bias_ladder_worst_ff_wcs,
       bias_ladder_worst_fast_hot_low and ref_idle_edges_fast_hot_low beside fast. doc/crossings.md holds every
       block's rows at the six crossings. The taps at ff, 125 C and low supply (2.78% against 2%) stay pending
       with four recorded attempts, since the bias core that meets them costs the window bench's solver, and
       so does the output swing at ss with bcs passives (0.550 V against 0.6 V), where larger coupling caps
       load the tank and moved the temperature walk over its row.
   * - U6
     - The jitter margin fell to 17% (0.997 ps against 1.2 ps at slow), 0.86 ps of it the varactor plate bias,
       which reaches the gates with no filtering below 100 MHz.
     - Medium
     - A low-pass between the plate string and the gate resistors, with its pole well below the loop
       bandwidth.
     - Not built yet. Row jitter (model bench at slow) reads 1.010 ps in the clean-clone CI run at commit
       5bd60d1. A project row on the model bench's jitter_ps at slow will cover the fix.
   * - U7
     - The whole run sat on its 45-minute limit with more benches to come.
     - Medium
     - CPU figures for every new bench, shorter transistor runs and fits in the loop bench, fewer points in
       the vco, walk and divider benches.
     - The README's run-time table from the last clean-clone run (commit f992182), with the crossing
       cases and the window bench at its 0.1 us step: 148 CPU minutes of benches against 240, the loop
       bench 15.0 to 15.7 CPU minutes a corner against 30, the vco bench 4.9 to 5.8 against 12, and 23.4
       minutes of wall time for the whole of CI.
   * - V1
     - The static error's spread hardly fell with the pump current (doubling Icp moved the sigma of a zero by 0.8
       to 1.2 times). The part that does not scale with Icp, mostly the PFD's up and down timing, has a sigma of
       1.8 to 3.6 ps, and at 0.85 V the dump buffer's offset acting on the up source in triode adds 2.5 to 4.2 ps
       (6.3 ps/mV at slow).
     - High
     - Icp stays near 35 uA. The dump buffer is rebuilt with a 990 um2 input pair a side, for an offset sigma
       near 0.2 mV. The PFD's timing share is not mended yet.
     - Project row pumpamp_dump_offset (pumpamp bench, 8 mismatch samples, sigma at most 0.3 mV at every
       corner). Rows static_error and static_error_monitor (offset bench, pending). The table of each device
       group's share of a zero on the extraction is not built yet.
   * - V2
     - The pump's dump buffer and replica amplifier crossed unity at 0.7 to 3.1 MHz, inside the loop's 1.5 to
       1.9 MHz bandwidth, and the replica loop had -5 and -21 degrees of phase margin at tt and fast. The
       settling run at slow rang 22 ps peak to peak about a mean near +19 ps.
     - High
     - Both rebuilt. The dump buffer is a folded cascode with Miller compensation into the dump source. The
       replica loop holds vbp low in impedance with a diode, crosses through a fast pair and is held at DC by an
       integrator. Both run from a constant-gm bias of their own, and the up sources are 40/2 um.
     - Project rows pumpamp_replica_unity, pumpamp_replica_margin, pumpamp_dump_unity, pumpamp_dump_margin and
       pumpamp_dump_ramp (pumpamp bench, loops broken by Tian's method in the extracted pump, every corner).
       Rows lock_corners and settle_zero_gap (loop bench).
   * - V3
     - The extraction set the static error's worst (means up to +9 ps at 0.85 V), and the PFD's drivers were
       skewed to carry the pump, so the drawn PFD alone read -12.1 ps at slow.
     - High
     - The pump's up and down charge balanced inside the pump, and the PFD made symmetric with mirrored halves
       and equal wire loads. Not built yet.
     - Row static_error_pfd_drawn (signoff/pfd.toml, pending) and static_error. The share table will cover the
       systematic part.
   * - V4
     - Every oscillator fit read the frequency 1.5 to 2.5 ns after the operating point, while self-heating and
       the varactor gates still moved it, so the tables read about 15 mV of vctrl low.
     - Medium
     - Fits read after four thermal time constants or from the running state. Not built yet.
     - The oscillator tables, vco and walk benches made again with both readings recorded, and the full run's
       offset from the fitted cubic.
   * - V5
     - The PFD's reset pin had no driver. Every bench released it just before the first edges, and the
       datasheet did not say how to tie it.
     - Medium
     - The logic holds the PFD in reset while the pump is preset or disabled and releases it with pump_en. Not
       built yet.
     - Logic-bench cases (reset through the band search, release on pump_en, reset on loss of lock and no_ref)
       and the datasheet's pin table.
   * - V6
     - The monitor's step follows the MOS corner (0.54 to 1.32 ps against 0.82 ps), so at slow the largest
       zeros read 57% short and monitor_error reached 9.55 ps.
     - Medium
     - A step held within 20% of nominal at every corner by design. Not built yet.
     - A monitor_step row, and row monitor_error (offset bench, pending).
   * - V7
     - The bandwidth was figured with the pump's DC current, while the detector's net charge rises 1.30 to 1.37
       times faster near zero skew. With that gain the loop reached 2.57 MHz at fast against 2.4 MHz.
     - High
     - The model bench fits the detector at the lock point of both range ends and figures the bandwidth and
       phase margin with its slope at zero skew, printed beside Icp. The filter was set for that gain (R 6.54
       kohm, C1 97.4 pF, C2 1.42 pF drawn beside the pump's 1.8 to 2.0 pF and the window's 0.3 pF on vctrl).
     - Rows bandwidth and phase_margin (model bench, 15.5 and 16.0 GHz at every corner) and
       phase_margin_filter_drawn (signoff/filter.toml).
   * - V8
     - The settling run's feedback was a behavioural edge and its detector fit drove fb from a copy of the
       reference receiver, so the run came to rest 13 to 16 ps from the zero of its own fit.
     - High
     - The settling run and the detector and dump fits drive fb through the real last tspcdiv stage, clocked at
       1 GHz through the first stage's output buffers, with the offset bench's loads on ref and fb.
     - Project row settle_zero_gap (loop bench, the settling run's mean over its last 0.5 us within 3 ps of its
       detector fit's zero at every corner) and row lock_corners.
   * - W1
     - At -40 C and low supplies the bias core could rest off, at 40% current.
     - High
     - An HBT copy of a core transistor releases a start device on the mirror gate once the core conducts.
     - Rows startup_bias and startup_bias_tt_low_cold (startup bench).
