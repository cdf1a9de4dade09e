* Mixer with its input coil
.include mix_core.spice
.include lna_coil.spice

* Lm resonates the input with the pad and the CB emitters, Q = 10 at 5.25 GHz
.param l_m=6n

.subckt mix rfin lo_ip lo_in lo_qp lo_qn bbi_p bbi_n bbq_p bbq_n iref3 mix_off vcc vss
Xcore rfin lo_ip lo_in lo_qp lo_qn bbi_p bbi_n bbq_p bbq_n iref3 mix_off vcc vss mix_core
XLm rfin vss lna_coil l={l_m}
.ends mix
