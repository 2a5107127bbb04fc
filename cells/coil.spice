* Lumped coil: inductance with the series resistance of Q = 10 at 4 GHz
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*4e9*l/10}
.ends coil
