* Wire-load estimates of the core before layout
* Each node takes the 20 fF that the layout may add at most. The gate path also carries
* its lead and finger resistance (54 fingers of 5 um poly contacted at both ends, under 1 ohm,
* plus metal, taken as 5 ohm in all), and the source path its strap to the Ls coil.
.subckt lna_wires g1_lead g1 src src_lead d1 g2 d2 vss
Rg1 g1_lead g1 5
Rsrc src src_lead 0.5
Cg1 g1 vss 20f
Cd1 d1 vss 20f
Cg2 g2 vss 20f
Cd2 d2 vss 20f
.ends lna_wires
