Mixer device peaks with the LO running, strong tones and the LO order
.include ../spice/mix.spice
.param vdd=1.32

* LO and a tone 5 MHz above it, at -10 dBm from 250 ns and -5 dBm from 320 ns,
* taken down over 20 ns, because an abrupt stop leaves the CBs near zero
* current, where the HBT's self-heating stalls the solver
.param flo=5.25g period={1/flo} edge=20p
.param ten={2*sqrt(2*50*1e-3*10**(-10/10))} five={2*sqrt(2*50*1e-3*10**(-5/10))}

Vsup vcc 0 dc {vdd}
Iref3 vcc iref3 0.1m
Bemf emf 0 V = pwl(time, 0, 0, 240n, 0, 250n, {ten}, 320n, {ten}, 321n, {five}, 370n, {five}, 390n, 0)
+ * sin(6.283185307179586*{flo+5e6}*time)
Rsrc emf rfin 50

* LO trapezoids, I leading Q by a quarter period, stopped at 420 ns
Vraw_ip raw_ip 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vraw_qp raw_qp 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Blo_ip lo_ip 0 V = time < 420n ? V(raw_ip) : 0
Blo_in lo_in 0 V = time < 420n ? {vdd} - V(raw_ip) : {vdd}
Blo_qp lo_qp 0 V = time < 420n ? V(raw_qp) : 0
Blo_qn lo_qn 0 V = time < 420n ? {vdd} - V(raw_qp) : {vdd}

* mix_off falls 10 ns after the LO starts and rises 20 ns before it stops
Voff mix_off 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 400n 0 402n {vdd})

Xmix rfin lo_ip lo_in lo_qp lo_qn bbi_p bbi_n bbq_p bbq_n iref3 mix_off vcc 0 mix

* Baseband load
Rbi bbi_p bbi_n 20k
Rbq bbq_p bbq_n 20k
Cbi_p bbi_p 0 0.5p
Cbi_n bbi_n 0 0.5p
Cbq_p bbq_p 0 0.5p
Cbq_n bbq_n 0 0.5p

* Gear integration and a gmin of 0.1 nS keep the HBTs, whose self-heating stalls
* near zero current, and the MOS models converging at the LO edges
.options method=gear reltol=1e-4 gmin=1e-10

.control
set wr_singlescale
set wr_vecnames
save all
tran 2p 460n 0 2p

* HBT collector to emitter
let vce_cb_i = v(xmix.xcore.xpath_i.ci) - v(rfin)
let vce_cb_q = v(xmix.xcore.xpath_q.ci) - v(rfin)
let vce_q1 = v(iref3)
let vce_q2 = v(xmix.xcore.ref) - v(xmix.xcore.xbias.emitter)

* Switch terminals, drains at the baseband pins
let mos_ip_gs = v(xmix.xcore.xpath_i.gate_p) - v(xmix.xcore.xpath_i.ci)
let mos_ip_gb = v(xmix.xcore.xpath_i.gate_p) - v(xmix.xcore.xpath_i.well)
let mos_ip_gd = v(xmix.xcore.xpath_i.gate_p) - v(bbi_p)
let mos_ip_ds = v(bbi_p) - v(xmix.xcore.xpath_i.ci)
let mos_ip_db = v(bbi_p) - v(xmix.xcore.xpath_i.well)
let mos_in_gs = v(xmix.xcore.xpath_i.gate_n) - v(xmix.xcore.xpath_i.ci)
let mos_in_gb = v(xmix.xcore.xpath_i.gate_n) - v(xmix.xcore.xpath_i.well)
let mos_in_gd = v(xmix.xcore.xpath_i.gate_n) - v(bbi_n)
let mos_in_ds = v(bbi_n) - v(xmix.xcore.xpath_i.ci)
let mos_in_db = v(bbi_n) - v(xmix.xcore.xpath_i.well)
let mos_qp_gs = v(xmix.xcore.xpath_q.gate_p) - v(xmix.xcore.xpath_q.ci)
let mos_qp_gb = v(xmix.xcore.xpath_q.gate_p) - v(xmix.xcore.xpath_q.well)
let mos_qp_gd = v(xmix.xcore.xpath_q.gate_p) - v(bbq_p)
let mos_qp_ds = v(bbq_p) - v(xmix.xcore.xpath_q.ci)
let mos_qp_db = v(bbq_p) - v(xmix.xcore.xpath_q.well)
let mos_qn_gs = v(xmix.xcore.xpath_q.gate_n) - v(xmix.xcore.xpath_q.ci)
let mos_qn_gb = v(xmix.xcore.xpath_q.gate_n) - v(xmix.xcore.xpath_q.well)
let mos_qn_gd = v(xmix.xcore.xpath_q.gate_n) - v(bbq_n)
let mos_qn_ds = v(bbq_n) - v(xmix.xcore.xpath_q.ci)
let mos_qn_db = v(bbq_n) - v(xmix.xcore.xpath_q.well)

* LO buffers and the servo's base devices, against both rails
let mos_lo_ip_h = v(vcc) - v(xmix.xcore.drive_ip)
let mos_lo_ip_l = v(xmix.xcore.drive_ip)
let mos_lo_in_h = v(vcc) - v(xmix.xcore.drive_in)
let mos_lo_in_l = v(xmix.xcore.drive_in)
let mos_lo_qp_h = v(vcc) - v(xmix.xcore.drive_qp)
let mos_lo_qp_l = v(xmix.xcore.drive_qp)
let mos_lo_qn_h = v(vcc) - v(xmix.xcore.drive_qn)
let mos_lo_qn_l = v(xmix.xcore.drive_qn)
let mos_base_i_h = v(vcc) - v(xmix.xcore.base_i)
let mos_base_i_l = v(xmix.xcore.base_i)
let mos_base_q_h = v(vcc) - v(xmix.xcore.base_q)
let mos_base_q_l = v(xmix.xcore.base_q)
let mos_gate_i_l = v(xmix.xcore.gate_i)
let mos_gate_q_l = v(xmix.xcore.gate_q)

wrdata power_vce.dat vce_cb_i vce_cb_q vce_q1 vce_q2
wrdata power_mos.dat mos_ip_gs mos_ip_gb mos_ip_gd mos_ip_ds mos_ip_db mos_in_gs mos_in_gb mos_in_gd mos_in_ds mos_in_db mos_qp_gs mos_qp_gb mos_qp_gd mos_qp_ds mos_qp_db mos_qn_gs mos_qn_gb mos_qn_gd mos_qn_ds mos_qn_db mos_lo_ip_h mos_lo_ip_l mos_lo_in_h mos_lo_in_l mos_lo_qp_h mos_lo_qp_l mos_lo_qn_h mos_lo_qn_l mos_base_i_h mos_base_i_l mos_base_q_h mos_base_q_l mos_gate_i_l mos_gate_q_l
.endc
.end
