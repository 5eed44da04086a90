.subckt filter vctrl vss

* ZERO
xr1 vctrl nz vss rppd w=1u l=38.8u b=0     $ 10.0 kohm at typical, end resistance included
xc1a nz vss cap_cmim w=73.5u l=73.5u       $ C1 in nine units, 73 pF, each under the kit's largest MIM of 5625 um2
xc1b nz vss cap_cmim w=73.5u l=73.5u
xc1c nz vss cap_cmim w=73.5u l=73.5u
xc1d nz vss cap_cmim w=73.5u l=73.5u
xc1e nz vss cap_cmim w=73.5u l=73.5u
xc1f nz vss cap_cmim w=73.5u l=73.5u
xc1g nz vss cap_cmim w=73.5u l=73.5u
xc1h nz vss cap_cmim w=73.5u l=73.5u
xc1i nz vss cap_cmim w=73.5u l=73.5u

* RIPPLE POLE
xc2 vctrl vss cap_cmim w=53u l=53u         $ 4.2 pF
.ends filter
