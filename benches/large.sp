LNA gain at -22 dBm and collector peaks
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Source of -22 dBm available power
* The port keeps its 50 ohm in the transient, so 50.2 mV of EMF is the
* sine's amplitude.
Vin in 0 dc 0 ac 1 sin(0 50.2m 5.25g) portnum 1 z0 50
Xlna in out iref1 iref2 vcc 0 lna
Cpad out 0 100f
Vout out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* Take the small-signal reference
sp lin 1 5.25g 5.25g 0
wrdata largesp.dat S_1_1 S_2_1 S_1_2 S_2_2

* Drive for 100 ns
* The base feeds settle with about 16 ns, so the DFT window starts at 80 ns.
tran 1.9p 100n 0 1.9p
let vemf = 50.2e-3*sin(2*pi*5.25e9*time)
let vout = v(out)
let vce_q1 = v(xlna.c1) - v(xlna.e1)
let vce_q2 = v(xlna.c2) - v(xlna.e2)
let vce_replica1 = v(iref1)
let vce_replica2 = v(iref2)
wrdata large.dat vout vemf vce_q1 vce_q2 vce_replica1 vce_replica2
.endc
.end
