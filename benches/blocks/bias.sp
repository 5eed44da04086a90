bias outputs into their consumers' diodes

vsupply vdd 0 {vdd}
vsupply_analog vdda 0 {vdda}

xdut ib_pump ib_window ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vlo_inner vhi_inner vhi vdd vdda 0 bias

* CONSUMER DIODES
vsense_pump ib_pump pump_diode 0
xm_pump_diode pump_diode pump_diode 0 0 sg13_lv_nmos w=20u l=8u ng=2
vsense_vco ib_vco vco_diode 0
vsense_div1 ib_div1 div1_diode 0
vsense_div2 ib_div2 div2_diode 0
vsense_div3 ib_div3 div3_diode 0
vsense_buf ib_buf buf_diode 0
xq_vco vco_diode vco_diode 0 0 npn13G2 Nx=1
xq_div1 div1_diode div1_diode 0 0 npn13G2 Nx=1
xq_div2 div2_diode div2_diode 0 0 npn13G2 Nx=1
xq_div3 div3_diode div3_diode 0 0 npn13G2 Nx=1
xq_buf buf_diode buf_diode 0 0 npn13G2 Nx=1

* WINDOW COMPARATOR INPUTS, NOT YET BUILT
cload_vlo vlo 0 50f
cload_vlo_inner vlo_inner 0 50f
cload_vhi_inner vhi_inner 0 50f
cload_vhi vhi 0 50f
vsense_window ib_window window_diode 0
xm_window_diode window_diode window_diode 0 0 sg13_lv_nmos w=10u l=4u ng=1

* FILTER RESISTOR SAMPLE FOR ICP TIMES R
itest 0 rtest dc 10u
xr_test rtest 0 0 rppd w=1u l=38.8u b=0

.control
op
let ib_pump_ua = i(vsense_pump)*1e6
let ib_window_ua = i(vsense_window)*1e6
let ib_vco_ua = i(vsense_vco)*1e6
let ib_div1_ua = i(vsense_div1)*1e6
let ib_div2_ua = i(vsense_div2)*1e6
let ib_div3_ua = i(vsense_div3)*1e6
let ib_buf_ua = i(vsense_buf)*1e6
let vmid_v = v(vmid)
let vlo_v = v(vlo)
let vlo_inner_v = v(vlo_inner)
let vhi_inner_v = v(vhi_inner)
let vhi_v = v(vhi)
let idd_ua = -i(vsupply)*1e6
let idda_ua = -i(vsupply_analog)*1e6
let icp_r_v = 2*ib_pump_ua*1e-6*v(rtest)/10u
print ib_pump_ua ib_window_ua ib_vco_ua ib_div1_ua ib_div2_ua ib_div3_ua ib_buf_ua vmid_v vlo_v vlo_inner_v vhi_inner_v vhi_v idd_ua idda_ua icp_r_v
.endc
.end
