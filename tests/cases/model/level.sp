Level deck
.include ../spice/lna.spice
.param vdd=1.2
.param pin=-22

Vsup vcc 0 dc {vdd}
Xlna in out vcc 0 lna
.end
