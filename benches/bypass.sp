LNA S-parameters in bypass, off and high gain, and bypass noise
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Gain-step pins through 1 kohm, set for bypass
* Each pin has a resistor to either rail, and the open one is 1 Tohm, so
* that the control section can change modes with alter.
Rbias_off_high vcc bias_off 1k
Rbias_off_low bias_off 0 1e12
Rbyp_on_high vcc byp_on 1k
Rbyp_on_low byp_on 0 1e12
Rbyp_iso_high vcc byp_iso 1e12
Rbyp_iso_low byp_iso 0 1k

* Ports and mixer pad
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Xlna in out iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc 0 lna
Cpad out 0 100f
Vout out 0 dc 0 ac 0 portnum 2 z0 50

* Copy in bypass for noise, on its own supply
* The source and load are kept silent, and the 290 K source noise is added
* when the noise figure is reduced, as in the noise bench.
Vsupn supn 0 dc {vdd}
Lbondn supn bondn 1n
Rbondn bondn vccn 0.2
Iref1n vccn iref1n 0.25m
Iref2n vccn iref2n 0.25m
Rbias_offn vccn bias_offn 1k
Rbyp_onn vccn byp_onn 1k
Rbyp_ison byp_ison 0 1k
Vsrcn srcn 0 dc 0 ac 1
Rsrcn srcn inn 50 noisy=0
Xnoise inn outn iref1n iref2n bias_offn byp_onn byp_ison vdd_ctrln vccn 0 lna
Cpadn outn 0 100f
Rloadn outn 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* Sweep the band in bypass
sp lin 21 5.15g 5.35g 0
wrdata bypass_sp.dat S_1_1 S_2_1 S_1_2 S_2_2

* Take the bypass noise
noise v(outn) Vsrcn lin 21 5.15g 5.35g
setplot noise1
wrdata bypass_noise.dat inoise_spectrum onoise_spectrum
setplot sp1

* Take high gain at the band centre
alter Rbias_off_high = 1e12
alter Rbias_off_low = 1k
alter Rbyp_on_high = 1e12
alter Rbyp_on_low = 1k
alter Rbyp_iso_high = 1k
alter Rbyp_iso_low = 1e12
sp lin 1 5.25g 5.25g 0
wrdata bypass_hg.dat S_1_1 S_2_1 S_1_2 S_2_2

* Sweep the band in off
alter Rbias_off_high = 1k
alter Rbias_off_low = 1e12
sp lin 21 5.15g 5.35g 0
wrdata bypass_off.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
