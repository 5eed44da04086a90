pfd and pump net charge with aligned reference and feedback
.param dly=0
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vr rs 0 pwl(0 0 40p 0.4 976p 0.4 1056p -0.4 1992p -0.4 2032p 0) r=0 td=0.5n
rr rs rin 50
vf fs 0 pwl(0 0 40p 0.4 976p 0.4 1056p -0.4 1992p -0.4 2032p 0) r=0 td={0.5n+dly}
rf fs fin 50
xr1 rin ref vdd 0 refrx
xr2 fin fb vdd 0 refrx
xpfd ref fb rst up upb dn dnb vdd 0 pfd
vrst rst 0 0
ven en 0 {vdd}
vpre preset 0 0
xbias ib_pump ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vhi vdd vdda 0 bias
xq1 ib_vco ib_vco 0 0 npn13G2 Nx=1
xq2 ib_div1 ib_div1 0 0 npn13G2 Nx=1
xq3 ib_div2 ib_div2 0 0 npn13G2 Nx=1
xq4 ib_div3 ib_div3 0 0 npn13G2 Nx=1
xq5 ib_buf ib_buf 0 0 npn13G2 Nx=1
xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump
vctrl vctrl 0 0.6
.options method=trap
.tran 1p 20.8n 0 2p
.control
foreach d 0 20p -20p
alterparam dly=$d
reset
tran 1p 20.8n 0 2p
meas tran qnet integ i(vctrl) from=8.628n to=20.820n
meas tran tr when v(ref)=0.6 rise=5
meas tran tf when v(fb)=0.6 rise=5
let skew = tf - tr
print skew
end
.endc
.end
