.subckt bias ib_pump ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda vss
* Junction areas are left at 0 so the model computes them from w and ng.

* REFERENCE CORE
* The x branch is eight units wide with an eighth of the divider resistance, so its
* transistors carry eight times the y transistors' current. With 32 single emitters against
* 64 ten-emitter devices that gives Vt ln(160) = 131 mV across r_ptat, and every rppd times
* the unit current is a resistor ratio times a bandgap voltage.
* The kit gives every npn13G2 instance 10% of area mismatch whatever its Nx, so only
* repeated instances average it. The 96 instances leave the transistors about 0.28%
* (sigma) of tap spread at ff and 125 C, against 0.48% with 16 a side.
* Place the two sets interleaved (common centroid).
xm_core_x core_x gate vdda vdda sg13_lv_pmos w=80u l=8u ng=8  $ eight units
xm_core_y core_y gate vdda vdda sg13_lv_pmos w=10u l=8u ng=1  $ 10 uA unit of every output, long for matching
xr_ptat core_y core_q vss rppd w=1u l=139.43u b=0  $ PTAT share for a flat I R, centred on the corners and crossings
xq_x1 core_x core_x vss vss npn13G2 Nx=1  $ 32 instances
xq_x2 core_x core_x vss vss npn13G2 Nx=1
xq_x3 core_x core_x vss vss npn13G2 Nx=1
xq_x4 core_x core_x vss vss npn13G2 Nx=1
xq_x5 core_x core_x vss vss npn13G2 Nx=1
xq_x6 core_x core_x vss vss npn13G2 Nx=1
xq_x7 core_x core_x vss vss npn13G2 Nx=1
xq_x8 core_x core_x vss vss npn13G2 Nx=1
xq_x9 core_x core_x vss vss npn13G2 Nx=1
xq_x10 core_x core_x vss vss npn13G2 Nx=1
xq_x11 core_x core_x vss vss npn13G2 Nx=1
xq_x12 core_x core_x vss vss npn13G2 Nx=1
xq_x13 core_x core_x vss vss npn13G2 Nx=1
xq_x14 core_x core_x vss vss npn13G2 Nx=1
xq_x15 core_x core_x vss vss npn13G2 Nx=1
xq_x16 core_x core_x vss vss npn13G2 Nx=1
xq_x17 core_x core_x vss vss npn13G2 Nx=1
xq_x18 core_x core_x vss vss npn13G2 Nx=1
xq_x19 core_x core_x vss vss npn13G2 Nx=1
xq_x20 core_x core_x vss vss npn13G2 Nx=1
xq_x21 core_x core_x vss vss npn13G2 Nx=1
xq_x22 core_x core_x vss vss npn13G2 Nx=1
xq_x23 core_x core_x vss vss npn13G2 Nx=1
xq_x24 core_x core_x vss vss npn13G2 Nx=1
xq_x25 core_x core_x vss vss npn13G2 Nx=1
xq_x26 core_x core_x vss vss npn13G2 Nx=1
xq_x27 core_x core_x vss vss npn13G2 Nx=1
xq_x28 core_x core_x vss vss npn13G2 Nx=1
xq_x29 core_x core_x vss vss npn13G2 Nx=1
xq_x30 core_x core_x vss vss npn13G2 Nx=1
xq_x31 core_x core_x vss vss npn13G2 Nx=1
xq_x32 core_x core_x vss vss npn13G2 Nx=1
xq_y1 core_q core_q vss vss npn13G2 Nx=10  $ 64 instances
xq_y2 core_q core_q vss vss npn13G2 Nx=10
xq_y3 core_q core_q vss vss npn13G2 Nx=10
xq_y4 core_q core_q vss vss npn13G2 Nx=10
xq_y5 core_q core_q vss vss npn13G2 Nx=10
xq_y6 core_q core_q vss vss npn13G2 Nx=10
xq_y7 core_q core_q vss vss npn13G2 Nx=10
xq_y8 core_q core_q vss vss npn13G2 Nx=10
xq_y9 core_q core_q vss vss npn13G2 Nx=10
xq_y10 core_q core_q vss vss npn13G2 Nx=10
xq_y11 core_q core_q vss vss npn13G2 Nx=10
xq_y12 core_q core_q vss vss npn13G2 Nx=10
xq_y13 core_q core_q vss vss npn13G2 Nx=10
xq_y14 core_q core_q vss vss npn13G2 Nx=10
xq_y15 core_q core_q vss vss npn13G2 Nx=10
xq_y16 core_q core_q vss vss npn13G2 Nx=10
xq_y17 core_q core_q vss vss npn13G2 Nx=10
xq_y18 core_q core_q vss vss npn13G2 Nx=10
xq_y19 core_q core_q vss vss npn13G2 Nx=10
xq_y20 core_q core_q vss vss npn13G2 Nx=10
xq_y21 core_q core_q vss vss npn13G2 Nx=10
xq_y22 core_q core_q vss vss npn13G2 Nx=10
xq_y23 core_q core_q vss vss npn13G2 Nx=10
xq_y24 core_q core_q vss vss npn13G2 Nx=10
xq_y25 core_q core_q vss vss npn13G2 Nx=10
xq_y26 core_q core_q vss vss npn13G2 Nx=10
xq_y27 core_q core_q vss vss npn13G2 Nx=10
xq_y28 core_q core_q vss vss npn13G2 Nx=10
xq_y29 core_q core_q vss vss npn13G2 Nx=10
xq_y30 core_q core_q vss vss npn13G2 Nx=10
xq_y31 core_q core_q vss vss npn13G2 Nx=10
xq_y32 core_q core_q vss vss npn13G2 Nx=10
xq_y33 core_q core_q vss vss npn13G2 Nx=10
xq_y34 core_q core_q vss vss npn13G2 Nx=10
xq_y35 core_q core_q vss vss npn13G2 Nx=10
xq_y36 core_q core_q vss vss npn13G2 Nx=10
xq_y37 core_q core_q vss vss npn13G2 Nx=10
xq_y38 core_q core_q vss vss npn13G2 Nx=10
xq_y39 core_q core_q vss vss npn13G2 Nx=10
xq_y40 core_q core_q vss vss npn13G2 Nx=10
xq_y41 core_q core_q vss vss npn13G2 Nx=10
xq_y42 core_q core_q vss vss npn13G2 Nx=10
xq_y43 core_q core_q vss vss npn13G2 Nx=10
xq_y44 core_q core_q vss vss npn13G2 Nx=10
xq_y45 core_q core_q vss vss npn13G2 Nx=10
xq_y46 core_q core_q vss vss npn13G2 Nx=10
xq_y47 core_q core_q vss vss npn13G2 Nx=10
xq_y48 core_q core_q vss vss npn13G2 Nx=10
xq_y49 core_q core_q vss vss npn13G2 Nx=10
xq_y50 core_q core_q vss vss npn13G2 Nx=10
xq_y51 core_q core_q vss vss npn13G2 Nx=10
xq_y52 core_q core_q vss vss npn13G2 Nx=10
xq_y53 core_q core_q vss vss npn13G2 Nx=10
xq_y54 core_q core_q vss vss npn13G2 Nx=10
xq_y55 core_q core_q vss vss npn13G2 Nx=10
xq_y56 core_q core_q vss vss npn13G2 Nx=10
xq_y57 core_q core_q vss vss npn13G2 Nx=10
xq_y58 core_q core_q vss vss npn13G2 Nx=10
xq_y59 core_q core_q vss vss npn13G2 Nx=10
xq_y60 core_q core_q vss vss npn13G2 Nx=10
xq_y61 core_q core_q vss vss npn13G2 Nx=10
xq_y62 core_q core_q vss vss npn13G2 Nx=10
xq_y63 core_q core_q vss vss npn13G2 Nx=10
xq_y64 core_q core_q vss vss npn13G2 Nx=10
xr_ctat_x_top core_x tap_x vss rppd w=16u l=204.56u b=0  $ an eighth of the y divider
xr_ctat_x_bottom tap_x vss vss rppd w=16u l=609.45u b=0
xr_ctat_y_top core_y tap_y vss rppd w=2u l=204.56u b=0  $ 106 kohm in all, Vbe share; 2 um wide for matching
xr_ctat_y_bottom tap_y vss vss rppd w=2u l=609.45u b=0

