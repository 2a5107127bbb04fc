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

- 13 to 15 dB of S21 at 4 GHz after trim at 27 C and 1.2 V over process and mismatch; held over
  1.14 to 1.26 V and -40 to 105 C at the process ends, 13.35 to 14.52 dB over 20 samples
- Noise figure 3.8 dB or less from 3.1 to 4.8 GHz at every corner
- S11 below -12 dB and S22 below -8 dB across the band, unconditionally stable from 0.1 to
  20 GHz, also with coils of twice the model's Q
- 5.4 mW at typical (4.3 mA from 1.2 V), 3.4 uA or less with en low
- 4-bit binary trim of the stack current, steps of 0.64 dB or less
- Turn-on to within 0.2 dB of the settled gain in 0.25 us or less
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
     - 1 turns the bias and the stack on; 0 leaves 3.4 uA or less
   * - trim[3:0]
     - static input
     - stack current code, binary, bit 0 is one unit, 8 is midscale
   * - atest_en
     - static input
     - 1 connects the bias node vbn to atest
   * - atest
     - analog output
     - vbn through the test mux, for a tester of 1 Mohm and 50 pF
   * - band
     - static input
     - 0 selects the low band (rfin to rfout), 1 the high band (rfin_hb to rfout_hb); the
       unselected path's stack is off and its M2 gate clamped to vdd
   * - rfin_hb
     - RF input
     - high band's 50 ohm input, DC blocked on chip; sees its own 100 fF pad
   * - rfout_hb
     - RF output
     - high band's 50 ohm output, DC blocked on chip
   * - lg_a, g1, src, d1, ld1_b, ld2_a, lc_b, d2
     - coil terminals
     - the five external coils (below)
   * - x, g2
     - probe points
     - the stack's mid node and the M2 gate, labelled for probing; nothing is connected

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
cells/lna_top.spice, and the drawn core's wire resistance of cells/lna_core_res.spice. The macro
stays stable with coils of higher Q: with every coil at a Q of 20 the lowest K from 0.1 to 20 GHz
is 1.39 (slow_cold) and abs(delta) 0.941 at most (lowloss bench, a row of its own in the
sign-off). With a pi model of every coil (10 fF across it, 30 fF at each end into a 500 ohm
substrate, Q 10) the 4 GHz gain at code 8 falls by about 1.0 dB. The trim then picks code 15 at
typical (14.01 dB) and code 11 at the fast corners (14.61 dB at code 15), and at the slow corners
it runs out of codes: code 15 gives 13.43 dB, inside the 13 to 15 dB window but under the 14 dB
target. K is then 2.37 or more, the lowest in-band S21 11.50 dB (slow_hot), the highest noise
figure 3.60 dB at typical and 4.35 dB at slow_hot, and S22 -8.74 dB at typical and -8.05 dB at
fast_hot (``make coils`` of 2026-12-25 at the five corners, extracted, runs/coils_CORNER.csv).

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
     - d1 to ld1_b
     - 3.28 nH
     - first-stage load, damped by Rd and returned to x through Rx1 inside the core
   * - Ld2
     - ld2_a to d2
     - 1.9 nH
     - second-stage load, returned to x through Rx2, carries the stack current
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
names another run, a figure comes from ``signoff run signoff/lna.toml`` in a clean-clone run of
.ci/run on 2026-12-24, from the bench named there.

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
     - 13.87
     - 14.03
     - 14.13
     - dB
     - extracted, trim (typ is the mean of the typical samples)
   * - S21 at 4 GHz at code 8, before trim, same samples
     - 12.33
     - 13.51
     - 14.65
     - dB
     - extracted, trim
   * - S21 at 4 GHz, code held, corner's supply and temperature
     - 13.62
     - 14.05
     - 14.36
     - dB
     - extracted, held
   * - lowest S21 from 3.1 to 4.8 GHz
     - 12.50
     - 12.84
     - 13.12
     - dB
     - extracted, held
   * - S21 ripple about its 4 GHz value, 3.1 to 4.8 GHz
     - 1.12
     - 1.22
     - 1.31
     - dB
     - extracted, held
   * - S21 at 2.45 GHz (out of band)
     - 9.92
     - 10.44
     - 10.60
     - dB
     - extracted, held
   * - S21 at 5.5 GHz (out of band)
     - 10.87
     - 11.10
     - 11.30
     - dB
     - extracted, held
   * - highest noise figure from 3.1 to 4.8 GHz
     - 2.69
     - 3.20
     - 3.77
     - dB
     - extracted, held
   * - noise figure at 4 GHz
     - 2.40
     - 2.89
     - 3.42
     - dB
     - extracted, model bench
   * - highest S11 from 3.1 to 4.8 GHz
     - -16.21
     - -14.78
     - -13.01
     - dB
     - extracted, held
   * - highest S22 from 3.1 to 4.8 GHz
     - -9.27
     - -9.12
     - -8.64
     - dB
     - extracted, held
   * - lowest Rollett K, 0.1 to 20 GHz
     - 1.90
     - 1.92
     - 2.01
     -
     - extracted, held
   * - input P1dB at 4 GHz
     - -18.88
     - -17.42
     - -16.88
     - dBm
     - extracted, p1db (slow corners only); typ from ``make curves`` of 2026-12-25
   * - input IIP3 at 4 GHz, two tones 50 MHz apart
     - -9.69
     - -7.90
     - -7.19
     - dBm
     - model, model bench; the transistors give -7.53 dBm at typical at -30 dBm a tone
       (``make twotone`` of 2026-12-25, extracted)
   * - supply power at the trimmed code
     - 3.89
     - 5.37
     - 7.40
     - mW
     - extracted, held
   * - supply power at code 15
     - 4.20
     - 6.48
     - 10.03
     - mW
     - extracted, held
   * - stack current at the trimmed code
     - 3.25
     - 4.28
     - 5.63
     - mA
     - extracted, held
   * - supply current with en low
     - 0.10
     - 0.17
     - 3.40
     - uA
     - extracted, startup
   * - bias branches and mux at code 8
     - 127
     - 178
     - 253
     - uA
     - extracted, startup
   * - turn-on, en rising to the gain within 0.2 dB of settled
     - 0.13
     - 0.23
     - 0.25
     - us
     - extracted, turn_on
   * - largest gain step between neighbouring codes
     - 0.49
     - 0.56
     - 0.63
     - dB
     - model, model bench; ``make codes`` gives 0.64 dB at worst over 140 samples (extracted)
   * - test mux on-resistance at the vbn level
     - 0.18
     - 0.44
     - 3.55
     - kohm
     - extracted, atest
   * - atest against vbn, tester attached
     - 0.30
     - 0.53
     - 2.56
     - mV
     - extracted, atest
   * - atest settling to within 1 mV after atest_en rises, tester attached
     - 0.20
     - 0.39
     - 1.19
     - us
     - extracted, atest
   * - change of the 4 GHz gain with the mux on
     - 0.005
     - 0.013
     - 0.025
     - dB
     - extracted, atest

