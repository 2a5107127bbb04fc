* Lumped coil: inductance with the series resistance of a quality factor q at fq. cw is the
* winding capacitance across the coil, and cox the oxide capacitance at each end, which reaches
* ground through the substrate resistance rsub; both are zero in the macro's own model.
.subckt coil a b l=1n q=10 fq=4e9 cw=0 cox=0 rsub=500
L1 a mid {l}
R1 mid b {2*3.14159265*fq*l/q}
Cwinding a b {cw}
Coxide_a a substrate_a {cox}
Rsubstrate_a substrate_a 0 {rsub}
Coxide_b b substrate_b {cox}
Rsubstrate_b substrate_b 0 {rsub}
.ends coil
