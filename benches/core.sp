S21 of the drawn core at 4 GHz with the coil models, highest code
.include cells/coil.spice
.include cells/lna_core_res.spice

* SUPPLY AND CORE
* The core is wired as in lna_top, without the high band's path, which is not part of it.
Vsupply supply 0 {vdd}
Lsupply supply supply_l 1n
Rsupply supply_l vdd 0.5
xcore vdd_core 0 en trim0 trim1 trim2 trim3 atest_en atest band rfin rfout
+ lg_a g1 src d1 x lc_b d2 g2 ld1_b ld2_a vbn_hb lna_core
xlg lg_a g1_lead coil l=2.77n
xls src_lead 0 coil l=0.76n
xld1 d1_lead ld1_b_lead coil l=3.28n
xld2 ld2_a_lead d2_lead coil l=1.9n
xlc d1_lead lc_b coil l=2.81n
xres g1_lead g1 src src_lead d1_lead d1 d2_lead d2 vdd vdd_core ld1_b_lead ld1_b ld2_a_lead
+ ld2_a lna_core_res
Cpad rfin 0 100f
Rtester atest 0 1meg
Ctester atest 0 50p
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* PINS: code 15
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
Vband band_drive 0 0
Rband band_drive band 1k

.option method=gear reltol=1e-4
.control
set num_threads=1
sp lin 1 4e9 4e9
let s21_code15_db = db(s_2_1)
echo "s21_code15_db = $&s21_code15_db"
.endc
.end
