Q1 noise parameters at 5.25 GHz

* Take the corner, vce and Q1 from the run folder
* scripts/gopt.tcl writes gopt_point.inc there, with the HBT library section,
* the temperature, vce and the k instances XQ1_1 to XQ1_k (npn13G2, Nx=10).
.include gopt_point.inc

* Tie the shared emitter
Vemitter e 0 dc 0

* Bias the base through an ideal tee
Vbase bias 0 dc 0.8
Lbase bias b 1m
Cbase port1 b 1u
V1 port1 0 dc 0 ac 1 portnum 1 z0 50

* Bias the collector through an ideal tee
* The ports carry no DC because each has its 50 ohm in series, which would
* take 125 mV off vce at 2.5 mA.
Vcollector supply 0 dc {vce}
Vsense supply feed dc 0
Lcollector feed c 1m
Ccollector port2 c 1u
V2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
let iset = 2.5m

* Find the base voltage for 2.5 mA
dc vbase 0.5 1.1 1m
let ierror = i(vsense) - iset
meas dc vbias when ierror=0
echo "gopt_value vbias $&vbias"

* Check the bias that results
alter vbase dc = vbias
op
let ic = i(vsense)
let vbe = v(b) - v(e)
let vce = v(c) - v(e)
echo "gopt_value ic $&ic"
echo "gopt_value vbe $&vbe"
echo "gopt_value vce $&vce"

* Take the noise parameters
sp lin 1 5.25g 5.25g 1
let freq = real(frequency)
let nf = real(NF)
let nfmin = real(NFmin)
let rn = real(Rn)
let gamma_re = real(SOpt)
let gamma_im = imag(SOpt)
echo "gopt_value freq $&freq"
echo "gopt_value nf $&nf"
echo "gopt_value nfmin $&nfmin"
echo "gopt_value rn $&rn"
echo "gopt_value gamma_re $&gamma_re"
echo "gopt_value gamma_im $&gamma_im"
.endc

.end
