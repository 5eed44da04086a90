outbuf at 16 GHz into the converter clock load

* SUPPLIES
va vdda 0 {vdda}
vref vref 0 {vdda}

* SOURCE
* Tank collectors at vdda with 0.25 V on each side (1.0 Vppd) through 50 ohm.
vsp sp vdda sin(0 0.25 16g 0 0 0)
vsn sn vdda sin(0 0.25 16g 0 0 180)
rsp sp inp 50
rsn sn inn 50

* BUFFER
ib vref ib dc 100u
xb inp inn outp outn ib vdda 0 outbuf

* CONVERTER LOAD
rload outp outn 100
clp outp 0 150f
cln outn 0 150f

.options method=trap
.tran 0.2p 1.5n 0 0.2p

* MEASURES
.meas tran tail_v min v(xb.tail) from=0.5n to=1.5n
.meas tran vbc1 max par('v(xb.bp)-v(outn)') from=0.5n to=1.5n
.meas tran vbc2 max par('v(xb.bn)-v(outp)') from=0.5n to=1.5n
.meas tran vbc_max_v param='max(vbc1,vbc2)'
.meas tran swing_vppd pp par('v(outp)-v(outn)') from=0.5n to=1.5n
.meas tran basing_vppd pp par('v(xb.bp)-v(xb.bn)') from=0.5n to=1.5n
.meas tran ia avg i(va) from=0.5n to=1.5n
.meas tran idd_ma param='-ia*1e3'
.end
