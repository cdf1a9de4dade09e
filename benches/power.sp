LNA supply power after power-up
.include ../spice/lna.spice
.param vdd=1.2

* Supply ramp through the bond wire
Vsup sup 0 dc 0 pwl(0 0 1n {vdd})
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 dc 0 pwl(0 0 1n 0.25m)
Iref2 vcc iref2 dc 0 pwl(0 0 1n 0.25m)

* Terminated ports
Rsrc in 0 50
* Gain-step pins held in high gain
Rbias_off bias_off 0 1k
Rbyp_on byp_on 0 1k
Rbyp_iso vcc byp_iso 1k
Xlna in out iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc 0 lna
Cpad out 0 100f
Rload out 0 50

.control
tran 100p 1u 0 100p uic
let vsup = v(sup)
let isup = -i(Vsup)
set wr_singlescale
set wr_vecnames
wrdata power.dat vsup isup
.endc
.end
