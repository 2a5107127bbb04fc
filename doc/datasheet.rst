rebind-uwb LNA macro
====================

rebind-uwb is a trimmed low-noise amplifier hard macro for the 3.1 to 4.8 GHz UWB low band on
IHP SG13G2. It runs from 1.2 V on sg13_lv MOS and gives 13 to 15 dB of gain at 4 GHz after a
production trim, with a noise figure under 4 dB across the band and 50 ohm input and output
matches. The amplifier is a complementary current-reuse stack: an NMOS common-source stage with
inductive degeneration sets the input and noise match, and a PMOS common-source stage with
resistive feedback, carrying the same current, gives the second stage's gain and the output
match. A constant-gm bias and a 4-bit trim DAC set the stack current, and a test mux brings the
bias node to a pin.

Features
--------

- 13 to 15 dB of S21 at 4 GHz after trim, over process, mismatch, 1.14 to 1.26 V and -40 to
  105 C
- Noise figure 3.7 dB or less from 3.1 to 4.8 GHz at every corner
- S11 below -11 dB and S22 below -8 dB across the band, unconditionally stable from 0.1 to
  20 GHz
- 4.7 mW at typical (3.9 mA from 1.2 V), 2.5 uA or less with en low
- 4-bit binary trim of the stack current, steps of 0.63 dB or less
- Turn-on to within 0.2 dB of the settled gain in 0.27 us or less
- Test mux for the bias voltage, with a 1 Mohm and 50 pF tester attached
- Real-number SystemVerilog model with fitted parameters at every corner
- Core of 299.8 by 300 um, DRC and LVS clean; the five coils are placed outside it

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - pin
     - type
     - function
   * - rfin
     - RF input
     - 50 ohm input, DC blocked on chip; sees a 100 fF pad
   * - rfout
     - RF output
     - 50 ohm output, DC blocked on chip
   * - vdd
     - supply
     - 1.14 to 1.26 V
   * - vss
     - supply
     - ground
   * - en
     - static input
     - 1 turns the bias and the stack on; 0 leaves 2.5 uA or less
   * - trim[3:0]
     - static input
     - stack current code, binary, bit 0 is one unit, 8 is midscale
   * - atest_en
     - static input
     - 1 connects the bias node vbn to atest
   * - atest
     - analog output
     - vbn through the test mux, for a tester of 1 Mohm and 50 pF
   * - lg_a, g1, src, d1, x, lc_b, d2, g2
     - coil terminals
     - the five external coils (below)

The macro has no ESD protection of its own and no logic. The trim and enable pins are static
levels from the chip's own registers or pads, and the pad ring must provide the ESD path for
rfin, rfout and every other pin that leaves the chip.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply voltage
     - 1.14
     - 1.20
     - 1.26
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - C
   * - source and load impedance
     -
     - 50
     -
     - ohm
   * - static pin levels (en, trim, atest_en)
     - 0 or vdd
     -
     -
     -

The figures assume five coils with a Q of 10 at 4 GHz, connected at the coil terminals as in
cells/lna_top.spice, and the drawn core's wire resistance of cells/lna_core_res.spice.

.. list-table::
   :header-rows: 1
   :widths: 12 28 12 48

   * - coil
     - terminals
     - value
     - role
   * - Lg
     - lg_a to g1
     - 2.77 nH
     - gate coil, input match
   * - Ls
     - src to vss
     - 0.76 nH
     - source degeneration, sets the 50 ohm input
   * - Ld1
     - d1 to x
     - 3.28 nH
     - first-stage load, damped by Rd inside the core
   * - Ld2
     - x to d2
     - 1.9 nH
     - second-stage load, carries the stack current
   * - Lc
     - d1 to lc_b
     - 2.81 nH
     - series peaking into the M2 gate

Electrical characteristics
--------------------------

