preset pulls the filter to vmid through the pump

vsupply vdd 0 {vdd}
vsupply_analog vdda 0 {vdda}

xbias ib_pump ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda 0 bias
xq_vco ib_vco ib_vco 0 0 npn13G2 Nx=1
xq_div1 ib_div1 ib_div1 0 0 npn13G2 Nx=1
xq_div2 ib_div2 ib_div2 0 0 npn13G2 Nx=1
xq_div3 ib_div3 ib_div3 0 0 npn13G2 Nx=1
xq_buf ib_buf ib_buf 0 0 npn13G2 Nx=1
cload_vlo vlo 0 50f
cload_vlo_inner vlo_inner 0 50f
cload_vhi_inner vhi_inner 0 50f
cload_vhi vhi 0 50f
xm_window_diode ib_window ib_window 0 0 sg13_lv_nmos w=10u l=4u ng=1

* Pump disabled with preset asserted, control node starting from ground
vzero zero 0 0
vone one 0 {vdd}
xpump zero one zero one zero one vmid ib_pump vctrl vdd 0 pump
xfilter vctrl 0 filter

.ic v(vctrl)=0 v(xfilter.nz)=0
.options method=trap
.tran 1n 2u

.control
run

meas tran vctrl_1us find v(vctrl) at=1u
meas tran vctrl_2us find v(vctrl) at=2u
meas tran settle_time when v(vctrl)=0.57 cross=1
let settle_95_us = settle_time*1e6
print vctrl_1us vctrl_2us settle_95_us
.endc
.end
