# rebind-uwb: trimmed LNA macro for the UWB low band

rebind-uwb is a low-noise amplifier hard macro for the 3.1 to 4.8 GHz UWB low band on IHP SG13G2,
built from sg13_lv MOS at 1.2 V (1.14 to 1.26 V, -40 to 105 C). It is the receive front end of a
UWB ranging chip and gives 13 to 15 dB of gain at 4 GHz after a production trim.

The amplifier is a complementary current-reuse stack. M1, an NMOS common-source stage with source
and gate coils, sets the input and noise match. Its drain feeds the internal node x through Ld1,
and x is held at AC ground by a MIM capacitor. M2, a PMOS common-source stage with its source at
vdd, carries the same current down through Ld2 into x. The signal reaches the M2 gate through the
series coil Lc and a coupling capacitor, and a feedback resistor from the M2 drain to its gate
holds M2 saturated and sets the 50 ohm output. A constant-gm beta multiplier with start-up feeds a
base mirror and a 4-bit binary-weighted PMOS trim DAC, whose currents flow into Mref, two fingers
of M1 drawn as separate devices, which biases the M1 gate. A transmission-gate test mux brings that bias node to a pin.

```
             vdd ─┬────────────── Cd ── vss
                  │ source
  d1 ── Lc ── Cc ─┼── g2 ── M2 (PMOS)
                  │         drain ── d2 ──┬── Cout ── rfout
                  └── Rf ─────────────────┤
                                          Ld2
                                          x ── Cx ── vss
                                          Ld1 (damped by Rd)
  rfin ── Cin ── Lg ── g1 ── M1 (NMOS) ── d1
                       │      source ── Ls ── vss
           vbn ── Rb ──┘

  lna_bias: beta multiplier, start-up, enable ── vbp ──► lna_dac (trim[3:0]) ─┐
            base mirror ─────────────────────────────────────────────────────┴──► Mref ── vbn
  lna_mux:  vbn ── transmission gate (atest_en) ── atest
```

## Results

The figures below come from `signoff run signoff/lna.toml` on 2026-12-24, on the schematic with
wire-load estimates (the bench named in the last column). The code is chosen at 27 C and 1.2 V
for each process corner and sample, then held. The rows that the specification sets on extracted
transistors are still judged on the schematic, because the core is not drawn yet, and no figure
comes from the model yet.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| gain at 4 GHz after trim (3 corners by 20 samples) | 13 to 15 dB | 13.83 dB (13.83 to 14.15) | fast_hot sample 18 | trim, schematic |
| gain at code 8 before trim (reported) | none | 13.69 to 15.64 dB | | trim, schematic |
| lowest S21, 3.1 to 4.8 GHz, code held | at least 10 dB | 11.56 dB | slow_cold | held, schematic |
| highest noise figure, 3.1 to 4.8 GHz | at most 5 dB | 3.78 dB (2.74 at fast_cold) | slow_hot | held, schematic |
| highest S11, 3.1 to 4.8 GHz | at most -6 dB | -9.73 dB | slow_hot | held, schematic |
| lowest Rollett K, 0.1 to 20 GHz | above 1 | 2.16 | fast_hot | held, schematic |
| highest abs(delta), 0.1 to 20 GHz | below 1 | 0.976 | slow_hot | held, schematic |
| supply power, trimmed code | at most 10 mW | 4.35 mW | typical | held, schematic |
| highest S22, 3.1 to 4.8 GHz (stretch) | at most -8 dB | -9.21 dB | slow_hot | held, schematic |
| input P1dB at 4 GHz | at least -29 dBm | -20.0 dBm | slow_cold | p1db, schematic |
| whole macro from power-up, 4 GHz tone gain | 13 to 15 dB at typical | 13.94 dB | typical | whole, schematic |
| the same at every corner | at least 10 dB | 13.31 dB | slow_cold | whole, schematic |
| stack current 10 us after each start event | at least 1 mA | 2.50 mA | slow_cold | startup, schematic |
| output 5 to 15 ns after the kick | at most -40 dB | -73.5 dB | slow_hot | whole, schematic |
| supply current with en low | at most 5 uA | 2.46 uA | fast_hot | startup, schematic |
| start-up kick device once settled | at most -100 mV | -189 mV | fast_hot | startup, schematic |
| bias branches at code 8 | at most 300 uA | 176 uA | typical | startup, schematic |
| test mux on-resistance | at most 10 kohm | 3.66 kohm | slow_cold | atest, schematic |
| atest against vbn | at most 5 mV | 2.62 mV | slow_cold | atest, schematic |
| gain change with the mux on | at most 0.2 dB | 0.02 dB | slow_cold | atest, schematic |
| M1 drain-source voltage over its saturation voltage, held code | at least 0.15 V | 0.246 V | slow_hot | held, schematic |
| the same at code 15 | at least 0.10 V | 0.178 V | slow_hot | held, schematic |
| real part into the M1 gate, Lg lossless, code 15 | at least 0 ohm | 0.61 ohm | slow_cold | gate, schematic |
| turn-on time from en to the 4 GHz gain within 0.2 dB | at most 1 us | 0.25 us | slow_hot | turn_on, schematic |
| model against transistors at 4 GHz | at most 1 dB | not built | | |
| IIP3 at 4 GHz (stretch) | at least -16 dBm | not built | | |

