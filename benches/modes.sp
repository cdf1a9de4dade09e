LNA mode changes with the sequencer at transistor level
.include ../spice/lna.spice
.include ../build/ctrl/lna_ctrl.spice
.param vdd=1.2

* Supply ramp through the bond wire
* The DC values serve the operating point at the end, the ramps the transient.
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

* Probe of the amplifier's own supply current
* The amplifier's own current is this, less the sequencer's supply current,
* plus the three pin currents that the sequencer drives.
Vcore vcc vcc_core dc 0

* Baseband clock, reset and mode through 50 ohm
* The clock rises at 6.25 ns + k 12.5 ns, and reset and mode move on its
* falling edges. Sequence: reset, off, high gain at 150 ns, bypass at 450 ns,
* high gain at 600 ns, off by code 11 at 675 ns while high gain still waits,
* high gain at 750 ns, off at 1050 ns, and 200 ns in off for its current.
Vclk clk_source 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 50n 0 50.1n {vdd})
Rrst rst_source rst_n 50
Vmode0 mode0_source 0 pwl(0 0 150n 0 150.1n {vdd} 450n {vdd} 450.1n 0 600n 0 600.1n {vdd} 1050n {vdd} 1050.1n 0)
Rmode0 mode0_source mode_0 50
Vmode1 mode1_source 0 pwl(0 0 450n 0 450.1n {vdd} 600n {vdd} 600.1n 0 675n 0 675.1n {vdd} 750n {vdd} 750.1n 0)
Rmode1 mode1_source mode_1 50

* Sequencer, and the baseband input that reads ready
Xctrl clk rst_n mode_0 mode_1 bias_off_drive byp_on_drive byp_iso_drive ready vdd_cells 0 lna_ctrl
Cready ready 0 5f

* Probe of the sequencer's supply, which it takes from lna_mode's vdd_ctrl
Vcells vdd_ctrl vdd_cells dc 0

* Probes of the current that the sequencer drives into the amplifier's pins
Vbias_off bias_off_drive bias_off dc 0
Vbyp_on byp_on_drive byp_on dc 0
Vbyp_iso byp_iso_drive byp_iso dc 0

* Terminated ports
Rsrc in 0 50
Xlna in out iref1 iref2 bias_off byp_on byp_iso vdd_ctrl vcc_core 0 lna
Cpad out 0 100f
Rload out 0 50

.control
set wr_singlescale
set wr_vecnames

* Start from a transient with the reset asserted
* A failed operating point would leave the flops metastable. The stage 2 HBTs
* can stall the run at a clock edge with "timestep too small", and which edge
* depends on the step and the tolerances. This pair of reltol and largest step
* runs every corner through, and the design notes list the ones that did not.
option reltol=1e-4
save v(clk) v(rst_n) v(mode_0) v(mode_1) v(bias_off) v(byp_on) v(byp_iso) v(ready) v(vcc) v(sup) i(vsup) i(vcore) i(vcells) i(vbias_off) i(vbyp_on) i(vbyp_iso) l.xlna.xle1.lseries#branch l.xlna.xle2.lseries#branch
tran 100p 1250n 0 0.5n uic
let clk = v(clk)
let rst_n = v(rst_n)
let mode_0 = v(mode_0)
let mode_1 = v(mode_1)
let bias_off = v(bias_off)
let byp_on = v(byp_on)
let byp_iso = v(byp_iso)
let ready = v(ready)
let vcc = v(vcc)
let vsup = v(sup)
let isup = -i(vsup)
let ie1 = l.xlna.xle1.lseries#branch
let ie2 = l.xlna.xle2.lseries#branch
let icore = i(vcore) - i(vcells) + i(vbias_off) + i(vbyp_on) + i(vbyp_iso)
wrdata modes.dat clk rst_n mode_0 mode_1 bias_off byp_on byp_iso ready vcc vsup isup ie1 ie2 icore

* Take the off current from an operating point with rst_n held low
* In the transient each clock edge moves charge through the decoupling, and
* the charge of the mode change drains for hundreds of ns. The reset makes the
* flops' state certain, and the reset state is off.
op
let bias_off = v(bias_off)
let byp_on = v(byp_on)
let byp_iso = v(byp_iso)
let rst_n = v(rst_n)
let vcc = v(vcc)
let icore = i(vcore) - i(vcells) + i(vbias_off) + i(vbyp_on) + i(vbyp_iso)
wrdata modes_off.dat rst_n bias_off byp_on byp_iso vcc icore
.endc
.end
