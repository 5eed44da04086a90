vco tuning curves on the real loads
.param code=0 vcmv=350

* BAND BITS
.param bit4={vdd*floor(code/16)}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit0={vdd*(code-2*floor(code/2))}

* SUPPLIES AND INPUTS
vsupply vdda 0 {vdda}
vctrl vctrl 0 {vcmv/1000}
vb4 b4 0 {bit4}
vb3 b3 0 {bit3}
vb2 b2 0 {bit2}
vb1 b1 0 {bit1}
vb0 b0 0 {bit0}
ibias vdda ibias 100u

* DEVICE UNDER TEST
xdut vctrl b4 b3 b2 b1 b0 ibias outp outn vdda 0 vco

* LOAD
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
.options method=trap
.ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}

* SWEEP
* Each point is a fresh kicked start, so a code that fails to oscillate fails its measure.
* The period is averaged over 20 cycles after 1.5 ns, as in the oscillator bench.
.control
foreach code 0 8 16 24 31
  foreach vcmv 350 420 500 700 780 850
    alterparam code = $code
    alterparam vcmv = $vcmv
    reset
    tran 1.25p 3.5n 0 1.25p
    let vdiff = v(outp) - v(outn)
    meas tran t_first when vdiff=0 rise=1 td=1.5n
    meas tran t_last when vdiff=0 rise=21 td=1.5n
    let f_ghz = 20 / (t_last - t_first) / 1e9
    echo f_c{$code}_v{$vcmv}_ghz = $&f_ghz
    destroy all
  end
end
.endc
.end
