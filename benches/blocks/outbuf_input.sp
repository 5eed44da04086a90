outbuf input capacitance at 16 GHz, small signal

* SUPPLIES
va vdda 0 {vdda}
vref vref 0 {vdda}

* SOURCE
* Each input sits at the tank common mode, driven in antiphase.
vp inp vdda dc 0 ac 0.5
vn inn vdda dc 0 ac 0.5 180

* BUFFER
ib vref ib dc 100u
xb inp inn outp outn ib vdda 0 outbuf

* CONVERTER LOAD
rload outp outn 100
clp outp 0 150f
cln outn 0 150f

* MEASURES
.control
ac lin 3 15g 17g
let yin = -i(vp) / 0.5
let cin = imag(yin) / (2 * pi * frequency)
let gin = real(yin)
let gain = mag(v(outp) - v(outn))
meas ac cin_f find cin at=16g
meas ac gin find gin at=16g
meas ac gain find gain at=16g
let cin_ff = cin_f * 1e15
let rin_ohm = 1 / gin
print cin_ff rin_ohm gain
.endc
.end