Minimum and maximum are taken over the five corners of the sign-off (typical; ss MOS with
worst-case passives at 1.14 V and -40 and 105 C; ff MOS with best-case passives at 1.26 V and
-40 and 105 C), and typical is the tt corner at 1.2 V and 27 C. The code is chosen by the trim
procedure at 27 C and 1.2 V and then held unless a row says otherwise. "Extracted" figures
simulate the drawn core after capacitance-only extraction, with the wire resistance of its RF and
stack paths and the coils and pad lumped outside it. "Model" figures come from the real-number
model on parameters fitted to the extracted core at the same corner. Unless the last column
names another run, a figure comes from ``signoff run signoff/lna.toml`` of 2026-12-24, from the
bench named there.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - parameter
     - min
     - typ
     - max
     - unit
     - source and bench
   * - S21 at 4 GHz after trim, 27 C and 1.2 V, 20 mismatch samples at each process corner
     - 13.83
     - 13.99
     - 14.14
     - dB
     - extracted, trim (typ is the mean of the typical samples)
   * - S21 at 4 GHz at code 8, before trim, same samples
     - 12.79
     - 14.23
     - 15.32
     - dB
     - extracted, trim
   * - S21 at 4 GHz, code held, corner's supply and temperature
     - 13.65
     - 14.02
     - 14.36
     - dB
     - extracted, held
   * - lowest S21 from 3.1 to 4.8 GHz
     - 12.37
     - 12.76
     - 13.07
     - dB
     - extracted, held
   * - S21 ripple about its 4 GHz value, 3.1 to 4.8 GHz
     - 1.22
     - 1.26
     - 1.31
     - dB
     - extracted, held
   * - S21 at 2.45 GHz (out of band)
     - 9.70
     - 10.10
     - 10.18
     - dB
     - extracted, held
   * - S21 at 5.5 GHz (out of band)
     - 10.74
     - 11.07
     - 11.30
     - dB
     - extracted, held
   * - highest noise figure from 3.1 to 4.8 GHz
     - 2.63
     - 3.11
     - 3.64
     - dB
     - extracted, held
   * - noise figure at 4 GHz
     - 2.34
     - 2.80
     - 3.31
     - dB
     - extracted, model bench
   * - highest S11 from 3.1 to 4.8 GHz
     - -13.63
     - -12.71
     - -11.46
     - dB
     - extracted, held
   * - highest S22 from 3.1 to 4.8 GHz
     - -8.60
     - -8.40
     - -8.08
     - dB
     - extracted, held
   * - lowest Rollett K, 0.1 to 20 GHz
     - 1.72
     - 1.76
     - 1.87
     -
     - extracted, held
   * - input P1dB at 4 GHz
     - -19.73
     - -18.2
     - -17.63
     - dBm
     - extracted, p1db (slow corners only); typ from ``make curves`` of 2026-12-24
   * - input IIP3 at 4 GHz, two tones 50 MHz apart
     - -10.10
     - -8.85
     - -8.09
     - dBm
     - model, model bench; the transistors give -8.36 dBm at typical (``make twotone`` of
       2026-12-24, extracted)
   * - supply power at the trimmed code
     - 3.40
     - 4.70
     - 6.37
     - mW
     - extracted, held
   * - supply power at code 15
     - 4.16
     - 6.51
     - 10.12
     - mW
     - extracted, held
   * - stack current at the trimmed code
     - 2.84
     - 3.75
     - 4.86
     - mA
     - extracted, held
   * - supply current with en low
     - 0.10
     - 0.16
     - 2.46
     - uA
     - extracted, startup
   * - bias branches and mux at code 8
     - 127
     - 178
     - 252
     - uA
     - extracted, startup
   * - turn-on, en rising to the gain within 0.2 dB of settled
     - 0.19
     - 0.21
     - 0.27
     - us
     - extracted, turn_on
   * - largest gain step between neighbouring codes
     - 0.50
     - 0.57
     - 0.63
     - dB
     - model, model bench; ``make codes`` gives 0.63 dB at worst over 140 samples (extracted)
   * - test mux on-resistance at the vbn level
     - 0.18
     - 0.44
     - 3.59
     - kohm
     - extracted, atest
   * - atest against vbn, tester attached
     - 0.30
     - 0.53
     - 2.57
     - mV
     - extracted, atest
   * - atest settling to within 1 mV after atest_en rises, tester attached
     - 0.27
     - 0.39
     - 1.17
     - us
     - extracted, atest
   * - change of the 4 GHz gain with the mux on
     - 0.005
     - 0.013
     - 0.025
     - dB
     - extracted, atest

The plots below are drawn by ``make datasheet`` from the curves that ``make curves`` recorded in
runs/curves on 2026-12-24 (held at the five corners, p1db and turn_on at typical, extracted
core) and from ``make codes`` (extracted core, 2026-12-24).

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/s22.png
.. image:: plots/noise_figure.png
.. image:: plots/trim_codes.png
.. image:: plots/p1db.png
.. image:: plots/turn_on.png

Trim
----

The gain at 4 GHz is trimmed once in production, at 27 C and 1.2 V, with the code written to the
chip's own registers or fuses and then held over supply and temperature. The procedure is
trim/lna_trim.py (``find_trim_code``). It is given a function that sets a code and returns the
measured S21 at 4 GHz in dB, and it works as follows:

1. Measure code 8. If the target of 14.0 dB lies more than the reach plus 1.0 dB of tolerance
   away (the reach is 1.4 dB up and 2.95 dB down from code 8), stop with ``OutOfReachError``:
   the part cannot be trimmed.
2. Predict the code from the slope of 0.25 dB a step,
   round(8 + (14.0 - gain at code 8) / 0.25), limited to 0 to 15.
3. Measure the predicted code and one code either side, and keep the code nearest 14.0 dB (the
   lower code on a tie, which draws less current).