Misses and parts not built yet are listed in signoff/pending, which CI prints. The operating
point of M1 and M2 at each corner is in the design notes, and the crossings of the ranges and
the trim reach over 60 samples are recorded in runs/.

## Pins

| pin | direction | function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC blocked on chip |
| rfout | output | RF output, 50 ohm, DC blocked on chip |
| vdd, vss | supply | 1.14 to 1.26 V |
| en | input | 1 turns the stack and bias on |
| trim[3:0] | input | stack current code, binary, 8 is midscale (trim0 to trim3 in SPICE) |
| atest_en | input | 1 connects vbn to atest |
| atest | analog output | bias node for the tester |

## Using it

The tools needed are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Python 3 and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from signoff is
signed off; `SIGNOFF OPEN` means every failure is on the pending list.

The main job at typical (netlists, then the whole and held benches, printing their results):

    make typical

The tests (netlists, the unit tests of the trim procedure and the measurements, and a whole
sign-off run of each configuration in signoff/ in turn, with the pending list printed at the end):

    make test

`make codes` sweeps all 16 trim codes for 20 mismatch samples at typical and 60 at each process
end (slow_cold and fast_hot, at 27 C and 1.2 V), where every sample must reach 14 dB. It runs
outside CI and records its figures in runs/.

`make crossings` runs the held, whole and startup benches at the crossings of the ranges: sf and fs
MOS at 1.14 V at both temperature ends, ss MOS with bcs passives and ff MOS with wcs passives
(each at 105 C and its own supply), ff at 105 C and 1.14 V, and ss at 105 C and 1.26 V. The
crossings are the corners of crossings/lna_crossings.toml, which includes signoff/lna.toml and
stays outside signoff/ so that CI does not run it. It takes about five minutes on two cores and
records every figure in runs/, failures too.

## Files

| path | holds |
|---|---|
| xschem/ | leaf schematics lna_amp, lna_bias, lna_dac, lna_mux, each edited in xschem as its own source |
| cells/ | hand-written SPICE: lna_core, lna_top, the coil model and the wire-load estimates |
| trim/ | the production trim procedure and its ngspice measurement |
| benches/ | the testbenches that signoff runs |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| crossings/ | the configuration of the crossings run outside CI |
| tests/ | unit tests; tests/cases holds the inputs we wrote; tests/faults holds the planted faults |
| doc/ | design notes and the design review |
| runs/ | figures recorded by `make codes` and `make crossings` |
