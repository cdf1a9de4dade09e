* Wrapper with a core and a coil
.include lna_core.spice
.include coil.spice

.subckt lna in out vcc vss
Xcore in out vcc vss core
.ends lna
