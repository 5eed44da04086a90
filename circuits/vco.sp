.subckt vco vctrl b4 b3 b2 b1 b0 ibias outp outn vdda vss
* MOS junction areas are left at 0 so that the PDK model computes them from w and ng.

* TANK
xcoil outp outn vdda vss coil l=0.5n q=10 cpar=15f
cw_outp outp vss 6f    $ wire
cw_outn outn vss 6f    $ wire
xcfixed outp outn cap_cmim w=7.33u l=7.33u    $ 81 fF, centres the bands on the real divider and buffer loads

* CROSS-COUPLED PAIR
xq1 outp basep tail vss npn13G2 Nx=2     $ about 0.6 mA a finger, low collector capacitance
xq2 outn basen tail vss npn13G2 Nx=2
xcc1 outn basep cap_cmim w=3.6u l=3.6u   $ 19 fF, holds the base-collector limit at fast, code 0
xcc2 outp basen cap_cmim w=3.6u l=3.6u
xrb1 basep vbb vss rppd w=0.5u l=6u b=0  $ 3 kohm, well above the base reactance
xrb2 basen vbb vss rppd w=0.5u l=6u b=0
cw_basep basep vss 2f  $ wire
cw_basen basen vss 2f  $ wire

* TAIL MIRROR
xmref ibias ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4      $ low overdrive for tail headroom
xmtail tail ibias vss vss sg13_lv_nmos w=480u l=0.5u ng=120   $ ratio 30, gives 2.5 mA at 0.16 V drain

* PMOS COPIES
xmcopy pgate ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4     $ 100 uA copy
xmp1 pgate pgate vdda vdda sg13_lv_pmos w=40u l=0.5u ng=8
xmp3 vbb pgate vdda vdda sg13_lv_pmos w=40u l=0.5u ng=8

* PLATE CURRENT
* The top plate sits within 70 mV of vdda at slow and -40 C, so its source runs at about
* half current from a mirror wide enough to stay near weak inversion. The narrow copy
* still starves there, but far less than the 100 uA copy that it replaces, whose current
* rose 19% from -40 to 125 C at slow against 10% at typical.
xmcopyplate pgateplate ibias vss vss sg13_lv_nmos w=6.5u l=0.5u ng=2   $ about 50 uA
xmpplate pgateplate pgateplate vdda vdda sg13_lv_pmos w=1000u l=1u ng=50   $ near weak inversion at 50 uA
xmp2 vplatehigh pgateplate vdda vdda sg13_lv_pmos w=1000u l=1u ng=50

* BASE BIAS
* One Vbe plus a fixed resistor drop keeps the tail voltage nearly constant over temperature.
xqbias vbb vbb vbbe vss npn13G2 Nx=1                      $ near the pair's current density
xrt vbbe vss vss rppd w=1u l=6.9u b=0      $ 1.8 kohm, the largest drop that keeps the base-collector limit cold
xcbb vbb vss cap_cmim w=20u l=20u          $ 0.6 pF bypass

* VARACTOR PLATE BIAS
* Two weak-inversion diodes give the plates about twice the threshold drift, which also
* cancels the drift of the junction capacitances in the tank. Three plates 0.27 V apart
* spread the tuning curve wider than the window, because the curve slides by about
* 0.1 V between the slow and fast corners.
* Every plate steps up from a foot that is part rsil, whose +3100 ppm/K lifts all three
* plates by about 30 mV from -40 to 125 C against the rppd steps alone, so the hot curve
* slides less far below the top of the window.
xroffsethigh vplatehigh vplatemid vss rppd w=0.5u l=9.44u b=0     $ 5.0 kohm, rppd alone, as the top slice must slide with the others to hold the walk
xroffsetlow vplatemid vplatelow vss rppd w=0.5u l=10.9u b=0       $ 5.6 kohm
xmdiode1 vplatelow vplatelow vdiode vss sg13_lv_nmos w=125u l=0.5u ng=25   $ half width for half current, so weak inversion
xmdiode2 vdiode vdiode vsrc vss sg13_lv_nmos w=125u l=0.5u ng=25
xrs vsrc vsplit vss rppd w=0.5u l=3.3u b=0                 $ 1.8 kohm, with the rsil part low plate near 0.72 V
xrssil vsplit vss vss rsil w=0.5u l=85u b=0                $ 1.2 kohm, positive temperature coefficient
xcplatehigh vplatehigh vss cap_cmim w=14u l=14u         $ 0.3 pF bypass
xcplatemid vplatemid vss cap_cmim w=14u l=14u
xcplatelow vplatelow vss cap_cmim w=14u l=14u

