.subckt tspcdiv4 clk q0 q1 vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.
* No reset is needed. A two-bit Johnson ring has four states and every one of them lies on the count
* (q1 q0 = 00, 01, 11, 10), so the ring counts from whatever state it powers up in.
* The flip-flops are static and hold the count with the clock stopped at either level. The loop bench sets the
* master nodes (m0, m1) and the state nodes (s0, s1, high for q0 and q1 high) with .ic.

* CLOCK PHASES
* Both phases are made inside the cell, and the latches see sharp edges whatever the edge on clk.
xmp_ckb ckb clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    $ the only load on clk, 9 fF as the TSPC ring drew
xmn_ckb ckb clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmp_ck ck ckb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1    $ eight gates on each phase
xmn_ck ck ckb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* FIRST FLIP-FLOP
* q0 takes the inverse of q1 at each rising clock edge.
xmn_tm0 sb1 ckb m0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1     $ master input, open while clk is low
xmp_tm0 sb1 ck m0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_m0 mb0 m0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     $ drives the slave input and its keeper
xmn_m0 mb0 m0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_km0 pkm0 mb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ master keeper, on while clk is high
xmp_kcm0 m0 ckb pkm0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_kcm0 m0 ck nkm0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn_km0 nkm0 mb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn_ts0 mb0 ck x0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1     $ slave input, open while clk is high
xmp_ts0 mb0 ckb x0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_s0 s0 x0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      $ state, always driven
xmn_s0 s0 x0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_ks0 pks0 s0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ slave keeper, on while clk is low
xmp_kcs0 x0 ck pks0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_kcs0 x0 ckb nks0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn_ks0 nks0 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SECOND FLIP-FLOP
* q1 takes q0 at each rising clock edge, sized as the first.
xmn_tm1 s0 ckb m1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_tm1 s0 ck m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_m1 mb1 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn_m1 mb1 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_km1 pkm1 mb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmp_kcm1 m1 ckb pkm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_kcm1 m1 ck nkm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn_km1 nkm1 mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn_ts1 mb1 ck x1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_ts1 mb1 ckb x1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_s1 s1 x1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn_s1 s1 x1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_ks1 pks1 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmp_kcs1 x1 ck pks1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_kcs1 x1 ckb nks1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn_ks1 nks1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* STATE INVERTERS
* sb1 also feeds the first flip-flop, which is the ring's one inversion.
xmp_sb0 sb0 s0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn_sb0 sb0 s0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_sb1 sb1 s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn_sb1 sb1 s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* OUTPUT BUFFERS
xmp_q0 q0 sb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ about 5 fF of cell inputs and 10 fF of wire
xmn_q0 q0 sb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_q1 q1 sb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_q1 q1 sb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE
cw_m0 m0 vss 0.5f     $ wire
cw_mb0 mb0 vss 0.5f   $ wire
cw_x0 x0 vss 0.5f     $ wire
cw_s0 s0 vss 1f       $ wire
cw_m1 m1 vss 0.5f     $ wire
cw_mb1 mb1 vss 0.5f   $ wire
cw_x1 x1 vss 0.5f     $ wire
cw_s1 s1 vss 0.5f     $ wire
cw_sb0 sb0 vss 0.5f   $ wire
cw_sb1 sb1 vss 1f     $ wire
cw_ckb ckb vss 1f     $ wire
cw_ck ck vss 2f       $ wire
cw_clk clk vss 2f     $ wire
.ends tspcdiv4
