.subckt tspcdiv4 clk q0 q1 vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.
* No reset is needed. A two-bit Johnson ring has four states and every one of them lies on the count
* (q1 q0 = 00, 01, 11, 10), so the ring counts from whatever state it powers up in.

* FIRST FLIP-FLOP
* q0 takes the inverse of q1 at each rising clock edge.
xmp1_0 n1_0 d0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1    $ stacked pair, 500 MHz leaves a whole low phase
xmp2_0 a0 clk n1_0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn1_0 a0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ has the whole clock-high phase
xmp3_0 b0 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ precharge in 1 ns, small clock load
xmn2_0 b0 a0 n2_0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1     $ stacked evaluate pair
xmn3_0 n2_0 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp4_0 s0 b0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      $ rising state, balanced against the stack
xmn4_0 s0 clk n3_0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ stacked pull-down
xmn5_0 n3_0 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* SECOND FLIP-FLOP
* q1 takes q0 at each rising clock edge, through the inverted state sb0.
xmp1_1 n1_1 sb0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ sized as the first flip-flop
xmp2_1 a1 clk n1_1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn1_1 a1 sb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp3_1 b1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn2_1 b1 a1 n2_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmn3_1 n2_1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp4_1 s1 b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn4_1 s1 clk n3_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmn5_1 n3_1 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* STATE INVERTERS
xmp_sb0 sb0 s0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     $ light load on the dynamic state node
xmn_sb0 sb0 s0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmp_sb1 sb1 s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn_sb1 sb1 s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* RING RETURN
* The return inverter is sized as the second flip-flop's input pair, so sb0 and sb1 carry equal loads and
* the two outputs keep equal delays.
xmp_d0 d0 sb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn_d0 d0 sb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT BUFFERS
xmp_q0 q0 sb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ about 5 fF of cell inputs and 10 fF of wire
xmn_q0 q0 sb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_q1 q1 sb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_q1 q1 sb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE
cw_a0 a0 vss 0.5f   $ wire
cw_b0 b0 vss 0.5f   $ wire
cw_s0 s0 vss 0.5f   $ wire
cw_a1 a1 vss 0.5f   $ wire
cw_b1 b1 vss 0.5f   $ wire
cw_s1 s1 vss 0.5f   $ wire
cw_sb0 sb0 vss 1f   $ wire
cw_sb1 sb1 vss 1f   $ wire
cw_d0 d0 vss 1f     $ wire
cw_clk clk vss 2f   $ wire
.ends tspcdiv4
