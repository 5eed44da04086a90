refidle bench: refrx with its source stopped at its mean, high, low and open

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE SOURCE
* edge is the full ramp, so 10 to 90% takes 80 ps. The source starts at its mean and runs for cycles periods.
* At its last falling edge the level source steps up by (1+level) amplitudes, so level 1 holds it high, 0 takes
* it to its mean and -1 low. With open it is held high and its switch opens, which stands for a source that is
* unplugged and is no part of the IP.
.param period=2n edge=100p amplitude=0.4 start=0.5n cycles=6 level=0 open=0
.param stop={start+(cycles-1)*period+period/2} watch=150n
.csparam stop_time={stop}
.csparam end_time={stop+watch}
vpulse pulse 0 pulse({-amplitude} {amplitude} {start} {edge} {edge} {period/2-edge} {period} {cycles})
vlevel src pulse pwl(0 {amplitude} {start} {amplitude} {start+edge/2} 0 {stop} 0 {stop+edge} {amplitude*(1+level)})
rsource src src_out 50
sopen src_out in open_control 0 disconnect
vopen open_control 0 pwl(0 1 {stop} 1 {stop+edge} {1-open})
.model disconnect sw vt=0.5 vh=0.1 ron=1m roff=1e13
cpad in 0 50f  $ pad and ESD estimate

* RECEIVER
xrx in ref vdd 0 refrx
cw_ref ref 0 7f  $ wire to the PFD, monitor and divide-by-4

* LOADS ON REF
xpfd ref 0 vdd up upb dn dnb vdd 0 pfd  $ held in reset
vcode code_high 0 {vdd}
xline ref ref_late code_high code_high 0 0 0 0 0 vdd 0 monitor_line  $ the monitor's reference line at code 32, its only load on ref
cw_ref_late ref_late 0 20f  $ the sampler's input and wire, estimate
xref4 ref clk_ref4 ref_q1 vdd 0 tspcdiv4
cw_clk_ref4 clk_ref4 0 15f  $ logic clock input and wire
cw_ref_q1 ref_q1 0 15f

* The shunt gives the divider's dynamic nodes a DC path for the operating point at -40 C, about 0.1 nA.
.options method=trap rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "stop_s = $&stop_time"
foreach kind 1 2 3 4
  if $kind = 1
    set name = mean
    alterparam level = 0
    alterparam open = 0
  end
  if $kind = 2
    set name = high
    alterparam level = 1
    alterparam open = 0
  end
  if $kind = 3
    set name = low
    alterparam level = -1
    alterparam open = 0
  end
  if $kind = 4
    set name = open
    alterparam level = 1
    alterparam open = 1
  end
  reset
  tran 2p $&end_time 0 100p
  wrdata refidle_{$name}.dat v(ref) v(clk_ref4) v(xrx.bias)
end
.endc
.end
