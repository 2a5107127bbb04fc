* High-band amplifier with its five coils and the wire-load estimates
.include lna_amp_hb_wires.spice

.subckt lna_hb vdd vss vbn_hb rfin_hb rfout_hb band q=10 cw=0 cox=0
xamp vdd_amp vss vbn_hb rfin_hb rfout_hb lg_a g1 src d1 x lc_b d2 g2 ld1_b ld2_a band lna_amp_hb

* COILS
xlg lg_a g1_lead coil l=1.65n q={q} fq=7e9 cw={cw} cox={cox}
xls src_lead vss coil l=0.33n q={q} fq=7e9 cw={cw} cox={cox}
xld1 d1_lead ld1_b_lead coil l=1.215n q={q} fq=7e9 cw={cw} cox={cox}
xld2 ld2_a_lead d2_lead coil l=0.96n q={q} fq=7e9 cw={cw} cox={cox}
xlc d1_lead lc_b coil l=1.86n q={q} fq=7e9 cw={cw} cox={cox}

* WIRE LOADS
xwires vss g1_lead g1 src src_lead d1_lead d1 d2_lead d2 vdd vdd_amp ld1_b_lead ld1_b ld2_a_lead
+ ld2_a g2 lna_amp_hb_wires
.ends lna_hb
