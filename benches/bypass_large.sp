LNA bypass at 0 dBm, two tones in bypass, and device peaks in both modes
.include ../spice/lna.spice
.param vdd=1.2

* Supply through the bond wire
Vsup sup 0 dc {vdd}
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 0.25m
Iref2 vcc iref2 0.25m

* Gain-step pins through 1 kohm, set for bypass
* Each pin has a resistor to either rail, and the open one is 1 Tohm, so
* that the control section can change modes with alter.
Rbias_off_high vcc bias_off 1k
Rbias_off_low bias_off 0 1e12
Rbyp_on_high vcc byp_on 1k
Rbyp_on_low byp_on 0 1e12
Rbyp_iso_high vcc byp_iso 1e12
Rbyp_iso_low byp_iso 0 1k

* Source of 0 dBm available power behind 50 ohm, with a second tone at 5.20 GHz for the intercept
Vtone tone 0 dc 0 sin(0 0 5.20g)
Vemf vemf tone dc 0 ac 1 sin(0 0.6325 5.25g)
Rsrc vemf in 50
Xlna in out iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc 0 lna
Cpad out 0 100f
Rload out 0 50

.control
set wr_singlescale
set wr_vecnames

* Take the small-signal reference
ac lin 1 5.25g 5.25g
let vout = v(out)
let vemf = v(vemf)
wrdata bypass_large_ac.dat vout vemf

* Drive 0 dBm for 50 ns
* Nothing is biased in bypass, so the window can start at 30 ns.
tran 1.9p 50n 0 1.9p
let vout = v(out)
let vemf = v(vemf)
let vce_q1 = v(xlna.c1) - v(xlna.e1)
let vce_q2 = v(xlna.c2) - v(xlna.e2)
let vce_replica1 = v(iref1)
let vce_replica2 = v(iref2)
let mos_sa_gd = v(xlna.xmode.gate_a) - v(xlna.xmode.na)
let mos_sa_gs = v(xlna.xmode.gate_a) - v(xlna.xmode.mid)
let mos_sa_ds = v(xlna.xmode.na) - v(xlna.xmode.mid)
let mos_sb_gd = v(xlna.xmode.gate_b) - v(xlna.xmode.nb)
let mos_sb_gs = v(xlna.xmode.gate_b) - v(xlna.xmode.mid)
let mos_sb_ds = v(xlna.xmode.nb) - v(xlna.xmode.mid)
let mos_siso_gd = v(xlna.xmode.gate_iso) - v(xlna.xmode.mid)
let mos_siso_gs = v(xlna.xmode.gate_iso)
let mos_siso_ds = v(xlna.xmode.mid)
let mos_sb1_gd = v(xlna.xmode.gd) - v(xlna.b1)
let mos_sb1_gs = v(xlna.xmode.gd)
let mos_sb1_ds = v(xlna.b1)
let mos_sc2_gd = v(xlna.xmode.gd) - v(xlna.xmode.dt)
let mos_sc2_ds = v(xlna.xmode.dt)
let mos_sr1_gd = v(xlna.xmode.gd) - v(iref1)
let mos_sr1_ds = v(iref1)
let mos_sr2_gd = v(xlna.xmode.gd) - v(iref2)
let mos_sr2_ds = v(iref2)
wrdata bypass_large.dat vout vemf vce_q1 vce_q2 vce_replica1 vce_replica2 mos_sa_gd mos_sa_gs mos_sa_ds mos_sb_gd mos_sb_gs mos_sb_ds mos_siso_gd mos_siso_gs mos_siso_ds mos_sb1_gd mos_sb1_gs mos_sb1_ds mos_sc2_gd mos_sc2_ds mos_sr1_gd mos_sr1_ds mos_sr2_gd mos_sr2_ds

* Drive two tones at two levels, 0 and -6 dBm each
alter @vtone[sin] = [ 0 0.6325 5.20g ]
tran 1.9p 50n 0 1.9p
let vout = v(out)
let vemf = v(vemf)
wrdata bypass_iip3_strong.dat vout vemf
alter @vtone[sin] = [ 0 0.3170 5.20g ]
alter @vemf[sin] = [ 0 0.3170 5.25g ]
tran 1.9p 50n 0 1.9p
let vout = v(out)
let vemf = v(vemf)
wrdata bypass_iip3_weak.dat vout vemf

* Drive -22 dBm in high gain for 100 ns
* The base feeds settle with about 16 ns, so the window starts at 80 ns.
alter @vtone[sin] = [ 0 0 5.20g ]
alter @vemf[sin] = [ 0 50.2m 5.25g ]
alter Rbias_off_high = 1e12
alter Rbias_off_low = 1k
alter Rbyp_on_high = 1e12
alter Rbyp_on_low = 1k
alter Rbyp_iso_high = 1k
alter Rbyp_iso_low = 1e12
tran 1.9p 100n 0 1.9p
let vout = v(out)
let vemf = v(vemf)
let vce_q1 = v(xlna.c1) - v(xlna.e1)
let vce_q2 = v(xlna.c2) - v(xlna.e2)
let vce_replica1 = v(iref1)
let vce_replica2 = v(iref2)
let mos_sa_gd = v(xlna.xmode.gate_a) - v(xlna.xmode.na)
let mos_sa_gs = v(xlna.xmode.gate_a) - v(xlna.xmode.mid)
let mos_sa_ds = v(xlna.xmode.na) - v(xlna.xmode.mid)
let mos_sb_gd = v(xlna.xmode.gate_b) - v(xlna.xmode.nb)
let mos_sb_gs = v(xlna.xmode.gate_b) - v(xlna.xmode.mid)
let mos_sb_ds = v(xlna.xmode.nb) - v(xlna.xmode.mid)
let mos_siso_gd = v(xlna.xmode.gate_iso) - v(xlna.xmode.mid)
let mos_siso_gs = v(xlna.xmode.gate_iso)
let mos_siso_ds = v(xlna.xmode.mid)
let mos_sb1_gd = v(xlna.xmode.gd) - v(xlna.b1)
let mos_sb1_gs = v(xlna.xmode.gd)
let mos_sb1_ds = v(xlna.b1)
let mos_sc2_gd = v(xlna.xmode.gd) - v(xlna.xmode.dt)
let mos_sc2_ds = v(xlna.xmode.dt)
let mos_sr1_gd = v(xlna.xmode.gd) - v(iref1)
let mos_sr1_ds = v(iref1)
let mos_sr2_gd = v(xlna.xmode.gd) - v(iref2)
let mos_sr2_ds = v(iref2)
wrdata bypass_large_hg.dat vout vemf vce_q1 vce_q2 vce_replica1 vce_replica2 mos_sa_gd mos_sa_gs mos_sa_ds mos_sb_gd mos_sb_gs mos_sb_ds mos_siso_gd mos_siso_gs mos_siso_ds mos_sb1_gd mos_sb1_gs mos_sb1_ds mos_sc2_gd mos_sc2_ds mos_sr1_gd mos_sr1_ds mos_sr2_gd mos_sr2_ds
.endc
.end
