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
* The last stage drives the PFD beside the reference receiver, so its buffers are the receiver's
* output inverters. With 3/1.5 um the feedback edge was 25 ps slower and the PFD's zero of net
* charge moved by 10 ps.
xmn6 outb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ as the receiver's second inverter
xmp6 outb q vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn7 out outb vss vss sg13_lv_nmos w=2u l=0.13u ng=2  $ as the receiver's output, edges near 55 ps on the PFD
xmp7 out outb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* WIRE
cw_a a vss 0.5f   $ wire
cw_b b vss 0.5f   $ wire
cw_q q vss 1f     $ wire
cw_out out vss 2f $ wire
cw_outb outb vss 1f $ wire
.ends tspcdiv
