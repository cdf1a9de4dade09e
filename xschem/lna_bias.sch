v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA bias} -200 -840 0 0 0.6 0.6 {}
T {10 units, 10x the stage 1 base feed
so both base drops match at any beta} 560 -680 0 0 0.25 0.25 {}
T {bias node bypass} 400 -620 0 0 0.25 0.25 {}
T {Q1 replica, 6 emitters against 60 (1:10)} 160 360 0 0 0.25 0.25 {}
T {12 units, 12x the stage 2 base feed} 1800 -660 0 0 0.25 0.25 {}
T {bias node bypass} 1640 -620 0 0 0.25 0.25 {}
T {Q2 replica, 2 emitters against 24 (1:12)} 1540 520 0 0 0.25 0.25 {}
T {core supply decoupling} 2560 -660 0 0 0.25 0.25 {}
T {damps the bond wire against Cdec
near 1.9 GHz, else K drops below 1} 2780 -700 0 0 0.25 0.25 {}
N 0 -560 120 -560 {lab=iref1}
N 120 -560 440 -560 {lab=iref1}
N 440 -560 640 -560 {lab=iref1}
N 640 -560 640 -480 {lab=iref1}
N 640 -420 640 -400 {lab=r1n1}
N 640 -340 640 -320 {lab=r1n2}
N 640 -260 640 -240 {lab=r1n3}
N 640 -180 640 -160 {lab=r1n4}
N 640 -100 640 -80 {lab=r1n5}
N 640 -20 640 0 {lab=r1n6}
N 640 60 640 80 {lab=r1n7}
N 640 140 640 160 {lab=r1n8}
N 640 220 640 240 {lab=r1n9}
N 640 300 640 320 {lab=rb1}
N 540 320 640 320 {lab=rb1}
N 380 320 540 320 {lab=rb1}
N 220 320 380 320 {lab=rb1}
N 220 240 220 320 {lab=rb1}
N 380 240 380 320 {lab=rb1}
N 540 240 540 320 {lab=rb1}
N 180 160 180 210 {lab=iref1}
N 340 160 340 210 {lab=iref1}
N 500 160 500 210 {lab=iref1}
N 180 160 340 160 {lab=iref1}
N 340 160 500 160 {lab=iref1}
N 120 160 180 160 {lab=iref1}
N 120 -560 120 160 {lab=iref1}
N 160 240 180 240 {lab=vss}
N 160 240 160 300 {lab=vss}
N 160 300 180 300 {lab=vss}
N 320 240 340 240 {lab=vss}
N 320 240 320 300 {lab=vss}
N 320 300 340 300 {lab=vss}
N 480 240 500 240 {lab=vss}
N 480 240 480 300 {lab=vss}
N 480 300 500 300 {lab=vss}
N 440 -560 440 -500 {lab=iref1}
N 440 -440 440 -400 {lab=vss}
N 1400 -560 1520 -560 {lab=iref2}
N 1520 -560 1680 -560 {lab=iref2}
N 1680 -560 1880 -560 {lab=iref2}
N 1880 -560 1880 -480 {lab=iref2}
N 1880 -420 1880 -400 {lab=r2n1}
N 1880 -340 1880 -320 {lab=r2n2}
N 1880 -260 1880 -240 {lab=r2n3}
N 1880 -180 1880 -160 {lab=r2n4}
N 1880 -100 1880 -80 {lab=r2n5}
N 1880 -20 1880 0 {lab=r2n6}
N 1880 60 1880 80 {lab=r2n7}
N 1880 140 1880 160 {lab=r2n8}
N 1880 220 1880 240 {lab=r2n9}
N 1880 300 1880 320 {lab=r2n10}
N 1880 380 1880 400 {lab=r2n11}
N 1880 460 1880 480 {lab=rb2}
N 1780 480 1880 480 {lab=rb2}
N 1620 480 1780 480 {lab=rb2}
N 1620 400 1620 480 {lab=rb2}
N 1780 400 1780 480 {lab=rb2}
N 1580 320 1580 370 {lab=iref2}
N 1740 320 1740 370 {lab=iref2}
N 1580 320 1740 320 {lab=iref2}
N 1520 320 1580 320 {lab=iref2}
N 1520 -560 1520 320 {lab=iref2}
N 1560 400 1580 400 {lab=vss}
N 1560 400 1560 460 {lab=vss}
N 1560 460 1580 460 {lab=vss}
N 1720 400 1740 400 {lab=vss}
N 1720 400 1720 460 {lab=vss}
N 1720 460 1740 460 {lab=vss}
N 1680 -560 1680 -500 {lab=iref2}
N 1680 -440 1680 -400 {lab=vss}
N 2600 -560 2660 -560 {lab=vcc}
N 2660 -560 2820 -560 {lab=vcc}
N 2660 -560 2660 -500 {lab=vcc}
N 2820 -560 2820 -500 {lab=vcc}
N 2820 -440 2820 -420 {lab=snub}
N 2820 -420 2820 -400 {lab=snub}
N 2660 -440 2660 -280 {lab=vss}
N 2820 -340 2820 -280 {lab=vss}
N 2600 -280 2660 -280 {lab=vss}
N 2660 -280 2820 -280 {lab=vss}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=iref1}
C {iopin.sym} -200 -730 0 0 {name=p2 lab=iref2}
C {iopin.sym} -200 -700 0 0 {name=p3 lab=vcc}
C {iopin.sym} -200 -670 0 0 {name=p4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 240 0 1 {name=Qr1a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 240 0 1 {name=Qr1b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 520 240 0 1 {name=Qr1c model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 640 -450 0 0 {name=Rr1a w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 -370 0 0 {name=Rr1b w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 -290 0 0 {name=Rr1c w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 -210 0 0 {name=Rr1d w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 -130 0 0 {name=Rr1e w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 -50 0 0 {name=Rr1f w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 30 0 0 {name=Rr1g w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 110 0 0 {name=Rr1h w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 190 0 0 {name=Rr1i w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 270 0 0 {name=Rr1j w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 440 -470 0 0 {name=Cb1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 1 {name=Qr2a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1760 400 0 1 {name=Qr2b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1880 -450 0 0 {name=Rr2a w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 -370 0 0 {name=Rr2b w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 -290 0 0 {name=Rr2c w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 -210 0 0 {name=Rr2d w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 -130 0 0 {name=Rr2e w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 -50 0 0 {name=Rr2f w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 30 0 0 {name=Rr2g w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 110 0 0 {name=Rr2h w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 190 0 0 {name=Rr2i w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 270 0 0 {name=Rr2j w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 350 0 0 {name=Rr2k w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 430 0 0 {name=Rr2l w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1680 -470 0 0 {name=Cb2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2660 -470 0 0 {name=Cdec model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 2820 -470 0 0 {name=Rsnub w=4e-6 l=5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2820 -370 0 0 {name=Csnub model=cap_cmim w=50e-6 l=50e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 -560 0 0 {name=l1 sig_type=std_logic lab=iref1}
C {lab_pin.sym} 640 -420 0 0 {name=l2 sig_type=std_logic lab=r1n1}
C {lab_pin.sym} 640 -340 0 0 {name=l3 sig_type=std_logic lab=r1n2}
C {lab_pin.sym} 640 -260 0 0 {name=l4 sig_type=std_logic lab=r1n3}
C {lab_pin.sym} 640 -180 0 0 {name=l5 sig_type=std_logic lab=r1n4}
C {lab_pin.sym} 640 -100 0 0 {name=l6 sig_type=std_logic lab=r1n5}
C {lab_pin.sym} 640 -20 0 0 {name=l7 sig_type=std_logic lab=r1n6}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=r1n7}
C {lab_pin.sym} 640 140 0 0 {name=l9 sig_type=std_logic lab=r1n8}
C {lab_pin.sym} 640 220 0 0 {name=l10 sig_type=std_logic lab=r1n9}
C {lab_pin.sym} 640 320 0 1 {name=l11 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 160 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -560 0 0 {name=l16 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 1880 -420 0 0 {name=l17 sig_type=std_logic lab=r2n1}
C {lab_pin.sym} 1880 -340 0 0 {name=l18 sig_type=std_logic lab=r2n2}
C {lab_pin.sym} 1880 -260 0 0 {name=l19 sig_type=std_logic lab=r2n3}
C {lab_pin.sym} 1880 -180 0 0 {name=l20 sig_type=std_logic lab=r2n4}
C {lab_pin.sym} 1880 -100 0 0 {name=l21 sig_type=std_logic lab=r2n5}
C {lab_pin.sym} 1880 -20 0 0 {name=l22 sig_type=std_logic lab=r2n6}
C {lab_pin.sym} 1880 60 0 0 {name=l23 sig_type=std_logic lab=r2n7}
C {lab_pin.sym} 1880 140 0 0 {name=l24 sig_type=std_logic lab=r2n8}
C {lab_pin.sym} 1880 220 0 0 {name=l25 sig_type=std_logic lab=r2n9}
C {lab_pin.sym} 1880 300 0 0 {name=l26 sig_type=std_logic lab=r2n10}
C {lab_pin.sym} 1880 380 0 0 {name=l27 sig_type=std_logic lab=r2n11}
C {lab_pin.sym} 1880 480 0 1 {name=l28 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1560 460 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -400 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 -560 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2820 -420 0 0 {name=l33 sig_type=std_logic lab=snub}
C {lab_pin.sym} 2600 -280 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 270 0 0 {name=le180 lab=re1}
C {lab_pin.sym} 340 270 0 0 {name=le340 lab=re1}
C {lab_pin.sym} 500 270 0 0 {name=le500 lab=re1}
C {lab_pin.sym} 1580 430 0 0 {name=le1580 lab=re2}
C {lab_pin.sym} 1740 430 0 0 {name=le1740 lab=re2}
C {sg13g2_pr/npn13G2.sym} 760 240 0 1 {name=Qr1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 210 0 0 {name=lq760c lab=iref1}
C {lab_pin.sym} 780 240 0 1 {name=lq760b lab=rb1}
C {lab_pin.sym} 740 270 0 0 {name=lq760e lab=re1}
C {lab_pin.sym} 740 240 0 0 {name=lq760s lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 240 0 1 {name=Qr1e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900 210 0 0 {name=lq920c lab=iref1}
C {lab_pin.sym} 940 240 0 1 {name=lq920b lab=rb1}
C {lab_pin.sym} 900 270 0 0 {name=lq920e lab=re1}
C {lab_pin.sym} 900 240 0 0 {name=lq920s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 240 0 1 {name=Qr1f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 210 0 0 {name=lq1080c lab=iref1}
C {lab_pin.sym} 1100 240 0 1 {name=lq1080b lab=rb1}
C {lab_pin.sym} 1060 270 0 0 {name=lq1080e lab=re1}
C {lab_pin.sym} 1060 240 0 0 {name=lq1080s lab=vss}
T {~22 ohm with heads, about 10 x Le1 (1.7 ohm)
the excess holds Q1 at 2.5 mA or more} 1160 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1200 240 0 0 {name=Re1 w=2e-6 l=5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=lre1p lab=re1}
C {lab_pin.sym} 1200 270 0 0 {name=lre1m lab=vss}
T {~25 ohm with heads, about 12 x Le2 (1.65 ohm)} 1960 460 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 2000 400 0 0 {name=Re2 w=2e-6 l=6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=lre2p lab=re2}
C {lab_pin.sym} 2000 430 0 0 {name=lre2m lab=vss}
