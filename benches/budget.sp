LNA plan budgets at 5.25 GHz
.include ../spice/lna.spice
.param vdd=1.2

* Copy A, the amplifier as used, with sensed emitter coils and lna_mode in high gain
Vsupa supa 0 dc {vdd}
Lbonda supa bonda 1n
Rbonda bonda vcca 0.2
Iref1a vcca iref1a 0.25m
Iref2a vcca iref2a 0.25m
Rsourcea ina 0 50
Xcorea ina lbpa b1a e1a vc1a c1a e2a c2a vc2a outa iref1a iref2a vcca 0 lna_core
XLba lbpa b1a lna_coil l={l_b}
XLe1a e1a e1sense lna_coil l={l_e1}
Vie1 e1sense 0 dc 0
XLc1a vc1a c1a lna_coil l={l_c1}
XLe2a e2a e2sense lna_coil l={l_e2}
Vie2 e2sense 0 dc 0
XLc2a vc2a c2a lna_coil l={l_c2}
Rbias_offa bias_offa 0 1k
Rbyp_ona byp_ona 0 1k
Rbyp_isoa vcca byp_isoa 1k
Xmodea ina outa b1a c2a iref1a iref2a bias_offa byp_ona byp_isoa vdd_ctrla vcca 0 lna_mode
Cpada outa 0 100f
Rloada outa 0 50
Ic1 0 c1a dc 0 ac 1

* Copy B, Q1's base alone
* Lb is returned to ground instead of b1, and e1 is grounded, so that the
* base shows Cpi1 + Cex + Cmu1 (1 + gm Zc1) and nothing of the match.
Vsupb supb 0 dc {vdd}
Lbondb supb bondb 1n
Rbondb bondb vccb 0.2
Iref1b vccb iref1b 0.25m
Iref2b vccb iref2b 0.25m
Rsourceb inb 0 50
Xcoreb inb lbpb b1b 0 vc1b c1b e2b c2b vc2b outb iref1b iref2b vccb 0 lna_core
XLbb lbpb 0 lna_coil l={l_b}
XLc1b vc1b c1b lna_coil l={l_c1}
XLe2b e2b 0 lna_coil l={l_e2}
XLc2b vc2b c2b lna_coil l={l_c2}
Rbias_offb bias_offb 0 1k
Rbyp_onb byp_onb 0 1k
Rbyp_isob vccb byp_isob 1k
Xmodeb inb outb b1b c2b iref1b iref2b bias_offb byp_onb byp_isob vdd_ctrlb vccb 0 lna_mode
Cpadb outb 0 100f
Rloadb outb 0 50
Ib1 0 b1b dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Take the bias point
op
let ie_q1 = i(vie1)
let ie_q2 = i(vie2)
let rd_drop = v(vcca) - v(vc2a)
let iref1_pin = v(iref1a)
let iref2_pin = v(iref2a)
wrdata budget_op.dat ie_q1 ie_q2 rd_drop iref1_pin iref2_pin

* Take the node impedances from 0.5 to 12 GHz
* The sweep stops at 12 GHz because |Z(c1)| rises again towards the coils'
* 16 GHz self-resonance, which would hide the tank's own peak.
ac lin 1151 0.5g 12g
let z_c1 = v(c1a)
let z_b1 = v(b1b)
wrdata budget.dat z_c1 z_b1
.endc
.end
