.subckt coil p n
L1 p n 1n
.ends coil
