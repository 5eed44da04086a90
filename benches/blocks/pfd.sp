pfd block bench
* SUPPLIES
vsupply vdd 0 {vdd}
vdetector vdd_pfd 0 {vdd}
vreset rst 0 {vdd*hold}

* REFERENCE AND FEEDBACK SOURCES
* edge is the full ramp, so 10 to 90% takes 80 ps
.param period=2n edge=100p amplitude=0.4 start=400p offset=0 hold=0
vref_source ref_src 0 pwl(0 0 {edge/2} {amplitude} {period/2-edge/2} {amplitude}
+ {period/2+edge/2} {-amplitude} {period-edge/2} {-amplitude} {period+edge/2} {amplitude})
+ r={edge/2} td={start}
vfb_source fb_src 0 pwl(0 0 {edge/2} {amplitude} {period/2-edge/2} {amplitude}
+ {period/2+edge/2} {-amplitude} {period-edge/2} {-amplitude} {period+edge/2} {amplitude})
+ r={edge/2} td={start+offset*1p}
rref_source ref_src ref_in 50
rfb_source fb_src fb_in 50

* INPUT DRIVERS
xref_driver ref_in ref vdd 0 refrx
xfb_driver fb_in fb vdd 0 refrx
cref_load ref 0 10f  $ monitor and divide-by-4 estimate
cfb_load fb 0 10f    $ monitor and divide-by-4 estimate

* DETECTOR
xdut ref fb rst up upb dn dnb vdd_pfd 0 pfd

* PUMP AS LOAD
vpump_supply vdd_pump 0 {vdd}
ipump_reference vdd_pump pump_bias dc 25u
vpump_mid pump_mid 0 0.6
vpump_enable pump_enable 0 {vdd}
vpump_preset pump_preset 0 0
vpump_ctrl pump_ctrl 0 0.6
xpump up upb dn dnb pump_enable pump_preset pump_mid pump_bias pump_ctrl vdd_pump 0 pump

.options method=trap
.control
set num_threads=1
foreach offset_value -300 -100 -20 0 20 100 300
  alterparam offset = $offset_value
  let magnitude = abs($offset_value)
  if $offset_value < 0
    set tag = m$&magnitude
  else
    set tag = p$&magnitude
  end
  reset
  tran 1p 12n 0 2p
  let half = 0.5*v(vdd)[0]
  meas tran up_on when v(up)=$&half rise=1 td=8.5n
  meas tran up_off when v(up)=$&half fall=1 td=$&up_on
  meas tran dn_on when v(dn)=$&half rise=1 td=8.5n
  meas tran dn_off when v(dn)=$&half fall=1 td=$&dn_on
  let up_early = up_on - 100p
  let up_late = up_off - 100p
  let dn_early = dn_on - 100p
  let dn_late = dn_off - 100p
  meas tran upb_off when v(upb)=$&half fall=1 td=$&up_early
  meas tran upb_on when v(upb)=$&half rise=1 td=$&up_late
  meas tran dnb_off when v(dnb)=$&half fall=1 td=$&dn_early
  meas tran dnb_on when v(dnb)=$&half rise=1 td=$&dn_late
  let net_ps = 1e12*((up_off - up_on) - (dn_off - dn_on))
  echo "pfd_net_ps_$tag = $&net_ps"
  let skew_up_on = abs(upb_off - up_on)
  let skew_up_off = abs(upb_on - up_off)
  let skew_dn_on = abs(dnb_off - dn_on)
  let skew_dn_off = abs(dnb_on - dn_off)
  let skew_up = (skew_up_on + skew_up_off + abs(skew_up_on - skew_up_off))/2
  let skew_dn = (skew_dn_on + skew_dn_off + abs(skew_dn_on - skew_dn_off))/2
  let skew_ps = 1e12*(skew_up + skew_dn + abs(skew_up - skew_dn))/2
  echo "pfd_skew_ps_$tag = $&skew_ps"
  if $offset_value = 0
    let up_ps = 1e12*(up_off - up_on)
    let dn_ps = 1e12*(dn_off - dn_on)
    let first_off = (up_off + dn_off - abs(up_off - dn_off))/2
    let last_on = (up_on + dn_on + abs(up_on - dn_on))/2
    let overlap_ps = 1e12*(first_off - last_on)
    meas tran iavg avg i(vdetector) from=4n to=12n
    let current_ua = -1e6*iavg
    echo "pfd_up_width_ps = $&up_ps"
    echo "pfd_dn_width_ps = $&dn_ps"
    echo "pfd_reset_ps = $&overlap_ps"
    echo "pfd_current_ua = $&current_ua"
  end
end

* RESET HOLD
alterparam offset = 100
alterparam hold = 1
reset
tran 1p 12n 0 2p
meas tran up_max max v(up) from=2n to=12n
meas tran dn_max max v(dn) from=2n to=12n
meas tran upb_min min v(upb) from=2n to=12n
meas tran dnb_min min v(dnb) from=2n to=12n
echo "pfd_hold_up_max_v = $&up_max"
echo "pfd_hold_dn_max_v = $&dn_max"
echo "pfd_hold_upb_min_v = $&upb_min"
echo "pfd_hold_dnb_min_v = $&dnb_min"
.endc
.end
