pfd and pump net charge against reference to feedback skew
.param dly=0 percent=60

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}

* REFERENCE AND FEEDBACK SOURCES
vr rs 0 pwl(0 0 40p 0.4 976p 0.4 1056p -0.4 1992p -0.4 2032p 0) r=0 td=0.5n
rr rs rin 50
vf fs 0 pwl(0 0 40p 0.4 976p 0.4 1056p -0.4 1992p -0.4 2032p 0) r=0 td={0.5n+dly}
rf fs fin 50
xr1 rin ref vdd 0 refrx
xr2 fin fb vdd 0 refrx

* DETECTOR AND PUMP
xpfd ref fb rst up upb dn dnb vdd 0 pfd
vrst rst 0 0
ven en 0 {vdd}
vpre preset 0 0
xbias ib_pump ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda 0 bias
xq1 ib_vco ib_vco 0 0 npn13G2 Nx=1
xq2 ib_div1 ib_div1 0 0 npn13G2 Nx=1
xq3 ib_div2 ib_div2 0 0 npn13G2 Nx=1
xq4 ib_div3 ib_div3 0 0 npn13G2 Nx=1
xq5 ib_buf ib_buf 0 0 npn13G2 Nx=1
xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump
vctrl vctrl 0 {percent/100}

.options method=trap
.control
set num_threads=1

* TWO SKEWS A CONTROL VOLTAGE
* The zero of the net charge is interpolated between -10 ps and +10 ps of
* skew, fb minus ref. Six cycles are integrated after four to settle.
foreach tag 35 60 85
  alterparam percent = $tag
  alterparam dly = -10p
  reset
  tran 1p 20.8n 0 2p
  meas tran qnet integ i(vctrl) from=8.628n to=20.820n
  meas tran tr when v(ref)=0.6 rise=5
  meas tran tf when v(fb)=0.6 rise=5
  let skew = tf - tr
  let charge = qnet/6
  set skew_early = "$&skew"
  set charge_early = "$&charge"

  alterparam dly = 10p
  reset
  tran 1p 20.8n 0 2p
  meas tran qnet integ i(vctrl) from=8.628n to=20.820n
  meas tran tr when v(ref)=0.6 rise=5
  meas tran tf when v(fb)=0.6 rise=5
  let skew = tf - tr
  let charge = qnet/6
  set skew_late = "$&skew"
  set charge_late = "$&charge"

  let slope = ($charge_late - $charge_early)/($skew_late - $skew_early)
  let zero_ps = 1e12*($skew_early - $charge_early/slope)
  let slope_ua = 1e6*slope
  let early_fc = 1e15*$charge_early
  let late_fc = 1e15*$charge_late
  echo "offset_zero_ps_$tag = $&zero_ps"
  echo "offset_slope_ua_$tag = $&slope_ua"
  echo "offset_charge_early_fc_$tag = $&early_fc"
  echo "offset_charge_late_fc_$tag = $&late_fc"
end
.endc
.end
