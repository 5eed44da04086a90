* MOS junction areas are left at 0 so the model computes them from w and ng.

.subckt cml2cmos inp inn out vdd vdda vss

* BIAS
* 23 uA at typical and 28 uA at fast, where vdda is high and Vgs low
xrb vdda nb vss rppd w=0.5u l=80u b=0                 ; 42 k
xmb nb nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1        ; unit of both tails

* HBT PAIR
* The HBT pair switches fully on the third divider's 0.35 Vppd or so, where a MOS pair
* stays linear at slow and cold. Its loads hang from vdda like the divider's,
* so its swing is also the base-collector forward voltage, 0.25 V at slow and
* cold and 0.37 V at fast.
xqa1 an inp taila vss npn13G2 Nx=1
xqa2 ap inn taila vss npn13G2 Nx=1
xmta taila nb vss vss sg13_lv_nmos w=4u l=0.5u ng=4    ; 4 units, 95 uA at typical
xrla1 vdda an vss rppd w=1u l=14u b=0                 ; 3.6 k
xrla2 vdda ap vss rppd w=1u l=14u b=0

* MOS PAIR
* Takes the HBT pair's swing to 0.48 to 0.55 Vpp a side, limited by its load
* time constant at 2 GHz.
xm1 dn ap tail vss sg13_lv_nmos w=6u l=0.13u ng=2
xm2 dp an tail vss sg13_lv_nmos w=6u l=0.13u ng=2
xmt tail nb vss vss sg13_lv_nmos w=6u l=0.5u ng=6      ; 6 units, 145 uA at typical
xrl1 vdda dn vss rppd w=1u l=24u b=0                  ; 6.2 k
xrl2 vdda dp vss rppd w=1u l=24u b=0

* COUPLING AND SELF-BIASED INVERTER
* The feedback resistor holds gp at the inverter's own trip point at every
* corner, so the swing from the pair is cut at its middle and the duty stays
* near 50%. Only the dp side is converted. dn carries a matching capacitor.
xcp gp dp cap_cmim w=5u l=5u                          ; 37 fF, 0.7 to 0.8 of the swing reaches gp
cbp dp vss 2f                                         ; bottom plate and wire
xcdn dn vss cap_cmim w=2u l=2u                        ; 6 fF, stands in for the dp load
xrf bp gp vss rppd w=0.5u l=80u b=0                   ; 42 k
xmn1 bp gp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; linear at slow and cold, sized for gain
xmp1 bp gp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1

* GAIN INVERTERS
xmn2 cp bp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp2 cp bp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xmn3 ep cp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp3 ep cp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1

* OUTPUT DRIVER
xmn4 out ep vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; drives the tspcdiv clock gates
xmp4 out ep vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* WIRE
cwan an vss 2f                                        ; wire
cwap ap vss 2f                                        ; wire
cwdp dp vss 2f                                        ; wire
cwdn dn vss 2f                                        ; wire
cwb bp vss 1f                                         ; wire
cwc cp vss 1f                                         ; wire
cwe ep vss 1f                                         ; wire
cwo out vss 3f                                        ; wire
.ends cml2cmos
