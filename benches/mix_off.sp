Mixer idle current with mix_off high and the LO stopped
.include ../spice/mix.spice
.param vdd=1.2

* The mixer's own supply, with iref3 from a source of its own
Vsup vcc 0 dc {vdd}
Vref vref 0 dc {vdd}
Iref3 vref iref3 0.1m
Rsrc rfin 0 50

* LO pins at rest, mix_off high
Vlo_ip lo_ip 0 0
Vlo_in lo_in 0 {vdd}
Vlo_qp lo_qp 0 0
Vlo_qn lo_qn 0 {vdd}
Voff mix_off 0 {vdd}

Xmix rfin lo_ip lo_in lo_qp lo_qn bbi_p bbi_n bbq_p bbq_n iref3 mix_off vcc 0 mix

* Baseband load
Rbi bbi_p bbi_n 20k
Rbq bbq_p bbq_n 20k
Cbi_p bbi_p 0 0.5p
Cbi_n bbi_n 0 0.5p
Cbq_p bbq_p 0 0.5p
Cbq_n bbq_n 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* Take the current from a transient, because a failed operating point would pass as one
save i(vsup)
tran 1n 2u 0 10n
let supply = -i(vsup)
wrdata off.dat supply
.endc
.end
