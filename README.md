# rebind-uwb: trimmed LNA macro for the UWB low band, with a switchable high band

rebind-uwb is a low-noise amplifier hard macro for the 3.1 to 4.8 GHz UWB low band on IHP SG13G2,
built from sg13_lv MOS at 1.2 V (1.14 to 1.26 V, -40 to 105 C). It is the receive front end of a
UWB ranging chip and gives 13 to 15 dB of gain at 4 GHz after a production trim. A second path
for 6.0 to 8.3 GHz (UWB channels 5 and 9), with its own RF pins, is selected by the band pin and
shares the bias, the trim DAC and the test mux. The high band's amplifier is simulated from its
schematic with wire-load estimates until it is drawn; its band switches are drawn in the core.

The amplifier is a complementary current-reuse stack. M1, an NMOS common-source stage with source
and gate coils, sets the input and noise match. Its drain feeds the internal node x through Ld1,
and x is held at AC ground by a MIM capacitor. M2, a PMOS common-source stage with its source at
vdd, carries the same current down through Ld2 into x. The signal reaches the M2 gate through the
series coil Lc and a coupling capacitor, and a feedback resistor from the M2 drain to its gate
holds M2 saturated and sets the 50 ohm output. Ld1 and Ld2 return to x through two small
resistors, Rx1 and Rx2, which damp both loads below the band, so the stack stays stable with
coils of less loss than the model's. A constant-gm beta multiplier with start-up feeds a
base mirror and a 4-bit binary-weighted PMOS trim DAC, whose currents flow into Mref, two fingers
of M1 drawn as separate devices, which biases the M1 gate. A transmission-gate test mux brings that bias node to a pin.

The high band's leaf, lna_amp_hb, repeats the stack with its own coils, scaled to 7 GHz and run
at about twice the low band's current density (M1_hb of 170 um at 5.0 mA at code 8 at typical,
29 against 14.5 uA/um). A small NMOS that copies M1_hb's bias from vbn_hb draws 1.1 to 1.4 % of
the stack from the M2_hb gate through Rf_hb, so g2 sits 0.13 to 0.20 V below d2 and M2_hb leaves
M1_hb its margin at slow_hot; it follows the code and turns off with the band. Two transmission-gate
band switches pass vbn to the selected path's gate resistor, vbn_lb or vbn_hb, and pull the other
to vss, which turns that stack off, and a PMOS in each path clamps the unselected path's M2 gate
to vdd, so the off path passes less than -20 dB. Each of vbn_lb and vbn_hb has a 2 pF MIM to vss after its
switch, so each gate resistor keeps its AC ground. In the high band the reference flows into only
one of Mref's two instances. The chip's register bank presents the selected band's trim code on
trim[3:0].

```
             vdd ─┬────────────── Cd ── vss
                  │ source
  d1 ── Lc ── Cc ─┼── g2 ── M2 (PMOS)
                  │         drain ── d2 ──┬── Cout ── rfout
                  └── Rf ─────────────────┤
                                          Ld2
                                          Rx2 (1.5 ohm)
                                          x ── Cx ── vss
                                          Rx1 (1.15 ohm)
                                          Ld1 (damped by Rd, d1 to x)
  rfin ── Cin ── Lg ── g1 ── M1 (NMOS) ── d1
                       │      source ── Ls ── vss
           vbn ── Rb ──┘

  lna_bias: beta multiplier, start-up, enable ── vbp ──► lna_dac (trim[3:0]) ─┐
            base mirror ─────────────────────────────────────────────────────┴──► Mref ── vbn
            (band = 1: one Mref instance)
            vbn ── band switch (band = 0) ── vbn_lb ── Rb, 2 pF to vss     (vss when band = 1)
            vbn ── band switch (band = 1) ── vbn_hb ── Rb_hb, 2 pF to vss  (vss when band = 0)
  lna_mux:  vbn ── transmission gate (atest_en) ── atest

  g2 ── clamp PMOS (gate band_n) ── vdd, so M2 is off when band = 1

  rfin_hb ── Cin_hb ── Lg_hb ── g1_hb ── M1_hb ... lna_amp_hb (the same stack at 7 GHz) ... rfout_hb
             g2_hb ── offset NMOS (gate vbn_hb) ── 1.1 kohm ── vss
             g2_hb ── clamp PMOS (gate band) ── vdd, so M2_hb is off when band = 0
```

