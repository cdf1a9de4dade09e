v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer base servo} -160 -560 0 0 0.5 0.5 {}
T {common-mode sense} -40 -440 0 0 0.35 0.35 {}
T {~120 kohm each, senses the
common mode of out_p and out_n} 0 -360 0 0 0.25 0.25 {}
T {~0.2 pF across each, so the
sense adds no pole in the loop} 380 -360 0 0 0.25 0.25 {}
T {error amplifier} -40 -40 0 0 0.35 0.35 {}
T {3/6 um, about 1 mV of offset,
VGS high enough that the pair
still works with cm at vcc} 0 20 0 0 0.25 0.25 {}
T {wide, low VSG, so M1
keeps its drain headroom} 480 40 0 0 0.25 0.25 {}
T {~20 uA tail, twice
the bias diode} 960 40 0 0 0.25 0.25 {}
T {~20 kohm, keeps the
amplifier's output off
the RF at the base} 1240 20 0 0 0.25 0.25 {}
T {start-up booster} -40 360 0 0 0.35 0.35 {}
T {pulls the base up until it
passes start, then rests} 0 440 0 0 0.25 0.25 {}
T {~100 kohm, M8 turns on only
when M5 takes most of the
booster's tail} 680 420 0 0 0.25 0.25 {}
T {8 um, charges the base
bypass at about 10 V/us} 980 440 0 0 0.25 0.25 {}
T {power-down} -40 760 0 0 0.35 0.35 {}
T {pulls the base down
with off high} 0 840 0 0 0.25 0.25 {}
C {iopin.sym} -140 -440 0 1 {name=p1 lab=out_p}
C {iopin.sym} -140 -400 0 1 {name=p2 lab=out_n}
C {iopin.sym} -140 -360 0 1 {name=p3 lab=ref}
C {iopin.sym} -140 -320 0 1 {name=p4 lab=start}
C {iopin.sym} -140 -280 0 1 {name=p5 lab=base}
C {iopin.sym} -140 -240 0 1 {name=p6 lab=bias}
C {iopin.sym} -140 -200 0 1 {name=p7 lab=cm}
C {iopin.sym} -140 -160 0 1 {name=p8 lab=off}
C {iopin.sym} -140 -120 0 1 {name=p9 lab=vcc}
C {iopin.sym} -140 -80 0 1 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 70 -260 0 0 {name=Rsp w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} 70 -290 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} 70 -230 0 0 {name=l2 lab=cm}
C {sg13g2_pr/rppd.sym} 220 -260 0 0 {name=Rsn w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} 220 -290 0 0 {name=l3 lab=out_n}
C {lab_pin.sym} 220 -230 0 0 {name=l4 lab=cm}
C {sg13g2_pr/cap_cmim.sym} 450 -260 0 0 {name=Csp model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -290 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 450 -230 0 0 {name=l6 lab=cm}
C {sg13g2_pr/cap_cmim.sym} 600 -260 0 0 {name=Csn model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -290 0 0 {name=l7 lab=out_n}
C {lab_pin.sym} 600 -230 0 0 {name=l8 lab=cm}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 140 0 0 {name=M1 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 110 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 60 140 0 0 {name=l10 lab=cm}
C {lab_pin.sym} 100 170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 100 140 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 140 0 0 {name=M2 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 110 0 1 {name=l13 lab=amp}
C {lab_pin.sym} 260 140 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 300 170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 300 140 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 140 0 0 {name=M3 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 110 0 1 {name=l17 lab=servo_vcc}
C {lab_pin.sym} 540 140 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 580 170 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 580 140 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 140 0 0 {name=M4 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 110 0 1 {name=l21 lab=servo_vcc}
C {lab_pin.sym} 740 140 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 780 170 0 1 {name=l23 lab=amp}
C {lab_pin.sym} 780 140 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=Mtail l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 1060 170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 1310 140 0 0 {name=Rb w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 110 0 0 {name=l29 lab=amp}
C {lab_pin.sym} 1310 170 0 0 {name=l30 lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 540 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 510 0 1 {name=l31 lab=boost}
C {lab_pin.sym} 60 540 0 0 {name=l32 lab=start}
C {lab_pin.sym} 100 570 0 1 {name=l33 lab=boost_tail}
C {lab_pin.sym} 100 540 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 540 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 510 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 260 540 0 0 {name=l36 lab=base}
C {lab_pin.sym} 300 570 0 1 {name=l37 lab=boost_tail}
C {lab_pin.sym} 300 540 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 540 0 0 {name=Mboost l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=l39 lab=boost_tail}
C {lab_pin.sym} 460 540 0 0 {name=l40 lab=bias}
C {lab_pin.sym} 500 570 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 500 540 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rhigh.sym} 750 540 0 0 {name=Rboost w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 510 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 750 570 0 0 {name=l44 lab=boost}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 540 0 0 {name=M8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 510 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 1040 540 0 0 {name=l46 lab=boost}
C {lab_pin.sym} 1080 570 0 1 {name=l47 lab=base}
C {lab_pin.sym} 1080 540 0 1 {name=l48 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 940 0 0 {name=Moff l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 910 0 1 {name=l49 lab=base}
C {lab_pin.sym} 60 940 0 0 {name=l50 lab=off}
C {lab_pin.sym} 100 970 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 100 940 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 940 0 0 {name=Mhead l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 1 {name=l90 lab=vcc}
C {lab_pin.sym} 340 940 0 0 {name=l91 lab=off}
C {lab_pin.sym} 380 970 0 1 {name=l92 lab=servo_vcc}
C {lab_pin.sym} 380 940 0 1 {name=l93 lab=vcc}
T {8 um header, stops the amplifier with mix_off
high, because M2 would otherwise carry the
amplifier's current into the grounded base} 420 900 0 0 0.25 0.25 {}
