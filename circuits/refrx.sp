.subckt refrx in ref vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.

* INPUT COUPLING
xc_couple in bias cap_cmim w=26u l=26u          $ 1 pF, high-pass corner near 3 MHz with the bias resistor
xr_bias bias vrep vss rppd w=0.5u l=96u b=0     $ 50 kohm, the only DC path to bias

* TRIP POINT REPLICA
* The input is biased from a copy of the first inverter with its input and output joined, not from the first
* inverter's own output, because a resistor round a stage with hysteresis would make it a relaxation oscillator.
* With no input, bias rests at the replica's trip point, which lies inside the hysteresis band of the first
* inverter, so first, second and ref stay at the rails they last had.
xmp_rep vrep vrep vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ copy of the first inverter, so the trip points track
xmn_rep vrep vrep vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* FIRST INVERTER WITH HYSTERESIS
xmp_first first bias vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ trip point near mid-supply
xmn_first first bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_hold hold second vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ small gate, under 1 fF on second
xmn_hold hold second vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1  $ long, so the band sits evenly about the trip point
xr_hold first hold vss rppd w=0.5u l=12u b=0                    $ 6 kohm, thresholds 52 to 91 mV either side of the trip point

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