## Results

The figures below come from one clean-clone run of .ci/run on 2026-12-24, which runs
`signoff run` on signoff/lna.toml, signoff/lna_core.toml and signoff/lna_hb.toml (the bench is
named in the last column). The low band's rows run on the drawn core after capacitance-only
extraction, with the wire resistance of its RF and stack paths from cells/lna_core_res.spice,
the coils and the pad lumped outside it; "extracted" marks those figures. The high band's
amplifier beside it is simulated from its schematic with wire-load estimates, so the sign-off
labels every row "measured on the schematic". The code is chosen at 27 C and 1.2 V for each
process corner and sample, then held. Figures marked "model" come from the real-number model on
parameters that the model bench fits to the extracted core at the same corner. The drawn core
itself is DRC and LVS clean, 299.8 by 300 um, and meets its own row (S21 at 4 GHz at code 15, at
least 14 dB: 14.09 dB at worst, slow_hot) in `signoff run signoff/lna_core.toml`. All three
configurations read SIGNOFF PASS.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| gain at 4 GHz after trim (3 corners by 20 samples) | 13 to 15 dB | 13.87 to 14.13 dB | fast_hot | trim, extracted |
| gain at code 8 before trim (reported) | none | 12.33 to 14.65 dB | | trim, extracted |
| lowest S21, 3.1 to 4.8 GHz, code held | at least 10 dB | 12.50 dB | slow_hot | held, extracted |
| highest noise figure, 3.1 to 4.8 GHz | at most 5 dB | 3.77 dB | slow_hot | held, extracted |
| highest S11, 3.1 to 4.8 GHz | at most -6 dB | -13.01 dB | slow_hot | held, extracted |
| lowest Rollett K, 0.1 to 20 GHz | above 1 | 1.90 | fast_hot | held, extracted |
| highest abs(delta), 0.1 to 20 GHz | below 1 | 0.948 | slow_cold | held, extracted |
| lowest K with every coil at Q 20 (our row) | above 1 | 1.44 | slow_cold | lowloss, extracted |
| highest abs(delta) with every coil at Q 20 (our row) | below 1 | 0.948 | slow_cold | lowloss, extracted |
| supply power, trimmed code | at most 10 mW | 5.37 mW | typical | held, extracted |
| highest S22, 3.1 to 4.8 GHz (stretch) | at most -8 dB | -8.64 dB | fast_hot | held, extracted |
| input P1dB at 4 GHz | at least -29 dBm | -18.9 dBm | slow_cold | p1db, extracted |
| whole macro from power-up, 4 GHz tone gain | 13 to 15 dB at typical | 13.99 dB | typical | whole, extracted |
| the same at every corner | at least 10 dB | 13.56 dB | slow_hot | whole, extracted |
| stack current 10 us after each start event | at least 1 mA | 2.60 mA | slow_cold | startup, extracted |
| output 5 to 15 ns after the kick | at most -40 dB | -78.0 dB | slow_hot | whole, extracted |
| supply current with en low | at most 5 uA | 3.40 uA | fast_hot | startup, extracted |
| start-up kick device once settled | at most -100 mV | -190 mV | fast_hot | startup, extracted |
| bias branches at code 8 | at most 300 uA | 178 uA | typical | startup, extracted |
| test mux on-resistance | at most 10 kohm | 3.55 kohm | slow_cold | atest, extracted |
| atest against vbn | at most 5 mV | 2.56 mV | slow_cold | atest, extracted |
| gain change with the mux on | at most 0.2 dB | 0.02 dB | slow_cold | atest, extracted |
| M1 drain-source voltage over its saturation voltage, held code | at least 0.15 V | 0.172 V | slow_hot | held, extracted |
| the same at code 15 | at least 0.10 V | 0.152 V | slow_hot | held, extracted |
| real part into the M1 gate, Lg lossless, code 15 | at least 0 ohm | 9.42 ohm | slow_cold | gate, extracted |
| turn-on time from en to the 4 GHz gain within 0.2 dB | at most 1 us | 0.25 us | slow_cold | turn_on, extracted |
| model against transistors, S21 at 4 GHz at the trimmed code | at most 1 dB | 0.048 dB | slow_cold | model, extracted |
| model against transistors at 3.1 and 4.8 GHz, codes 0, 8 and 15 | at most 0.5 dB | 0.052 dB | slow_hot | model, extracted |
| IIP3 at 4 GHz (stretch) | at least -16 dBm | -9.7 dBm | slow_cold | model |
| largest gain step between neighbouring codes | at most 1.0 dB | 0.63 dB | slow_cold | model |
| Touchstone file, NFmin less the 50 ohm noise figure | at most 0.001 dB | -0.050 dB | typical | touchstone, extracted |
| Touchstone file, 50 ohm noise figure rebuilt from its noise block | within 0.001 dB | 1.6e-6 dB | typical | touchstone, extracted |

