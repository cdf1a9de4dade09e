v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer LO drivers} -160 -560 0 0 0.5 0.5 {}
T {one inverter per gate, about 7 fF at each LO pin,
drive_p follows lo_p through the inversion of lo_n} 0 -360 0 0 0.25 0.25 {}
C {iopin.sym} -140 -440 0 1 {name=p1 lab=lo_p}
C {iopin.sym} -140 -400 0 1 {name=p2 lab=lo_n}
C {iopin.sym} -140 -360 0 1 {name=p3 lab=drive_p}
C {iopin.sym} -140 -320 0 1 {name=p4 lab=drive_n}
C {iopin.sym} -140 -280 0 1 {name=p5 lab=vcc}
C {iopin.sym} -140 -240 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -260 0 0 {name=Mpn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -290 0 1 {name=l1 lab=drive_p}
C {lab_pin.sym} 60 -260 0 0 {name=l2 lab=lo_n}
C {lab_pin.sym} 100 -230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 100 -260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -260 0 0 {name=Mpp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -290 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 260 -260 0 0 {name=l6 lab=lo_n}
C {lab_pin.sym} 300 -230 0 1 {name=l7 lab=drive_p}
C {lab_pin.sym} 300 -260 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -260 0 0 {name=Mnn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -290 0 1 {name=l9 lab=drive_n}
C {lab_pin.sym} 460 -260 0 0 {name=l10 lab=lo_p}
C {lab_pin.sym} 500 -230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 -260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -260 0 0 {name=Mnp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -290 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 660 -260 0 0 {name=l14 lab=lo_p}
C {lab_pin.sym} 700 -230 0 1 {name=l15 lab=drive_n}
C {lab_pin.sym} 700 -260 0 1 {name=l16 lab=vcc}