4. While a neighbour of the best code in the direction of the target has not been measured, and
   fewer than seven measurements have been made, measure it and stop once it comes no closer.

A measurement that is missing, not a number or not finite stops the procedure with
``MeasurementError``. The slope and the reach are those of ``make codes`` on the extracted core.
Over 20 samples at each of the three process corners the trimmed gain lies within 13.83 to
14.14 dB, with three to five measurements a part (four on most).

Worked example (fast process at 27 C and 1.2 V, nominal part, extracted core; the trim of the
model bench at fast_hot in ``signoff run signoff/lna.toml`` of 2026-12-24):

.. list-table::
   :header-rows: 1
   :widths: 10 70 20

   * - step
     - action
     - result
   * - 1
     - measure code 8; 14.0 dB lies within the reachable 11.10 to 17.45 dB
     - 15.05 dB
   * - 2
     - round(8 + (14.0 - 15.05) / 0.25) = round(3.80)
     - code 4
   * - 3
     - measure codes 4, 3 and 5
     - 13.88, 13.51 and 14.21 dB
   * - 4
     - nearest is code 4 (0.12 dB off); code 5 is the step toward 14.0 dB and is already
       measured, so the search stops
     - code 4, 13.88 dB, four measurements

Model
-----

model/lna.sv is a real-number SystemVerilog model for chip simulation. Its parameters are fitted
by the model bench (benches/model.py) at each corner from block simulations of the extracted
core and written to that run's folder as lna_params.txt. The model reads them at time zero from
the file named by ``+lna_params=FILE``, and stops if the file or any parameter is missing.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - port
     - type
     - meaning
   * - rf_in
     - real input
     - half the open-circuit voltage of the 50 ohm source, which is the voltage at a matched
       input (V)
   * - rf_out
     - real output
     - voltage across a 50 ohm load (V); rf_out / rf_in is S21
   * - vdd
     - real input
     - supply (V); below half the fitted supply the macro is off, and more than 30 mV from it
       gives one warning
   * - en
     - logic input
     - 1 turns the macro on; x or z is taken as off, with a warning
   * - trim[3:0]
     - logic input
     - trim code; an x or z bit is taken as 0, with a warning
   * - atest_en
     - logic input
     - 1 connects vbn to atest; x or z leaves atest undriven (0 V), with a warning
   * - atest
     - real output
     - vbn at the code, settling with the mux and tester's time constant; 0 V with the mux off

A source of available power P drives rf_in with an amplitude of sqrt(2 x 50 ohm x P). Taking
rf_in as the full open-circuit voltage would read 6 dB too much gain. The model is memoryless:
its gain is read at the frequency F_CARRIER_HZ (4 GHz by default) from the band shape fitted at
3.1, 4.0 and 4.8 GHz, and applied to every sample. Compression comes from a third-order term and
a soft limit fitted to a power sweep of the transistors. Noise is off unless ``+lna_noise`` is
given, and then adds the amplifier's own input-referred density over 1.7 GHz with a fixed seed.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - model against transistors (model bench)
     - min
     - typ
     - max
     - unit
   * - magnitude of model minus transistor S21 at 4 GHz, trimmed code
     - 0.004
     - 0.044
     - 0.044
     - dB
   * - model P1dB against the transistors' short sweep
     - -0.52
     - -0.30
     - 0.05
     - dB
   * - model turn-on against the turn_on bench
     - -0.004
     - 0.012
     - 0.033
     - us

``make linearity`` sweeps power and two-tone spacing on the model at every corner and records the
figures in runs/. The model has no memory, so its IIP3 does not depend on the spacing.

Layout
------

The core is 299.8 by 300 um, DRC and LVS clean in the kit's decks (``signoff run
signoff/lna_core.toml``). The amplifier runs along the bottom edge, where the coil terminals are
labelled on TopMetal2, so that the coils sit below the core. rfin leaves at the left edge and
rfout at the right edge, both on TopMetal2. The bias and the DAC lie above the amplifier, under
the MIM tiles of Cx and Cd. trim[3:0], atest_en and atest leave at the top edge on Metal3 and en
at the left edge, vss on Metal4 at the left edge and vdd on Metal4 at the right edge. The picture is
made by ``make layout-png`` from the GDS that ``make gds`` draws.

.. image:: lna_core_layout.png

Test mode
---------

With atest_en high the test mux connects vbn, the gate bias of M1 through Mref, to atest. A tester
of 1 Mohm and 50 pF reads it within 2.57 mV of vbn at worst. The pin settles to within 1 mV in
1.17 us at slow_cold, where the mux is most resistive (3.59 kohm), so a reading should be taken no
sooner than 2 us after atest_en rises. The 4 GHz gain moves by 0.025 dB or less while the mux is
on. With atest_en low the mux is off and the pin is left to the tester.
