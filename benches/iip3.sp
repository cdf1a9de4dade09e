LNA two-tone intercept at two input levels
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Two tones of -30 dBm available power each
Vtone1 tone1 0 dc 0 sin(0 20m 5.20g)
Vtone2 emf tone1 dc 0 sin(0 20m 5.25g)
Rsrc emf in 50
* Gain-step pins held in high gain
Rbias_off bias_off 0 1k
Rbyp_on byp_on 0 1k
Rbyp_iso vcc byp_iso 1k
Xlna in out iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc 0 lna
Cpad out 0 100f
Rload out 0 50

.control
set wr_singlescale
set wr_vecnames

* Run two 20 ns beat periods after the bias settles
tran 1.9p 120n 0 1.9p
let vout = v(out)
let vemf = v(emf)
wrdata iip3_strong.dat vout vemf

* Repeat 6 dB lower, at -36 dBm each
alter @vtone1[sin] = [ 0 10.02m 5.20g ]
alter @vtone2[sin] = [ 0 10.02m 5.25g ]
tran 1.9p 120n 0 1.9p
let vout = v(out)
let vemf = v(emf)
wrdata iip3_weak.dat vout vemf
.endc
.end