The high band's rows (band = 1 unless the row says otherwise) come from the same run, in
signoff/lna_hb.toml. Their core is the extracted lna_core, and the high band's leaf is simulated
from its schematic with wire-load estimates ("schematic" in the last column).

| row (our own) | limit | worst figure | where | source |
|---|---|---|---|---|
| S21 at 7 GHz at the typical trim code (code 10) | 13 to 15 dB at typical | 13.91 dB | typical | hb_main, schematic |
| S21 at 7 GHz after trim (3 corners by 20 samples) | 13 to 15 dB | 13.91 to 14.10 dB | fast_hot | trim_hb, schematic |
| lowest S21, 6.0 to 8.3 GHz, code held | at least 10 dB | 12.14 dB | slow_hot | held_hb, schematic |
| highest noise figure, 6.0 to 8.3 GHz | at most 5 dB | 3.56 dB (2.99 at typical) | slow_hot | held_hb, schematic |
| highest S11, 6.0 to 8.3 GHz | at most -6 dB | -10.97 dB | slow_hot | held_hb, schematic |
| lowest Rollett K, 0.1 to 30 GHz | above 1 | 2.19 | typical | held_hb, schematic |
| highest abs(delta), 0.1 to 30 GHz | below 1 | 0.969 | slow_cold | held_hb, schematic |
| lowest K with every coil at Q 20 | above 1 | 1.53 | fast_cold | lowloss_hb, schematic |
| highest abs(delta) with every coil at Q 20 | below 1 | 0.969 | slow_cold | lowloss_hb, schematic |
| supply power at the held code | at most 10 mW | 9.73 mW (6.86 at typical) | fast_hot | held_hb, schematic |
| M1_hb drain-source voltage over its saturation voltage, held code | at least 0.15 V | 0.163 V | slow_hot | held_hb, schematic |
| the same at code 15 | at least 0.10 V | 0.144 V | slow_hot | held_hb, schematic |
| M2_hb source-drain voltage over its saturation voltage, code 15 | at least 0.10 V | 0.118 V | fast_hot | held_hb, schematic |
| the same at code 0 | at least 0.10 V | 0.171 V | fast_hot | held_hb, schematic |
| real part into the M1_hb gate, Lg_hb lossless, code 15 | at least 0 ohm | 3.32 ohm | slow_hot | gate_hb, schematic |
| input P1dB at 7 GHz | at least -29 dBm | -16.9 dBm | slow_cold | p1db_hb, schematic |
| stack current of the unselected path, either band | at most 5 uA | 1.45 uA | fast_hot | band, schematic |
| gain of the unselected path in its own band, low band | at most -20 dB | -22.61 dB | slow_hot | band, extracted |
| the same, high band | at most -20 dB | -20.53 dB | slow_hot | band, schematic |
| cross-band gain, rfin to rfout_hb and rfin_hb to rfout | at most -25 dB | -50.1 dB | fast_cold | band, schematic |
| band change to within 0.2 dB of settled gain, either way | at most 1 us | 0.24 us | slow_cold | band, schematic |
| stack current 10 us after each start event, band high | at least 1 mA | 3.32 mA | slow_cold | startup_hb, schematic |
| start-up kick device once settled, band high | at most -100 mV | -190 mV | fast_hot | startup_hb, schematic |
| supply current with en low, band high | at most 5 uA | 3.41 uA | fast_hot | startup_hb, schematic |
| test mux on-resistance at the higher vbn, band high | at most 10 kohm | 1.55 kohm | slow_cold | atest_hb, schematic |
| atest against vbn, and the 7 GHz gain change with the mux on | at most 5 mV, 0.2 dB | 1.55 mV, 0.029 dB | slow_cold | atest_hb, schematic |

