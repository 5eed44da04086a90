.subckt pfd ref fb rst up upb dn dnb vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.
* The flip-flops and taps are 0.16 to 0.26 um long and three to ten times the area of the first PFD's
* devices, since the kit's 2 nm length error does not shrink with width. The two flip-flops carry
* equal loads.

* REFERENCE FLIP-FLOP
xmp_ref_a ref_n1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ precharges the 40 fF ref_x within half a cycle at slow
xmp_ref_r ref_n3 rst ref_n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmp_ref_b ref_x ref ref_n3 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn_ref_a ref_x reset vss vss sg13_lv_nmos w=8u l=0.2u ng=2  $ ends the pulse, long for matching
xmn_ref_r ref_x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static hold, not timed
xmp_ref_c ref_y ref_x vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4  $ ends the pulse, drives the reset NOR
xmn_ref_b ref_y ref ref_n2 vss sg13_lv_nmos w=6u l=0.2u ng=2  $ evaluate pair, about 19 fF on ref with the precharge
xmn_ref_c ref_n2 ref_x vss vss sg13_lv_nmos w=6u l=0.2u ng=2

* FEEDBACK FLIP-FLOP
xmp_fb_a fb_n1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmp_fb_r fb_n3 rst fb_n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmp_fb_b fb_x fb fb_n3 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn_fb_a fb_x reset vss vss sg13_lv_nmos w=8u l=0.2u ng=2
xmn_fb_r fb_x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_fb_c fb_y fb_x vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xmn_fb_b fb_y fb fb_n2 vss sg13_lv_nmos w=6u l=0.2u ng=2
xmn_fb_c fb_n2 fb_x vss vss sg13_lv_nmos w=6u l=0.2u ng=2

* RESET NOR
xmp_both_a both_n1 ref_y vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  $ series pair charges the four discharge gates
xmp_both_b reset fb_y both_n1 vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmn_both_a reset ref_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ release only, has most of a cycle
xmn_both_b reset fb_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* STEERING DRIVE
* Each steering pair is driven make-before-break: the switch that turns on moves one gate delay
* before the one that turns off, so neither pair is ever off with its source node floating. The
* out switch's gate (upb, dn) comes from a NAND or NOR of two taps two stages apart and the dump
* switch's gate (up, dnb) from the tap between them, so both overlaps of a pair are one gate delay.
* The four outputs come from inverters of one size on each side, which gives each pair equal edges.

* UP TAPS
xmp_up_q up_q ref_y vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4  $ long for matching
xmn_up_q up_q ref_y vss vss sg13_lv_nmos w=6u l=0.26u ng=2
xmp_up_a up_a up_q vdd vdd sg13_lv_pmos w=11.1u l=0.16u ng=2  $ each tap is one gate delay of overlap
xmn_up_a up_a up_q vss vss sg13_lv_nmos w=12u l=0.16u ng=2
xmp_up_b up_b up_a vdd vdd sg13_lv_pmos w=11.1u l=0.16u ng=2
xmn_up_b up_b up_a vss vss sg13_lv_nmos w=12u l=0.16u ng=2
xmp_up_c up_c up_b vdd vdd sg13_lv_pmos w=11.1u l=0.16u ng=2
xmn_up_c up_c up_b vss vss sg13_lv_nmos w=12u l=0.16u ng=2

* UP DRIVERS
xmp_up_wide_a up_wide up_a vdd vdd sg13_lv_pmos w=8.7u l=0.13u ng=2  $ high from up_a falling to up_c rising
xmp_up_wide_c up_wide up_c vdd vdd sg13_lv_pmos w=8.7u l=0.13u ng=2
xmn_up_wide_a up_wide up_a up_n vss sg13_lv_nmos w=15.2u l=0.13u ng=2
xmn_up_wide_c up_n up_c vss vss sg13_lv_nmos w=15.2u l=0.13u ng=2
xmp_upb upb up_wide vdd vdd sg13_lv_pmos w=13.4u l=0.13u ng=4  $ about 25 fF of PMOS switch gate
xmn_upb upb up_wide vss vss sg13_lv_nmos w=10.1u l=0.13u ng=2
xmp_up up up_c vdd vdd sg13_lv_pmos w=13.4u l=0.13u ng=4  $ same as upb
xmn_up up up_c vss vss sg13_lv_nmos w=10.1u l=0.13u ng=2

* DOWN TAPS
xmp_dn_q dn_q fb_y vdd vdd sg13_lv_pmos w=10u l=0.2u ng=4  $ drives the NOR as well as a tap
xmn_dn_q dn_q fb_y vss vss sg13_lv_nmos w=3.24u l=0.26u ng=2  $ down NMOS widths even the pulse widths at every corner, this one on the extraction
xmp_dn_a dn_a dn_q vdd vdd sg13_lv_pmos w=11.9u l=0.16u ng=2
xmn_dn_a dn_a dn_q vss vss sg13_lv_nmos w=6.8u l=0.16u ng=2
xmp_dn_b dn_b dn_a vdd vdd sg13_lv_pmos w=11.9u l=0.16u ng=2
xmn_dn_b dn_b dn_a vss vss sg13_lv_nmos w=6.8u l=0.16u ng=2

* DOWN DRIVERS
xmp_dn_wide_q dn_p dn_q vdd vdd sg13_lv_pmos w=14.8u l=0.13u ng=2  $ low from dn_q rising to dn_b falling
xmp_dn_wide_b dn_wide dn_b dn_p vdd sg13_lv_pmos w=14.8u l=0.13u ng=2
xmn_dn_wide_q dn_wide dn_q vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmn_dn_wide_b dn_wide dn_b vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmp_dn dn dn_wide vdd vdd sg13_lv_pmos w=4.9u l=0.13u ng=2  $ about 8 fF of NMOS switch gate
xmn_dn dn dn_wide vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp_dnb dnb dn_b vdd vdd sg13_lv_pmos w=4.9u l=0.13u ng=2  $ same as dn
xmn_dnb dnb dn_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2

.ends pfd
