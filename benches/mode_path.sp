lna_mode bypass path S-parameters between 50 ohm ports
.include ../build/xschem/lna_mode.spice
.param vdd=1.2

* Supply through the bond wire, and both reference currents
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Gain-step pins through 1 kohm, set for bypass
Rbias_off vcc bias_off 1k
Rbyp_on vcc byp_on 1k
Rbyp_iso byp_iso 0 1k

* b1 and c2 touch no node of the path, so they carry no amplifier here.
* b1 is grounded by Sb1 in bypass, and c2 only needs a DC level near vcc
* behind Cdt, as Lc2 gives it in the amplifier.
Rc2 vcc c2 1meg

* Ports
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Xmode rfin rfout b1 c2 iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc 0 lna_mode
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* Sweep the band in bypass
sp lin 21 5.15g 5.35g 0
wrdata mode_path_sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
