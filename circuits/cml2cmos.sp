* MOS junction areas are left at 0 so the model computes them from w and ng.

.subckt cml2cmos inp inn out vdd vdda vss

* INPUT COUPLING
xccp inp ap cap_cmim w=8u l=8u                       ; 96 fF, keeps 0.8 of the swing
xccn inn an cap_cmim w=8u l=8u
cbpp ap vss 5f                                       ; bottom plate and wire
cbpn an vss 5f

* INPUT BIAS
* A shorted replica of the input inverter gives its trip point, and the inputs
* are biased there through large resistors. Feedback across the input inverters
* would load them, and at slow and cold their gain then falls below one.
xmnr vm vm vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmpr vm vm vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrbp vm ap vss rppd w=0.5u l=80u b=0                 ; 42 k
xrbn vm an vss rppd w=0.5u l=80u b=0

* INPUT INVERTERS
xmn1p bp ap vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmp1p bp ap vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xmn1n bn an vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmp1n bn an vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1

* GAIN INVERTERS
xmn2p cp bp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp2p cp bp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xmn2n cn bn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp2n cn bn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1

xmn3p dp cp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp3p dp cp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xmn3n dn cn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp3n dn cn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1

* CROSS-COUPLED PAIR
* weak, a third of the gain inverters; pulls the two rails into antiphase
xmn4p dn dp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp4p dn dp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn4n dp dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp4n dp dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT DRIVERS
* The unused side carries the same driver and load so both rails stay matched.
xmn5 out dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; drives the tspcdiv clock gates
xmp5 out dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn5d outd dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp5d outd dp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
cdummy outd vss 8f                                   ; stands in for the tspcdiv clock load

* WIRE
cwm vm vss 1f                                        ; wire
cwb bp vss 1f                                        ; wire
cwbn bn vss 1f                                       ; wire
cwc cp vss 1f                                        ; wire
cwcn cn vss 1f                                       ; wire
cwdp dp vss 1f                                       ; wire
cwdn dn vss 1f                                       ; wire
cwo out vss 3f                                       ; wire
.ends cml2cmos
