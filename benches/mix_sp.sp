Mixer input match and baseband bandwidth with the gates held
.include ../spice/mix.spice
.param vdd=1.2

Vsup vcc 0 dc {vdd}
Iref3 vcc iref3 0.1m
Vemf emf 0 dc 0 ac 1
Rsrc emf rfin 50
XLm rfin 0 lna_coil l={l_m}

* LO pins at rest and the mixer biased
Vlo_ip lo_ip 0 0
Vlo_in lo_in 0 {vdd}
Vlo_qp lo_qp 0 0
Vlo_qn lo_qn 0 {vdd}
Voff mix_off 0 0

* The cells of mix_core, with each path's gate bias taken through sources that
* the bench steps: common shifts both gates, split opens them apart
Xpath_i rfin base_i drive_ip drive_in bias_ip bias_in bbi_p bbi_n enable vcc 0 mix_path
Xpath_q rfin base_q drive_qp drive_qn bias_qp bias_qn bbq_p bbq_n enable vcc 0 mix_path
Xservo_i bbi_p bbi_n ref start base_i bias cm_i mix_off vcc 0 mix_servo
Xservo_q bbq_p bbq_n ref start base_q bias cm_q mix_off vcc 0 mix_servo
Xlo_i lo_ip lo_in drive_ip drive_in vcc 0 mix_lo
Xlo_q lo_qp lo_qn drive_qp drive_qn vcc 0 mix_lo
Xbias iref3 mix_off ref start bias cm_i cm_q gate_i gate_q enable vcc 0 mix_bias
Bhold_ip bias_ip gate_i V = V(common) + 0.5 * V(split)
Bhold_in bias_in gate_i V = V(common) - 0.5 * V(split)
Bhold_qp bias_qp gate_q V = V(common) + 0.5 * V(split)
Bhold_qn bias_qn gate_q V = V(common) - 0.5 * V(split)
Vcommon common 0 0
Vsplit split 0 0

* Baseband load, silent because it stands for the next block
Rbi bbi_p bbi_n 20k noisy=0
Rbq bbq_p bbq_n 20k noisy=0
Cbi_p bbi_p 0 0.5p
Cbi_n bbi_n 0 0.5p
Cbq_p bbq_p 0 0.5p
Cbq_n bbq_n 0 0.5p

* Differential test current into the I baseband, off while the match is taken
Ibb bbi_n bbi_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Hold each gate state at the swing of the LO, 0.23 vcc a side
op
let swing = 0.46 * v(vcc)
let minus_swing = -swing
set swing = "$&swing"
set minus_swing = "$&minus_swing"

* Match with the plus side on, the minus side on, and at the crossing
alter vsplit dc = $swing
ac lin 21 5.15g 5.35g
let gamma = 2 * v(rfin) / v(emf) - 1
wrdata sp_plus gamma
alter vsplit dc = $minus_swing
ac lin 21 5.15g 5.35g
let gamma = 2 * v(rfin) / v(emf) - 1
wrdata sp_minus gamma
alter vsplit dc = 0
ac lin 21 5.15g 5.35g
let gamma = 2 * v(rfin) / v(emf) - 1
wrdata sp_crossing gamma

* Baseband response with the plus side on
alter vsplit dc = $swing
alter vemf acmag = 0
alter ibb acmag = 1
ac dec 20 1e6 1e9
let zbb = v(bbi_p) - v(bbi_n)
wrdata sp_baseband zbb
.endc
.end