Held over supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` (2026-12-25, extracted core) ran the held bench on 30 mismatch samples at each
process end (ss MOS with worst-case passives, ff MOS with best-case passives), ten for each of its
own seeds 101, 102 and 103, apart from the sign-off's draws. Each sample was trimmed at 27 C and
1.2 V and then held at 1.14 and 1.26 V, at -40 and at 105 C. Over those 240 parts and conditions
the 4 GHz gain lies within 13.33 to 14.49 dB (mean 13.94 and 13.95 dB, standard deviation 0.34 and
0.32 dB at the slow and the fast end), the lowest in-band S21 is 12.09 dB and the highest noise
figure 3.88 dB. With its code held one part's gain moves by at most 0.95 dB over supply and
temperature, 0.81 dB on average, most of it with the supply: it rises by about 0.6 dB from 1.14
to 1.26 V. In this draw the trim's window of 13 to 15 dB holds with 0.33 dB of margin below and
0.51 dB above. Read as a normal spread, the mean less three standard deviations is 12.92 dB at the
slow end and 12.99 dB at the fast end, at the window's lower edge, so the draw does not show the
window held beyond three standard deviations. The typical process was not run in this way. The figures are those of runs/mismatch_summary.txt, which benches/mismatch_summary.tcl writes
from runs/mismatch_held_CORNER.csv.

Out of band
~~~~~~~~~~~

With the code trimmed at 27 C and 1.2 V and held, a blocker at 2.44 GHz takes 1 dB off the gain
of a -50 dBm tone at 4 GHz at -20.7 dBm of available power at typical and -22.3 dBm at slow_cold,
below the in-band P1dB. A blocker at 5.5 GHz does so at -15.7 and -16.6 dBm. S21 is 10.4 and
10.6 dB at 2.45 GHz and 11.1 and 10.9 dB at 5.5 GHz (``make blockers`` of 2026-12-25,
extracted, runs/blockers_CORNER.csv).

ESD option
~~~~~~~~~~

The macro has no ESD protection of its own. With the kit's 2 kV diode pair (diodevdd_2kv and
diodevss_2kv, 55 fF at 4 GHz at typical) at rfin and rfout and the trim rerun with it, the
highest in-band S11 rises from -14.78 to -14.16 dB at typical and from -13.01 to -12.22 dB at
slow_hot, where the trim picks code 12 in place of 13. The highest noise figure moves by 0.03 dB
or less (3.19 dB at typical, 3.79 dB at slow_hot), and the lowest in-band S21 is 12.79 and
12.29 dB (``make esd`` of 2026-12-25, extracted, against the held figures above).

Touchstone files
~~~~~~~~~~~~~~~~

``make touchstone`` writes lna_top_CORNER.s2p for each of the five corners into
build/touchstone/. The files are not kept in the project. Each holds the macro's S-parameters
from 0.1 to 20 GHz (100 MHz steps, 10 MHz from 3.1 to 4.8 GHz) in magnitude and angle for 50 ohm,
at the code trimmed at 27 C and 1.2 V and held, with the Touchstone 1 noise block at the same
frequencies: NFmin in dB, the optimum source reflection and Rn normalised to 50 ohm, all for a
290 K source. The bench reads each file back and checks NFmin against the .noise figure at
50 ohm. At 4 GHz (``make touchstone`` of 2026-12-25, extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - NFmin (dB)
     - NF at 50 ohm (dB)
     - abs(optimum reflection)
     - Rn (ohm)
   * - typical
     - 10
     - 2.84
     - 2.89
     - 0.135
     - 20.5
   * - slow_cold
     - 13
     - 2.36
     - 2.40
     - 0.120
     - 15.6
   * - slow_hot
     - 13
     - 3.37
     - 3.42
     - 0.125
     - 25.4
   * - fast_cold
     - 7
     - 2.39
     - 2.44
     - 0.138
     - 16.5
   * - fast_hot
     - 7
     - 3.34
     - 3.42
     - 0.149
     - 26.5

The plots below are drawn by ``make datasheet`` from the curves that ``make curves`` recorded in
runs/curves on 2026-12-25 (held at the five corners, p1db and turn_on at typical, extracted
core) and from ``make codes`` (extracted core, 2026-12-25).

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

The slope and the reach are those of ``make codes`` on the extracted core. Over 20 samples at each
of the three process corners the trimmed gain lies within 13.86 to 14.11 dB, with three or four
measurements a part (four on most).

A part that cannot be trimmed into the window is failed, and no code is reported for it. Every
error is a ``TrimError``:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - error
     - raised when
   * - ``OutOfReachError``
     - the gain at code 8 puts 14.0 dB beyond the reach plus tolerance
   * - ``SlopeError``
     - the gain falls as the code rises: a fall of more than half a nominal step (0.125 dB)
       from any lower measured code to a higher one, which a falling part meets at its second
       measurement
   * - ``FlatResponseError``
     - every step between the predicted code and its measured neighbours rises by less than a
       quarter of the slope (0.0625 dB), as with a dead DAC
   * - ``OutOfWindowError``
     - the best code gives less than 13.0 dB or more than 15.0 dB; the message names the code
       and its gain
   * - ``MeasurementError``
     - the measurement fails in any way (an absent or unreadable result file, no deck, no
       ngspice or any other exception, which is chained as the cause), or its gain is not a
       finite int or float (text is refused); the message names the code

The thresholds of ``SlopeError`` and ``FlatResponseError`` assume repeatable readings, since
each judges single readings. A reading error comparable to half a nominal step (0.125 dB in the
low band, 0.12 dB in the high band) can make either error refuse a healthy part, so each reading
must repeat well within that, averaged if needed.

Options that must be positive (the slope) or not negative (the reach and the tolerance), a
window whose ends are out of order or do not hold the target, and options that are not finite
are refused with ``ValueError`` before anything is measured.

Each band is trimmed on its own with ``trim_band(measure, band)``, where band is the band pin's
level (0 or 1) or the band's name ("low" or "high"), and measure(code, frequency) returns S21
at that frequency. The band sets the frequency, the slope and the reach from the band's own
``make codes`` sweep at typical:

.. list-table::
   :header-rows: 1

   * - band
     - frequency
     - slope
     - reach up, down from code 8
   * - 0 (low)
     - 4.0 GHz
     - 0.25 dB a step
     - 1.4, 2.95 dB
   * - 1 (high)
     - 7.0 GHz
     - 0.24 dB a step
     - 1.25, 2.97 dB

Any other band is refused with ``UnknownBandError`` (a ``TrimError``) before anything is
measured. The high band's figures come from ``signoff sim signoff/lna_hb.toml codes_hb --corner
typical`` on 2026-12-24 (extracted core, the high band's leaf from its schematic with wire-load
estimates), the mean of the two steps beside code 8 for the slope.

Worked example (fast process at 27 C and 1.2 V, nominal part, extracted core; the trim of the
model bench at fast_hot in ``signoff run signoff/lna.toml`` of 2026-12-24):

.. list-table::
   :header-rows: 1
   :widths: 10 70 20

   * - step
     - action
     - result
   * - 1
     - measure code 8; 14.0 dB lies within the reachable 10.55 to 16.90 dB
     - 14.50 dB
   * - 2
     - round(8 + (14.0 - 14.50) / 0.25) = round(6.02)
     - code 6
   * - 3
     - measure codes 6, 5 and 7
     - 13.96, 13.65 and 14.24 dB
   * - 4
     - nearest is code 6 (0.04 dB off); code 7 is the step toward 14.0 dB and is already
       measured, so the search stops; 13.96 dB lies within the window
     - code 6, 13.96 dB, four measurements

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
3.1, 4.0 and 4.8 GHz at codes 0, 8 and 15 and interpolated against the stack current, and applied
to every sample. Compression comes from a third-order term and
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
     - 0.008
     - 0.008
     - 0.044
     - dB
   * - largest magnitude of model minus transistor S21 at 3.1 and 4.8 GHz, codes 0, 8 and 15
     - 0.13
     - 0.18
     - 0.20
     - dB
   * - model P1dB against the p1db bench (slow_cold and slow_hot)
     - 0.26
     -
     - 0.36
     - dB
   * - model turn-on against the turn_on bench
     - -0.018
     - 0.015
     - 0.022
     - us

The model is 0.26 dB (slow_cold) and 0.36 dB (slow_hot) optimistic in P1dB against the p1db
bench's transient sweep of the transistors (-19.10 against -19.35 dBm, and -16.93 against
-17.29 dBm). The model and its testbench build lint-clean and pass in Icarus Verilog 13
(``iverilog -g2012``) and in Verilator 5 (``make model-verilator``), where the checks of x and z
on the logic inputs do not apply and are reported as not run.

``make linearity`` sweeps power and two-tone spacing on the model at every corner and records the
figures in runs/. The model has no memory, so its IIP3 does not depend on the spacing.

Layout
------

The core is 299.8 by 300 um, DRC and LVS clean in the kit's decks (``signoff run
signoff/lna_core.toml``). The amplifier runs along the bottom edge, where the coil terminals are
labelled on TopMetal2, so that the coils sit below the core. rfin leaves at the left edge and
rfout at the right edge, both on TopMetal2. The bias and the DAC lie above the amplifier, under
the MIM tiles of Cx and Cd. Rx1 and Rx2, the resistors that return Ld1 and Ld2 to x, lie beside
the x spine, and their coil ends ld1_b and ld2_a are labelled at the bottom edge with the other
coil terminals. trim[3:0], atest_en and atest leave at the top edge on Metal3 and en
at the left edge, vss on Metal4 at the left edge and vdd on Metal4 at the right edge. The picture is
made by ``make layout-png`` from the GDS that ``make gds`` draws.

.. image:: lna_core_layout.png

Test mode
---------

With atest_en high the test mux connects vbn, the gate bias of M1 through Mref, to atest. A tester
of 1 Mohm and 50 pF reads it within 2.57 mV of vbn at worst. The pin settles to within 1 mV in
1.17 us at slow_cold, where the mux is most resistive (3.59 kohm), so a reading should be taken no
sooner than 2 us after atest_en rises. The 4 GHz gain moves by 0.025 dB or less while the mux is
on once vbn has settled.

When atest_en rises with the tester at 0 V (its 50 pF discharged), the mux pulls vbn down while it
charges the tester, M1 turns off and the 4 GHz gain falls to -21.2 dB at typical and -20.6 dB at
slow_cold, where only feedthrough is left. It is back within 0.2 dB of its value before the mux
turned on 0.28 us after atest_en rises at typical and 0.56 us at slow_cold, read in 3 ns bursts
40 ns apart, so the slow_cold figure is good to about 0.1 us (atest bench, ``signoff sim`` of
2026-12-24, extracted). RF measurements should wait 1 us after test mode is entered. With atest_en low the mux is off and the pin is left to the tester.
