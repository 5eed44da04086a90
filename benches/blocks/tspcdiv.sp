tspcdiv block bench
* SUPPLIES
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}

* CLOCK SOURCE AND DRIVER
.param freq_mhz=2000 edge=40p
.param period={1e-6/freq_mhz}
vclock clock_src 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
rclock clock_src clock_in 50
xmn_drive_a clock_mid clock_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmp_drive_a clock_mid clock_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_drive_b clk clock_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xmp_drive_b clk clock_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* DIVIDERS
xfirst clk half half_b vdd_div 0 tspcdiv
xsecond half fb fb_b vdd_div 0 tspcdiv

* LOADS
xpfd 0 fb vdd up upb dn dnb vdd 0 pfd
cfb fb 0 10f       $ monitor and divide-by-4 estimate
chalf_b half_b 0 2f $ wire
cfb_b fb_b 0 2f     $ wire

* OPERATING POINT
* The output latch floats while the clock is low, and the operating point fails at slow and
* cold. A 1 Tohm shunt on every node gives it a solution and leaks far less than the junctions.
.options method=trap rshunt=1e12
.control
set num_threads=1
set fmax_mhz = 0
set fmin_mhz = 0
set broken = 0

* UPWARD SWEEP
foreach f_mhz 1500 1700 2000 2300 2600 3000 3500 4000 4500 5000 5500 6000 7000
  alterparam freq_mhz = $f_mhz
  reset
  let step = 1e-6/$f_mhz/50
  let stop = 40e-6/$f_mhz
  tran $&step $&stop 0 $&step
  let window_start = 24e-6/$f_mhz
  meas tran iavg avg i(vdivider) from=$&window_start to=$&stop
  if $f_mhz = 2000
    let current_ua = -1e6*iavg
    echo "tspcdiv_current_ua_2g = $&current_ua"
  end
  linearize
  let level = 0.5*v(vdd)[0]
  let supply = v(vdd)[0]
  let lower = length(time) - 1 - 800
  let upper = length(time) - 1
  let half_bits = v(half)[lower, upper] gt level
  let fb_bits = v(fb)[lower, upper] gt level
  let half_rises = mean(half_bits[1, 800]*(1 - half_bits[0, 799]))*800
  let fb_rises = mean(fb_bits[1, 800]*(1 - fb_bits[0, 799]))*800
  let fb_high = vecmax(v(fb)[lower, upper])
  let fb_low = vecmin(v(fb)[lower, upper])
  let half_high = vecmax(v(half)[lower, upper])
  let half_low = vecmin(v(half)[lower, upper])
  let ok = (abs(half_rises - 8) lt 0.5) * (abs(fb_rises - 4) lt 0.5) * (fb_high gt 0.9*supply) * (fb_low lt 0.1*supply) * (half_high gt 0.9*supply) * (half_low lt 0.1*supply)
  if ok = 1
    if $broken = 0
      set fmax_mhz = $f_mhz
    end
  else
    set broken = 1
  end
  if $f_mhz = 2000
    let half_duty = 100*mean(half_bits)
    let fb_duty = 100*mean(fb_bits)
    echo "tspcdiv_half_duty_pct_2g = $&half_duty"
    echo "tspcdiv_fb_duty_pct_2g = $&fb_duty"
  end
  echo "tspcdiv_ok_$f_mhz = $&ok"
end
let fmax_ghz = $fmax_mhz/1000
echo "tspcdiv_fmax_ghz = $&fmax_ghz"

* DOWNWARD SWEEP
set broken = 0
foreach f_mhz 1000 300 100 30 10 3
  alterparam freq_mhz = $f_mhz
  reset
  let step = 1e-6/$f_mhz/50
  let stop = 40e-6/$f_mhz
  tran $&step $&stop 0 $&step
  linearize
  let level = 0.5*v(vdd)[0]
  let supply = v(vdd)[0]
  let lower = length(time) - 1 - 800
  let upper = length(time) - 1
  let half_bits = v(half)[lower, upper] gt level
  let fb_bits = v(fb)[lower, upper] gt level
  let half_rises = mean(half_bits[1, 800]*(1 - half_bits[0, 799]))*800
  let fb_rises = mean(fb_bits[1, 800]*(1 - fb_bits[0, 799]))*800
  let fb_high = vecmax(v(fb)[lower, upper])
  let fb_low = vecmin(v(fb)[lower, upper])
  let half_high = vecmax(v(half)[lower, upper])
  let half_low = vecmin(v(half)[lower, upper])
  let ok = (abs(half_rises - 8) lt 0.5) * (abs(fb_rises - 4) lt 0.5) * (fb_high gt 0.9*supply) * (fb_low lt 0.1*supply) * (half_high gt 0.9*supply) * (half_low lt 0.1*supply)
  if ok = 1
    if $broken = 0
      set fmin_mhz = $f_mhz
    end
  else
    set broken = 1
  end
  echo "tspcdiv_ok_$f_mhz = $&ok"
end
echo "tspcdiv_fmin_mhz = $fmin_mhz"
.endc
.end
