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
C {sg13g2_pr/rppd.sym} 700 380 0 0 {name=Rgd1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 350 0 0 {name=l47 lab=bias_off}
C {lab_pin.sym} 700 410 0 0 {name=l48 lab=gd}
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
T {Rgi2, 12 segments of 40 um} -160 830 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -40 900 0 0 {name=Rgi2_0 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 870 0 0 {name=l201 lab=gate_iso}
C {lab_pin.sym} -40 930 0 0 {name=l202 lab=rgi2_1}
C {sg13g2_pr/rppd.sym} 40 900 0 0 {name=Rgi2_1 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 870 0 0 {name=l203 lab=rgi2_1}
C {lab_pin.sym} 40 930 0 0 {name=l204 lab=rgi2_2}
C {sg13g2_pr/rppd.sym} 120 900 0 0 {name=Rgi2_2 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 870 0 0 {name=l205 lab=rgi2_2}
C {lab_pin.sym} 120 930 0 0 {name=l206 lab=rgi2_3}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=Rgi2_3 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l207 lab=rgi2_3}
C {lab_pin.sym} 200 930 0 0 {name=l208 lab=rgi2_4}
C {sg13g2_pr/rppd.sym} 280 900 0 0 {name=Rgi2_4 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 870 0 0 {name=l209 lab=rgi2_4}
C {lab_pin.sym} 280 930 0 0 {name=l210 lab=rgi2_5}
C {sg13g2_pr/rppd.sym} 360 900 0 0 {name=Rgi2_5 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 870 0 0 {name=l211 lab=rgi2_5}
C {lab_pin.sym} 360 930 0 0 {name=l212 lab=rgi2_6}
C {sg13g2_pr/rppd.sym} 440 900 0 0 {name=Rgi2_6 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 870 0 0 {name=l213 lab=rgi2_6}
C {lab_pin.sym} 440 930 0 0 {name=l214 lab=rgi2_7}
C {sg13g2_pr/rppd.sym} 520 900 0 0 {name=Rgi2_7 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 870 0 0 {name=l215 lab=rgi2_7}
C {lab_pin.sym} 520 930 0 0 {name=l216 lab=rgi2_8}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=Rgi2_8 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l217 lab=rgi2_8}
C {lab_pin.sym} 600 930 0 0 {name=l218 lab=rgi2_9}
C {sg13g2_pr/rppd.sym} 680 900 0 0 {name=Rgi2_9 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 870 0 0 {name=l219 lab=rgi2_9}
C {lab_pin.sym} 680 930 0 0 {name=l220 lab=rgi2_10}
C {sg13g2_pr/rppd.sym} 760 900 0 0 {name=Rgi2_10 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 870 0 0 {name=l221 lab=rgi2_10}
C {lab_pin.sym} 760 930 0 0 {name=l222 lab=rgi2_11}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=Rgi2_11 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 0 {name=l223 lab=rgi2_11}
C {lab_pin.sym} 840 930 0 0 {name=l224 lab=bias_off}
T {Rna, 2 segments of 40 um} -160 950 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -40 1020 0 0 {name=Rna_0 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 990 0 0 {name=l225 lab=na}
C {lab_pin.sym} -40 1050 0 0 {name=l226 lab=rna_1}
C {sg13g2_pr/rppd.sym} 40 1020 0 0 {name=Rna_1 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 990 0 0 {name=l227 lab=rna_1}
C {lab_pin.sym} 40 1050 0 0 {name=l228 lab=vch}
T {Rmid, 2 segments of 40 um} -160 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -40 1140 0 0 {name=Rmid_0 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1110 0 0 {name=l229 lab=mid}
C {lab_pin.sym} -40 1170 0 0 {name=l230 lab=rmid_1}
C {sg13g2_pr/rppd.sym} 40 1140 0 0 {name=Rmid_1 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1110 0 0 {name=l231 lab=rmid_1}
C {lab_pin.sym} 40 1170 0 0 {name=l232 lab=vch}
T {Rnb, 2 segments of 40 um} -160 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -40 1260 0 0 {name=Rnb_0 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1230 0 0 {name=l233 lab=nb}
C {lab_pin.sym} -40 1290 0 0 {name=l234 lab=rnb_1}
C {sg13g2_pr/rppd.sym} 40 1260 0 0 {name=Rnb_1 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1230 0 0 {name=l235 lab=rnb_1}
C {lab_pin.sym} 40 1290 0 0 {name=l236 lab=vch}
T {Rtop, 3 segments of 38.4 um} -160 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -40 1380 0 0 {name=Rtop_0 w=0.5e-6 l=3.84e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1350 0 0 {name=l237 lab=byp_on}
C {lab_pin.sym} -40 1410 0 0 {name=l238 lab=rtop_1}
C {sg13g2_pr/rppd.sym} 40 1380 0 0 {name=Rtop_1 w=0.5e-6 l=3.84e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1350 0 0 {name=l239 lab=rtop_1}
C {lab_pin.sym} 40 1410 0 0 {name=l240 lab=rtop_2}
C {sg13g2_pr/rppd.sym} 120 1380 0 0 {name=Rtop_2 w=0.5e-6 l=3.84e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1350 0 0 {name=l241 lab=rtop_2}
C {lab_pin.sym} 120 1410 0 0 {name=l242 lab=vch}
T {Rdt, 2 segments of 40 um} -160 1430 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -40 1500 0 0 {name=Rdt_0 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1470 0 0 {name=l243 lab=dt}
C {lab_pin.sym} -40 1530 0 0 {name=l244 lab=rdt_1}
C {sg13g2_pr/rppd.sym} 40 1500 0 0 {name=Rdt_1 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1470 0 0 {name=l245 lab=rdt_1}
C {lab_pin.sym} 40 1530 0 0 {name=l246 lab=vss}
T {Rgd2, 12 segments of 40 um} -160 1550 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -40 1620 0 0 {name=Rgd2_0 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1590 0 0 {name=l247 lab=byp_iso}
C {lab_pin.sym} -40 1650 0 0 {name=l248 lab=rgd2_1}
C {sg13g2_pr/rppd.sym} 40 1620 0 0 {name=Rgd2_1 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1590 0 0 {name=l249 lab=rgd2_1}
C {lab_pin.sym} 40 1650 0 0 {name=l250 lab=rgd2_2}
C {sg13g2_pr/rppd.sym} 120 1620 0 0 {name=Rgd2_2 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1590 0 0 {name=l251 lab=rgd2_2}
C {lab_pin.sym} 120 1650 0 0 {name=l252 lab=rgd2_3}
C {sg13g2_pr/rppd.sym} 200 1620 0 0 {name=Rgd2_3 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1590 0 0 {name=l253 lab=rgd2_3}
C {lab_pin.sym} 200 1650 0 0 {name=l254 lab=rgd2_4}
C {sg13g2_pr/rppd.sym} 280 1620 0 0 {name=Rgd2_4 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1590 0 0 {name=l255 lab=rgd2_4}
C {lab_pin.sym} 280 1650 0 0 {name=l256 lab=rgd2_5}
C {sg13g2_pr/rppd.sym} 360 1620 0 0 {name=Rgd2_5 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1590 0 0 {name=l257 lab=rgd2_5}
C {lab_pin.sym} 360 1650 0 0 {name=l258 lab=rgd2_6}
C {sg13g2_pr/rppd.sym} 440 1620 0 0 {name=Rgd2_6 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1590 0 0 {name=l259 lab=rgd2_6}
C {lab_pin.sym} 440 1650 0 0 {name=l260 lab=rgd2_7}
C {sg13g2_pr/rppd.sym} 520 1620 0 0 {name=Rgd2_7 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1590 0 0 {name=l261 lab=rgd2_7}
C {lab_pin.sym} 520 1650 0 0 {name=l262 lab=rgd2_8}
C {sg13g2_pr/rppd.sym} 600 1620 0 0 {name=Rgd2_8 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1590 0 0 {name=l263 lab=rgd2_8}
C {lab_pin.sym} 600 1650 0 0 {name=l264 lab=rgd2_9}
C {sg13g2_pr/rppd.sym} 680 1620 0 0 {name=Rgd2_9 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1590 0 0 {name=l265 lab=rgd2_9}
C {lab_pin.sym} 680 1650 0 0 {name=l266 lab=rgd2_10}
C {sg13g2_pr/rppd.sym} 760 1620 0 0 {name=Rgd2_10 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 1590 0 0 {name=l267 lab=rgd2_10}
C {lab_pin.sym} 760 1650 0 0 {name=l268 lab=rgd2_11}
C {sg13g2_pr/rppd.sym} 840 1620 0 0 {name=Rgd2_11 w=0.5e-6 l=4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1590 0 0 {name=l269 lab=rgd2_11}
C {lab_pin.sym} 840 1650 0 0 {name=l270 lab=gd}
