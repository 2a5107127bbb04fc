LNA start-up in the high band after a fast and a slow supply ramp and after en is cycled
.include cells/lna_top.spice

* SUPPLY: 1 us ramp, off, 100 us ramp
Vsupply supply 0 PWL(0 0 1u {vdd} 20u {vdd} 21u 0 30u 0 130u {vdd})
Lsupply supply supply_l 1n
Rsupply supply_l vdd 0.5
xdut vdd 0 en trim0 trim1 trim2 trim3 atest_en atest rfin rfout band rfin_hb rfout_hb lna_top
Cpad rfin 0 100f
Rsource rfin 0 50
Rload rfout 0 50
Cpad_hb rfin_hb 0 100f
Rsource_hb rfin_hb 0 50
Rload_hb rfout_hb 0 50
Rtester atest 0 1meg
Ctester atest 0 50p

* PINS: code 8, band high, en low from 150 us to 170 us
Ven en_drive 0 PWL(0 0 1u {vdd} 20u {vdd} 21u 0 30u 0 130u {vdd} 150u {vdd} 150.0001u 0 170u 0 170.0001u {vdd})
Ren en_drive en 1k
Vtrim3 trim3_drive 0 PWL(0 0 1u {vdd} 20u {vdd} 21u 0 30u 0 130u {vdd})
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 0
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k
Vatest atest_en_drive 0 0
Ratest atest_en_drive atest_en 1k
Vband band_drive 0 PWL(0 0 1u {vdd} 20u {vdd} 21u 0 30u 0 130u {vdd})
Rband band_drive band 1k

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 185u
let stack = i(l.xdut.xhb.xls.l1)

* STACK CURRENT 10 US AFTER EACH START
meas tran stack_fast find stack at=11u
meas tran stack_slow find stack at=140u
meas tran stack_enable find stack at=180u
let stack_ma = stack_fast * 1e3
echo "stack_ma = $&stack_ma"
let stack_ma = stack_slow * 1e3
echo "stack_ma = $&stack_ma"
let stack_ma = stack_enable * 1e3
echo "stack_ma = $&stack_ma"

* START-UP BRANCH AND BIAS ONCE SETTLED
* The kick device (gate start, source ngate) must be off by a margin once the bias runs.
meas tran start_settled find v(xdut.xcore.start) at=145u
meas tran ngate_settled find v(xdut.xcore.ngate) at=145u
let kick_vgs_mv = (start_settled - ngate_settled) * 1e3
echo "kick_vgs_mv = $&kick_vgs_mv"
meas tran supply_on avg i(Vsupply) from=144u to=145u
meas tran stack_on avg stack from=144u to=145u
let bias_ua = (-supply_on - stack_on) * 1e6
echo "bias_ua = $&bias_ua"

* SUPPLY CURRENT WITH EN LOW
meas tran supply_off avg i(Vsupply) from=160u to=169u
let off_ua = -supply_off * 1e6
echo "off_ua = $&off_ua"
.endc
.end
