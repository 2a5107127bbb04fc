M1_hb gate resistance below and above the high band, Lg_hb lossless, highest code, band high
.include cells/lna_top.spice

* SUPPLY AND CORE
Vsupply supply 0 {vdd}
Lsupply supply supply_l 1n
Rsupply supply_l vdd 0.5
xcore vdd_core 0 en trim0 trim1 trim2 trim3 atest_en atest band rfin rfout
+ lg_a g1 src d1 x lc_b d2 g2 ld1_b ld2_a vbn_hb lna_core
xlg lg_a g1_lead coil l=2.77n q={coil_q}
xls src_lead 0 coil l=0.76n q={coil_q}
xld1 d1_lead ld1_b_lead coil l=3.28n q={coil_q}
xld2 ld2_a_lead d2_lead coil l=1.9n q={coil_q}
xlc d1_lead lc_b coil l=2.81n q={coil_q}
xres g1_lead g1 src src_lead d1_lead d1 d2_lead d2 vdd vdd_core ld1_b_lead ld1_b ld2_a_lead
+ ld2_a lna_core_res
Cpad rfin 0 100f
Rsource rfin 0 50
Rload rfout 0 50
Rtester atest 0 1meg
Ctester atest 0 50p

* HIGH BAND
* The path is wired as in lna_hb but without Lg_hb, so the test current sees the gate alone.
xamp_hb vdd_hb 0 vbn_hb rfin_hb rfout_hb hb_lg_a hb_g1 hb_src hb_d1 hb_x hb_lc_b hb_d2 hb_g2
+ hb_ld1_b hb_ld2_a band lna_amp_hb
xls_hb hb_src_lead 0 coil l=0.33n q={coil_q} fq=7e9
xld1_hb hb_d1_lead hb_ld1_b_lead coil l=1.215n q={coil_q} fq=7e9
xld2_hb hb_ld2_a_lead hb_d2_lead coil l=0.96n q={coil_q} fq=7e9
xlc_hb hb_d1_lead hb_lc_b coil l=1.86n q={coil_q} fq=7e9
xwires_hb 0 hb_g1_lead hb_g1 hb_src hb_src_lead hb_d1_lead hb_d1 hb_d2_lead hb_d2 vdd vdd_hb
+ hb_ld1_b_lead hb_ld1_b hb_ld2_a_lead hb_ld2_a hb_g2 lna_amp_hb_wires
Cpad_hb rfin_hb 0 100f
Rsource_hb rfin_hb 0 50
* hb_lg_a only meets Cin_hb with Lg_hb gone; this keeps the operating point from going singular.
Rlg_a_hb hb_lg_a 0 1g
Rload_hb rfout_hb 0 50

* PINS: code 15, the most gm, band high
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtrim0 trim0_drive 0 {vdd}
Rtrim0 trim0_drive trim0 1k
Vtrim1 trim1_drive 0 {vdd}
Rtrim1 trim1_drive trim1 1k
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive trim2 1k
Vtrim3 trim3_drive 0 {vdd}
Rtrim3 trim3_drive trim3 1k
Vatest atest_en_drive 0 0
Ratest atest_en_drive atest_en 1k
Vband band_drive 0 {vdd}
Rband band_drive band 1k

* TEST CURRENT AT THE GATE, PAST THE GATE PATH
Itest 0 hb_g1 dc 0 ac 1

* The coils' Q at their own frequency, 10 for the row and 20 for a low-loss check
.param coil_q=10

.option method=gear reltol=1e-4
.control
set num_threads=1
save hb_g1 l.xls_hb.l1#branch
op
let stack_ma = i(l.xls_hb.l1) * 1e3
echo "stack_ma = $&stack_ma"
ac dec 40 1e8 3e10
let gate_re = real(v(hb_g1))
meas ac re_min min gate_re
echo "gate_re_min_ohm = $&re_min"
wrdata gate_re.dat gate_re

* LOW-LOSS COILS
alterparam coil_q=20
reset
ac dec 40 1e8 3e10
let gate_re_lowloss = real(v(hb_g1))
meas ac re_min_lowloss min gate_re_lowloss
echo "gate_re_min_lowloss_ohm = $&re_min_lowloss"
wrdata gate_re_lowloss.dat gate_re_lowloss
.endc
.end
