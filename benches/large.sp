LNA gain at -22 dBm and collector peaks
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Source of -22 dBm available power behind 50 ohm
Vemf vemf 0 dc 0 ac 1 sin(0 50.2m 5.25g)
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

* Take the small-signal reference
ac lin 1 5.25g 5.25g
let vout = v(out)
let vemf = v(vemf)
wrdata large_ac.dat vout vemf

* Drive for 100 ns
* The base feeds settle with about 16 ns, so the DFT window starts at 80 ns.
tran 1.9p 100n 0 1.9p
let vout = v(out)
let vemf = v(vemf)
let vce_q1 = v(xlna.c1) - v(xlna.e1)
let vce_q2 = v(xlna.c2) - v(xlna.e2)
let vce_replica1 = v(iref1)
let vce_replica2 = v(iref2)
wrdata large.dat vout vemf vce_q1 vce_q2 vce_replica1 vce_replica2
.endc
.end
