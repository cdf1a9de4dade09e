LNA high gain with and without the gain-step switches
.include ../spice/lna.spice
.param vdd=1.2

* Copy with lna_mode held in high gain
Vsupm supm 0 dc {vdd}
Lbondm supm bondm 1n
Rbondm bondm vccm 0.2
Iref1m vccm iref1m 0.25m
Iref2m vccm iref2m 0.25m
Rbias_offm bias_offm 0 1k
Rbyp_onm byp_onm 0 1k
Rbyp_isom vccm byp_isom 1k
Vsrcm srcm 0 dc 0 ac 1
Rsrcm srcm inm 50 noisy=0
Xmode inm outm iref1m iref2m bias_offm byp_onm byp_isom vdd_ctrlm vccm 0 lna
Cpadm outm 0 100f
Rloadm outm 0 50 noisy=0

* Copy of the core alone
Vsupa supa 0 dc {vdd}
Lbonda supa bonda 1n
Rbonda bonda vcca 0.2
Iref1a vcca iref1a 0.25m
Iref2a vcca iref2a 0.25m
Vsrca srca 0 dc 0 ac 1
Rsrca srca ina 50 noisy=0
Xalone ina outa iref1a iref2a vcca 0 lna_alone
Cpada outa 0 100f
Rloada outa 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* Take both noise spectra at the band centre
noise v(outm) Vsrcm lin 1 5.25g 5.25g
setplot noise1
wrdata mode_cost_noise_mode.dat inoise_spectrum onoise_spectrum
noise v(outa) Vsrca lin 1 5.25g 5.25g
wrdata mode_cost_noise_alone.dat inoise_spectrum onoise_spectrum

* Take both gains at the band centre
ac lin 1 5.25g 5.25g
let gain_mode = 2 * v(outm) / v(srcm)
let gain_alone = 2 * v(outa) / v(srca)
wrdata mode_cost_ac.dat gain_mode gain_alone
.endc
.end
