Mixer conversion gain at three LO frequencies
.include ../spice/mix.spice
.param vdd=1.2

* LO and a -40 dBm tone 5 MHz above it
.param flo=5.25g fif=5e6 pin=-40
.param period={1/flo} edge=20p
.param emf={2*sqrt(2*50*1e-3*10**(pin/10))}

Vsup vcc 0 dc {vdd}
Iref3 vcc iref3 0.1m
Vemf emf 0 dc 0 sin(0 {emf} {flo+fif})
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
save v(emf) v(rfin) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xmix.xcore.xpath_i.ci) v(xmix.xcore.xpath_q.ci) i(vsup)

* Run each LO frequency from the start, because the servo settles again
foreach lo 517 525 533
  alterparam flo={$lo}e7
  reset
  tran 2p 460n 0 2p
  let emf = v(emf)
  let rfin = v(rfin)
  let bb_i = v(bbi_p) - v(bbi_n)
  let bb_q = v(bbq_p) - v(bbq_n)
  let bbi_p = v(bbi_p)
  let vce_i = v(xmix.xcore.xpath_i.ci) - v(rfin)
  let vce_q = v(xmix.xcore.xpath_q.ci) - v(rfin)
  let supply = -i(vsup)
  wrdata conv_$lo emf rfin bb_i bb_q bbi_p vce_i vce_q supply
end
.endc
.end