With band = 0 and the high band's path in place every locked row of the low band above is met at
every corner.

Misses of the plan's budgets and parts not built yet are listed in signoff/pending, which CI
prints. The operating points of M1 and M2 and of M1_hb and M2_hb at each corner are in the
design notes, and the crossings of the ranges and the trim reach over 60 samples are recorded in
runs/. At one crossing (ss MOS with bcs passives at 105 C and 1.14 V) both bands miss M1's
margin, 0.131 and 0.084 V in the low band and 0.085 and 0.062 V in the high band against 0.15 V
at the held code and 0.10 V at code 15, which stand in signoff/pending.

Outside CI, on the extracted core with the high band's leaf from its schematic (the high band's
records of 2026-12-24; the low band's made again on 2026-12-25, with the same figures):

- `make mismatch`, 30 samples at each process end in each band (seeds 101, 102 and 103), each
  trimmed at 27 C and 1.2 V and held at 1.14 and 1.26 V, -40 and 105 C (runs/mismatch_summary.txt):
  the low band's 4 GHz gain lies within 13.33 to 14.49 dB and drifts at most 0.95 dB with its code
  held; the high band's 7 GHz gain lies within 13.33 to 14.40 dB and drifts at most 0.96 dB,
  against the plan's 1.0 dB. The lowest in-band S21 is 12.09 and 11.93 dB, the highest noise
  figure 3.88 and 3.64 dB.
- `make coils`, every coil as a pi model (10 fF across it, 30 fF at each end into a 500 ohm
  substrate, Q 10): the low band trims to code 15 at typical (14.01 dB) and at the slow corners,
  where code 15 gives 13.43 dB, and to code 11 at the fast corners; K is 2.37 or more and S22
  -8.05 dB at worst (fast_hot). The high band's 7 GHz gain at code 8 falls to 10.32 to 11.34 dB
  and code 15 gives 11.77 to 12.43 dB, so its trim refuses the part at every corner; this stands
  in signoff/pending.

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
| band | input | 0 selects the low band (rfin to rfout), 1 the high band (rfin_hb to rfout_hb) |
| rfin_hb | input | high-band RF input, 50 ohm, DC blocked on chip |
| rfout_hb | output | high-band RF output, 50 ohm, DC blocked on chip |

## Using it

The tools needed are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic,
KLayout, Icarus Verilog, Verilator 5, Python 3 and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from signoff is
signed off; `SIGNOFF OPEN` means every failure is on the pending list.

The drawn core's GDS (build/gds/lna_core.gds, from the layout scripts in layout/, never
committed) and the committed picture of it, doc/lna_core_layout.png:

    make gds
    make layout-png

The main job at typical (netlists and the GDS, then the whole and held benches on the extracted
core, printing their results):

    make typical

The tests (netlists and the GDS, the unit tests of the trim procedure, the measurements and the
model, and a whole sign-off run of each configuration in signoff/ in turn, with the pending list
printed at the end):

    make test