* CORE AMPLIFIER
* The taps sit at three quarters of Vbe so the NMOS pair stays on at -40 C, even
* in the state where both transistors are still off.
* The input pair has an output conductance near a fiftieth of its gm, so any
* difference between the gate and amp_load levels is an input offset. The loads run
* at the core PMOS's current density and the tail follows the core, so both drains
* sit one core Vsg below vdda at every corner, supply and temperature.
xr_tail vdda amp_bias vss rppd w=0.5u l=230u b=0  $ about 8 uA for start-up, independent of the core
xm_amp_copy amp_bias gate vdda vdda sg13_lv_pmos w=20u l=8u ng=2  $ two units, the tail's main share
xm_amp_bias amp_bias amp_bias vss vss sg13_lv_nmos w=16u l=4u ng=2
xm_amp_tail amp_tail amp_bias vss vss sg13_lv_nmos w=16u l=4u ng=2  $ wide, as amp_tail sits near 0.25 V
xm_amp_in_y amp_load tap_y amp_tail vss sg13_lv_nmos w=60u l=6u ng=6  $ large, as its offset is a share of the PTAT voltage
xm_amp_in_x gate tap_x amp_tail vss sg13_lv_nmos w=60u l=6u ng=6
xm_amp_load amp_load amp_load vdda vdda sg13_lv_pmos w=14u l=8u ng=2  $ 14 uA at the core unit's 1 uA/um
xm_amp_mirror gate amp_load vdda vdda sg13_lv_pmos w=14u l=8u ng=2
xc_amp_comp gate vdda cap_cmim w=20u l=20u  $ dominant pole on the mirror gate

