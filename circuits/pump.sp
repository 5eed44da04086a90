.subckt pump up upb dn dnb en preset vmid ibias vctrl vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.

* BIAS MIRROR
xm_bias ibias ibias vss vss sg13_lv_nmos w=20u l=8u ng=2           $ 17.5 uA reference, half of a down source

* UP SOURCE AND STEERING
* Every enable switch is a transmission gate. A lone PMOS with its source near
* 0.35 V, or a lone NMOS near 0.85 V, sits in weak inversion and leaves its
* switch node floating for nanoseconds after each pulse.
xm_up_source up_source vbp vdd vdd sg13_lv_pmos w=60u l=8u ng=6  $ same area as 120u/4u, half the drain capacitance
xm_up_out up_out upb up_source vdd sg13_lv_pmos w=12u l=0.13u ng=4  $ wide for a small drop at 0.85 V
xm_up_dump up_dump up up_source vdd sg13_lv_pmos w=12u l=0.13u ng=4
xm_up_dump_enable dump vss up_dump vdd sg13_lv_pmos w=24u l=0.13u ng=4  $ copies the enable drop
xm_up_dump_enable_n dump vdd up_dump vss sg13_lv_nmos w=8u l=0.13u ng=2
xm_up_enable vctrl enb up_out vdd sg13_lv_pmos w=24u l=0.13u ng=4
xm_up_enable_n vctrl en up_out vss sg13_lv_nmos w=8u l=0.13u ng=2

* DOWN SOURCE AND STEERING
xm_dn_source dn_source ibias vss vss sg13_lv_nmos w=40u l=8u ng=4  $ long and wide for matching
xm_dn_out dn_out dn dn_source vss sg13_lv_nmos w=4u l=0.13u ng=2  $ small drop at 0.35 V
xm_dn_dump dn_dump dnb dn_source vss sg13_lv_nmos w=4u l=0.13u ng=2
xm_dn_dump_enable dump vdd dn_dump vss sg13_lv_nmos w=8u l=0.13u ng=2    $ copies the enable drop
xm_dn_dump_enable_p dump vss dn_dump vdd sg13_lv_pmos w=24u l=0.13u ng=4
xm_dn_enable vctrl en dn_out vss sg13_lv_nmos w=8u l=0.13u ng=2
xm_dn_enable_p vctrl enb dn_out vdd sg13_lv_pmos w=24u l=0.13u ng=4

* REPLICA BRANCH
* Every device of the two output paths is copied with its gate tied on, so the
* replica sources see the drain voltages of the main sources exactly.
xm_rep_up_source rep_up_source vbp vdd vdd sg13_lv_pmos w=60u l=8u ng=6
xm_rep_up_out rep_up_out vss rep_up_source vdd sg13_lv_pmos w=12u l=0.13u ng=4
xm_rep_up_enable rep vss rep_up_out vdd sg13_lv_pmos w=24u l=0.13u ng=4
xm_rep_up_enable_n rep vdd rep_up_out vss sg13_lv_nmos w=8u l=0.13u ng=2
xm_rep_dn_enable rep vdd rep_dn_out vss sg13_lv_nmos w=8u l=0.13u ng=2
xm_rep_dn_enable_p rep vss rep_dn_out vdd sg13_lv_pmos w=24u l=0.13u ng=4
xm_rep_dn_out rep_dn_out vdd rep_dn_source vss sg13_lv_nmos w=4u l=0.13u ng=2
xm_rep_dn_source rep_dn_source ibias vss vss sg13_lv_nmos w=40u l=8u ng=4

* REPLICA AMPLIFIER
xamp_rep rep vctrl vbp ibias vdd vss pump_ota
xr_rep_comp vbp rep_comp vss rppd w=1u l=8u b=0  $ 2 kohm moves the Miller zero into the left half plane
xc_rep_comp rep_comp rep cap_cmim w=36u l=36u  $ 2 pF Miller capacitor

* DUMP BUFFER
xamp_dump dump vctrl vbd ibias vdd vss pump_ota
xm_dump_source dump vbd vdd vdd sg13_lv_pmos w=40u l=1u ng=4    $ sources up to 110 uA at vctrl 0.85 V
xm_dump_sink dump ibias vss vss sg13_lv_nmos w=48u l=8u ng=4      $ 60 uA, above the up source it absorbs
xr_dump_comp vbd dump_comp vss rppd w=1u l=8u b=0
xc_dump_comp dump_comp dump cap_cmim w=36u l=36u
xc_dump dump vss cap_cmim w=26u l=26u  $ 1 pF absorbs the steering steps

* PRESET SWITCH
xm_preset_n vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=1  $ small next to the 10 kohm zero resistor
xm_preset_p vctrl presetb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2

* CONTROL INVERTERS
xm_enb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_enb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_presetb_p presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_presetb_n presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pump

.subckt pump_ota inp inn out vbn vdd vss
* Symmetrical OTA. The NMOS pair in weak inversion keeps its tail in saturation
* with the input at 0.35 V, and the diode loads leave it 0.1 V of drain room at
* 0.85 V on 1.14 V. The output is in phase with inp.
xm_tail tail vbn vss vss sg13_lv_nmos w=4u l=8u ng=1             $ 5 uA
xm_in_p load_p inp tail vss sg13_lv_nmos w=40u l=2u ng=4  $ weak inversion, low Vgs
xm_in_n load_n inn tail vss sg13_lv_nmos w=40u l=2u ng=4
xm_load_p load_p load_p vdd vdd sg13_lv_pmos w=40u l=4u ng=4  $ long to keep the mirror offset down
xm_load_n load_n load_n vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xm_mirror_p out load_p vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xm_mirror_n fold_cascode load_n vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xm_cascode fold_cascode fold_cascode fold vss sg13_lv_nmos w=20u l=2u ng=2  $ matches the output drain to the diode
xm_fold fold fold vss vss sg13_lv_nmos w=20u l=8u ng=2  $ long for matching
xm_cascode_out out fold_cascode fold_out vss sg13_lv_nmos w=20u l=2u ng=2
xm_fold_out fold_out fold vss vss sg13_lv_nmos w=20u l=8u ng=2
.ends pump_ota
