LNA two-tone intercept
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Two tones of -30 dBm available power each
Vtone1 tone1 0 dc 0 sin(0 19.98m 5.20g)
Vtone2 emf tone1 dc 0 sin(0 19.98m 5.25g)
Rsrc emf in 50
Xlna in out iref1 iref2 vcc 0 lna
Cpad out 0 100f
Rload out 0 50

* Run two 20 ns beat periods after the bias settles
.control
tran 1.9p 120n 0 1.9p
let vout = v(out)
let vemf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata iip3.dat vout vemf
.endc
.end
