outbuf driven by the oscillator into the converter clock load

* SUPPLIES AND CONTROLS
va vdda 0 {vdda}
vbuf vbuf 0 {vdda}
vctrl vctrl 0 0.6
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* BIAS CURRENTS
* The buffer and its reference current have their own supply, so idd_ma is the buffer alone.
ivco vdda ib_vco dc 100u
idiv vdda ib_div1 dc 100u
ibuf vbuf ib_buf dc 100u

* OSCILLATOR AND FIRST DIVIDER
xvco vctrl b4 b3 b2 b1 b0 ib_vco vcop vcon vdda 0 vco
xdiv1 vcop vcon d1p d1n ib_div1 vdda 0 cmldiv ntail=25 nx=2 lload=1.35u cside=10u wsw=0.8u lshift=15u
cw_d1p d1p 0 20f
cw_d1n d1n 0 20f

* BUFFER
xbuf vcop vcon outp outn ib_buf vbuf 0 outbuf

* CONVERTER LOAD
rload outp outn 100
clp outp 0 150f
cln outn 0 150f

* TRANSIENT
* The collector kick starts the tank at once. 1 ps is 60 points a cycle.
.options method=trap
.ic v(vcop)={vdda+0.1} v(vcon)={vdda-0.1}

.control
tran 1p 3n 0 1p
let vdiff = v(vcop) - v(vcon)
let odiff = v(outp) - v(outn)
let vbc_p = v(xbuf.bp) - v(outn)
let vbc_n = v(xbuf.bn) - v(outp)
meas tran t_first when vdiff=0 rise=1 td=2n
meas tran t_last when vdiff=0 rise=13 td=2n
meas tran vco_vppd pp vdiff from=2n to=3n
meas tran swing_vppd pp odiff from=2n to=3n
meas tran tail_v min v(xbuf.tail) from=2n to=3n
meas tran vbc_p_max max vbc_p from=2n to=3n
meas tran vbc_n_max max vbc_n from=2n to=3n
meas tran ibuf_a avg i(vbuf) from=2n to=3n
let freq_ghz = 12 / (t_last - t_first) / 1e9
let vbc_max_v = (vbc_p_max + vbc_n_max + abs(vbc_p_max - vbc_n_max)) / 2
let idd_ma = -1000 * ibuf_a
print freq_ghz vbc_max_v idd_ma
.endc
.end
