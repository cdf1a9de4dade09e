v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage 1 input transistor} 40 -400 0 0 0.5 0.5 {}
T {DC block, ~3.2 pF
10 ohm at 5.25 GHz} 100 -300 0 0 0.25 0.25 {}
T {trims the input match
without moving Gamma_opt far from 50 ohm} 400 100 0 0 0.25 0.25 {}
T {60 emitters, ~2.6 mA
Ropt near 50 ohm (make gopt)} 660 110 0 0 0.25 0.25 {}
T {holds c1 low
|Z(c1)| <= 70 ohm, loaded Q <= 4} 800 -140 0 0 0.25 0.25 {}
T {base ballast} 290 50 0 0 0.25 0.25 {}
T {~5 kohm feed, 1/10 of replica
noise < 0.15 dB of NF} 290 160 0 0 0.25 0.25 {}
N 60 -200 150 -200 {lab=rfin}
N 210 -200 300 -200 {lab=lbp}
N 100 0 260 0 {lab=b1}
N 260 0 480 0 {lab=b1}
N 480 0 580 0 {lab=b1}
N 260 0 260 30 {lab=b1}
N 260 90 260 120 {lab=feed1}
N 260 120 260 150 {lab=feed1}
N 260 210 260 240 {lab=iref1}
N 100 240 260 240 {lab=iref1}
N 480 60 480 80 {lab=e1}
N 480 80 620 80 {lab=e1}
N 620 30 620 80 {lab=e1}
N 820 30 820 80 {lab=e1}
N 1020 30 1020 80 {lab=e1}
N 620 80 820 80 {lab=e1}
N 820 80 1020 80 {lab=e1}
N 1020 80 1120 80 {lab=e1}
N 620 -30 620 -80 {lab=c1}
N 820 -30 820 -80 {lab=c1}
N 1020 -30 1020 -80 {lab=c1}
N 620 -100 620 -80 {lab=c1}
N 620 -80 820 -80 {lab=c1}
N 820 -80 1020 -80 {lab=c1}
N 1020 -80 1120 -80 {lab=c1}
N 620 -220 620 -160 {lab=vcc}
N 620 -220 700 -220 {lab=vcc}
N 620 0 650 0 {lab=vss}
N 820 0 850 0 {lab=vss}
N 1020 0 1050 0 {lab=vss}
N 740 0 780 0 {lab=b1}
N 940 0 980 0 {lab=b1}
C {iopin.sym} 60 -200 2 0 {name=p1 lab=rfin}
C {iopin.sym} 300 -200 0 0 {name=p2 lab=lbp}
C {iopin.sym} 100 0 2 0 {name=p3 lab=b1}
C {iopin.sym} 1120 80 0 0 {name=p4 lab=e1}
C {iopin.sym} 1120 -80 0 0 {name=p5 lab=c1}
C {iopin.sym} 100 240 2 0 {name=p6 lab=iref1}
C {iopin.sym} 700 -220 0 0 {name=p7 lab=vcc}
C {iopin.sym} 100 320 2 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 -200 3 0 {name=C1
model=cap_cmim
w=46e-6
l=46e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 30 0 0 {name=Cex
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 650 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 850 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1050 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l4 lab=b1}
C {lab_pin.sym} 940 0 0 0 {name=l5 lab=b1}
C {sg13g2_pr/rsil.sym} 620 -130 2 1 {name=Rload1
w=1e-6
l=100e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rsil.sym} 260 60 0 1 {name=Rballast1
w=1e-6
l=2e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 260 180 0 1 {name=Rfeed1
w=0.5e-6
l=9.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 120 0 0 {name=l6 lab=feed1}
T {damps Lc1 below the band
(-R from Cmu with an inductive load),
~25 ohm with its heads, 2.6 mA drops 65 mV} 1340 -280 0 0 0.25 0.25 {}
T {bypass, ~3 pF
shorts Rc1 in band} 1340 -90 0 0 0.25 0.25 {}
N 1300 -170 1460 -170 {lab=vc1}
C {iopin.sym} 1460 -170 0 0 {name=p9 lab=vc1}
C {sg13g2_pr/rsil.sym} 1300 -200 0 0 {name=Rc1
w=2e-6
l=5.9e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l20 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=Cc1
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -90 0 0 {name=l21 lab=vc1}
C {lab_pin.sym} 1300 -30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 620 570 0 1 {name=l23 lab=c1}
C {lab_pin.sym} 580 600 0 0 {name=l24 lab=b1}
C {lab_pin.sym} 620 630 0 1 {name=l25 lab=e1}
C {lab_pin.sym} 620 600 0 1 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q1e
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 820 570 0 1 {name=l27 lab=c1}
C {lab_pin.sym} 780 600 0 0 {name=l28 lab=b1}
C {lab_pin.sym} 820 630 0 1 {name=l29 lab=e1}
C {lab_pin.sym} 820 600 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=Q1f
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 1020 570 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 980 600 0 0 {name=l32 lab=b1}
C {lab_pin.sym} 1020 630 0 1 {name=l33 lab=e1}
C {lab_pin.sym} 1020 600 0 1 {name=l34 lab=vss}
