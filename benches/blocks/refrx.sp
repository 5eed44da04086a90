refrx block bench
* SUPPLIES
vsupply vdd 0 {vdd}
vreceiver vdd_rx 0 {vdd}

* INPUT SOURCE
* edge is the full ramp, so 10 to 90% takes 80 ps
.param freq=500meg sine=1 edge=100p
.param period={1/freq} amplitude=0.4
vsine src mid sin(0 {amplitude*sine} {freq})
vtrap mid 0 pwl(0 0 {edge/2} {amplitude*(1-sine)} {period/2-edge/2} {amplitude*(1-sine)}
+ {period/2+edge/2} {-amplitude*(1-sine)} {period-edge/2} {-amplitude*(1-sine)}
+ {period+edge/2} {amplitude*(1-sine)}) r={edge/2}
rsource src in 50
cpad in 0 50f  $ pad and ESD estimate

* RECEIVER
xrx in ref vdd_rx 0 refrx

* LOAD
xpfd ref 0 vdd up upb dn dnb vdd 0 pfd  $ held in reset, only its ref input matters
cload ref 0 10f  $ monitor and divide-by-4 estimate

.options method=trap
.control
set num_threads=1
foreach sine_on 1 0
  foreach rate 484 500
    alterparam sine=$sine_on
    if $sine_on = 1
      set shape = sine
    else
      set shape = trap
    end
    if $rate = 484
      alterparam freq=484.375meg
    else
      alterparam freq=500meg
    end
    reset
    tran 1p 24n 0 4p
    let low = 0.1*v(vdd)[0]
    let half = 0.5*v(vdd)[0]
    let high = 0.9*v(vdd)[0]
    meas tran t_rise when v(ref)=$&half rise=1 td=6n
    let before_rise = t_rise - 200p
    meas tran t_fall when v(ref)=$&half fall=1 td=$&t_rise
    let before_fall = t_fall - 200p
    meas tran t_next when v(ref)=$&half rise=1 td=$&t_fall
    meas tran t_low_rise when v(ref)=$&low rise=1 td=$&before_rise
    meas tran t_high_rise when v(ref)=$&high rise=1 td=$&before_rise
    meas tran t_high_fall when v(ref)=$&high fall=1 td=$&before_fall
    meas tran t_low_fall when v(ref)=$&low fall=1 td=$&before_fall
    let before_input = t_rise - 800p
    meas tran t_input when v(in)=0 fall=1 td=$&before_input
    meas tran iavg avg i(vreceiver) from=8n to=24n
    let duty = 100*(t_fall - t_rise)/(t_next - t_rise)
    let rise_ps = 1e12*(t_high_rise - t_low_rise)
    let fall_ps = 1e12*(t_low_fall - t_high_fall)
    let delay_ps = 1e12*(t_rise - t_input)
    let current_ua = -1e6*iavg
    echo "refrx_duty_pct_{$shape}_{$rate} = $&duty"
    echo "refrx_rise_ps_{$shape}_{$rate} = $&rise_ps"
    echo "refrx_fall_ps_{$shape}_{$rate} = $&fall_ps"
    echo "refrx_delay_ps_{$shape}_{$rate} = $&delay_ps"
    echo "refrx_current_ua_{$shape}_{$rate} = $&current_ua"
  end
end
.endc
.end
