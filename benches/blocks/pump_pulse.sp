pump net charge with equal up and down pulses into the filter

.param vstart=0.6 width=200p edge=30p period=2n

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd ibias dc 25u
vmid vmid 0 0.6
ven en 0 {vdd}
vpreset preset 0 0

* PFD-LIKE PULSES THROUGH 50 OHM
vup up_source 0 pulse(0 {vdd} 4n {edge} {edge} {width-edge} {period})
vupb upb_source 0 pulse({vdd} 0 4n {edge} {edge} {width-edge} {period})
vdn dn_source 0 pulse(0 {vdd} 4n {edge} {edge} {width-edge} {period})
vdnb dnb_source 0 pulse({vdd} 0 4n {edge} {edge} {width-edge} {period})
rup up_source up 50
rupb upb_source upb 50
rdn dn_source dn 50
rdnb dnb_source dnb 50

xdut up upb dn dnb en preset vmid ibias pump_out vdd 0 pump
vsense pump_out vctrl 0
xfilter vctrl 0 filter

.ic v(vctrl)={vstart} v(xfilter.nz)={vstart}
.options method=trap
.tran 2p 44n

.control
run

* NET CHARGE OVER TEN CYCLES
meas tran charge integ i(vsense) from=23.9n to=43.9n
meas tran vctrl_end find v(vctrl) at=43.9n
let dump_error = v(xdut.dump)-v(vctrl)
meas tran dump_error_max max dump_error from=23.9n to=43.9n
meas tran dump_error_min min dump_error from=23.9n to=43.9n
let net_charge_fc = charge/10*1e15
let offset_ps = net_charge_fc*1e-15/50u*1e12
let dump_error_mv = max(abs(dump_error_max), abs(dump_error_min))*1e3
print net_charge_fc offset_ps dump_error_mv vctrl_end
.endc
.end
