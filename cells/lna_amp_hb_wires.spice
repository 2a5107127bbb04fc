* Wire loads of lna_amp_hb: estimates until the leaf is drawn.
* Capacitance is the drawn low-band core's (M1 270 um, M2 230 um) scaled by device width, so
* M1_hb of 170 um takes 0.63 of it and M2_hb of 150 um 0.65. g2 also carries the 5 fF of wiring
* that the drawn low-band clamp added. The gate path scales with the finger count, and the
* straps keep the low band's resistance.
.subckt lna_amp_hb_wires vss g1_lead g1 src src_lead d1_lead d1 d2_lead d2 vdd_lead vdd
+ ld1_b_lead ld1_b ld2_a_lead ld2_a g2

* STRAPS
Rg1 g1_lead g1 0.91
Rsrc src src_lead 0.08
Rd1 d1_lead d1 0.085
Rd2 d2 d2_lead 0.38
Rvdd vdd_lead vdd 0.94
Rld1_b ld1_b_lead ld1_b 0.22
Rld2_a ld2_a ld2_a_lead 0.13

* WIRING CAPACITANCE
* Most of d1's load lies between M1's drain and source columns, and most of d2's between the
* M2 drain and supply straps, as in the drawn low band.
Cg1 g1 vss 33f
Cd1_src d1 src 55f
Cd1_g1 d1 g1 6f
Cd1 d1 vss 7f
Cg2 g2 vss 43f
Cd2_vdd d2 vdd 49f
Cd2 d2 vss 20f
.ends lna_amp_hb_wires
