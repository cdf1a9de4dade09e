Matched 3 dB pad noise at 290 K
* T pad with a power loss of exactly 2, so its noise figure at 290 K is 3.0103 dB.
* The source is silent and the reduction adds its 290 K noise.

.temp 16.85
V1 in 0 dc 0 ac 1
Rsource in a 50 noisy=0
Rseries1 a mid {50*(3-2*sqrt(2))}
Rshunt mid 0 {100*sqrt(2)}
Rseries2 mid out {50*(3-2*sqrt(2))}
Rload out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 1 5.25g 5.25g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
