.subckt pfd ref fb rst up upb dn dnb vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.

* REFERENCE FLIP-FLOP
xmp_ref_a ref_n1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ triple stack kept small to unload reset, precharge has half a cycle
xmp_ref_r ref_n3 rst ref_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_ref_b ref_x ref ref_n3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_ref_a ref_x reset vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ fast discharge, part of the reset loop
xmn_ref_r ref_x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static hold, not timed
xmp_ref_c ref_y ref_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ ends the pulse, drives the reset NOR
xmn_ref_b ref_y ref ref_n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ stacked evaluate pair, sharp start of up
xmn_ref_c ref_n2 ref_x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* FEEDBACK FLIP-FLOP
xmp_fb_a fb_n1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_fb_r fb_n3 rst fb_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_fb_b fb_x fb fb_n3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_fb_a fb_x reset vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmn_fb_r fb_x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_fb_c fb_y fb_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_fb_b fb_y fb fb_n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmn_fb_c fb_n2 fb_x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* FLIP-FLOP OUTPUTS
xmp_up_q up_q ref_y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ fans out to both output paths
xmn_up_q up_q ref_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp_dn_q dn_q fb_y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn_dn_q dn_q fb_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* RESET NOR
xmp_both_a both_n1 ref_y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ series pair sized for a fast reset edge
xmp_both_b reset fb_y both_n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn_both_a reset ref_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ release only, has most of a cycle
xmn_both_b reset fb_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc_delay reset vss cap_cmim w=1.2u l=1.2u  $ 2.2 fF trims the reset pulse

* UP OUTPUTS
* The up drivers are unequal on purpose. At vctrl 0.35 V the PMOS switches conduct only with
* their gates near 0 V, and at 0.85 V the up source node has no headroom to hold charge, so
* up rises slower than upb and upb rises late. Both were trimmed on the offset testbench.
xmp_up_i up_i up_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ fan-out of three to the output inverter
xmn_up_i up_i up_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_up up up_i vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ rises slower than upb, which evens the up charge over vctrl
xmn_up up up_i vss vss sg13_lv_nmos w=3u l=0.13u ng=2  $ about 25 fF of PMOS switch gate, edges near 40 ps
xmn_up_pass up_t vdd up_q vss sg13_lv_nmos w=0.7u l=0.13u ng=1  $ always-on pass gate, sized so upb crosses with up
xmp_up_pass up_t vss up_q vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xmp_upb upb up_t vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ its rise ends the up pulse, set for zero net charge at zero skew
xmn_upb upb up_t vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2

* DOWN OUTPUTS
xmp_dn_i dn_i dn_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as up, so both flip-flops see equal loads
xmn_dn_i dn_i dn_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_dn dn dn_i vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ edges near 40 ps on the NMOS switch gates
xmn_dn dn dn_i vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn_dn_pass dn_t vdd dn_q vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xmp_dn_pass dn_t vss dn_q vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xmp_dnb dnb dn_t vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn_dnb dnb dn_t vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2

* OUTPUT ALIGNMENT
* Weak cross-coupled inverters make up and upb, and dn and dnb, switch with equal
* edges. The pump's steering pairs turn off near one rail, so a slower edge on
* one side of a pair shifts its charge by several picoseconds.
xmp_up_hold_i up_i up_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_up_hold_i up_i up_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_up_hold_t up_t up_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_up_hold_t up_t up_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_dn_hold_i dn_i dn_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_dn_hold_i dn_i dn_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_dn_hold_t dn_t dn_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_dn_hold_t dn_t dn_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd
