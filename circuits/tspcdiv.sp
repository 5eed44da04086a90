.subckt tspcdiv clk out outb vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.

* INPUT STAGE
xmp1 n1 q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ stacked pair, wide for the 2.3 GHz slow corner
xmp2 a clk n1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmn1 a q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ has the whole clock-high phase

* PRECHARGE STAGE
xmp3 b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ precharge within half a 2.3 GHz cycle at slow
xmn2 b a n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1      $ stacked evaluate pair
xmn3 n2 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* OUTPUT LATCH
xmp4 q b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ rising q, balanced against the stacked pull-down
xmn4 q clk n3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1   $ stacked pull-down
xmn5 n3 b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* OUTPUT BUFFERS
xmn6 outb q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ light load on the dynamic q node
xmp6 outb q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn7 out outb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives the next stage's four clock gates
xmp7 out outb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* WIRE
cw_a a vss 0.5f   $ wire
cw_b b vss 0.5f   $ wire
cw_q q vss 1f     $ wire
cw_out out vss 2f $ wire
cw_outb outb vss 1f $ wire
.ends tspcdiv
