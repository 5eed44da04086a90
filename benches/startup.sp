startup bench: the bias block's start-up on a supply ramp, with the top level's pump, filter and window on it

* The corner's models and cells. By hand, point SIGNOFF_HEADER at a file of the corner's .lib lines and parameters
* (vdd, vdda, temperature, mismatch) and SIGNOFF_NETLIST at the bias, window, pump and filter netlists.
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* TIMING
* The operating point at the final supplies comes first and gives the outputs' working values. Then both
* supplies rise together from 0 V in ramp, and the run goes on for watch after they reach their final values.
* benches/startup.py reads the bias outputs over each run from startup_<ramp>.dat.
.param ramp=10n watch=30u
.param stop={ramp+watch}
.csparam stop_time={stop}

* SUPPLIES
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvdda vdda 0 dc {vdda} pwl(0 0 {ramp} {vdda})

* BIAS BLOCK
* As in the top level, with the pump reference through a 0 V source that reads its current.
xbias ib_pump_out ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda 0 bias
vsense_pump ib_pump_out ib_pump 0
cw_vlo vlo 0 20f  $ the top level's ladder wires
cw_vlo_inner vlo_inner 0 20f
cw_vhi_inner vhi_inner 0 20f
cw_vhi vhi 0 20f

* 100 UA CONSUMERS
* Each output into a diode-connected HBT, as the oscillator's, dividers' and buffer's tails take it.
xqib_vco ib_vco ib_vco 0 0 npn13G2 Nx=1
xqib_div1 ib_div1 ib_div1 0 0 npn13G2 Nx=1
xqib_div2 ib_div2 ib_div2 0 0 npn13G2 Nx=1
xqib_div3 ib_div3 ib_div3 0 0 npn13G2 Nx=1
xqib_buf ib_buf ib_buf 0 0 npn13G2 Nx=1

* LOGIC INPUTS, AS AFTER RESET
* The logic runs on vdd, so a high output rises with it: preset high, en low, up and dn idle.
rpreset vdd preset 50
ren en 0 50
rup up 0 50
rupb vdd upb 50
rdn dn 0 50
rdnb vdd dnb 50

* PUMP, FILTER AND LOCK WINDOW
xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump
xfilter vctrl 0 filter
cw_vctrl vctrl 0 20f  $ wire to the oscillator and window comparators
xwindow vctrl vlo vlo_inner vhi_inner vhi ib_window above below above_inner below_inner vdd 0 window
cw_above above 0 15f  $ logic input and wire
cw_below below 0 15f
cw_above_inner above_inner 0 15f
cw_below_inner below_inner 0 15f

* Every node starts at 0 V (uic). The largest step keeps the start path's slowest edges in several steps each.
* With the default tolerances the solver stopped on a time step too small in an HBT about 0.115 us into the
* 10 ns ramp, while capacitive kicks hold core nodes some 20 mV below ground, in 3 to 12 of 40 samples at 125 C
* or the high supplies. abstol 1e-10 ran some of them and reltol 1e-4 with it all 40 at ss, 1.26/1.575 V, 125 C.
.options method=gear abstol=1e-10 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vmid_op = v(vmid)
let vlo_op = v(vlo)
let vlo_inner_op = v(vlo_inner)
let vhi_inner_op = v(vhi_inner)
let vhi_op = v(vhi)
let pump_op = i(vsense_pump)
print vmid_op vlo_op vlo_inner_op vhi_inner_op vhi_op pump_op
destroy all
foreach ramp 10n 20u
  alterparam ramp = $ramp
  reset
  tran 5n $&stop_time 0 20n uic
  wrdata startup_{$ramp}.dat v(vmid) v(vlo) v(vlo_inner) v(vhi_inner) v(vhi) i(vsense_pump) v(vctrl) v(vdd) v(vdda)
  destroy all
end
.endc
.end
