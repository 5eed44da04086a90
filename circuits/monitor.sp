.subckt monitor_line in out t1 t2 t3 b3 b2 b1 b0 vdd vss
* Junction areas are left at 0 so the model computes them from w and ng. The devices that time the rising edge
* are drawn as two or three separate transistors in parallel, since each transistor's length error (2 nm, 1.5% of
* its current at 0.13 um) is its own and averages over them, where the fingers of one device share it in the
* model.

* INPUT BUFFER
xmp_in n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ about 6 fF, the only load this line puts on ref or fb
xmn_in1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two devices, each with its own length error
xmn_in2 n1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_pre1 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ fan-out of three into the first loaded stage
xmp_pre2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_pre n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* LOADED STAGES
* The loads hang on nodes a and c, which both fall on a rising input, so each switch turns off while its node is
* low. A switch turned off with its node high would see the bottom plate pushed below ground on the next fall
* and conduct. The code must therefore change while the input is high, as it does a clock-to-output delay after
* the reference edge that clocks the logic.
xmp_a a n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xmn_a1 a n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ three devices set the step with xmn_c, about 0.4 ps/fF
xmn_a2 a n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn_a3 a n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp_b1 b a vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1  $ long gate for matching, it reads a slow edge
xmp_b2 b a vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xmn_b b a vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmp_c c b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3  $ equal to the first loaded stage
xmn_c1 c b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn_c2 c b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn_c3 c b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp_out1 out c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ sharp edges into the sampler, which then resolves sooner
xmp_out2 out c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_out out c vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* SWITCHED LOADS
* One unit is the smallest MIM, 1.14 um square (2 fF), below a 0.5 um switch finger. Every element but bit 0
* puts half its units on each node, so the weights hold if the two stages differ.
xc_a0 a sa0 cap_cmim w=1.14u l=1.14u
xms_a0 sa0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc_a1 a sa1 cap_cmim w=1.14u l=1.14u
xms_a1 sa1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc_c1 c sc1 cap_cmim w=1.14u l=1.14u
xms_c1 sc1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc_a2 a sa2 cap_cmim w=2.28u l=1.14u  $ two units
xms_a2 sa2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xc_c2 c sc2 cap_cmim w=2.28u l=1.14u  $ two units
xms_c2 sc2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xc_a3 a sa3 cap_cmim w=2.28u l=2.28u  $ four units
xms_a3 sa3 b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xc_c3 c sc3 cap_cmim w=2.28u l=2.28u  $ four units
xms_c3 sc3 b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xc_at1 a sat1 cap_cmim w=4.56u l=2.28u  $ eight units
xms_at1 sat1 t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xc_ct1 c sct1 cap_cmim w=4.56u l=2.28u  $ eight units
xms_ct1 sct1 t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xc_at2 a sat2 cap_cmim w=4.56u l=2.28u  $ eight units
xms_at2 sat2 t2 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xc_ct2 c sct2 cap_cmim w=4.56u l=2.28u  $ eight units
xms_ct2 sct2 t2 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xc_at3 a sat3 cap_cmim w=4.56u l=2.28u  $ eight units
xms_at3 sat3 t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xc_ct3 c sct3 cap_cmim w=4.56u l=2.28u  $ eight units
xms_ct3 sct3 t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8

* WIRE
cw_a a vss 3f  $ wire
cw_c c vss 3f  $ wire
cw_out out vss 2f  $ wire
.ends monitor_line

.subckt monitor_decoder c5 c4 t1 t2 t3 vdd vss
* Static gates at the smallest useful size, since the code settles long before the edges that it delays.

* t1 = c5 or c4, code 16 and up
xmp_n54a n54_p c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_n54b n54 c4 n54_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_n54a n54 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_n54b n54 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_t1 t1 n54 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_t1 t1 n54 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* t2 = c5, code 32 and up, buffered as the others are
xmp_c5b c5b c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_c5b c5b c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_t2 t2 c5b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_t2 t2 c5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* t3 = c5 and c4, code 48 and up
xmp_a54a a54 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_a54b a54 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_a54a a54 c5 a54_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_a54b a54_n c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_t3 t3 a54 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_t3 t3 a54 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends monitor_decoder

.subckt monitor_sampler a b early vdd vss
* Junction areas are left at 0 so the model computes them from w and ng.

* STRONGARM LATCH
* The tail is clocked by the two edges themselves, through two tail devices in parallel, so the latch starts to
* resolve at the first edge while the later input is still low, with no clock delay that would let both inputs
* reach the rail first. It precharges while both inputs are low, through series pairs stacked in opposite order
* on the two sides.
xmn_tail_a tail a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn_tail_b tail b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn_in_a1 da a tail vss sg13_lv_nmos w=2u l=0.26u ng=1  $ long and wide for matching, two devices a side
xmn_in_a2 da a tail vss sg13_lv_nmos w=2u l=0.26u ng=1
xmn_in_b1 db b tail vss sg13_lv_nmos w=2u l=0.26u ng=1
xmn_in_b2 db b tail vss sg13_lv_nmos w=2u l=0.26u ng=1
xmn_lat_a sa sr da vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn_lat_b sr sa db vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp_lat_a sa sr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmp_lat_b sr sa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmp_pre_a1 pre_a a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_pre_a2 sa b pre_a vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_pre_b1 pre_b b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_pre_b2 sr a pre_b vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_pre_da1 pre_da b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clears the pair's drains, no memory between cycles
xmp_pre_da2 da a pre_da vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_pre_db1 pre_db a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_pre_db2 db b pre_db vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SR LATCH
* Inverters stand between the sense nodes and the latch. Both are low while the latch is precharged, so the
* latch's state puts no uneven load on sa and sr, which would make the sampler keep its last decision.
xmp_set set sa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ sa falls when a came first
xmn_set set sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_reset reset sr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_reset reset sr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_q_a q_p reset vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3  $ q = nor(reset, qb), wide series pair for a fast rise
xmp_q_b q qb q_p vdd sg13_lv_pmos w=6u l=0.13u ng=3
xmn_q_a q reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn_q_b q qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp_qb_a qb_p set vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3  $ qb = nor(set, q)
xmp_qb_b qb q qb_p vdd sg13_lv_pmos w=6u l=0.13u ng=3
xmn_qb_a qb set vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn_qb_b qb q vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT
* early is taken from qb through one inverter, since qb falls one stage after set while q rises two stages after
* it; at slow a narrow win then reaches early 0.15 ns sooner.
xmp_early early qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ into the logic's synchroniser and its wire
xmn_early early qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp_qd qd q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ dummy, loads q as the output stage loads qb
xmn_qd qd q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
cw_qd qd vss 5f  $ as the synchroniser input on early

* WIRE
cw_sa sa vss 1f  $ wire
cw_sr sr vss 1f  $ wire
.ends monitor_sampler

.subckt monitor ref fb code5 code4 code3 code2 code1 code0 early vdd vss
* The reference line takes the code and the feedback line is held at mid code (32), so the reading, code less
* 32 in steps, is the feedback's lag behind the reference.
xdecoder code5 code4 t1 t2 t3 vdd vss monitor_decoder
xline_ref ref ref_late t1 t2 t3 code3 code2 code1 code0 vdd vss monitor_line
xline_fb fb fb_late vdd vdd vss vss vss vss vss vdd vss monitor_line
xsampler ref_late fb_late early vdd vss monitor_sampler

* WIRE
cw_ref_late ref_late vss 3f  $ wire, lines to sampler
cw_fb_late fb_late vss 3f  $ wire
.ends monitor
