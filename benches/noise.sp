LNA noise figure at 5.25 GHz
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Noiseless source and load
* ngspice 45 reads a resistor's temp as an offset from tnom, so temp=16.85
* gives 317 K. The source is kept silent and its 290 K noise is added when
* the noise figure is reduced.
Vin src 0 dc 0 ac 1
Rsrc src in 50 noisy=0
* Gain-step pins held in high gain
Rbias_off bias_off 0 1k
Rbyp_on byp_on 0 1k
Rbyp_iso vcc byp_iso 1k
Xlna in out iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc 0 lna
Cpad out 0 100f
Rload out 0 50 noisy=0

.control
noise v(out) Vin lin 21 5.15g 5.35g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
