LNA gain at one input level for the model fit
.include ../spice/lna.spice
.param vdd=1.2
.param pin=-22

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Source of pin dBm available power behind 50 ohm
Vemf vemf 0 dc 0 sin(0 {sqrt(8 * 50 * 1m * pwr(10, pin / 10))} 5.25g)
Rsrc vemf in 50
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

* Drive for 80 ns with the step of the large bench
* At tt the gain over 60 to 80 ns is within 0.001 dB of that over the large
* bench's 80 to 100 ns, so the shorter run is used. Every level runs with the
* same step and window, so that the transient's own error cancels in the
* ratio of two levels.
tran 1.9p 80n 0 1.9p
let vout = v(out)
let vemf = v(vemf)
wrdata tran.dat vout vemf
.endc
.end
