LNA mode changes for the model's settle times
.include ../spice/lna.spice
.param vdd=1.2

* Supply ramp through the bond wire
Vsup sup 0 dc {vdd} pwl(0 0 1n {vdd})
Lbond sup bond 1n
Rbond bond vcc 0.2
Iref1 vcc iref1 dc 0.25m pwl(0 0 1n 0.25m)
Iref2 vcc iref2 dc 0.25m pwl(0 0 1n 0.25m)

* Output impedance of the chip's reference mirrors
Rsource1 vcc iref1 10meg
Csource1 vcc iref1 50f
Rsource2 vcc iref2 10meg
Csource2 vcc iref2 50f

* Gain-step pins through 50 ohm, with the sequencer's order and cycle gaps
* The edges sit on the rising edges of the 80 MHz clock at 6.25 ns + k 12.5 ns
* and take 100 ps, as the standard cells' do. Sequence: off from power-up,
* high gain at 43.75 ns, bypass requested at 343.75 ns (bias off, byp_iso
* three cycles later, byp_on one cycle after that), and off at 443.75 ns
* (byp_on, then byp_iso). The model sees bias_off and byp_on alone, so these
* are every change of its pins: off to high gain, high gain to off, off to
* bypass and bypass to off.
Vbias_off bias_off_source 0 pwl(0 0 1n {vdd} 43.75n {vdd} 43.85n 0 343.75n 0 343.85n {vdd})
Rbias_off bias_off_source bias_off 50
Vbyp_iso byp_iso_source 0 pwl(0 0 1n {vdd} 381.25n {vdd} 381.35n 0 456.25n 0 456.35n {vdd})
Rbyp_iso byp_iso_source byp_iso 50
Vbyp_on byp_on_source 0 pwl(0 0 393.75n 0 393.85n {vdd} 443.75n {vdd} 443.85n 0)
Rbyp_on byp_on_source byp_on 50

* Terminated ports
* vdd_ctrl, lna_mode's rail for the sequencer, carries no load here.
Rsrc in 0 50
Xlna in out iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc 0 lna
Cpad out 0 100f
Rload out 0 50

.control
set wr_singlescale
set wr_vecnames

* Start from a transient at power-up, as the modes bench does
* The tolerance and the largest step are those of the modes bench, which run
* every corner through.
option reltol=1e-4
save v(bias_off) v(byp_on) v(byp_iso) v(vcc) l.xlna.xle1.lseries#branch l.xlna.xle2.lseries#branch
tran 100p 475n 0 0.5n uic
let bias_off = v(bias_off)
let byp_on = v(byp_on)
let byp_iso = v(byp_iso)
let vcc = v(vcc)
let ie1 = l.xlna.xle1.lseries#branch
let ie2 = l.xlna.xle2.lseries#branch
wrdata model_modes.dat bias_off byp_on byp_iso vcc ie1 ie2
.endc
.end