* VARACTOR
* Three slices a side. The high slice is the largest because the curve sits lowest at
* 125 C with bcs resistors, where the gain near 0.85 V is the smallest. The mid slice
* is narrower than the others to keep the gain at the lock point near 700 MHz/V.
* The high slice is 0.4 um long because at 0.5 um its channel loss took 8% off the
* tank swing at slow and 125 C, and the output buffer's swing with it.
xmvarlowp vctrl gatelowp vctrl vss sg13_lv_nmos w=1u l=0.5u ng=2 rfmode=1
xmvarlown vctrl gatelown vctrl vss sg13_lv_nmos w=1u l=0.5u ng=2 rfmode=1
xmvarmidp vctrl gatemidp vctrl vss sg13_lv_nmos w=0.9u l=0.5u ng=2 rfmode=1
xmvarmidn vctrl gatemidn vctrl vss sg13_lv_nmos w=0.9u l=0.5u ng=2 rfmode=1
xmvarhighp vctrl gatehighp vctrl vss sg13_lv_nmos w=4u l=0.4u ng=2 rfmode=1    $ holds 300 MHz/V at 0.85 V, ss, 125 C, bcs, code 31
xmvarhighn vctrl gatehighn vctrl vss sg13_lv_nmos w=4u l=0.4u ng=2 rfmode=1
xcvlowp outp gatelowp cap_cmim w=4.9u l=4.9u      $ about twice the slice maximum
xcvlown outn gatelown cap_cmim w=4.9u l=4.9u
xcvmidp outp gatemidp cap_cmim w=4.65u l=4.65u
xcvmidn outn gatemidn cap_cmim w=4.65u l=4.65u
xcvhighp outp gatehighp cap_cmim w=8.77u l=8.77u
xcvhighn outn gatehighn cap_cmim w=8.77u l=8.77u
xrvlowp gatelowp vplatelow vss rppd w=0.5u l=40u b=0     $ 20 kohm
xrvlown gatelown vplatelow vss rppd w=0.5u l=40u b=0
xrvmidp gatemidp vplatemid vss rppd w=0.5u l=40u b=0
xrvmidn gatemidn vplatemid vss rppd w=0.5u l=40u b=0
xrvhighp gatehighp vplatehigh vss rppd w=0.5u l=40u b=0
xrvhighn gatehighn vplatehigh vss rppd w=0.5u l=40u b=0

* CAPACITOR BANK
* Bit k switches two series capacitors of 2^k units across the tank. The small bits are
* drawn larger than binary because the switch capacitance does not scale with them.
* Switch width doubles from bit to bit, which keeps the on-state Q of each bit near 25.
xcb0p outp m0p cap_cmim w=2.24u l=2.24u
xcb0n outn m0n cap_cmim w=2.24u l=2.24u
xsw0 m0p b0 m0n vss sg13_lv_nmos w=4.83u l=0.13u ng=1
xrd0p m0p vss vss rppd w=0.5u l=60u b=0      $ 31 kohm, holds the off plates at ground
xrd0n m0n vss vss rppd w=0.5u l=60u b=0

xcb1p outp m1p cap_cmim w=2.98u l=2.98u
xcb1n outn m1n cap_cmim w=2.98u l=2.98u
xsw1 m1p b1 m1n vss sg13_lv_nmos w=9.66u l=0.13u ng=2
xrd1p m1p vss vss rppd w=0.5u l=60u b=0
xrd1n m1n vss vss rppd w=0.5u l=60u b=0

xcb2p outp m2p cap_cmim w=4.06u l=4.06u
xcb2n outn m2n cap_cmim w=4.06u l=4.06u
xsw2 m2p b2 m2n vss sg13_lv_nmos w=19.3u l=0.13u ng=4
xrd2p m2p vss vss rppd w=0.5u l=60u b=0
xrd2n m2n vss vss rppd w=0.5u l=60u b=0

xcb3p outp m3p cap_cmim w=5.63u l=5.63u
xcb3n outn m3n cap_cmim w=5.63u l=5.63u
xsw3 m3p b3 m3n vss sg13_lv_nmos w=38.6u l=0.13u ng=8
xrd3p m3p vss vss rppd w=0.5u l=60u b=0
xrd3n m3n vss vss rppd w=0.5u l=60u b=0

xcb4p outp m4p cap_cmim w=7.89u l=7.89u
xcb4n outn m4n cap_cmim w=7.89u l=7.89u
xsw4 m4p b4 m4n vss sg13_lv_nmos w=77.3u l=0.13u ng=16
xrd4p m4p vss vss rppd w=0.5u l=60u b=0
xrd4n m4n vss vss rppd w=0.5u l=60u b=0
.ends vco
