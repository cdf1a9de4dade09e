Mixer intercept and compression
.include ../spice/mix.spice
.param vdd=1.2

* Two tones at LO + 5 and LO + 7.5 MHz at -30 and then -25 dBm each,
* then one tone at LO + 25 MHz at -30, -20 and -12 dBm
.param flo=5.25g period={1/flo} edge=20p
.param f1={flo+5e6} f2={flo+7.5e6} fs={flo+25e6}
.param weak={2*sqrt(2*50*1e-3*10**(-30/10))} strong={2*sqrt(2*50*1e-3*10**(-25/10))}
.param sweep1={2*sqrt(2*50*1e-3*10**(-30/10))} sweep2={2*sqrt(2*50*1e-3*10**(-20/10))} sweep3={2*sqrt(2*50*1e-3*10**(-12/10))}

Vsup vcc 0 dc {vdd}
Iref3 vcc iref3 0.1m
Bemf emf 0 V = pwl(time, 0, {weak}, 660n, {weak}, 661n, {strong}, 1100n, {strong}, 1101n, 0)
+ * (sin(6.283185307179586*{f1}*time) + sin(6.283185307179586*{f2}*time))
+ + pwl(time, 0, 0, 1100n, 0, 1101n, {sweep1}, 1160n, {sweep1}, 1161n, {sweep2}, 1220n, {sweep2}, 1221n, {sweep3})
+ * sin(6.283185307179586*{fs}*time)
Rsrc emf rfin 50

* LO trapezoids, I leading Q by a quarter period
Vlo_ip lo_ip 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vlo_in lo_in 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Vlo_qp lo_qp 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Vlo_qn lo_qn 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})

* The LO starts with mix_off high, which falls 10 ns later
Voff mix_off 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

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
save v(emf) v(bbi_p) v(bbi_n)
tran 2p 1280n 0 2p
let emf = v(emf)
let bb_i = v(bbi_p) - v(bbi_n)
wrdata large.dat emf bb_i
.endc
.end
