.subckt bias ib_pump ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda vss
* Junction areas are left at 0 so the model computes them from w and ng.

* REFERENCE CORE
* The x branch is eight units wide with an eighth of the divider resistance, so its
* transistors carry eight times the y transistors' current. With the 10:1 area that gives
* Vt ln(80) = 113 mV across r_ptat, and every rppd times the unit current is a resistor
* ratio times a bandgap voltage.
* The kit gives every npn13G2 instance 10% of area mismatch whatever its Nx, so only
* repeated instances average it. Against the larger PTAT voltage, 16 a side leave the
* transistors about 0.4% (sigma) of tap spread at 27 C and 0.6% at 125 C. An array of
* 144 made each transient time step of this block 13 times slower, so it was not kept.
* Place the two sets interleaved (common centroid).
xm_core_x core_x gate vdda vdda sg13_lv_pmos w=80u l=8u ng=8  $ eight units
xm_core_y core_y gate vdda vdda sg13_lv_pmos w=10u l=8u ng=1  $ 10 uA unit of every output, long for matching
xr_ptat core_y core_q vss rppd w=1u l=119.54u b=0  $ sets the PTAT share for a flat I R; taps 0.3% high to centre the mismatch samples
xq_x1 core_x core_x vss vss npn13G2 Nx=1  $ 16 instances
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
xq_y1 core_q core_q vss vss npn13G2 Nx=10  $ 16 instances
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
xr_ctat_x_top core_x tap_x vss rppd w=16u l=204.91u b=0  $ an eighth of the y divider
xr_ctat_x_bottom tap_x vss vss rppd w=16u l=610.49u b=0
xr_ctat_y_top core_y tap_y vss rppd w=2u l=204.91u b=0  $ 106 kohm in all, Vbe share; 2 um wide for matching
xr_ctat_y_bottom tap_y vss vss rppd w=2u l=610.49u b=0

* CORE AMPLIFIER
* The taps sit at three quarters of Vbe, which leaves the tail device 0.26 to 0.33 V
* (operating points at ss and ff at -40 and 125 C, and at tt, 27 C).
xr_tail vdda amp_bias vss rppd w=0.5u l=230u b=0  $ about 10 uA, independent of the core
xm_amp_bias amp_bias amp_bias vss vss sg13_lv_nmos w=2u l=4u ng=1
xm_amp_tail amp_tail amp_bias vss vss sg13_lv_nmos w=2u l=4u ng=1
xm_amp_in_y amp_load tap_y amp_tail vss sg13_lv_nmos w=60u l=6u ng=6  $ large, as its offset is a share of the PTAT voltage
xm_amp_in_x gate tap_x amp_tail vss sg13_lv_nmos w=60u l=6u ng=6
xm_amp_load amp_load amp_load vdda vdda sg13_lv_pmos w=16u l=16u ng=2  $ low gm and 256 um2 for a small share of the offset
xm_amp_mirror gate amp_load vdda vdda sg13_lv_pmos w=16u l=16u ng=2
xc_amp_comp gate vdda cap_cmim w=20u l=20u  $ dominant pole on the mirror gate

* START-UP
* The core has a second state: at -40 C both transistors can rest off, with the dividers
* alone carrying about 40% of the current and the taps equal, which the amplifier cannot
* tell from the right state. A copy of one x transistor tells the two apart, as it
* conducts only once the core's junctions do. Until it sinks more than the pull-down
* on ok, the start device pulls gate down. All of it runs on vdda.
xq_detect detect core_x vss vss npn13G2 Nx=1  $ base current only from core_x; 1.3 to 2.6 uA once started
xm_detect_diode detect detect vdda vdda sg13_lv_pmos w=2u l=4u ng=1  $ holds the collector near vdda - Vsg, out of saturation
xm_detect_copy ok detect vdda vdda sg13_lv_pmos w=4u l=4u ng=2  $ twice the detector current into ok
xm_ok_pull ok amp_bias vss vss sg13_lv_nmos w=0.5u l=8u ng=1  $ about 1 uA, an eighth of the amplifier's bias diode
* Source and well on gate, so that the body effect does not take its overdrive at
* -40 C; once started, ok sits near vdda and holds it off with its gate above its source.
xm_start vss ok gate gate sg13_lv_pmos w=4u l=1u ng=1  $ several uA against the gate node's 30 pF
cw_ok ok vss 2f  $ wire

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
* Each segment carries 70 ohm of contacts, which sets the lengths.
xm_ladder vhi gate vdda vdda sg13_lv_pmos w=20u l=8u ng=2  $ two units, 0.6 V of headroom at 1.425 V
xr_ladder_low vlo vss vss rppd w=1u l=77.66u b=0  $ same rppd as the core, so the ratio holds
xr_ladder_lo_inner vlo_inner vlo vss rppd w=1u l=19.211u b=0
xr_ladder_mid_low vmid_ref vlo_inner vss rppd w=1u l=18.849u b=0  $ vmid_ref 1.9 mV low, the buffer's mean offset
xr_ladder_mid_high vhi_inner vmid_ref vss rppd w=1u l=19.573u b=0
xr_ladder_high vhi vhi_inner vss rppd w=1u l=19.211u b=0

* VMID BUFFER
* A single stage with a 60 uA tail. Preset hangs the filter on it (101 pF, 98 of them behind 6.5 kohm), and it
* settles there with no overshoot at tt, slow and fast, vctrl within 9 mV of vmid 4.1 us after preset from a rail.
xm_mid_tail mid_tail transfer vss vss sg13_lv_nmos w=24u l=4u ng=2  $ 60 uA sets the slew into the filter
xm_mid_in_ref mid_load vmid_ref mid_tail vss sg13_lv_nmos w=20u l=1u ng=2  $ wide for low output resistance
xm_mid_in_out vmid vmid mid_tail vss sg13_lv_nmos w=20u l=1u ng=2
xm_mid_load mid_load mid_load vdd vdd sg13_lv_pmos w=14u l=1u ng=2  $ mid_load near vmid at 1.2 V, for least offset
xm_mid_mirror vmid mid_load vdd vdd sg13_lv_pmos w=14u l=1u ng=2
xc_mid vmid vss cap_cmim w=26u l=26u  $ holds vmid while preset is low

* WIRES
cw_gate gate vss 20f     $ wire
cw_core_vdd core_vdd vss 10f  $ wire
cw_vhi vhi vss 5f  $ wire
.ends bias
