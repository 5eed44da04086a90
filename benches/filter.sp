loop filter impedance seen from vctrl

* The corner's models and the filter's netlist. By hand, point SIGNOFF_HEADER at a file of the corner's .lib
* lines and SIGNOFF_NETLIST at circuits/filter.sp or its extraction.
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* STIMULUS
* 1 A of AC current into vctrl, so that v(vctrl) reads the impedance in ohms. The filter has no DC path and its
* operating point leaves vctrl at 0 V; holding vctrl at 0.6 V through 1 Tohm moved the impedance near the
* crossover by under 1e-5.
iprobe 0 vctrl dc 0 ac 1
xfilter vctrl 0 filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 100meg
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
wrdata filter_impedance.dat z_real z_imag
.endc
.end
