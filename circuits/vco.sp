.subckt vco vctrl b4 b3 b2 b1 b0 ibias outp outn vdda vss
* MOS junction areas are left at 0 so that the PDK model computes them from w and ng.

* TANK
xcoil outp outn vdda vss coil l=0.5n q=10 cpar=15f
cw_outp outp vss 6f    $ wire
cw_outn outn vss 6f    $ wire
xcfixed outp outn cap_cmim w=8.25u l=8.25u    $ centres the band range near 15.75 GHz

* CROSS-COUPLED PAIR
xq1 outp basep tail vss npn13G2 Nx=2     $ about 0.6 mA a finger, low collector capacitance
xq2 outn basen tail vss npn13G2 Nx=2
xcc1 outn basep cap_cmim w=4.2u l=4.2u   $ smallest coupling that still starts at slow, code 31
xcc2 outp basen cap_cmim w=4.2u l=4.2u
xrb1 basep vbb vss rppd w=0.5u l=6u b=0  $ 3 kohm, well above the base reactance
xrb2 basen vbb vss rppd w=0.5u l=6u b=0
cw_basep basep vss 2f  $ wire
cw_basen basen vss 2f  $ wire

* TAIL MIRROR
xmref ibias ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4      $ low overdrive for tail headroom
xmtail tail ibias vss vss sg13_lv_nmos w=400u l=0.5u ng=100   $ 25 x 100 uA, wide for a low saturation voltage

* PMOS COPIES
xmcopy pgate ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4     $ 100 uA copy
xmp1 pgate pgate vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4     $ long, for matching at 0.3 V drain headroom
xmp2 vplatehigh pgate vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4
xmp3 vbb pgate vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4

* BASE BIAS
* One Vbe plus a fixed resistor drop keeps the tail voltage nearly constant over temperature.
xqbias vbb vbb vbbe vss npn13G2 Nx=1                      $ near the pair's current density
xrt vbbe vss vss rppd w=1u l=6.9u b=0      $ 1.8 kohm, the largest drop that keeps the base-collector limit cold
xcbb vbb vss cap_cmim w=20u l=20u          $ 0.6 pF bypass

* VARACTOR PLATE BIAS
* Two weak-inversion diodes give the plate about twice the threshold drift, which also
* cancels the drift of the junction capacitances in the tank. The upper plate sits
* 0.3 V higher to spread the tuning curve over the window.
xroffset vplatehigh vplatelow vss rppd w=1u l=11.5u b=0  $ 3 kohm, 0.3 V plate offset
xmdiode1 vplatelow vplatelow vdiode vss sg13_lv_nmos w=250u l=0.5u ng=50   $ wide, so weak inversion
xmdiode2 vdiode vdiode vsrc vss sg13_lv_nmos w=250u l=0.5u ng=50
xrs vsrc vss vss rppd w=1u l=9.2u b=0                   $ 2.4 kohm, sets the plate level
xcplatehigh vplatehigh vss cap_cmim w=14u l=14u         $ 0.3 pF bypass
xcplatelow vplatelow vss cap_cmim w=14u l=14u

* VARACTOR
* Two slices per side, on the low and the high plate voltage.
xmvarlowp vctrl gatelowp vctrl vss sg13_lv_nmos w=1.5u l=0.5u ng=2 rfmode=1    $ sets Kvco near 500 MHz/V at 0.6 V
xmvarlown vctrl gatelown vctrl vss sg13_lv_nmos w=1.5u l=0.5u ng=2 rfmode=1
xmvarhighp vctrl gatehighp vctrl vss sg13_lv_nmos w=1.5u l=0.5u ng=2 rfmode=1
xmvarhighn vctrl gatehighn vctrl vss sg13_lv_nmos w=1.5u l=0.5u ng=2 rfmode=1
xcvlowp outp gatelowp cap_cmim w=6u l=6u      $ 54 fF, about twice the varactor maximum
xcvlown outn gatelown cap_cmim w=6u l=6u
xcvhighp outp gatehighp cap_cmim w=6u l=6u
xcvhighn outn gatehighn cap_cmim w=6u l=6u
xrvlowp gatelowp vplatelow vss rppd w=0.5u l=40u b=0     $ 20 kohm
xrvlown gatelown vplatelow vss rppd w=0.5u l=40u b=0
xrvhighp gatehighp vplatehigh vss rppd w=0.5u l=40u b=0
xrvhighn gatehighn vplatehigh vss rppd w=0.5u l=40u b=0

* CAPACITOR BANK
* Bit k switches two series capacitors of 2^k units across the tank. The small bits are
* drawn larger than binary because the switch capacitance does not scale with them.
* Switch width doubles from bit to bit, which keeps the on-state Q of each bit near 25.
xcb0p outp m0p cap_cmim w=2.09u l=2.09u
xcb0n outn m0n cap_cmim w=2.09u l=2.09u
xsw0 m0p b0 m0n vss sg13_lv_nmos w=4.83u l=0.13u ng=1
xrd0p m0p vss vss rppd w=0.5u l=60u b=0      $ 31 kohm, holds the off plates at ground
xrd0n m0n vss vss rppd w=0.5u l=60u b=0

xcb1p outp m1p cap_cmim w=2.78u l=2.78u
xcb1n outn m1n cap_cmim w=2.78u l=2.78u
xsw1 m1p b1 m1n vss sg13_lv_nmos w=9.66u l=0.13u ng=2
xrd1p m1p vss vss rppd w=0.5u l=60u b=0
xrd1n m1n vss vss rppd w=0.5u l=60u b=0

xcb2p outp m2p cap_cmim w=3.79u l=3.79u
xcb2n outn m2n cap_cmim w=3.79u l=3.79u
xsw2 m2p b2 m2n vss sg13_lv_nmos w=19.3u l=0.13u ng=4
xrd2p m2p vss vss rppd w=0.5u l=60u b=0
xrd2n m2n vss vss rppd w=0.5u l=60u b=0

xcb3p outp m3p cap_cmim w=5.26u l=5.26u
xcb3n outn m3n cap_cmim w=5.26u l=5.26u
xsw3 m3p b3 m3n vss sg13_lv_nmos w=38.6u l=0.13u ng=8
xrd3p m3p vss vss rppd w=0.5u l=60u b=0
xrd3n m3n vss vss rppd w=0.5u l=60u b=0

xcb4p outp m4p cap_cmim w=7.37u l=7.37u
xcb4n outn m4n cap_cmim w=7.37u l=7.37u
xsw4 m4p b4 m4n vss sg13_lv_nmos w=77.3u l=0.13u ng=16
xrd4p m4p vss vss rppd w=0.5u l=60u b=0
xrd4n m4n vss vss rppd w=0.5u l=60u b=0
.ends vco
