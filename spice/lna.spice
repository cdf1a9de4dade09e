* LNA with its coils
.include lna_core.spice
.include lna_coil.spice

* Coil values, Q = 10 at 5.25 GHz and self-resonance at 16 GHz
.param l_b=1.88n l_e1=0.65n l_c1=1.5n l_e2=0.63n l_c2=1.8n

.subckt lna rfin rfout iref1 iref2 vcc vss
Xcore rfin lbp b1 e1 vc1 c1 e2 c2 vc2 rfout iref1 iref2 vcc vss lna_core
XLb lbp b1 lna_coil l={l_b}
XLe1 e1 vss lna_coil l={l_e1}
XLc1 vc1 c1 lna_coil l={l_c1}
XLe2 e2 vss lna_coil l={l_e2}
XLc2 vc2 c2 lna_coil l={l_c2}
.ends lna
