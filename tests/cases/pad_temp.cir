Matched 3 dB pad noise, pad held at 290 K by instance temp
* Each pad resistor is given temp=16.85, which ngspice documents in degrees C.

V1 in 0 dc 0 ac 1
Rsource in a 50 noisy=0
Rseries1 a mid {50*(3-2*sqrt(2))} temp=16.85
Rshunt mid 0 {100*sqrt(2)} temp=16.85
Rseries2 mid out {50*(3-2*sqrt(2))} temp=16.85
Rload out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 1 5.25g 5.25g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
