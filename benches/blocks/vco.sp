vco one band code at one control voltage
.param code=16 vc=0.6

* BAND BITS
.param bit4={vdd*floor(code/16)}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit0={vdd*(code-2*floor(code/2))}

* SUPPLIES AND INPUTS
vsupply vdda 0 {vdda}
vctrl vctrl 0 {vc}
vb4 b4 0 {bit4}
vb3 b3 0 {bit3}
vb2 b2 0 {bit2}
vb1 b1 0 {bit1}
vb0 b0 0 {bit0}
ibias vdda ibias 100u

* DEVICE UNDER TEST
xdut vctrl b4 b3 b2 b1 b0 ibias outp outn vdda 0 vco

* LOAD
* The first divider, itself loaded by the second, and the output buffer into the converter input.
ibdiv1 vdda ib_div1 100u
ibdiv2 vdda ib_div2 100u
ibbuf vdda ib_buf 100u
xdiv1 outp outn d1p d1n ib_div1 vdda 0 cmldiv ntail=25 nx=2 lload=1.35u cside=10u wsw=0.8u lshift=15u
xdiv2 d1p d1n d2p d2n ib_div2 vdda 0 cmldiv ntail=4 nx=1 lload=16u cside=20u wsw=6u lshift=6u
rd2 d2p d2n 2k
xbuf outp outn clkp clkn ib_buf vdda 0 outbuf
rconv clkp clkn 100
cconvp clkp 0 150f
cconvn clkn 0 150f

* TRANSIENT
* The collector kick starts the oscillation at once, and the period is averaged over
* 25 cycles after 1.5 ns. The step is 50 points a 16 GHz cycle.
.options method=trap
.ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}

* MEASURES
.control
tran 1.25p 3.5n 0 1.25p
let vdiff = v(outp) - v(outn)
let vbc_p = v(xdut.basep) - v(outp)
let vbc_n = v(xdut.basen) - v(outn)
meas tran t_first when vdiff=0 rise=1 td=1.5n
meas tran t_last when vdiff=0 rise=26 td=1.5n
meas tran swing_vppd pp vdiff from=2.5n to=3.5n
meas tran isupply avg i(vsupply) from=2.5n to=3.5n
meas tran tail_avg_v avg v(xdut.tail) from=2.5n to=3.5n
meas tran vbc_p_max max vbc_p from=2.5n to=3.5n
meas tran vbc_n_max max vbc_n from=2.5n to=3.5n
meas tran tail_min_v min v(xdut.tail) from=2.5n to=3.5n
meas tran base_vpp pp v(xdut.basep) from=2.5n to=3.5n
let freq_ghz = 25 / (t_last - t_first) / 1e9
let vbc_max_v = (vbc_p_max + vbc_n_max + abs(vbc_p_max - vbc_n_max)) / 2
print freq_ghz vbc_max_v
.endc
.end
