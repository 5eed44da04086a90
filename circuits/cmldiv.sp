* MOS junction areas are left at 0 so the model computes them from w and ng.

.subckt cmldiv inp inn outp outn ibias vdda vss ntail=25 nx=2 lload=1.35u cside=10u wsw=0.8u lshift=15u

* BIAS
* The reference current drops across rshift before the diode, which sets the
* clock common mode above the tail gate.
xrshift ibias vtail vss rppd w=1u l={lshift} b=0      ; 260 ohm/um
xmref vtail vtail vss vss sg13_lv_nmos w=4u l=0.4u ng=1  ; 100 uA unit of every tail
xrbp ibias ckp vss rppd w=0.5u l=10u b=0              ; 5 k clock bias feed
xrbn ibias ckn vss rppd w=0.5u l=10u b=0

* CLOCK COUPLING
xccp inp ckp cap_cmim w={cside} l={cside}
xccn inn ckn cap_cmim w={cside} l={cside}
cbpp ckp vss {cside*cside*0.75e-4}                    ; bottom plate and wire
cbpn ckn vss {cside*cside*0.75e-4}

* MASTER
* The master tracks while ckp is high and takes the slave output inverted.
xrm1 vdda mqp vss rppd w=4u l={lload} b=0
xrm2 vdda mqn vss rppd w=4u l={lload} b=0
xqm1 mqn outn mte vss npn13G2 Nx={nx}                 ; track pair
xqm2 mqp outp mte vss npn13G2 Nx={nx}
xqm3 mqn mqp mhe vss npn13G2 Nx={nx}                  ; hold pair
xqm4 mqp mqn mhe vss npn13G2 Nx={nx}
xmmt mte ckp mtail vss sg13_lv_nmos w={ntail*wsw} l=0.13u ng={ntail}  ; clock switches
xmmh mhe ckn mtail vss sg13_lv_nmos w={ntail*wsw} l=0.13u ng={ntail}
xmmtail mtail vtail vss vss sg13_lv_nmos w={ntail*4e-6} l=0.4u ng={ntail}
cwmp mqp vss 3f                                       ; wire
cwmn mqn vss 3f                                       ; wire

* SLAVE
xrs1 vdda outp vss rppd w=4u l={lload} b=0
xrs2 vdda outn vss rppd w=4u l={lload} b=0
xqs1 outn mqp ste vss npn13G2 Nx={nx}                 ; track pair
xqs2 outp mqn ste vss npn13G2 Nx={nx}
xqs3 outn outp she vss npn13G2 Nx={nx}                ; hold pair
xqs4 outp outn she vss npn13G2 Nx={nx}
xmst ste ckn stail vss sg13_lv_nmos w={ntail*wsw} l=0.13u ng={ntail}
xmsh she ckp stail vss sg13_lv_nmos w={ntail*wsw} l=0.13u ng={ntail}
xmstail stail vtail vss vss sg13_lv_nmos w={ntail*4e-6} l=0.4u ng={ntail}
cwsp outp vss 3f                                      ; wire
cwsn outn vss 3f                                      ; wire

.ends cmldiv
