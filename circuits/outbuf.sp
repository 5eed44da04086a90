* MOS junction areas are left at 0 so the model computes them from w and ng.

.subckt outbuf inp inn outp outn ibias vdda vss

* BIAS
xmref ibias ibias vss vss sg13_lv_nmos w=8u l=0.4u ng=1        ; 100 uA unit
xmbb vbb ibias vss vss sg13_lv_nmos w=8u l=0.4u ng=1           ; 100 uA through the base bias resistor
xrbb vdda vbb vss rppd w=1u l=4.5u b=0                         ; about 1.2 k, sets the tail voltage
xcbb vbb vss cap_cmim w=10u l=10u                              ; 150 fF
xrbp vbb bp vss rppd w=0.5u l=10u b=0                          ; 5 k
xrbn vbb bn vss rppd w=0.5u l=10u b=0

* INPUT COUPLING
* The coupling caps are kept small because the tank sees them. About 25 fF a side
* still switches the pair, since the peaking coil gives the stage its gain.
xccp inp bp cap_cmim w=4.1u l=4.1u                           ; 25 fF, the most that keeps vbc under 0.3 V at fast
xccn inn bn cap_cmim w=4.1u l=4.1u
cbpp bp vss 3f                                                 ; bottom plate and wire
cbpn bn vss 3f

* PAIR
xq1 outn bp tail vss npn13G2 Nx=6                              ; small emitter area for a light input
xq2 outp bn tail vss npn13G2 Nx=6
xmtail tail ibias vss vss sg13_lv_nmos w=960u l=0.4u ng=120    ; 12 mA

* PEAKING LOAD
* The coil has almost no DC drop, so the collectors sit near vdda and the
* base-collector junctions stay reverse biased over most of the cycle. With the
* 100 ohm converter load across it, the resonance near 16 GHz is broad (Q about 1).
xlpk outp outn vdda vss coil l=1n q=10 cpar=10f
cwp outp vss 10f                                               ; wire to the converter pins
cwn outn vss 10f                                               ; wire
.ends outbuf
