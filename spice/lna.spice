* LNA with its coils and gain-step switches
.include lna_core.spice
.include lna_coil.spice

* Coil values, Q = 10 at 5.25 GHz
.param l_b=1.88n l_e1=0.65n l_c1=1.5n l_e2=0.63n l_c2=1.8n

* Coil self-resonance, 16 GHz unless a bench sets it
.param srf_b=16g srf_e1=16g srf_c1=16g srf_e2=16g srf_c2=16g

* lna_mode is a leaf of its own, netlisted from xschem/lna_mode.sch
* vdd_ctrl is the filtered rail that the sequencer takes from vcc.
.subckt lna rfin rfout iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc vss
Xcore rfin lbp b1 e1 vc1 c1 e2 c2 vc2 rfout iref1 iref2 vcc vss lna_core
Xmode rfin rfout b1 c2 iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc vss lna_mode
XLb lbp b1 lna_coil l={l_b} srf={srf_b}
XLe1 e1 vss lna_coil l={l_e1} srf={srf_e1}
XLc1 vc1 c1 lna_coil l={l_c1} srf={srf_c1}
XLe2 e2 vss lna_coil l={l_e2} srf={srf_e2}
XLc2 vc2 c2 lna_coil l={l_c2} srf={srf_c2}
.ends lna

* The core with its coils and without lna_mode, for the checks of the drawn core
.subckt lna_alone rfin rfout iref1 iref2 vcc vss
Xcore rfin lbp b1 e1 vc1 c1 e2 c2 vc2 rfout iref1 iref2 vcc vss lna_core
XLb lbp b1 lna_coil l={l_b} srf={srf_b}
XLe1 e1 vss lna_coil l={l_e1} srf={srf_e1}
XLc1 vc1 c1 lna_coil l={l_c1} srf={srf_c1}
XLe2 e2 vss lna_coil l={l_e2} srf={srf_e2}
XLc2 vc2 c2 lna_coil l={l_c2} srf={srf_c2}
.ends lna_alone
