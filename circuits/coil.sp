* TANK COIL
* Differential pi model with a centre tap. Each half carries half the inductance and half the loss.
.subckt coil a b ct vss l=0.5n q=10 f0=16g cpar=15f
* series branches
la a na {l/2}
ra na ct {3.14159265*f0*l/q}
lb b nb {l/2}
rb nb ct {3.14159265*f0*l/q}

* substrate capacitance
cpa a vss {cpar}
cpb b vss {cpar}
.ends coil
