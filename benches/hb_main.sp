High band S21 at 7 GHz, band high, the code trimmed at typical held on the trim pins
.include cells/lna_top.spice

* SUPPLY AND MACRO
Vsupply supply 0 {vdd}
Lsupply supply supply_l 1n
Rsupply supply_l vdd 0.5
xdut vdd 0 en trim0 trim1 trim2 trim3 atest_en atest rfin rfout band rfin_hb rfout_hb lna_top
Cpad rfin 0 100f
Cpad_hb rfin_hb 0 100f
Rterm_rfin rfin 0 50
Rterm_rfout rfout 0 50
Rtester atest 0 1meg
Ctester atest 0 50p

* PINS: band high, code 10, which the trim picks at typical (held_hb, signoff sim of 2026-12-24)
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vband band_drive 0 {vdd}
Rband band_drive band 1k
Vtrim3 trim3_drive 0 {vdd}
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 0
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 {vdd}
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k
Vatest atest_en_drive 0 0
Ratest atest_en_drive atest_en 1k

* PORTS
V1 rfin_hb 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout_hb 0 dc 0 ac 1 portnum 2 z0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
sp lin 1 7e9 7e9
let s21_db = db(s_2_1)
echo "s21_db = $&s21_db"
.endc
.end
