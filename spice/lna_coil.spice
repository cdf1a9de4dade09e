* Lumped coil
* The series branch is shrunk by 1 - r^2 and the loss by (1 - r^2)^2, with
* r = 5.25 GHz / srf, so that the shunt capacitor that resonates at srf
* leaves exactly l and q at 5.25 GHz.
.subckt lna_coil p n l=1n q=10 srf=16g
.param ratio = {5.25g/srf}
.param shrink = {1 - ratio*ratio}
Lseries p mid {l*shrink}
Rseries mid n {2*3.141592653589793*5.25g*l/q*shrink*shrink}
Cshunt p n {1/((2*3.141592653589793*srf)**2*l*shrink)}
.ends lna_coil
