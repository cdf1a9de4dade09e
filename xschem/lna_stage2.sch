v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA second stage} -160 -440 0 0 0.5 0.5 {}
T {interstage coupling, ~2 pF} -170 -70 0 0 0.25 0.25 {}
T {base ballast} 170 80 0 0 0.25 0.25 {}
T {~5 kohm feed,
1/12 of replica feed} -180 190 0 0 0.25 0.25 {}
T {sets stage 2 input impedance,
part of c1 load} 400 180 0 0 0.25 0.25 {}
T {24 emitters, ~3.05 mA,
1:12 to replica} 525 60 0 0 0.25 0.25 {}
T {0.1 to 0.2 V bypassed drop,
keeps c2 peak under breakdown
at 1.32 V} 860 -400 0 0 0.25 0.25 {}
T {bypass at cold end of Lc2} 860 -220 0 0 0.25 0.25 {}
T {output L-match series arm,
sets c2 swing, do not shrink} 1130 -190 0 0 0.25 0.25 {}
T {output L-match shunt arm} 1290 -45 0 0 0.25 0.25 {}
N -160 0 -90 0 {lab=c1}
N -30 0 60 0 {lab=b2}
N 60 0 200 0 {lab=b2}
N 200 0 380 0 {lab=b2}
N 380 0 460 0 {lab=b2}
N 200 0 200 -60 {lab=b2}
N 380 0 380 60 {lab=b2}
N 380 120 380 160 {lab=e2}
N 60 0 60 60 {lab=b2}
N 60 120 60 150 {lab=feed2}
N 60 150 60 180 {lab=feed2}
N 30 150 60 150 {lab=feed2}
N 60 240 60 280 {lab=iref2}
N -40 280 60 280 {lab=iref2}
N 620 0 660 0 {lab=b2}
N 820 0 860 0 {lab=b2}
N 500 0 540 0 {lab=vss}
N 700 0 740 0 {lab=vss}
N 900 0 940 0 {lab=vss}
N 500 -30 500 -80 {lab=c2}
N 700 -30 700 -80 {lab=c2}
N 900 -30 900 -80 {lab=c2}
N 500 -80 700 -80 {lab=c2}
N 700 -80 900 -80 {lab=c2}
N 900 -80 960 -80 {lab=c2}
N 960 -80 1020 -80 {lab=c2}
N 960 -80 960 -160 {lab=c2}
N 960 -160 1060 -160 {lab=c2}
N 1080 -80 1200 -80 {lab=rfout}
N 1200 -80 1320 -80 {lab=rfout}
N 1200 -20 1200 0 {lab=vss}
N 500 30 500 160 {lab=e2}
N 700 30 700 160 {lab=e2}
N 900 30 900 160 {lab=e2}
N 380 160 500 160 {lab=e2}
N 500 160 700 160 {lab=e2}
N 700 160 900 160 {lab=e2}
N 900 160 1000 160 {lab=e2}
N 660 -380 760 -380 {lab=vcc}
N 760 -380 760 -360 {lab=vcc}
N 760 -300 760 -260 {lab=vc2}
N 760 -260 760 -230 {lab=vc2}
N 760 -260 1060 -260 {lab=vc2}
N 760 -170 760 -150 {lab=vss}
C {iopin.sym} -160 0 0 1 {name=p1 lab=c1}
C {iopin.sym} 200 -60 0 0 {name=p2 lab=b2}
C {iopin.sym} 1000 160 0 0 {name=p3 lab=e2}
C {iopin.sym} 1060 -160 0 0 {name=p4 lab=c2}
C {iopin.sym} 1060 -260 0 0 {name=p5 lab=vc2}
C {iopin.sym} 1320 -80 0 0 {name=p6 lab=rfout}
C {iopin.sym} -40 280 0 1 {name=p7 lab=iref2}
C {iopin.sym} 660 -380 0 1 {name=p8 lab=vcc}
C {iopin.sym} 440 440 0 1 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 0 3 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 90 0 0 {name=Cex2 model=cap_cmim w=13.1u l=13.1u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 880 0 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 0 0 0 {name=l1 lab=b2}
C {lab_pin.sym} 820 0 0 0 {name=l2 lab=b2}
C {lab_pin.sym} 540 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 940 0 0 1 {name=l5 lab=vss}
C {sg13g2_pr/rsil.sym} 60 90 0 0 {name=Rballast2 w=1u l=2u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 30 150 0 0 {name=l6 lab=feed2}
C {sg13g2_pr/rppd.sym} 60 210 0 0 {name=Rfeed2 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 760 -330 0 0 {name=Rd w=2u l=16u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 -200 0 0 {name=Cd model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -150 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 -80 3 0 {name=C3 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 -50 0 0 {name=C4 model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 0 0 1 {name=l8 lab=vss}
T {lossy below the band
for mu near 0.5 GHz, ~0.72 kohm} 1490 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1450 -50 0 0 {name=Rout w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -80 0 0 {name=l15 lab=rfout}
C {lab_pin.sym} 1450 -20 0 0 {name=l16 lab=vss}
