loop filter values from its admittance

vtest vctrl 0 dc 0.6 ac 1
xfilter vctrl 0 filter

.ac dec 10 1k 1g

.control
run
let y = -i(vtest)
let y_real = real(y)
let y_imag = imag(y)
meas ac y_low_imag find y_imag at=1k
meas ac y_high_real find y_real at=100meg
meas ac y_high_imag find y_imag at=100meg
let ctotal_pf = y_low_imag/(2*pi*1k)*1e12
let c2_pf = y_high_imag/(2*pi*100meg)*1e12
let c1_pf = ctotal_pf-c2_pf
let r_kohm = 1/y_high_real/1e3
let fz_khz = 1/(2*pi*r_kohm*1e3*c1_pf*1e-12)/1e3
let fp_mhz = (c1_pf+c2_pf)/(2*pi*r_kohm*1e3*c1_pf*c2_pf*1e-12)/1e6
print r_kohm c1_pf c2_pf fz_khz fp_mhz
.endc
.end
