Mixer noise from seeded generators with the LO running
* The typical corner, and the leaves from make netlist
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 27
.include ../build/xschem/mix_path.spice
.include ../build/xschem/mix_servo.spice
.include ../build/xschem/mix_lo.spice
.include ../build/xschem/mix_bias.spice
.include ../spice/mix.spice

* Generator densities from the same corner's mix_noise run, written into the run folder
* rf_density: held on-state input noise with the source's own, in series with the source (V/sqrt(Hz))
* off_density, crossing_density: differential baseband noise held off and at the crossing (V/sqrt(Hz))
* crossing_width: gate difference inside which the crossing generator runs (V)
.include noise_sizes.spice

.param vdd=1.2 flo=5.25g
.param period={1/flo} edge=20p
.param tstop=3.21u

* Hold each random value for 10 ps, so that the generators stay white well past
* the LO's third harmonic. Every new value is a breakpoint, and 10 ps costs about
* 1.7 times the steps of a silent run, where the 2 ps step would cost far more.
.param hold=10p
.param pi=3.141592653589793

* The held values roll off as sinc(f hold), made up at the RF tone
.param rf_sigma={rf_density / sqrt(2 * hold) * pi * flo * hold / sin(pi * flo * hold)}

* Norton gains of the baseband generators, set by the control section
.param off_gain=0 crossing_gain=0

Vsup vcc 0 dc {vdd}
Iref3 vcc iref3 0.1m

* Source with its noise, the resistor itself silent in a transient
Vrf emf 0 dc 0 trrandom(2 {hold} 0 {rf_sigma} 0)
Rsrc emf rfin 50

* LO trapezoids, I leading Q by a quarter period
Vlo_ip lo_ip 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vlo_in lo_in 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Vlo_qp lo_qp 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Vlo_qn lo_qn 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})

* The LO starts with mix_off high, which falls 10 ns later
Voff mix_off 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

Xmix rfin lo_ip lo_in lo_qp lo_qn bbi_p bbi_n bbq_p bbq_n iref3 mix_off vcc 0 mix

* Baseband load
Rbi bbi_p bbi_n 20k
Rbq bbq_p bbq_n 20k
Cbi_p bbi_p 0 0.5p
Cbi_n bbi_n 0 0.5p
Cbq_p bbq_p 0 0.5p
Cbq_n bbq_n 0 0.5p

* Baseband generators across the I pair, each from a source of unit density
Vunit_off unit_off 0 dc 0 trrandom(2 {hold} 0 {1 / sqrt(2 * hold)} 0)
Vunit_crossing unit_crossing 0 dc 0 trrandom(2 {hold} 0 {1 / sqrt(2 * hold)} 0)
Goff bbi_p bbi_n unit_off 0 {off_gain}
Bcrossing bbi_p bbi_n I = {crossing_gain} * V(unit_crossing) * V(inside)

* Crossing state of the I gates, and the time spent in it as a voltage
Binside inside 0 V = abs(V(xmix.xcore.xpath_i.gate_p) - V(xmix.xcore.xpath_i.gate_n)) < {crossing_width} ? 1 : 0
Bcrossed 0 crossed I = time > 0 ? V(inside) : 0
Ccrossed crossed 0 1
Rcrossed crossed 0 1e15

* Differential probe for the transimpedance, open in the transient
Iprobe bbi_n bbi_p dc 0 ac 1

* Hand the densities and the length to the control section as node voltages
Vsize_off size_off 0 dc {off_density}
Vsize_crossing size_crossing 0 dc {crossing_density}
Vsize_tstop size_tstop 0 dc {tstop}

* Gear integration and a gmin of 0.1 nS keep the HBTs, whose self-heating stalls
* near zero current, and the MOS models converging at the LO edges
.options method=gear reltol=1e-4 gmin=1e-10
.option seed=20260525

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read the sizes
op
set off_noise = "$&v(size_off)"
set crossing_noise = "$&v(size_crossing)"
set tstop = "$&v(size_tstop)"

* Transimpedance of the I pair at 5 MHz with mix_off high, the switches open
ac lin 1 5meg 5meg
let z = mag(v(bbi_p) - v(bbi_n))
set z_off = "$&z"

* The same at the crossing, both gates at their bias and the paths running
alter voff dc = 0
ac lin 1 5meg 5meg
let z = mag(v(bbi_p) - v(bbi_n))
set z_crossing = "$&z"

* Size the off current to give off_noise across the open pair, and the
* crossing current to add what the held crossing shows beyond it
let off_current = $off_noise / $z_off
let crossing_excess = ($crossing_noise / $z_crossing)^2 - off_current^2
if crossing_excess > 0
  let crossing_current = sqrt(crossing_excess)
else
  let crossing_current = 0
end
echo "noise_size z_off_ohm $z_off"
echo "noise_size z_crossing_ohm $z_crossing"
echo "noise_size off_current $&off_current"
echo "noise_size crossing_excess $&crossing_excess"
echo "noise_size crossing_current $&crossing_current"
alterparam off_gain = $&off_current
alterparam crossing_gain = $&crossing_current
reset

* Run the LO from the start, the servo settling first, and keep 10 ps samples
save v(bbi_p) v(bbi_n) v(crossed)
tran 10p $tstop 0 2p
linearize v(bbi_p) v(bbi_n) v(crossed)
let bb_i = v(bbi_p) - v(bbi_n)
let bbi_p = v(bbi_p)
let crossed = v(crossed)
wrdata noise_tran.dat bb_i bbi_p crossed
.endc
.end
