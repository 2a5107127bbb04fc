* LNA macro: the core, the five coils and the wire resistance of the drawn core
.include coil.spice
.include lna_core_res.spice

.subckt lna_top vdd vss en trim0 trim1 trim2 trim3 atest_en atest rfin rfout
xcore vdd_core vss en trim0 trim1 trim2 trim3 atest_en atest rfin rfout
+ lg_a g1 src d1 x lc_b d2 g2 lna_core

* COILS
xlg lg_a g1_lead coil l=2.77n
xls src_lead vss coil l=0.76n
xld1 d1_lead x coil l=3.28n
xld2 x d2_lead coil l=1.9n
xlc d1_lead lc_b coil l=2.81n

xres g1_lead g1 src src_lead d1_lead d1 d2_lead d2 vdd vdd_core lna_core_res
.ends lna_top
