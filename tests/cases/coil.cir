Lumped coil impedance
* Each coil is driven by 1 A, so its node voltage is its impedance.

.include lna_coil.spice

Idrive1 0 p1 dc 0 ac 1
Xcoil1 p1 0 lna_coil l=1n q=10 srf=16g
Idrive2 0 p2 dc 0 ac 1
Xcoil2 p2 0 lna_coil l=0.4n q=10 srf=20g
Idrive3 0 p3 dc 0 ac 1
Xcoil3 p3 0 lna_coil l=2.5n q=8 srf=12g

.control
set wr_singlescale
set wr_vecnames
ac lin 1 5.25g 5.25g
wrdata coil_center.dat v(p1) v(p2) v(p3)
ac lin 2501 8g 33g
wrdata coil_sweep.dat v(p1) v(p2) v(p3)
.endc
.end
