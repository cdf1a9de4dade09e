Matched 3 dB pad noise, pad moved to 290 K by dtemp
* The circuit runs at 27 C and every pad resistor is moved to 16.85 C by dtemp.

V1 in 0 dc 0 ac 1
Rsource in a 50 noisy=0
Rseries1 a mid {50*(3-2*sqrt(2))} dtemp=-10.15
Rshunt mid 0 {100*sqrt(2)} dtemp=-10.15
Rseries2 mid out {50*(3-2*sqrt(2))} dtemp=-10.15
Rload out 0 50 noisy=0
.temp 27

.control
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 1 5.25g 5.25g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
