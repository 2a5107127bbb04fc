LNA test mux on during a 4 GHz tone, with the tester on atest
.include cells/lna_top.spice

* SUPPLY AND MACRO
Vsupply supply 0 PWL(0 0 100n {vdd})
Lsupply supply supply_l 1n
Rsupply supply_l vdd 0.5
xdut vdd 0 en trim0 trim1 trim2 trim3 atest_en atest rfin rfout lna_top
Cpad rfin 0 100f
Rload rfout 0 50
Rtester atest 0 1meg
Ctester atest 0 50p

* PINS: code 8, en at 200 ns, mux on at 600 ns
Ven en_drive 0 PULSE(0 {vdd} 200n 100p 100p 1 2)
Ren en_drive en 1k
Vtrim3 trim3_drive 0 PULSE(0 {vdd} 150n 100p 100p 1 2)
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 0
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k
Vatest atest_en_drive 0 PULSE(0 {vdd} 600n 100p 100p 1 2)
Ratest atest_en_drive atest_en 1k

* TONE: 1 mV open circuit, in two bursts, mux off and mux on
Venvelope envelope 0 PWL(0 0 500n 0 501n 1 540n 1 541n 0 3.5u 0 3.501u 1 3.54u 1 3.541u 0)
Vcarrier carrier 0 SIN(0 1m 4e9)
Btone tone 0 V=v(envelope)*v(carrier)
Rsource tone rfin 50

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 3.545u
wrdata out.dat v(rfout)

* BIAS NODE AND TESTER
meas tran vbn_off find v(xdut.xcore.vbn) at=590n
meas tran vbn_on find v(xdut.xcore.vbn) at=3.4u
meas tran atest_on find v(atest) at=3.4u
let vbn_error_mv = abs(atest_on - vbn_off) * 1e3
echo "vbn_error_mv = $&vbn_error_mv"
let ron_kohm = (vbn_on - atest_on) / (atest_on / 1e6) / 1e3
echo "ron_kohm = $&ron_kohm"
.endc
.end
