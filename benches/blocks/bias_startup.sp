bias start-up on a supply ramp

vsupply vdd 0 pwl(0 0 10u {vdd})
vsupply_analog vdda 0 pwl(0 0 10u {vdda})

xdut ib_pump ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda 0 bias

* CONSUMER DIODES
vsense_pump ib_pump pump_diode 0
xm_pump_diode pump_diode pump_diode 0 0 sg13_lv_nmos w=20u l=8u ng=2
vsense_vco ib_vco vco_diode 0
xq_vco vco_diode vco_diode 0 0 npn13G2 Nx=1
xq_div1 ib_div1 ib_div1 0 0 npn13G2 Nx=1
xq_div2 ib_div2 ib_div2 0 0 npn13G2 Nx=1
xq_div3 ib_div3 ib_div3 0 0 npn13G2 Nx=1
xq_buf ib_buf ib_buf 0 0 npn13G2 Nx=1
cload_vlo vlo 0 50f
cload_vlo_inner vlo_inner 0 50f
cload_vhi_inner vhi_inner 0 50f
cload_vhi vhi 0 50f
xm_window_diode ib_window ib_window 0 0 sg13_lv_nmos w=10u l=4u ng=1

.options method=trap
.tran 10n 30u uic

.control
run
meas tran ib_vco_end find i(vsense_vco) at=30u
meas tran ib_pump_end find i(vsense_pump) at=30u
meas tran vmid_end find v(vmid) at=30u
meas tran vhi_end find v(vhi) at=30u
let started_ib_vco_ua = ib_vco_end*1e6
let started_ib_pump_ua = ib_pump_end*1e6
print started_ib_vco_ua started_ib_pump_ua
.endc
.end
