* NMOS-INPUT COMPARATOR, FOR THE 0.70 AND 0.80 V TAPS
* out is high while inp is above inn. The cross-coupled loads are 5/4 of the diodes, so a
* side flips only when it carries 1.25 times the other's current, which sets the hysteresis
* at 2 n Vt ln(1.25) in weak inversion (about 12 mV at 27 C, rising with temperature).
.subckt window_cmpn inp inn vbn out vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.
xm_tail tail vbn vss vss sg13_lv_nmos w=4u l=4u ng=1  $ 5 uA, half the ibias diode
xm_in_p drain_b inp tail vss sg13_lv_nmos w=8u l=4u ng=2  $ 32 um2 for offset, long so the drain swing cannot cancel the hysteresis
xm_in_n drain_a inn tail vss sg13_lv_nmos w=8u l=4u ng=2
xm_diode_a drain_a drain_a vdd vdd sg13_lv_pmos w=4u l=2u ng=4  $ four 1 um fingers
xm_diode_b drain_b drain_b vdd vdd sg13_lv_pmos w=4u l=2u ng=4
xm_cross_a drain_a drain_b vdd vdd sg13_lv_pmos w=5u l=2u ng=5  $ five fingers, ratio 1.25
xm_cross_b drain_b drain_a vdd vdd sg13_lv_pmos w=5u l=2u ng=5

* SINGLE-ENDED STAGE
xm_copy_a sense drain_a vdd vdd sg13_lv_pmos w=4u l=2u ng=4  $ copies each side's diode current
xm_copy_b out drain_b vdd vdd sg13_lv_pmos w=4u l=2u ng=4
xm_sense sense sense vss vss sg13_lv_nmos w=2u l=2u ng=2
xm_sink out sense vss vss sg13_lv_nmos w=2u l=2u ng=2

* WIRES
cw_drain_a drain_a vss 2f  $ wire
cw_drain_b drain_b vss 2f  $ wire
cw_sense sense vss 1f  $ wire
cw_out out vss 1f  $ wire
.ends window_cmpn

* PMOS-INPUT COMPARATOR, FOR THE 0.40 AND 0.50 V TAPS
* The mirror image of window_cmpn. Its pair sits nearer moderate inversion, so the same
* ratio gives about 20 mV of hysteresis. At 0.50 V in, 1.14 V supply and -40 C the tail
* keeps about 0.1 V. The input pair's n-well stays on vdd. Tied to the tail, it made the kit's
* models stop trap transients with a timestep too small when a neighbour switched.
.subckt window_cmpp inp inn vbp out vdd vss
xm_tail tail vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4  $ 5 uA from the vbp diode, wide to keep 0.1 V of headroom
xm_in_p drain_b inp tail vdd sg13_lv_pmos w=8u l=2u ng=2  $ 16 um2 for offset
xm_in_n drain_a inn tail vdd sg13_lv_pmos w=8u l=2u ng=2
xm_diode_a drain_a drain_a vss vss sg13_lv_nmos w=2u l=4u ng=4  $ four 0.5 um fingers, long for offset
xm_diode_b drain_b drain_b vss vss sg13_lv_nmos w=2u l=4u ng=4
xm_cross_a drain_a drain_b vss vss sg13_lv_nmos w=2.5u l=4u ng=5  $ five fingers, ratio 1.25
xm_cross_b drain_b drain_a vss vss sg13_lv_nmos w=2.5u l=4u ng=5

* SINGLE-ENDED STAGE
xm_copy_a sense drain_a vss vss sg13_lv_nmos w=2u l=4u ng=4
xm_copy_b out drain_b vss vss sg13_lv_nmos w=2u l=4u ng=4
xm_sense sense sense vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xm_source out sense vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* WIRES
cw_tail tail vss 2f  $ wire
cw_drain_a drain_a vss 2f  $ wire
cw_drain_b drain_b vss 2f  $ wire
cw_sense sense vss 1f  $ wire
cw_out out vss 1f  $ wire
.ends window_cmpp

* OUTPUT DRIVER
.subckt window_driver in out vdd vss
xm_first_n mid in vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ long, limits crowbar current on the slow edge
xm_first_p mid in vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xm_second_n out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_second_p out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
cw_mid mid vss 1f  $ wire
.ends window_driver

.subckt window vctrl vlo vlo_inner vhi_inner vhi ibias above below above_inner below_inner vdd vss

* BIAS
xm_bias ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=2  $ takes the 10 uA ib_window
xm_pbias_sink vbp ibias vss vss sg13_lv_nmos w=4u l=4u ng=1  $ 5 uA for the PMOS tails
xm_pbias vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xc_ibias ibias vss cap_cmim w=12u l=12u  $ 0.2 pF, holds the tails while a neighbour switches
xc_vbp vbp vdd cap_cmim w=12u l=12u

* COMPARATORS
xhigh vctrl vhi ibias high vdd vss window_cmpn
xhigh_inner vctrl vhi_inner ibias high_inner vdd vss window_cmpn
xlow vlo vctrl vbp low vdd vss window_cmpp
xlow_inner vlo_inner vctrl vbp low_inner vdd vss window_cmpp

* OUTPUTS
xdrive_above high above vdd vss window_driver
xdrive_above_inner high_inner above_inner vdd vss window_driver
xdrive_below low below vdd vss window_driver
xdrive_below_inner low_inner below_inner vdd vss window_driver

* WIRES
cw_ibias ibias vss 10f  $ wire
cw_vbp vbp vss 10f  $ wire
cw_vctrl vctrl vss 10f  $ wire
.ends window
