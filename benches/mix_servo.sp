Mixer servo loops and start-up
.include ../spice/mix.spice
.param vdd=1.2

* Loop gain: the mixer's cells with the gates held at the crossing and the loops
* broken at the servos' sense inputs, where the baseband pins drive ~120 kohm
Vsup vcc 0 dc {vdd}
Iref3 vcc iref3 0.1m
Rsrc rfin 0 50
XLm rfin 0 lna_coil l={l_m}
Vlo_ip lo_ip 0 0
Vlo_in lo_in 0 {vdd}
Vlo_qp lo_qp 0 0
Vlo_qn lo_qn 0 {vdd}
Voff mix_off 0 0
* The cells of mix_core, with each path's gate bias taken through sources that
* the bench steps: common shifts both gates, split opens them apart
Xpath_i rfin base_i drive_ip drive_in bias_ip bias_in bbi_p bbi_n enable vcc 0 mix_path
Xpath_q rfin base_q drive_qp drive_qn bias_qp bias_qn bbq_p bbq_n enable vcc 0 mix_path
Xservo_i sense_ip sense_in ref start base_i bias cm_i mix_off vcc 0 mix_servo
Xservo_q sense_qp sense_qn ref start base_q bias cm_q mix_off vcc 0 mix_servo
Xlo_i lo_ip lo_in drive_ip drive_in vcc 0 mix_lo
Xlo_q lo_qp lo_qn drive_qp drive_qn vcc 0 mix_lo
Xbias iref3 mix_off ref start bias cm_i cm_q gate_i gate_q enable vcc 0 mix_bias
Bhold_ip bias_ip gate_i V = V(common) + 0.5 * V(split)
Bhold_in bias_in gate_i V = V(common) - 0.5 * V(split)
Bhold_qp bias_qp gate_q V = V(common) + 0.5 * V(split)
Bhold_qn bias_qn gate_q V = V(common) - 0.5 * V(split)
Vcommon common 0 0
Vsplit split 0 0

Vinj_ip sense_ip bbi_p dc 0 ac 0
Vinj_in sense_in bbi_n dc 0 ac 0
Vinj_qp sense_qp bbq_p dc 0 ac 0
Vinj_qn sense_qn bbq_n dc 0 ac 0
Rbi bbi_p bbi_n 20k
Rbq bbq_p bbq_n 20k
Cbi_p bbi_p 0 0.5p
Cbi_n bbi_n 0 0.5p
Cbq_p bbq_p 0 0.5p
Cbq_n bbq_n 0 0.5p

* Start-up: the mixer as used, its supply ramped from 0 V in 1 us with the LO at rest
Vramp ramp 0 pwl(0 0 1u {vdd})
Iref3_ramp ramp riref3 pwl(0 0 1u 0.1m)
Rramp_src rrfin 0 50
Bramp_in rlo_in 0 V = V(ramp)
Bramp_qn rlo_qn 0 V = V(ramp)
Xramp rrfin 0 rlo_in 0 rlo_qn rbbi_p rbbi_n rbbq_p rbbq_n riref3 0 ramp 0 mix
Rrbi rbbi_p rbbi_n 20k
Rrbq rbbq_p rbbq_n 20k
Crbi_p rbbi_p 0 0.5p
Crbi_n rbbi_n 0 0.5p
Crbq_p rbbq_p 0 0.5p
Crbq_n rbbq_n 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* Loop of the I servo, then of the Q servo, common-mode injection
alter vinj_ip acmag = 1
alter vinj_in acmag = 1
ac dec 40 1e4 1e9
let loop = -(v(bbi_p) + v(bbi_n)) / (v(sense_ip) + v(sense_in))
wrdata servo_loop_i loop
alter vinj_ip acmag = 0
alter vinj_in acmag = 0
alter vinj_qp acmag = 1
alter vinj_qn acmag = 1
ac dec 40 1e4 1e9
let loop = -(v(bbq_p) + v(bbq_n)) / (v(sense_qp) + v(sense_qn))
wrdata servo_loop_q loop

* Ramp the supply and let both servos settle
tran 1n 3u 0 2n
let drop_i = v(ramp) - (v(rbbi_p) + v(rbbi_n)) / 2
let drop_q = v(ramp) - (v(rbbq_p) + v(rbbq_n)) / 2
let target = v(ramp) - v(xramp.xcore.ref)
wrdata servo_startup drop_i drop_q target
.endc
.end
