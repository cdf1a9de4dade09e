* LNA with its coils
.include lna_core.spice
.include lna_coil.spice

.subckt lna rfin rfout iref1 iref2 vcc vss
Xcore rfin lbp b1 e1 c1 e2 c2 vc2 rfout iref1 iref2 vcc vss lna_core

* Coils, Q = 10 at 5.25 GHz, self-resonance at 16 GHz
XLb lbp b1 lna_coil l=0.95n
XLe1 e1 vss lna_coil l=0.56n
XLc1 vcc c1 lna_coil l=4n
XLe2 e2 vss lna_coil l=0.75n
XLc2 vc2 c2 lna_coil l=4n
.ends lna
