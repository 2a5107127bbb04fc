* Lumped coil: inductance with the series resistance of a quality factor q at fq
.subckt coil a b l=1n q=10 fq=4e9
L1 a mid {l}
R1 mid b {2*3.14159265*fq*l/q}
.ends coil
