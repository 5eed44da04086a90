cmldiv cascade from a 16 GHz oscillator-like source

* SUPPLIES
va vdda 0 {vdda}

* SOURCE
* The tank collectors sit at vdda with a 0.25 V sine on each side (1.0 Vppd),
* fed through 50 ohm to stand in for the tank impedance.
.param fin=16g ain=0.25
vsp sp vdda sin(0 {ain} {fin} 0 0 0)
vsn sn vdda sin(0 {ain} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* DIVIDERS
ib1 vdda ib1 dc 100u
ib2 vdda ib2 dc 100u
ib3 vdda ib3 dc 100u
xd1 inp inn o1p o1n ib1 vdda 0 cmldiv ntail=25 nx=2 lload=1.35u cside=10u wsw=0.8u lshift=15u
xd2 o1p o1n o2p o2n ib2 vdda 0 cmldiv ntail=4 nx=1 lload=16u cside=20u wsw=6u lshift=6u
xd3 o2p o2n o3p o3n ib3 vdda 0 cmldiv ntail=2 nx=1 lload=19.8u cside=12u wsw=6u lshift=6u

* LOAD
* estimated converter input until cml2cmos is in the deck
cl3p o3p 0 10f
cl3n o3n 0 10f

* Kick the first stage off its balanced operating point.
ikick o1n 0 pulse(0 1m 0 10p 10p 50p 1)

.options method=trap
.tran 0.4p 4.5n 0 0.4p

* MEASURES
* Single periods of the last stage show a missing or extra cycle anywhere upstream.
.meas tran t1a when v(o1p)=v(o1n) td=1.5n rise=1
.meas tran t1b when v(o1p)=v(o1n) td=1.5n rise=17
.meas tran f1_ghz param='16/(t1b-t1a)*1e-9'
.meas tran t2a when v(o2p)=v(o2n) td=1.5n rise=1
.meas tran t2b when v(o2p)=v(o2n) td=1.5n rise=9
.meas tran f2_ghz param='8/(t2b-t2a)*1e-9'
.meas tran r1 when v(o3p)=v(o3n) td=1.5n rise=1
.meas tran r2 when v(o3p)=v(o3n) td=1.5n rise=2
.meas tran r3 when v(o3p)=v(o3n) td=1.5n rise=3
.meas tran r4 when v(o3p)=v(o3n) td=1.5n rise=4
.meas tran r5 when v(o3p)=v(o3n) td=1.5n rise=5
.meas tran f3_ghz param='4/(r5-r1)*1e-9'
.meas tran p3_min_ps param='min(min(r2-r1,r3-r2),min(r4-r3,r5-r4))*1e12'
.meas tran p3_max_ps param='max(max(r2-r1,r3-r2),max(r4-r3,r5-r4))*1e12'
.meas tran s1_vppd pp par('v(o1p)-v(o1n)') from=1.5n to=4.5n
.meas tran s2_vppd pp par('v(o2p)-v(o2n)') from=1.5n to=4.5n
.meas tran s3_vppd pp par('v(o3p)-v(o3n)') from=1.5n to=4.5n
.meas tran ia avg i(va) from=1.5n to=4.5n
.meas tran ia_ma param='-ia*1e3'
.end
