v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer bias} -160 -560 0 0 0.5 0.5 {}
T {PTAT reference} -40 -440 0 0 0.35 0.35 {}
T {Widlar PTAT reference fed by iref3,
Q2 of 8 units at about 13 uA across R2} 0 -360 0 0 0.25 0.25 {}
T {~1 pF, ref follows vcc
like the baseband pins} 480 -360 0 0 0.25 0.25 {}
T {mix_off stops
the reference} 720 -360 0 0 0.25 0.25 {}
T {R2, four units of RL} 0 -70 0 0 0.25 0.25 {}
T {Rref, ten units of RL, so the reference drop is ten RL drops of the PTAT current} 0 170 0 0 0.25 0.25 {}
T {start and servo bias} -40 440 0 0 0.35 0.35 {}
T {start sits at 0.9 VBE, about
80 mV under the CB bases} 0 520 0 0 0.25 0.25 {}
T {servo bias, ~10 uA,
stopped by mix_off} 380 520 0 0 0.25 0.25 {}
T {switch gate bias} -40 820 0 0 0.35 0.35 {}
T {vcc through ~100 kohm, the follower pulls
the gate bias down with a collapsed channel} 0 900 0 0 0.25 0.25 {}
T {~10 pF supply
decoupling} 1160 900 0 0 0.25 0.25 {}
C {iopin.sym} -140 -440 0 1 {name=p1 lab=iref3}
C {iopin.sym} -140 -400 0 1 {name=p2 lab=mix_off}
C {iopin.sym} -140 -360 0 1 {name=p3 lab=ref}
C {iopin.sym} -140 -320 0 1 {name=p4 lab=start}
C {iopin.sym} -140 -280 0 1 {name=p5 lab=bias}
C {iopin.sym} -140 -240 0 1 {name=p6 lab=cm_i}
C {iopin.sym} -140 -200 0 1 {name=p7 lab=cm_q}
C {iopin.sym} -140 -160 0 1 {name=p8 lab=gate_i}
C {iopin.sym} -140 -120 0 1 {name=p9 lab=gate_q}
C {iopin.sym} -140 0 0 1 {name=p12 lab=enable}
C {iopin.sym} -140 -80 0 1 {name=p10 lab=vcc}
C {iopin.sym} -140 -40 0 1 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 -260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 -290 0 1 {name=l1 lab=iref3}
C {lab_pin.sym} 60 -260 0 0 {name=l2 lab=iref3}
C {lab_pin.sym} 100 -230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 100 -260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 300 -290 0 1 {name=l5 lab=ref}
C {lab_pin.sym} 260 -260 0 0 {name=l6 lab=iref3}
C {lab_pin.sym} 300 -230 0 1 {name=l7 lab=emitter}
C {lab_pin.sym} 300 -260 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 -260 0 0 {name=Cref model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -290 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 550 -230 0 0 {name=l10 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=Mref l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l11 lab=iref3}
C {lab_pin.sym} 780 -260 0 0 {name=l12 lab=mix_off}
C {lab_pin.sym} 820 -230 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 820 -260 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 70 20 0 0 {name=R2_0 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 70 -10 0 0 {name=l15 lab=emitter}
C {lab_pin.sym} 70 50 0 0 {name=l16 lab=r2_1}
C {sg13g2_pr/rppd.sym} 190 20 0 0 {name=R2_1 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 190 -10 0 0 {name=l17 lab=r2_1}
C {lab_pin.sym} 190 50 0 0 {name=l18 lab=r2_2}
C {sg13g2_pr/rppd.sym} 310 20 0 0 {name=R2_2 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 310 -10 0 0 {name=l19 lab=r2_2}
C {lab_pin.sym} 310 50 0 0 {name=l20 lab=r2_3}
C {sg13g2_pr/rppd.sym} 430 20 0 0 {name=R2_3 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 430 -10 0 0 {name=l21 lab=r2_3}
C {lab_pin.sym} 430 50 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 70 260 0 0 {name=Rref_0 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 70 230 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 70 290 0 0 {name=l24 lab=rref_1}
C {sg13g2_pr/rppd.sym} 190 260 0 0 {name=Rref_1 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 190 230 0 0 {name=l25 lab=rref_1}
C {lab_pin.sym} 190 290 0 0 {name=l26 lab=rref_2}
C {sg13g2_pr/rppd.sym} 310 260 0 0 {name=Rref_2 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 310 230 0 0 {name=l27 lab=rref_2}
C {lab_pin.sym} 310 290 0 0 {name=l28 lab=rref_3}
C {sg13g2_pr/rppd.sym} 430 260 0 0 {name=Rref_3 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 430 230 0 0 {name=l29 lab=rref_3}
C {lab_pin.sym} 430 290 0 0 {name=l30 lab=rref_4}
C {sg13g2_pr/rppd.sym} 550 260 0 0 {name=Rref_4 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 230 0 0 {name=l31 lab=rref_4}
C {lab_pin.sym} 550 290 0 0 {name=l32 lab=rref_5}
C {sg13g2_pr/rppd.sym} 670 260 0 0 {name=Rref_5 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 670 230 0 0 {name=l33 lab=rref_5}
C {lab_pin.sym} 670 290 0 0 {name=l34 lab=rref_6}
C {sg13g2_pr/rppd.sym} 790 260 0 0 {name=Rref_6 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 790 230 0 0 {name=l35 lab=rref_6}
C {lab_pin.sym} 790 290 0 0 {name=l36 lab=rref_7}
C {sg13g2_pr/rppd.sym} 910 260 0 0 {name=Rref_7 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 910 230 0 0 {name=l37 lab=rref_7}
C {lab_pin.sym} 910 290 0 0 {name=l38 lab=rref_8}
C {sg13g2_pr/rppd.sym} 1030 260 0 0 {name=Rref_8 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1030 230 0 0 {name=l39 lab=rref_8}
C {lab_pin.sym} 1030 290 0 0 {name=l40 lab=rref_9}
C {sg13g2_pr/rppd.sym} 1150 260 0 0 {name=Rref_9 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 230 0 0 {name=l41 lab=rref_9}
C {lab_pin.sym} 1150 290 0 0 {name=l42 lab=ref}
C {sg13g2_pr/rppd.sym} 70 620 0 0 {name=Rstart_top w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 70 590 0 0 {name=l43 lab=iref3}
C {lab_pin.sym} 70 650 0 0 {name=l44 lab=start}
C {sg13g2_pr/rppd.sym} 220 620 0 0 {name=Rstart_bottom w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 220 590 0 0 {name=l45 lab=start}
C {lab_pin.sym} 220 650 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 620 0 0 {name=Men l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 590 0 1 {name=l47 lab=enable}
C {lab_pin.sym} 440 620 0 0 {name=l48 lab=mix_off}
C {lab_pin.sym} 480 650 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 480 620 0 1 {name=l50 lab=vcc}
C {sg13g2_pr/rppd.sym} 660 620 0 0 {name=Rbias w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 660 590 0 0 {name=l51 lab=enable}
C {lab_pin.sym} 660 650 0 0 {name=l52 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 620 0 0 {name=Mbias l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 590 0 1 {name=l53 lab=bias}
C {lab_pin.sym} 830 620 0 0 {name=l54 lab=bias}
C {lab_pin.sym} 870 650 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 870 620 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 620 0 0 {name=Mbiasoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 590 0 1 {name=l57 lab=bias}
C {lab_pin.sym} 1030 620 0 0 {name=l58 lab=mix_off}
C {lab_pin.sym} 1070 650 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1070 620 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 70 1000 0 0 {name=Rpi w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 70 970 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 70 1030 0 0 {name=l62 lab=gate_i}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=Mfi l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l63 lab=gate_i}
C {lab_pin.sym} 240 1000 0 0 {name=l64 lab=cm_i}
C {lab_pin.sym} 280 1030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l66 lab=gate_i}
C {sg13g2_pr/cap_cmim.sym} 460 1000 0 0 {name=Cgi model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l67 lab=gate_i}
C {lab_pin.sym} 460 1030 0 0 {name=l68 lab=vcc}
C {sg13g2_pr/rppd.sym} 610 1000 0 0 {name=Rpq w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 610 970 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 610 1030 0 0 {name=l70 lab=gate_q}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Mfq l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l71 lab=gate_q}
C {lab_pin.sym} 780 1000 0 0 {name=l72 lab=cm_q}
C {lab_pin.sym} 820 1030 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l74 lab=gate_q}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Cgq model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l75 lab=gate_q}
C {lab_pin.sym} 1000 1030 0 0 {name=l76 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1230 1000 0 0 {name=Cdec model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1230 970 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1230 1030 0 0 {name=l78 lab=vss}