* START-UP
* The sense copy must beat the resistor only at full current. At -40 C the core can
* otherwise rest with both transistors off and the dividers alone carrying about
* 40% of the current, a state the amplifier cannot tell from the right one.
xm_sense_copy sense_diode gate vdda vdda sg13_lv_pmos w=20u l=8u ng=2
xm_sense_diode sense_diode sense_diode vss vss sg13_lv_nmos w=8u l=4u ng=2
xr_sense vdd sense vss rppd w=0.5u l=192u b=0  $ 12 uA at most, below the 20 uA copy
xm_sense sense sense_diode vss vss sg13_lv_nmos w=8u l=4u ng=2
* The start path is two long devices in series. Any current it leaks into gate must be
* balanced by the amplifier, which offsets the PTAT share; one 1/2 um device leaked
* 0.2 uA at ff and 125 C and raised every tap by 2%.
xm_start gate sense start_stack vss sg13_lv_nmos w=1u l=20u ng=1  $ weak, only opens the mirror
xm_start_stack start_stack sense vss vss sg13_lv_nmos w=1u l=20u ng=1

* VDDA OUTPUTS, 100 UA EACH
xm_out_vco ib_vco gate vdda vdda sg13_lv_pmos w=100u l=8u ng=10  $ ten units
xm_out_div1 ib_div1 gate vdda vdda sg13_lv_pmos w=100u l=8u ng=10
xm_out_div2 ib_div2 gate vdda vdda sg13_lv_pmos w=100u l=8u ng=10
xm_out_div3 ib_div3 gate vdda vdda sg13_lv_pmos w=100u l=8u ng=10
xm_out_buf ib_buf gate vdda vdda sg13_lv_pmos w=100u l=8u ng=10

* TRANSFER TO VDD
xm_transfer_copy transfer gate vdda vdda sg13_lv_pmos w=10.05u l=8u ng=1  $ 0.5% wide for the lower drain voltage of the long copy
xm_transfer_diode transfer transfer vss vss sg13_lv_nmos w=4u l=4u ng=1
xm_transfer_sink core_vdd transfer vss vss sg13_lv_nmos w=4u l=4u ng=1  $ one unit into the vdd mirror
xm_vdd_diode core_vdd core_vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1

* PUMP REFERENCE, 17.5 UA
xm_out_pump ib_pump core_vdd vdd vdd sg13_lv_pmos w=16.8u l=2u ng=2  $ 1.68 units for Icp = 35 uA, trimmed for the transfer loss

* WINDOW COMPARATOR REFERENCE, 10 UA
xm_out_window ib_window core_vdd vdd vdd sg13_lv_pmos w=9.5u l=2u ng=1  $ 0.95 unit, as the transfer path runs 5% high

* WINDOW LADDER, 20 UA
* Fed from vdda by a straight copy of the core, like the 100 uA outputs. Through the
* transfer and vdd mirrors the taps moved 3% between 1.14 and 1.26 V of vdd.
* At 2 um wide the contacts no longer bear on the segment ratios.
xm_ladder vhi gate vdda vdda sg13_lv_pmos w=20u l=8u ng=2  $ two units, 0.6 V of headroom at 1.425 V
xr_ladder_low vlo vss vss rppd w=2u l=154.35u b=0  $ same rppd as the core, so the ratio holds; 2 um wide for matching
xr_ladder_lo_inner vlo_inner vlo vss rppd w=2u l=38.386u b=0
xr_ladder_mid_low vmid_ref vlo_inner vss rppd w=2u l=38.386u b=0
xr_ladder_mid_high vhi_inner vmid_ref vss rppd w=2u l=38.386u b=0
xr_ladder_high vhi vhi_inner vss rppd w=2u l=38.386u b=0

* VMID BUFFER
* A single stage with a 60 uA tail, stable into the 73 pF that preset hangs on it.
* The input pair is short for a low output resistance, so its drains are cascoded from
* vhi. Without them the mirror diode's level, vdd less one Vsg, moved the offset by
* -5 to +9 mV over the corners and crossings.
xm_mid_tail mid_tail transfer vss vss sg13_lv_nmos w=24u l=4u ng=2  $ 60 uA sets the slew into 77 pF
xm_mid_in_ref mid_ref_casc vmid_ref mid_tail vss sg13_lv_nmos w=20u l=1u ng=2  $ wide for low output resistance
xm_mid_casc_ref mid_load vhi mid_ref_casc vss sg13_lv_nmos w=20u l=1u ng=2  $ same density as the pair, so the pair's drains sit 0.2 V over its source
xm_mid_in_out mid_out_casc vmid mid_tail vss sg13_lv_nmos w=20u l=1u ng=2
xm_mid_casc_out vmid vhi mid_out_casc vss sg13_lv_nmos w=20u l=1u ng=2
xm_mid_load mid_load mid_load vdd vdd sg13_lv_pmos w=14u l=1u ng=2  $ mid_load near vmid at 1.2 V, for least offset
xm_mid_mirror vmid mid_load vdd vdd sg13_lv_pmos w=14u l=1u ng=2
xc_mid vmid vss cap_cmim w=26u l=26u  $ holds vmid while preset is low

* WIRES
cw_gate gate vss 20f     $ wire
cw_core_vdd core_vdd vss 10f  $ wire
cw_vhi vhi vss 5f  $ wire
.ends bias
