* Mixer core
* The cell to be drawn: both paths with their servos and LO buffers, and the bias.
* The leaves are netlisted from xschem/mix_path.sch, mix_servo.sch, mix_lo.sch and mix_bias.sch.
.subckt mix_core rfin lo_ip lo_in lo_qp lo_qn bbi_p bbi_n bbq_p bbq_n iref3 mix_off vcc vss
Xpath_i rfin base_i drive_ip drive_in gate_i gate_i bbi_p bbi_n enable vcc vss mix_path
Xpath_q rfin base_q drive_qp drive_qn gate_q gate_q bbq_p bbq_n enable vcc vss mix_path
Xservo_i bbi_p bbi_n ref start base_i bias cm_i mix_off vcc vss mix_servo
Xservo_q bbq_p bbq_n ref start base_q bias cm_q mix_off vcc vss mix_servo
Xlo_i lo_ip lo_in drive_ip drive_in vcc vss mix_lo
Xlo_q lo_qp lo_qn drive_qp drive_qn vcc vss mix_lo
Xbias iref3 mix_off ref start bias cm_i cm_q gate_i gate_q enable vcc vss mix_bias
.ends mix_core
