* LNA macro: the core, the five coils and the wire resistance of the drawn core, and the high
* band's path with its own coils
.include coil.spice
.include lna_core_res.spice
.include lna_hb.spice

.subckt lna_top vdd vss en trim0 trim1 trim2 trim3 atest_en atest rfin rfout band rfin_hb rfout_hb
+ q=10 cw=0 cox=0
xcore vdd_core vss en trim0 trim1 trim2 trim3 atest_en atest band rfin rfout
+ lg_a g1 src d1 x lc_b d2 g2 ld1_b ld2_a vbn_hb lna_core

* COILS
xlg lg_a g1_lead coil l=2.77n q={q} cw={cw} cox={cox}
xls src_lead vss coil l=0.76n q={q} cw={cw} cox={cox}
xld1 d1_lead ld1_b_lead coil l=3.28n q={q} cw={cw} cox={cox}
xld2 ld2_a_lead d2_lead coil l=1.9n q={q} cw={cw} cox={cox}
xlc d1_lead lc_b coil l=2.81n q={q} cw={cw} cox={cox}

xres g1_lead g1 src src_lead d1_lead d1 d2_lead d2 vdd vdd_core ld1_b_lead ld1_b ld2_a_lead
+ ld2_a lna_core_res

* HIGH BAND
xhb vdd vss vbn_hb rfin_hb rfout_hb band lna_hb q={q} cw={cw} cox={cox}
.ends lna_top
