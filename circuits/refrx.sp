.subckt refrx in ref vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.

* INPUT COUPLING
xc_couple in bias cap_cmim w=26u l=26u          $ 1 pF, high-pass corner near 30 MHz with the feedback
xr_feedback bias first vss rppd w=0.5u l=96u b=0 $ 50 kohm keeps the input impedance near 5 kohm

* SELF-BIASED INVERTER
xmp_first first bias vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ trip point near mid-supply, 100 uA with no input
xmn_first first bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT INVERTERS
xmp_second second first vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ same ratio as the first, so trip points track
xmn_second second first vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_out ref second vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2  $ about 20 fF of PFD, monitor and divider load
xmn_out ref second vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* WIRE
cw_bias bias vss 2f   $ wire
cw_first first vss 1f $ wire
cw_ref ref vss 3f     $ wire
.ends refrx
