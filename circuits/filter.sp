.subckt filter vctrl vss

* ZERO
xr1 vctrl nz vss rppd w=1u l=38.8u b=0     $ 10.0 kohm at typical, end resistance included
xc1a nz vss cap_cmim w=156u l=156u         $ C1 in two halves, 73 pF
xc1b nz vss cap_cmim w=156u l=156u

* RIPPLE POLE
xc2 vctrl vss cap_cmim w=53u l=53u         $ 4.2 pF
.ends filter
