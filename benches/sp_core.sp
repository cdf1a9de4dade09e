LNA core S-parameters from 0.5 to 15 GHz, without the gain-step switches
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Ports and mixer pad
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Xlna in out iref1 iref2 vcc 0 lna_alone
Cpad out 0 100f
Vout out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* Sweep the two-port
sp lin 1451 0.5g 15g 0
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2

* Take the noise parameters at the band centre
* ngspice refers NF and NFmin to the simulation temperature, not to 290 K, so
* they differ from the .noise bench away from 17 C.
sp lin 1 5.25g 5.25g 1
wrdata spnoise.dat NF NFmin SOpt Rn
.endc
.end
