v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer path} -160 -560 0 0 0.5 0.5 {}
T {common-base input} -40 -440 0 0 0.35 0.35 {}
T {common base, 1/gm of both paths
sets the 50 ohm match, Nx 2 keeps
the capacitance at ci small} 0 -380 0 0 0.25 0.25 {}
T {~4 pF base bypass,
the servo's dominant pole} 340 -360 0 0 0.25 0.25 {}
T {switch pair} -40 -40 0 0 0.35 0.35 {}
T {4 um, saturated at 0.26 mA by
the small gate swing, so ci does
not follow out_p and out_n} 0 20 0 0 0.25 0.25 {}
T {isolated p-well, so gate
to body stays under 1.32 V} 480 10 0 0 0.25 0.25 {}
T {~20 kohm, the body follows ci
at DC, the well capacitance
stays off ci at RF} 760 20 0 0 0.25 0.25 {}
T {~40 kohm, the n-well
floats at RF} 1080 40 0 0 0.25 0.25 {}
T {gate drive} -40 360 0 0 0.35 0.35 {}
T {~10 fF, k about 0.4, the gates swing
about 0.28 V around their bias} 0 440 0 0 0.25 0.25 {}
T {~5 kohm gate feeds, low so that their
noise at the IF stays small during the
crossings, ~0.1 ns with the gate} 380 440 0 0 0.25 0.25 {}
T {baseband loads} -40 720 0 0 0.35 0.35 {}
T {~2.4 kohm, the unit of Rref,
drops about 0.3 V at 0.13 mA} 0 800 0 0 0.25 0.25 {}
T {0.5 pF to vcc, baseband pole near
80 MHz with the bench load} 380 800 0 0 0.25 0.25 {}
C {iopin.sym} -140 -440 0 1 {name=p1 lab=rfin}
C {iopin.sym} -140 -400 0 1 {name=p2 lab=base}
C {iopin.sym} -140 -360 0 1 {name=p3 lab=drive_p}
C {iopin.sym} -140 -320 0 1 {name=p4 lab=drive_n}
C {iopin.sym} -140 -280 0 1 {name=p5 lab=bias_p}
C {iopin.sym} -140 -240 0 1 {name=p6 lab=bias_n}
C {iopin.sym} -140 -200 0 1 {name=p7 lab=out_p}
C {iopin.sym} -140 -160 0 1 {name=p8 lab=out_n}
C {iopin.sym} -140 -20 0 1 {name=p11 lab=enable}
C {iopin.sym} -140 -120 0 1 {name=p9 lab=vcc}
C {iopin.sym} -140 -80 0 1 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 -260 0 0 {name=Qcb model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 100 -290 0 1 {name=l1 lab=ci}
C {lab_pin.sym} 60 -260 0 0 {name=l2 lab=base}
C {lab_pin.sym} 100 -230 0 1 {name=l3 lab=rfin}
C {lab_pin.sym} 100 -260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 410 -260 0 0 {name=Cb model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 410 -290 0 0 {name=l5 lab=base}
C {lab_pin.sym} 410 -230 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 140 0 0 {name=Mp l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 110 0 1 {name=l7 lab=out_p}
C {lab_pin.sym} 60 140 0 0 {name=l8 lab=gate_p}
C {lab_pin.sym} 100 170 0 1 {name=l9 lab=ci}
C {lab_pin.sym} 100 140 0 1 {name=l10 lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 140 0 0 {name=Mn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 110 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 260 140 0 0 {name=l12 lab=gate_n}
C {lab_pin.sym} 300 170 0 1 {name=l13 lab=ci}
C {lab_pin.sym} 300 140 0 1 {name=l14 lab=well}
C {sg13g2_pr/isolbox.sym} 550 140 0 0 {name=Dwell model=isolbox l=8u w=8u spiceprefix=X}
C {lab_pin.sym} 550 80 0 0 {name=l15 lab=well}
C {lab_pin.sym} 550 140 0 1 {name=l16 lab=nwell}
C {lab_pin.sym} 550 200 0 0 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 830 140 0 0 {name=Rwell w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 830 110 0 0 {name=l18 lab=ci}
C {lab_pin.sym} 830 170 0 0 {name=l19 lab=well}
C {sg13g2_pr/rppd.sym} 1150 140 0 0 {name=Rnwell w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 110 0 0 {name=l20 lab=vcc}
C {lab_pin.sym} 1150 170 0 0 {name=l21 lab=nwell}
C {sg13g2_pr/cap_cmim.sym} 70 540 0 0 {name=Ccp model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 70 510 0 0 {name=l22 lab=drive_p}
C {lab_pin.sym} 70 570 0 0 {name=l23 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 220 540 0 0 {name=Ccn model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l24 lab=drive_n}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=gate_n}
C {sg13g2_pr/rppd.sym} 450 540 0 0 {name=Rgp w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 510 0 0 {name=l26 lab=bias_p}
C {lab_pin.sym} 450 570 0 0 {name=l27 lab=gate_p}
C {sg13g2_pr/rppd.sym} 600 540 0 0 {name=Rgn w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 510 0 0 {name=l28 lab=bias_n}
C {lab_pin.sym} 600 570 0 0 {name=l29 lab=gate_n}
C {sg13g2_pr/rppd.sym} 70 900 0 0 {name=RLp w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 70 870 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 70 930 0 0 {name=l31 lab=out_p}
C {sg13g2_pr/rppd.sym} 220 900 0 0 {name=RLn w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 870 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} 220 930 0 0 {name=l33 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 450 900 0 0 {name=CLp model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 870 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} 450 930 0 0 {name=l35 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CLn model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l36 lab=out_n}
C {lab_pin.sym} 600 930 0 0 {name=l37 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 540 0 0 {name=Mci l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 1 {name=l90 lab=vcc}
C {lab_pin.sym} 1240 540 0 0 {name=l91 lab=enable}
C {lab_pin.sym} 1280 570 0 1 {name=l92 lab=ci}
C {lab_pin.sym} 1280 540 0 1 {name=l93 lab=vcc}
T {0.5 um, holds ci at vcc while the mixer is
off, because the LO would otherwise pump it
through the gates to a diode over vcc} 1320 480 0 0 0.25 0.25 {}
