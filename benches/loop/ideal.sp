.subckt pfd_ideal ref fb rst up upb dn dnb vdd vss
aref [ref fb rst] [refd fbd rstd] adc
.model adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
aone high one_gen
.model one_gen d_pullup(load=0)
aupff high refd nullset clear upd upbd dff
adnff high fbd nullset clear dnd dnbd dff
.model dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
aset low nullgen
.model nullgen d_pulldown(load=0)
aand [upd dnd] both and120
.model and120 d_and(rise_delay=120e-12 fall_delay=5e-12)
aor [both rstd] clear or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)
ahold low nullset buf1
.model buf1 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
aout [upd upbd dnd dnbd] [up upb dn dnb] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.ends pfd_ideal

.subckt pump_ideal up upb dn dnb en preset vmid ibias vctrl vdd vss
bpump vss vctrl i=50e-6*(v(up)-v(dn))/1.2*(v(en)>0.6)
spreset vctrl vmid preset vss sw
.model sw sw(vt=0.6 ron=100 roff=1e12)
.ends pump_ideal
