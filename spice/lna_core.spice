* LNA core
* The drawn cell: both stages and both bias mirrors. Every coil is outside,
* on the ports lbp and b1 (Lb), e1 (Le1), vc1 and c1 (Lc1), e2 (Le2), vc2 and c2 (Lc2).
.subckt lna_core rfin lbp b1 e1 vc1 c1 e2 c2 vc2 rfout iref1 iref2 vcc vss
Xstage1 rfin lbp b1 e1 c1 iref1 vcc vss vc1 lna_stage1
Xstage2 c1 b2 e2 c2 vc2 rfout iref2 vcc vss lna_stage2
Xbias iref1 iref2 vcc vss lna_bias
.ends lna_core
