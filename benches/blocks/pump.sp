pump up and down currents over the control window

.param up_state=1 dn_state=0

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd ibias dc 25u
vmid vmid 0 0.6

* STATIC CONTROLS
vup up 0 {vdd*up_state}
vupb upb 0 {vdd*(1-up_state)}
vdn dn 0 {vdd*dn_state}
vdnb dnb 0 {vdd*(1-dn_state)}
ven en 0 {vdd}
vpreset preset 0 0

* CONTROL NODE HELD BY THE SWEEP
vctrl vctrl 0 0.6

xdut up upb dn dnb en preset vmid ibias vctrl vdd 0 pump

.control
dc vctrl 0.35 0.85 0.01
alterparam up_state=0
alterparam dn_state=1
reset
dc vctrl 0.35 0.85 0.01

* MISMATCH OVER THE WINDOW
let iup = dc1.vctrl#branch
let idn = -dc2.vctrl#branch
let mismatch = 200*abs(iup-idn)/(iup+idn)
let mismatch_pct = vecmax(mismatch)
let iup_ua = mean(iup)*1e6
let idn_ua = mean(idn)*1e6
let iup_min_ua = vecmin(iup)*1e6
let idn_min_ua = vecmin(idn)*1e6
let supply_ua = -mean(dc2.vsupply#branch)*1e6
print mismatch_pct iup_ua idn_ua iup_min_ua idn_min_ua supply_ua
.endc
.end
