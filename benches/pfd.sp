pfd bench, equal-timed reference and feedback edges into the pump's switch gates
* pfd_setup.spice holds the corner's models and parameters, the PFD under test, the receiver and divider
* stage schematics and the pump's extraction. benches/pfd.py writes it beside this deck, and a hand run
* needs one with the same includes.
.include "pfd_setup.spice"
.param ref_delay=0.5n clock_delay=0.36n fb_shift=0 release=1.2n

* SUPPLIES
vvdd vdd 0 {vdd}

* REFERENCE
* 500 MHz, 0.8 Vpp with 80 ps edges through 50 ohm, starting at its mean so that the receiver's
* coupling capacitor holds its running charge. The receiver inverts, so its source's falling edge
* reaches the PFD as a rising one.
vref refsrc 0 pwl(0 0 40p 0.4 960p 0.4 1040p -0.4 1960p -0.4 2n 0) r=0 td={ref_delay}
rref refsrc ref_in 50
xref ref_in ref vdd 0 refrx
cin_ref4 ref 0 8f  $ divide-by-4 clock gates
cw_ref ref 0 10f   $ wire and the monitor's input

* FEEDBACK
* 1 GHz from a 50 ohm source with 40 ps edges, through two inverters of the sizes of the previous
* divider stage's output buffers, into the last stage. fb_shift moves it onto the reference.
vclock clocksrc 0 pwl(0 0 40p {vdd} 500p {vdd} 540p 0 1n 0) r=0 td={clock_delay + fb_shift}
rclock clocksrc clock_in 50
xmn_clock_b clock_b clock_in 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1  $ as xmn6 of tspcdiv
xmp_clock_b clock_b clock_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_clock clk clock_b 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1  $ as xmn7 of tspcdiv
xmp_clock clk clock_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xfb clk fb fbb vdd 0 tspcdiv
cin_fb4 fb 0 8f  $ divide-by-4 clock gates
cw_fb fb 0 10f   $ wire and the monitor's input
cw_fbb fbb 0 2f  $ wire

* DETECTOR
xpfd ref fb rst up upb dn dnb vdd 0 pfd
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)

* PUMP
* Held by its bias as in its own configuration: a 17.5 uA reference, vmid and the control node from
* sources, the pump enabled.
iib_pump vdd ib_pump 17.5u
vvmid vmid 0 0.6
ven en 0 {vdd}
vpreset preset 0 0
xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump
vctrl vctrl 0 0.6

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ALIGNMENT
* Each pass moves the feedback clock by the skew seen at one reference edge, against the nearest
* feedback edge. The first is coarse and short. The second uses the pulses' step limit, since a
* 10 ps limit moves the edges by 0.4 ps, and looks at the middle counted edge, because the
* receiver's input coupling still settles and moves the reference edges by 0.1 ps a cycle.
set shift = 0
foreach pass 1 2
  alterparam fb_shift = $shift
  reset
  if $pass = 1
    tran 1p 4.9n 0 10p
    set edge = 2
  else
    tran 1p 8.7n 0 5p
    set edge = 4
  end
  let level = 0.5*v(vdd)[0]
  meas tran ref_edge when v(ref)=$&level rise=$edge
  let early = ref_edge - 1n
  meas tran fb_edge when v(fb)=$&level rise=1 td=$&early
  let moved = $shift - (fb_edge - ref_edge)
  set shift = "$&moved"
  destroy all
end

* PULSES
* A 5 ps step limit keeps the widths within 0.1 ps of a 2 ps one, 10 ps only within 0.4 ps.
alterparam fb_shift = $shift
reset
tran 1p 10.5n 0 5p
wrdata pfd.dat v(vdd) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc
.end
