LNA gain at both ends of the supply range
.include ../spice/lna.spice
.param vdd=1.2 vdd_low=1.08 vdd_high=1.32

* Copy at the high supply, ports 1 and 2
Vsuph suph 0 dc {vdd_high}
Lbondh suph bondh 1n
Rbondh bondh vcch 0.2
Iref1h vcch iref1h 0.25m
Iref2h vcch iref2h 0.25m
Vinh inh 0 dc 0 ac 1 portnum 1 z0 50
Rbias_offh bias_offh 0 1k
Rbyp_onh byp_onh 0 1k
Rbyp_isoh vcch byp_isoh 1k
Xhigh inh outh iref1h iref2h bias_offh byp_onh byp_isoh vdd_ctrlh vcch 0 lna
Cpadh outh 0 100f
Vouth outh 0 dc 0 ac 0 portnum 2 z0 50

* Copy at the low supply, ports 3 and 4
Vsupl supl 0 dc {vdd_low}
Lbondl supl bondl 1n
Rbondl bondl vccl 0.2
Iref1l vccl iref1l 0.25m
Iref2l vccl iref2l 0.25m
Vinl inl 0 dc 0 ac 1 portnum 3 z0 50
Rbias_offl bias_offl 0 1k
Rbyp_onl byp_onl 0 1k
Rbyp_isol vccl byp_isol 1k
Xlow inl outl iref1l iref2l bias_offl byp_onl byp_isol vdd_ctrll vccl 0 lna
Cpadl outl 0 100f
Voutl outl 0 dc 0 ac 0 portnum 4 z0 50

* Copy at the corner's own supply, ports 5 and 6
Vsupn supn 0 dc {vdd}
Lbondn supn bondn 1n
Rbondn bondn vccn 0.2
Iref1n vccn iref1n 0.25m
Iref2n vccn iref2n 0.25m
Vinn inn 0 dc 0 ac 1 portnum 5 z0 50
Rbias_offn bias_offn 0 1k
Rbyp_onn byp_onn 0 1k
Rbyp_ison vccn byp_ison 1k
Xnominal inn outn iref1n iref2n bias_offn byp_onn byp_ison vdd_ctrln vccn 0 lna
Cpadn outn 0 100f
Voutn outn 0 dc 0 ac 0 portnum 6 z0 50

.control
sp lin 21 5.15g 5.35g 0
set wr_singlescale
set wr_vecnames
wrdata supply_high.dat S_1_1 S_2_1 S_1_2 S_2_2

* Rename the other copies' terms to write them in the same form
let S_1_1 = S_3_3
let S_2_1 = S_4_3
let S_1_2 = S_3_4
let S_2_2 = S_4_4
wrdata supply_low.dat S_1_1 S_2_1 S_1_2 S_2_2
let S_1_1 = S_5_5
let S_2_1 = S_6_5
let S_1_2 = S_5_6
let S_2_2 = S_6_6
wrdata supply_nominal.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
