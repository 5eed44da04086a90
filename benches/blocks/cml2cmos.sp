cml2cmos driven by the last divider stage

* SUPPLIES
va vdda 0 {vdda}
vd vdd 0 {vdd}
vc vddc 0 {vdda}

* SOURCE
* 4 GHz differential CML clock into a third-stage divider, so the converter sees
* the real 2 GHz output impedance and swing.
vsp sp 0 sin(1.36 0.15 4g 0 0 0)
vsn sn 0 sin(1.36 0.15 4g 0 0 180)
rsp sp inp 430
rsn sn inn 430
ib3 vdda ib3 dc 100u
xd3 inp inn o3p o3n ib3 vdda 0 cmldiv ntail=2 nx=1 lload=19.8u cside=12u wsw=6u lshift=6u
ikick o3n 0 pulse(0 200u 0 10p 10p 50p 1)

* CONVERTER AND LOAD
xc o3p o3n clk vdd vddc 0 cml2cmos
xt clk q qb vdd 0 tspcdiv

* Measures start at 3 ns, where the loop run starts counting, and are repeated
* from 5 ns to show that the input bias has settled.
.options method=trap
.tran 1p 6.5n 0 1p

* MEASURES
.meas tran tr1 when v(clk)='vdd/2' td=3n rise=1
.meas tran tf1 when v(clk)='vdd/2' td=3n fall=1
.meas tran tr2 when v(clk)='vdd/2' td=3n rise=2
.meas tran tf2 when v(clk)='vdd/2' td=3n fall=2
.meas tran tr3 when v(clk)='vdd/2' td=3n rise=3
.meas tran hi1 param='tf1>tr1 ? tf1-tr1 : tf2-tr1'
.meas tran duty_pct param='100*hi1/(tr2-tr1)'
.meas tran f_ghz param='2/(tr3-tr1)*1e-9'
.meas tran sr1 when v(clk)='vdd/2' td=5n rise=1
.meas tran sf1 when v(clk)='vdd/2' td=5n fall=1
.meas tran sr2 when v(clk)='vdd/2' td=5n rise=2
.meas tran sf2 when v(clk)='vdd/2' td=5n fall=2
.meas tran hi5 param='sf1>sr1 ? sf1-sr1 : sf2-sr1'
.meas tran duty_late_pct param='100*hi5/(sr2-sr1)'
.meas tran vmax max v(clk) from=3n to=6.5n
.meas tran vmin min v(clk) from=3n to=6.5n
.meas tran tq1 when v(q)='vdd/2' td=3n rise=1
.meas tran tq2 when v(q)='vdd/2' td=3n rise=2
.meas tran fq_ghz param='1e-9/(tq2-tq1)'
.meas tran s3_vppd pp par('v(o3p)-v(o3n)') from=3n to=6.5n
.meas tran idd avg i(vd) from=3n to=6.5n
.meas tran idd_ma param='-idd*1e3'
.meas tran ida avg i(vc) from=3n to=6.5n
.meas tran idda_ua param='-ida*1e6'
.end
