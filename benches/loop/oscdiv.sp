.subckt oscdiv vctrl fb vdd vss f0=15.75e9 f1=4e8 f2=0 f3=0 vfit=0.6 fnominal=15.75e9 phase0=0 edge=23

* CONTROL VOLTAGE
* Clamped to the supply, so the fitted cubic stays finite while the operating point is searched.
bclamp offset vss v=min(max(v(vctrl), 0), 1.2) - vfit

* PHASE DEVIATION
* Node deviation holds the feedback phase less the nominal ramp, in cycles, so it stays small and trap keeps
* its accuracy over microseconds.
bphase vss deviation i={1e-9/32}*(f0 + f1*v(offset) + f2*v(offset)*v(offset) + f3*v(offset)*v(offset)*v(offset) - fnominal)
cphase deviation vss 1n
rphase deviation vss 1e15

* FEEDBACK EDGES
bedge drive vss v=v(vdd)*0.5*(1 + tanh(edge*sin(2*pi*(v(deviation) + phase0 + fnominal/32*time))))
rdrive drive fb 200
.ic v(deviation)=0
.ends oscdiv
