.subckt lacos ref_in b4 b3 b2 b1 b0 rst en preset outp outn clk_ref4 fb4 fbq above below above_inner below_inner
+ mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 early vdd vdda vss

* BIAS
xbias ib_pump ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda vss bias
cw_vlo vlo vss 20f    $ wire
cw_vlo_inner vlo_inner vss 20f
cw_vhi_inner vhi_inner vss 20f
cw_vhi vhi vss 20f

* LOCK WINDOW
xwindow vctrl vlo vlo_inner vhi_inner vhi ib_window above below above_inner below_inner vdd vss window
cw_above above vss 15f    $ logic input and wire
cw_below below vss 15f
cw_above_inner above_inner vss 15f
cw_below_inner below_inner vss 15f

* REFERENCE PATH
xrefrx ref_in ref vdd vss refrx
cw_ref ref vss 7f    $ wire to the PFD, monitor and divide-by-4
xpfd ref fb rst up upb dn dnb vdd vss pfd
xpump up upb dn dnb en preset vmid ib_pump vctrl vdd vss pump
xfilter vctrl vss filter
cw_vctrl vctrl vss 20f    $ wire to the oscillator and window comparators

* OSCILLATOR AND OUTPUT
xvco vctrl b4 b3 b2 b1 b0 ib_vco vcop vcon vdda vss vco
xbuf vcop vcon outp outn ib_buf vdda vss outbuf

* FEEDBACK DIVIDER
* Each stage's free-running rate sits near its output rate, where its input sensitivity is best. The second
* stage sees only 0.23 to 0.34 Vppd from the first; with 600 uA tails it free-ran at 8 to 14 GHz and at ss,
* 125 C with bcs passives ran free at 8.6 GHz instead of dividing.
xdiv1 vcop vcon d1p d1n ib_div1 vdda vss cmldiv ntail=25 nx=2 lload=1.35u cside=10u wsw=0.8u lshift=15u  $ 2.5 mA for 16 GHz
xdiv2 d1p d1n d2p d2n ib_div2 vdda vss cmldiv ntail=4 nx=1 lload=16u cside=20u wsw=6u lshift=6u  $ 400 uA into 1 kohm: free runs at 4.3 to 7.8 GHz, divides 0.13 Vppd
xdiv3 d2p d2n d3p d3n ib_div3 vdda vss cmldiv ntail=2 nx=1 lload=19.8u cside=12u wsw=6u lshift=6u  $ 200 uA, 2 GHz out
xconv d3p d3n c2g vdd vdda vss cml2cmos
xtspc1 c2g c1g c1gb vdd vss tspcdiv
xtspc2 c1g fb fbb vdd vss tspcdiv
cw_fb fb vss 7f    $ wire

* PHASE MONITOR
xmon ref fb mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 early vdd vss monitor
cw_early early vss 5f    $ synchroniser input and wire

* DIVIDE-BY-4 INTO THE LOGIC
xref4 ref clk_ref4 ref_q1 vdd vss tspcdiv4
xfb4 fb fb4 fbq vdd vss tspcdiv4
cw_clk_ref4 clk_ref4 vss 15f    $ logic clock input and wire
cw_ref_q1 ref_q1 vss 15f    $ unused, loaded as clk_ref4 to keep the ring's two halves equal
cw_fb4 fb4 vss 15f    $ logic inputs and wire
cw_fbq fbq vss 15f
.ends lacos
