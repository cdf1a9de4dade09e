Mixer noise figure from held gate states
.include ../spice/mix.spice
.param vdd=1.2

* LO and a -40 dBm tone 5 MHz above it
.param flo=5.25g fif=5e6 pin=-40
.param period={1/flo} edge=20p
.param emf={2*sqrt(2*50*1e-3*10**(pin/10))}

Vsup vcc 0 dc {vdd}
Iref3 vcc iref3 0.1m
Vemf emf 0 dc 0 ac 1 sin(0 {emf} {flo+fif})
* The source is kept silent, and its 290 K noise is added when the noise figure is reduced
Rsrc emf rfin 50 noisy=0
XLm rfin 0 lna_coil l={l_m}

* LO trapezoids, I leading Q by a quarter period
Vlo_ip lo_ip 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vlo_in lo_in 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Vlo_qp lo_qp 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Vlo_qn lo_qn 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
Voff mix_off 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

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

* Gear integration and a gmin of 0.1 nS keep the HBTs, whose self-heating stalls
* near zero current, and the MOS models converging at the LO edges
.options method=gear reltol=1e-4 gmin=1e-10

.control
set wr_singlescale
set wr_vecnames

* Switch with the gates free, as the product runs
save v(emf) v(bbi_p) v(bbi_n) v(xpath_i.gate_p) v(xpath_i.gate_n) v(xpath_i.ci) v(xpath_q.ci) v(rfin)
tran 2p 460n 0 2p
let emf = v(emf)
let bb_i = v(bbi_p) - v(bbi_n)
let gate_p = v(xpath_i.gate_p)
let gate_n = v(xpath_i.gate_n)
let vce_i = v(xpath_i.ci) - v(rfin)
let vce_q = v(xpath_q.ci) - v(rfin)
let bbi_p = v(bbi_p)
wrdata noise_tran.dat emf bb_i bbi_p gate_p gate_n vce_i vce_q
meas tran gate_high max v(xpath_i.gate_p) from=260n to=460n
meas tran gate_low min v(xpath_i.gate_p) from=260n to=460n
let swing = gate_high - gate_low
let minus_swing = -swing
let half = -swing / 2
set swing = "$&swing"
set minus_swing = "$&minus_swing"
set half = "$&half"
let vdd_value = @vsup[dc]
set vdd_value = "$&vdd_value"

* Split the held gates apart, LO pins at rest
save all
dc vsplit 0 $swing 0.005
let bb_i = v(bbi_p) - v(bbi_n)
wrdata noise_split.dat bb_i

* Hold the plus side on, then the minus side, at the transient's gate extremes.
* The RF noise is taken at the switches' common source, because the baseband
* pins' own noise at RF never reaches the IF.
alter vsplit dc = $swing
noise v(xpath_i.ci) vemf lin 1 5.255g 5.255g
wrdata noise_plus.dat inoise_spectrum onoise_spectrum
alter vsplit dc = $minus_swing
noise v(xpath_i.ci) vemf lin 1 5.255g 5.255g
wrdata noise_minus.dat inoise_spectrum onoise_spectrum

* Hold the crossing, then both gates low with the mixer off, which leaves the
* baseband pins' own noise
alter vsplit dc = 0
noise v(bbi_p, bbi_n) vemf lin 1 5e6 5e6
wrdata noise_crossing.dat inoise_spectrum onoise_spectrum
alter vcommon dc = $half
alter voff dc = $vdd_value
noise v(bbi_p, bbi_n) vemf lin 1 5e6 5e6
wrdata noise_off.dat inoise_spectrum onoise_spectrum
.endc
.end