The test configurations are signoff/lna.toml (the specification's rows and the low band's own),
signoff/lna_hb.toml (the high band's rows, the band-switching rows and the band fault) and
signoff/lna_core.toml (the drawn core's DRC, LVS, its row and the layout fault).

`make codes` sweeps all 16 trim codes in each band (codes and codes_hb) for 20 mismatch samples at
typical and 60 at each process end (slow_cold and fast_hot, at 27 C and 1.2 V), where every
sample must reach 14 dB. It runs outside CI and records its figures in runs/.

`make crossings` runs the held, whole and startup benches of the low band and the held_hb,
lowloss_hb and startup_hb benches of the high band at the crossings of the ranges: sf and fs MOS
at 1.14 V at both temperature ends, ss MOS with bcs passives and ff MOS with wcs passives (each at
105 C and its own supply), ff at 105 C and 1.14 V, ss at 105 C and 1.26 V, and tt at 105 C and
1.14 V. The crossings are the corners of crossings/corners.toml, which each band's crossing
configuration (crossings/lna_crossings.toml, crossings/lna_hb_crossings.toml) includes with that
band's configuration; they stay outside signoff/ so that CI does not run them. It records every
figure in runs/, failures too.

`make mismatch` runs the held bench of each band with 10 samples for each of three seeds of its
own (101, 102 and 103, apart from CI's draws) at the four process-end corners, each at 1.14 and
1.26 V, and records the code, the gain at the band's centre, the lowest in-band S21, the highest
noise figure and the margins of M1 and M2 of every run in runs/ (mismatch_held_CORNER.csv and
mismatch_held_hb_CORNER.csv). It takes about an hour on five cores (JOBS sets the cores).
`make coils` runs the coils bench of each band (every coil as a pi model) at the five corners, and
`make touchstone` writes a two-port .s2p file with its noise block for each corner into
build/touchstone/, never committed. None of them runs in CI.

`make blockers` runs the blockers bench at typical and slow_cold (a 4 GHz tone against a blocker at
2.44 or 5.5 GHz) and `make esd` the held bench with the pad ring's 2 kV ESD diode pair at rfin and
rfout at typical and slow_hot. Both run outside CI and record their figures in runs/.

`make curves` runs the held bench at the five corners of signoff/lna.toml and the p1db and
turn_on benches at typical, one at a time, and records their curves in runs/curves. `make
datasheet` draws those curves and the trim code sweeps of `make codes` into doc/plots/, with
matplotlib in a virtual environment under build/. Neither runs in CI. The datasheet is
doc/datasheet.rst.

## Model

model/lna.sv is the real-number SystemVerilog model for chip simulation. Its rf_in is half the
open-circuit source voltage and its rf_out the voltage across a 50 ohm load, so rf_out / rf_in
is S21; the datasheet gives its port table. The model bench of signoff/lna.toml fits its
parameters at each corner from block simulations of the extracted core, runs the self-checking
testbench (model/lna_tb.sv, Icarus Verilog 13, `iverilog -g2012`) on them, and measures the model
with model/lna_measure.sv. The unit tests run the testbench on a hand-made parameter set in
tests/cases. The same three files build lint-clean in Verilator 5 (`verilator --binary -Wall
--no-sched-zero-delay`, as the Makefile runs it; Verilator 5.032 has no such option and needs none),
where x and z do not exist, so the testbench says that it skipped its checks of unknown pins.
`make model-verilator`, which CI runs, builds the testbench and the measuring top in build/ and
runs them on the hand-made parameters, and fails on any warning or testbench failure. `make
linearity` records the model's power and two-tone sweeps at every corner in runs/, and `make
twotone` a two-tone run of the transistors at typical to check the model's IIP3. Neither runs in
CI.

## Files

| path | holds |
|---|---|
| xschem/ | leaf schematics lna_amp, lna_bias, lna_dac, lna_mux and the high band's lna_amp_hb, each edited in xschem as its own source |
| cells/ | hand-written SPICE: lna_core, lna_top, the high band's path lna_hb with its wire-load estimates, and the coil model (Q, its frequency and a pi model's parasitics as parameters); lna_core_res.spice, the drawn core's wire resistance, written by layout/lna_core.tcl |
| layout/ | the Magic scripts that draw the core (lna_core.tcl, one script for each leaf and the drawing primitives), the writer of the wire resistance include, the EXTBlock step and the picture script |
| trim/ | the production trim procedure and its ngspice measurement |
| benches/ | the testbenches that signoff runs, and curves.py, which records their curves for the datasheet |
| signoff/ | the sign-off configurations of both bands and of the drawn core, the locked rows and the pending list |
| crossings/ | the corners of the crossings run outside CI, and each band's configuration for them |
| tests/ | unit tests; tests/cases holds the inputs we wrote, the model testbench's planted bugs among them; tests/faults holds the planted faults of the sign-off |
| model/ | the real-number model, its self-checking testbench, the measuring top and the linearity script |
| doc/ | the datasheet, design notes, the design review, the picture of the layout, and the datasheet plots (doc/plots/) with their generator plots.py |
| runs/ | figures recorded by `make codes`, `make crossings`, `make curves`, `make linearity`, `make twotone`, `make blockers`, `make esd`, `make mismatch` and `make coils` |
