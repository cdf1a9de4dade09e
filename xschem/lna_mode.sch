v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA gain-step switches} -160 -560 0 0 0.5 0.5 {}
T {bypass path} -160 -480 0 0 0.35 0.35 {}
T {DC block, tunes the
bypass input match} -40 -420 0 0 0.25 0.25 {}
T {100 um, from the bypass sweep,
Ron sets the bypass loss} 140 -420 0 0 0.25 0.25 {}
T {body on mid in an isolated
p-well, so gate to body
stays under 1.32 V at 0 dBm,
n-well fed through ~20 kohm
to keep RF off vcc} 420 -420 0 0 0.25 0.25 {}
T {DC block, tunes the
bypass output match} 760 -420 0 0 0.25 0.25 {}
T {20 um, grounds mid when the path
is open, gate at 0.95 vcc in high
gain so that ripple stays under
1.32 V, divider idle in off} 180 -160 0 0 0.25 0.25 {}
T {~21 kohm gate feeds,
gates follow the channel at RF} -160 -40 0 0 0.25 0.25 {}
T {~42 kohm to vch} 420 -40 0 0 0.25 0.25 {}
T {vch is ~0.077 vcc in bypass
and 0 otherwise, so the channel
sits below the gate by less
than 1.32 V} 760 -40 0 0 0.25 0.25 {}
T {detune of the off amplifier} -160 200 0 0 0.35 0.35 {}
T {80 um, ~10 ohm,
grounds b1 in bypass} -40 260 0 0 0.25 0.25 {}
T {~0.5 pF, c2 sits near vcc, smaller
lets Q2's VCE pass 1.6 V at 0 dBm} 220 260 0 0 0.25 0.25 {}
T {20 um, wider loads c2 in high
gain and lifts Q2's VCE peak} 440 260 0 0 0.25 0.25 {}
T {gd is 0.92 vcc in bypass to hold
gate to drain under 1.32 V with RF
on b1 and dt, divider idle in off} 700 260 0 0 0.25 0.25 {}
T {mirror stops} -160 560 0 0 0.35 0.35 {}
T {10 um, sink 0.25 mA at about 20 mV} -40 620 0 0 0.25 0.25 {}
T {wire load estimates} 420 560 0 0 0.35 0.35 {}
T {sequencer rail} 1000 200 0 0 0.35 0.35 {}
T {~50 ohm and ~2 pF, the cells'
edges draw from Cctrl and not
through the bond wire on vcc} 1100 260 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1040 300 0 0 {name=Rctrl w=1e-6 l=5.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 270 0 0 {name=l75 lab=vcc}
C {lab_pin.sym} 1040 330 0 0 {name=l76 lab=vdd_ctrl}
C {sg13g2_pr/cap_cmim.sym} 1040 420 0 0 {name=Cctrl model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 390 0 0 {name=l77 lab=vdd_ctrl}
C {lab_pin.sym} 1040 450 0 0 {name=l78 lab=vss}
C {iopin.sym} -140 -360 0 1 {name=p1 lab=rfin}
C {iopin.sym} -140 -300 0 1 {name=p2 lab=rfout}
C {iopin.sym} -140 -240 0 1 {name=p3 lab=b1}
C {iopin.sym} -140 -180 0 1 {name=p4 lab=c2}
C {iopin.sym} -140 -120 0 1 {name=p5 lab=iref1}
C {iopin.sym} -140 -60 0 1 {name=p6 lab=iref2}
C {iopin.sym} -140 0 0 1 {name=p7 lab=bias_off}
C {iopin.sym} -140 60 0 1 {name=p8 lab=byp_on}
C {iopin.sym} -140 120 0 1 {name=p9 lab=byp_iso}
C {iopin.sym} -140 140 0 1 {name=p12 lab=vdd_ctrl}
C {iopin.sym} -140 160 0 1 {name=p10 lab=vcc}
C {iopin.sym} -140 190 0 1 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 -320 0 0 {name=Cin model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -350 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 40 -290 0 0 {name=l2 lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -320 0 0 {name=Sa l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -350 0 1 {name=l3 lab=na}
C {lab_pin.sym} 200 -320 0 0 {name=l4 lab=gate_a}
C {lab_pin.sym} 240 -290 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 240 -320 0 1 {name=l6 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -320 0 0 {name=Sb l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -350 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 360 -320 0 0 {name=l8 lab=gate_b}
C {lab_pin.sym} 400 -290 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 400 -320 0 1 {name=l10 lab=mid}
C {sg13g2_pr/isolbox.sym} 560 -320 0 0 {name=Dwell model=isolbox l=30u w=30u spiceprefix=X}
C {lab_pin.sym} 560 -380 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 560 -320 0 1 {name=l12 lab=nwell}
C {sg13g2_pr/rppd.sym} 660 -240 0 0 {name=Rnwell w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -270 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 660 -210 0 0 {name=l74 lab=nwell}
C {lab_pin.sym} 560 -260 0 0 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -320 0 0 {name=Cout model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -350 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 800 -290 0 0 {name=l15 lab=rfout}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -200 0 0 {name=Siso l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -230 0 1 {name=l16 lab=mid}
C {lab_pin.sym} 200 -200 0 0 {name=l17 lab=gate_iso}
C {lab_pin.sym} 240 -170 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 240 -200 0 1 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rga w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l20 lab=byp_on}
C {lab_pin.sym} 0 -70 0 0 {name=l21 lab=gate_a}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=Rgb w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l22 lab=byp_on}
C {lab_pin.sym} 100 -70 0 0 {name=l23 lab=gate_b}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=Rgi w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l24 lab=byp_iso}
C {lab_pin.sym} 200 -70 0 0 {name=l25 lab=gate_iso}
C {sg13g2_pr/rppd.sym} 300 -40 0 0 {name=Rgi2 w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -70 0 0 {name=l71 lab=gate_iso}
C {lab_pin.sym} 300 -10 0 0 {name=l72 lab=bias_off}
C {sg13g2_pr/rppd.sym} 440 -100 0 0 {name=Rna w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -130 0 0 {name=l26 lab=na}
C {lab_pin.sym} 440 -70 0 0 {name=l27 lab=vch}
C {sg13g2_pr/rppd.sym} 540 -100 0 0 {name=Rmid w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -130 0 0 {name=l28 lab=mid}
C {lab_pin.sym} 540 -70 0 0 {name=l29 lab=vch}
C {sg13g2_pr/rppd.sym} 640 -100 0 0 {name=Rnb w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -130 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 640 -70 0 0 {name=l31 lab=vch}
C {sg13g2_pr/rppd.sym} 800 -160 0 0 {name=Rtop w=0.5e-6 l=115.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -190 0 0 {name=l32 lab=byp_on}
C {lab_pin.sym} 800 -130 0 0 {name=l33 lab=vch}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=Rbottom w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -70 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 320 0 0 {name=Sb1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 290 0 1 {name=l35 lab=b1}
C {lab_pin.sym} 0 320 0 0 {name=l36 lab=gd}
C {lab_pin.sym} 40 350 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 40 320 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 320 0 0 {name=Cdt model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 290 0 0 {name=l39 lab=c2}
C {lab_pin.sym} 260 350 0 0 {name=l40 lab=dt}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=Sc2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l41 lab=dt}
C {lab_pin.sym} 420 320 0 0 {name=l42 lab=gd}
C {lab_pin.sym} 460 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 460 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 560 440 0 0 {name=Rdt w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 410 0 0 {name=l45 lab=dt}
C {lab_pin.sym} 560 470 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 700 380 0 0 {name=Rgd1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 350 0 0 {name=l47 lab=bias_off}
C {lab_pin.sym} 700 410 0 0 {name=l48 lab=gd}
C {sg13g2_pr/rppd.sym} 700 470 0 0 {name=Rgd2 w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 500 0 0 {name=l49 lab=byp_iso}
C {lab_pin.sym} 700 440 0 0 {name=l50 lab=gd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 680 0 0 {name=Sr1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 650 0 1 {name=l51 lab=iref1}
C {lab_pin.sym} 0 680 0 0 {name=l52 lab=gd}
C {lab_pin.sym} 40 710 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 40 680 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=Sr2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l55 lab=iref2}
C {lab_pin.sym} 180 680 0 0 {name=l56 lab=gd}
C {lab_pin.sym} 220 710 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 220 680 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 640 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l59 lab=na}
C {lab_pin.sym} 440 670 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=Cw2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l61 lab=mid}
C {lab_pin.sym} 520 670 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 640 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 610 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 600 670 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 640 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 610 0 0 {name=l65 lab=dt}
C {lab_pin.sym} 680 670 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 640 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 610 0 0 {name=l67 lab=b1}
C {lab_pin.sym} 760 670 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 640 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l69 lab=gd}
C {lab_pin.sym} 840 670 0 0 {name=l70 lab=vss}
