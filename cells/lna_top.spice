* LNA macro: core, the five coils and the wire loads of the core until it is drawn
.include coil.spice
.include lna_wires.spice

.subckt lna_top vdd vss en trim0 trim1 trim2 trim3 atest_en atest rfin rfout
xcore vdd vss en trim0 trim1 trim2 trim3 atest_en atest rfin rfout
+ lg_a g1 src d1 x lc_b d2 g2 lna_core

* COILS
xlg lg_a g1_lead coil l=2.77n
xls src_lead vss coil l=0.76n
xld1 d1 x coil l=3.28n
xld2 x d2 coil l=2.11n
xlc d1 lc_b coil l=2.81n

xwires g1_lead g1 src src_lead d1 g2 d2 vss lna_wires
.ends lna_top
