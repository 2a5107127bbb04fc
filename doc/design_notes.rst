Design notes
============

Each note is a failure met while designing, with its cause and the fix. The figures of the
first four sections are schematic. Those of the amplifier come from S-parameter sweeps of the
amplifier alone, with an ideal reference current in place of the bias (sizing runs that are not
kept), unless a signoff run is named. From the section on the drawn core on, each figure says
whether it comes from the extracted core or the schematic.

Amplifier
---------

- **Rollett K near zero at 2 GHz.** The first cut (M1 of 360 um, Ld1 of 3 nH with a 250 ohm
  damping resistor) had S11 above 0 dB at 2.1 GHz and K of 0.1 in an S-parameter sweep at
  typical. Cause: with no cascode, Cgd of M1 sees the inductive d1 load below its resonance, and
  the series negative resistance this gives the gate (about Cgd gm Ld1 / C^2) cancelled the 50 ohm
  from source degeneration. Fix: a 150 um M1 with a 0.3 pF gate-source MIM (less Cgd for the same
  input capacitance) and a 326 ohm resistor across Ld1.
- **K below 1 at fast_hot after the damping was set at typical.** With the damping resistor at
  about 530 ohm, ``signoff sim signoff/lna.toml held --corner fast_hot`` gave K of 0.89 at the
  trimmed code, because the fast, hot corner draws about 1.7 times the current and gm of M1
  rises with it. Fix: the resistor was cut to 326 ohm (w 5 um, l 6 um), which gave K of 1.17 there.
  The gain this cost was bought back with stack current, so code 8 draws 3.9 mA at typical
  instead of the 3.5 mA of the plan.
- **Gain tilt across the band.** Sizing for the 4 GHz gain alone left S21 falling from 16 dB at
  3.1 GHz to 11 dB at 4.8 GHz. The d1 tank, the Lc peaking into the M2 gate and the input match
  were then tuned together against the lowest in-band S21. The ripple is still about 3.5 dB at
  typical, against a budget of 1 dB.
- **Coil resistance over its budget.** Ld1, Ld2 and Ls together are 8.0 nH, which is 20 ohm at
  Q = 10, against a budget of 15 ohm. Smaller load coils lost more gain than the headroom it
  would win, so the headroom at slow_hot must be checked when the corners are closed.
- **Gain at code 8 fell by 1.3 dB with the wire loads.** Adding the wire-load include (20 fF on
  g1, d1, g2 and d2, 5 ohm in the gate path) took the first cut from 13.7 to 12.4 dB and its noise
  figure up by 0.5 dB. The sizes were tuned again with the include in place.

Bias, DAC and mux
-----------------

- **Branch current too high.** The first beta multiplier (NMOS 1u/2u, 40-square resistor) ran
  18 uA per branch and 306 uA in Mref. NMOS of 1u/1u in moderate inversion and a longer
  resistor fixed it; a wider NMOS would have pushed the pair into weak inversion, where the current
  no longer follows 1/(mu R^2).
- **DAC switch drop.** A 1 um series switch dropped 0.12 V at slow_cold. A 2 um switch drops
  80 mV and keeps the unit drains nearer the base mirror's, which has no switch.
- **Test mux too resistive.** A 1 um NMOS gave 16 kohm at a vbn of 0.5 V at slow_cold, because
  the PMOS hardly conducts there from 1.14 V. The NMOS is now 4 um and the PMOS 8 um.
- **Mirror ratio against M1.** A one-finger Mref of 10 um against a 16-finger M1 would have
  needed 220 uA of reference current. M1 is drawn with 5 um fingers, and Mref is one of them.

Corners, margins and trim
-------------------------

These notes come from the repair of the first cut at the corners. Figures marked "sizing run"
come from sweeps of the whole macro schematic with its wire loads, at the five corners with the
code each process would pick, run outside the project and not kept; every other figure names its
``signoff`` run, on the schematic.

- **M1 at the edge of triode at slow_hot.** ``signoff sim signoff/lna.toml held --corner
  slow_hot`` on the first cut gave M1 a drain-source voltage of 0.256 V against a saturation
  voltage of 0.233 V at code 13, and -0.001 V of margin at code 15. M2 (130 um) took 0.79 V as a
  diode at DC, the coils and supply dropped about 0.1 V at 5 mA, and the constant-gm bias raises
  the stack current when hot. Fix: M2 widened to 230 um, M1 to 270 um (54 fingers) at a lower
  overdrive with only a 76 fF gate-source MIM, and the stack held near 3.5 mA at the code picked
  at typical. The margin is now a row of our own, measured from the nets d1 and src and a
  one-device deck of the kit's NMOS at M1's size and measured bias.
- **A wider M2 made K negative.** In a sizing run at fast_hot, M2 at 300 um took K from 1.18 to
  -0.17, and the gain peaked near 2 GHz. Both loads return through x, and Cx of 9.6 pF (80 um)
  left enough impedance there to close a loop from d2 through Ld2 and Ld1 back to d1. With Cx at
  38 pF the same sizing run gave K of 1.58. Fix: Cx is 43 pF (170 um square).
- **Rb of 10 kohm hid a negative gate conductance.** With Rb at 10.4 kohm (for noise) the real
  part looking into the M1 gate, Lg lossless and the gate-path estimate left out, fell to
  -4.2 ohm near 1.5 GHz at slow_hot, and K with Lg lossless was 0.28 (sizing runs). Only the
  loss of the Lg model kept K above 1. Fix: Rb is 3.9 kohm, whose conductance keeps that real part
  positive. The gate bench now measures it at code 15 at every corner (0.61 ohm at slow_cold in the
  signoff run of the operating points below), and the noise figure rose by about 0.1 dB.
- **Trim spread from the bias.** Over 40 ss samples at 27 C (sizing runs) the code-8 gain spread
  by 0.333 dB (sigma). The kit draws Vth from the area and also an absolute L and W error for each
  instance, so small and short devices dominate. The 1u/1u beta-multiplier NMOS were the largest
  share: 4u/4u gave 0.273 dB, and Mref as two separate 5 um instances with DAC units of twice the
  width gave 0.237 dB. Fix: the pair is 16u/4u, Mref two instances, the units 4u/1u.
- **Trim reach at ss.** The first cut had no reach left at ss (13.79 dB at code 15 on the slowest
  of 60 samples, in the design review of the first cut). With the bias above and the stack centred higher, ``make codes`` gives at least
  14.94 dB at code 15 on every ss sample and at most 13.19 dB at code 0 on every ff sample, with
  steps of at most 0.61 dB (0.28 dB from code 8 up).
- **Start-up kick held on at slow_cold.** After the bias resize the branch current fell to about
  3 uA at slow_cold and ngate settled at 0.39 V, where the 1 um release device could not pull
  start below the pull-up: kick_release read +389 mV in ``signoff run signoff/lna.toml``. A 4 um
  device fixed that, but once the pair ran near weak inversion ngate settled at only 0.19 to 0.32 V
  and the kick stayed on at typical too, adding current that a sizing run then read as extra gain
  at the cold corners. Fix: the release device senses vbn, which rises only once Mref carries
  current. The kick device's gate-source voltage is now -189 mV or lower at every corner.
- **Gain drift over temperature.** With rppd alone in the beta multiplier the gain at 4 GHz rose
  by 1.3 dB from slow_cold to slow_hot at the same code, and the lowest in-band S21 sat at
  11.09 dB at slow_cold (``signoff run``). Fix: two fifths of the resistor is rsil, whose
  positive temperature coefficient holds the stack current down when hot. The same code now gives
  13.37 dB at slow_cold and 13.71 dB at slow_hot (held, in the signoff run of the operating points
  below).
- **Bench read a measure line as a value.** The first bias-point deck of the held bench took the
  line that ``meas`` prints (``power_w = 5.699687e-03 from= ...``) for its own echo and stopped
  on it. The reader now takes only lines of exactly ``name = number`` and refuses a value that
  is not a finite number, with unit tests for both.
- **Test mux too resistive at a higher vbn.** The resized bias puts vbn near 0.6 V at slow_cold,
  where the PMOS of the transmission gate hardly conducts, and atest_vbn_error read 5.07 mV against
  5 mV. Fix: the gate is twice as wide (8 um NMOS, 16 um PMOS).

Drawn core
----------

The core is drawn by layout/lna_core.tcl, which sources one script for each leaf
(lna_amp.tcl, lna_bias.tcl, lna_dac.tcl) and places them: the amplifier along the bottom edge,
where the coils attach, and the bias and the DAC above it with a channel between them. The DAC
leaf also holds the base mirror and the test mux, so that the base units and the DAC units form
one common-centroid array. The six Cx tiles and four Cd tiles lie over the bias and the DAC,
whose own wiring stays on Metal3 and below there, and their vss bottom plates shield the leaves.
The core is 299.8 by 300 um, DRC and LVS clean (``signoff run signoff/lna_core.toml``). The
figures of the notes below come from ``signoff sim signoff/lna.toml BENCH --corner CORNER`` on
the extracted core, one bench at one corner, unless the note names another run.

- **Resistors not recognised by LVS.** Magic wrote no EXTBlock layer (111/0) over the rppd
  bodies, and the sign-off's extraction, which reads the GDS, then found no resistor. Fix: layout/extblock.py adds it over
  every poly resistor body after Magic writes the GDS, as part of ``make gds``.
- **Resistor rings against EXTBlock.** The generators' own tie rings around RS and RSIL sat
  0.31 um from the EXTBlock, which failed EXTB.c, and RSIL's end vias left Metal2 pieces under the
  minimum area. Fix: the two share one tie ring drawn 0.6 um clear, and RSIL has no end vias.
- **Extraction that never ended.** An early DAC draft had two Metal1 pieces 0.05 um apart.
  Magic's extraction gave them an infinite coupling capacitance and ext2spice ran for over
  13 minutes at full load until it was stopped, so the sign-off's LVS hung with it. Fix: the gap
  was closed. A stalled extraction is the first sign of such a gap.
- **MIM tiles too large and too close.** The kit allows at most 5625 um2 in one MIM, so Cx is
  six tiles of 69.4 um and Cd four tiles of 56 um, in the schematic as well. Abutting tiles left
  their TopMetal1 pads 1.6 um apart, under the 1.64 um TopMetal1 space. Fix: one TopMetal1 sheet
  over each group of tiles of one net.
- **Straps past the core's edge.** The first core script drew its TopMetal1 straps with the
  path primitive, which extends a wire by half its width beyond each end, and the core's box
  grew to -9.5 to 309.8 um. Fix: straps that end at an edge or a tile are drawn as rectangles.
- **M2's side deck off by 3 %.** On the extracted core the held bench rebuilt M2 at 3.78 mA
  against a stack of 3.66 mA, because the supply strap (0.94 ohm) drops 3.4 mV before M2's
  source. Fix: the bench reads M2's source on the core side of that strap.
- **K near 1 below the band.** The extracted core at typical gave K of 1.076 at 1.6 GHz
  (``signoff sim signoff/lna.toml held``), and 1.022 at slow_cold, where the schematic gave 2.14
  at 4.6 GHz and above 4 at 1.6 GHz. At 1.6 GHz S11 rose from 0.974 to 0.986 and S12 S21 by
  4 dB. M1 is simulated finger by finger with less gate resistance, the gate path is now
  0.83 ohm in place of the 5 ohm estimate, the wiring adds 10 fF from d1 to g1, and the trim picks
  a code three steps higher to recover the 4 GHz gain. Fix: Rb from 3.9 to 2.6 kohm, which
  damps the input below the band (K of 1.62 or more at every corner).
- **Gate real part negative again.** With Rb at 2.6 kohm the gate bench gave -0.96 ohm near
  1.8 GHz at slow_cold and -0.30 ohm at slow_hot on the extracted core. Fix: Rb is 1.8 kohm,
  which gives 1.34 ohm at slow_cold and costs 0.11 dB of noise figure at slow_hot (3.57 to
  3.68 dB, held, extracted). The bench drives the gate past the gate path's 0.83 ohm, as its row
  says, so that resistance is no part of the margin.
- **Output match lost.** The extracted core gave S22 of -6.8 to -7.3 dB against -9.85 dB on the
  schematic at typical, because the drain and source straps of M2 couple 75 fF from d2 to vdd
  (105 fF on d2 in all). Fix: Ld2 from 2.11 to 1.9 nH, which gave -8.11 dB at fast_hot and
  slow_hot and lowered the ripple from 1.45 to 1.21 to 1.30 dB (held, extracted). An Ld2 of
  1.6 nH gave 0.80 dB of ripple but S22 of -5.5 dB. Ld1, Ld2 and Ls now total 5.94 nH, 14.9 ohm
  at Q = 10, which meets the 15 ohm budget on coil resistance that three attempts on the
  schematic had missed.
- **Drift budget met on the drawn core.** On the schematic with wire loads S21 at 4 GHz with
  the code held moved 1.04 dB over supply and temperature at the slow process (two attempts,
  rppd alone and then two fifths rsil). On the extracted core it spans 13.65 dB at slow_cold
  (``signoff run``) to 14.46 dB at the ss, 105 C, 1.26 V crossing (``make crossings``), 0.82 dB
  against the 1.0 dB budget, and 0.83 dB at the fast process.
- **Wiring capacitance over its budget.** The extracted netlist carries 52 fF on g1, 108 fF on
  d1 (88 fF of it to src, between the drain and source columns and straps of M1), 57 fF on g2
  and 105 fF on d2, against the plan's 20 fF each. The column metal of a 54-finger device makes
  most of it. S21 at 4 GHz at code 15 (core bench) is 0.54 to 0.87 dB lower extracted than on
  the schematic at the five corners, against the plan's 0.5 dB.

Low-loss coils
--------------

The drawn core met every row with the coils at the model's Q of 10, but a drawn coil can reach a
Q of 15 to 20. The lowloss bench trims the code at 27 C and 1.2 V with the macro's own coils,
then sweeps S-parameters from 0.1 to 20 GHz with every coil at a Q of 20, which halves its series
resistance. Figures below are from the extracted core, ``signoff sim signoff/lna.toml lowloss``
at each corner, unless a note names another run. The sizing runs were decks on the extracted
netlist of one corner with elements added or changed, and are not kept.

- **K below 1 without the coils' loss.** Before the repair the bench gave a lowest K of 0.20 at
  typical, 0.08 at slow_cold, 0.15 at slow_hot, 0.32 at fast_cold and 0.34 at fast_hot, all at
  1.66 GHz. There both ports are nearly lossless (abs(S11) 0.989 and abs(S22) 0.963 at typical),
  so the little gain that is left puts K under 1. Sizing runs at typical with one coil at a time
  at Q 20 gave 1.01 for Ld1, 1.27 for Ld2 and above 1.5 for Lg, Ls and Lc, and with every coil
  but Ld1 (or Ld2) at Q 20, 0.97 (or 0.61). The loss of both drain coils had been holding K.
- **Cause.** Ld1 and Ld2 both return to x, and Cx (43 pF) is 2.2 ohm there at 1.7 GHz, so the
  drain currents of M1 and M2 meet in a shared impedance. An ideal 1 nF added from x to ground
  raised K to 1.33 with the 4 GHz gain unchanged, and 200 pF raised it to 1.12, which would be
  five times the Cx tiles' area. Below its resonance the d1 load is inductive, so through M1's
  Cgd the gate also shows a negative real part once Lg is lossless (see the table below).
- **Repair.** A resistor in series with a coil acts as a shunt of X^2/R across it, so at 1.7 GHz
  it damps 5.5 times harder than at 4 GHz, where Rd (146 ohm across Ld1) damps both alike. Rx1
  (rsil, 20 um by 2 um, 1.15 ohm at 27 C) now joins Ld1's return, the new pin ld1_b, to x, and
  Rx2 (rsil, 20 um by 3 um, 1.5 ohm) joins x to Ld2's return, the new pin ld2_a. Rb falls from 1.8
  to 1.05 kohm, because its conductance damps the gate where Lg and Cin leave the input lossless.
  Both resistors are drawn right of the x spine, their x ends joined to it on TopMetal1 and their
  coil ends run to the bottom edge on TopMetal2. The core stays DRC and LVS clean. Lowest K with
  every coil at Q 20 is now 1.39 to 1.48, and 1.81 to 1.92 with the coils at Q 10 (``signoff run
  signoff/lna.toml`` of 2026-12-24).
- **First attempt: Rx1 2.9 ohm and Rx2 3.4 ohm, Rb unchanged.** K with Q 20 coils was 1.32 to 1.39,
  but S21 at 4 GHz at code 15 fell by 0.57 to 1.15 dB (core bench) and missed its row at slow_hot
  (13.65 dB against 14 dB). The rsil resistance rises by about a third from 27 to 105 C, and at
  code 15 the two resistors took 39 mV of M1's drain voltage at slow_hot.
- **Second attempt: Rx1 2.2 ohm and Rx2 2.7 ohm.** 13.87 dB at code 15 at slow_hot and K of 0.99
  at slow_cold, so both rows missed. Sizing runs then showed that Rb buys K at slow_cold for far
  less gain: Rb of 1.3 kohm with the same resistors gave 1.46. Rb of 0.8 kohm alone, with no Rx,
  gave 1.12 at slow_cold for 0.3 dB of noise figure at slow_hot.
- **Kept: Rx1 1.15 ohm, Rx2 1.5 ohm, Rb 1.05 kohm.** S21 at code 15 is 14.12 dB at worst
  (slow_hot, ``signoff run signoff/lna_core.toml``).

Real part of the impedance into the M1 gate, Lg lossless and taken away, code 15 (gate bench, with
the other coils at Q 10 and again at Q 20). "Before" is the same deck on the design before the
repair (Rb 1.8 kohm, no Rx), run on 2026-12-24 at its own commit.

.. list-table::
   :header-rows: 1

   * - corner
     - design, coil Q
     - 1.0 GHz (ohm)
     - 1.7 GHz (ohm)
     - 2.0 GHz (ohm)
     - 2.5 GHz (ohm)
     - 4.0 GHz (ohm)
     - lowest (ohm)
   * - slow_cold
     - before, 10
     - 33.5
     - 2.0
     - 1.9
     - 9.4
     - 55.1
     - 1.41 at 1.89 GHz
   * - slow_cold
     - before, 20
     - 27.1
     - -4.1
     - -3.7
     - 4.8
     - 61.2
     - -4.52 at 1.78 GHz
   * - slow_cold
     - after, 10
     - 62.6
     - 12.5
     - 9.1
     - 13.3
     - 54.3
     - 9.05 at 2.00 GHz
   * - slow_cold
     - after, 20
     - 57.8
     - 6.7
     - 3.6
     - 8.9
     - 59.8
     - 3.57 at 2.00 GHz
   * - typical
     - before, 20
     - 28.7
     - -2.2
     - -1.5
     - 7.2
     - 69.4
     - -2.52 at 1.78 GHz
   * - typical
     - after, 20
     - 61.2
     - 9.5
     - 6.4
     - 11.6
     - 67.1
     - 6.42 at 2.00 GHz
   * - fast_hot
     - before, 20
     - 31.6
     - 1.1
     - 0.9
     - 8.9
     - 77.8
     - 0.38 at 1.89 GHz
   * - fast_hot
     - after, 20
     - 65.4
     - 13.7
     - 9.6
     - 13.9
     - 74.6
     - 9.57 at 2.00 GHz

With low-loss coils the lowest real part before the repair was -3.55 ohm at slow_hot and
-0.70 ohm at fast_cold, and after it 5.89 and 7.36 ohm.

What the repair costs, held bench on the extracted core, before (``signoff run`` of the earlier
design) and after (``signoff run signoff/lna.toml`` of 2026-12-24), each at its own trimmed code:

- The 4 GHz gain at one code falls by 0.48 to 0.68 dB (core bench at code 15), which the trim takes
  up with two or three codes more (typical picks 9 in place of 7). Supply power at typical rises
  from 4.70 to 5.13 mW.
- Highest noise figure in the band rises from 3.64 to 3.81 dB (slow_hot), from the lower Rb.
- Lowest in-band S21 goes from 12.37 to 12.42 dB, and the ripple about the 4 GHz value from 1.22
  to 1.31 dB to 1.11 to 1.31 dB, because Rx2 lowers the peak that Ld2 gives near 3.1 GHz.
- S11 improves from -11.46 to -12.43 dB at worst, and S22 from -8.08 to -8.22 dB at worst.
- M1's margin over its saturation voltage at slow_hot falls from 0.218 to 0.184 V at the held
  code and from 0.169 to 0.154 V at code 15, from the higher codes and the drop across Rx1 and Rx2.
- ``make crossings`` on the repaired core (2026-12-24) meets every row at seven of the eight
  crossings. At ss MOS with bcs passives, 105 C and 1.14 V, the trim picks code 10 in place of 8
  and the stack draws 4.95 mA, so M1 keeps 0.145 V at the held code and 0.087 V at code 15
  (rows of 0.15 and 0.10 V), against 0.183 and 0.103 V before. A wider M2 would give M1 that
  voltage back, but it cost K and S22 in the budget attempts below, so the case stands in
  signoff/pending. On the macro as it stands now (both bands, the clamps) the same crossing
  picks code 11 and gives 0.131 and 0.084 V (Crossings of both bands, below).

Held with mismatch over supply and temperature
----------------------------------------------

``make mismatch`` (2026-12-25, extracted core, the high band's path in place) runs the held bench
on 30 samples at each process end, ten for each of the seeds 101, 102 and 103. Each sample is
trimmed at 27 C and 1.2 V, then held at 1.14 and 1.26 V at -40 and 105 C. The 4 GHz gain spans
13.33 to 14.49 dB over those 240 parts and conditions (runs/mismatch_summary.txt), within 0.5 dB
of both ends of the trim's 13 to 15 dB window (0.33 dB below, 0.51 dB above). An earlier run of
20 samples from one seed gave 13.35 to 14.52 dB.

- **Why.** The trim leaves 13.86 to 14.11 dB at 27 C and 1.2 V. The held gain then follows the
  supply: with the code held it rises by 0.55 to 0.65 dB from 1.14 to 1.26 V (nominal ss and ff
  parts), while temperature moves it by 0.3 dB or less, since the constant-gm bias holds gm. The
  stack's drain voltages, and with them the output conductance of M1 and M2, follow the supply.
  The lowest figure is a fast part at 1.14 V and -40 C, the highest a slow part at 1.26 V and
  -40 C. The drift of one part with its code held is 0.95 dB at most at ss and 0.94 dB at ff
  (0.81 dB on average at both), within the 1.0 dB budget.
- **What would widen the margin.** The spread is set by the supply, so a trim target that moves
  can only trade one end for the other (13.94 dB would centre it). Supply rejection would widen
  both: a stack fed from a regulated rail, or a bias whose current falls with the supply by about
  15 % over 1.14 to 1.26 V (the gain moves about 4.4 dB for each e-fold of stack current), would
  take most of the 0.7 dB. Neither is built, and the datasheet states only the range this run
  shows.
- **First run.** Before the side-deck check allowed for the drawn devices' own mismatch, the
  run stopped one sample at slow_cold and 1.14 V (see Benches and tools).

Schematic against extracted
---------------------------

The same design (Rb of 1.05 kohm, Rx1 and Rx2, Ld2 of 1.9 nH, RS of 28.8 um, the wire resistance
include in lna_top) run on the schematic core with no wire capacitance (``signoff sim
signoff/lna.toml held --schematic``) and on the extracted core (``signoff run signoff/lna.toml``),
both on 2026-12-24, each at the code it picks for itself. The extracted core picks two to four
codes higher, since extraction costs 0.56 to 0.89 dB at 4 GHz at any one code (core bench at
code 15, ``signoff sim signoff/lna_core.toml core`` with and without ``--schematic``). Its lower
S11 and ripple come from the extra capacitance at g1 and d2, which the input and the output were
retuned for (Rb, Ld2).

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - code
     - lowest S21 (dB)
     - ripple (dB)
     - highest NF (dB)
     - highest S11 (dB)
     - highest S22 (dB)
     - lowest K
     - stack (mA)
   * - typical
     - schematic
     - 6
     - 12.47
     - 1.52
     - 3.22
     - -10.43
     - -8.76
     - 2.33
     - 3.57
   * - typical
     - extracted
     - 9
     - 12.78
     - 1.21
     - 3.25
     - -14.09
     - -8.64
     - 1.84
     - 4.09
   * - slow_cold
     - schematic
     - 8
     - 11.87
     - 1.60
     - 2.75
     - -9.67
     - -8.33
     - 2.45
     - 2.59
   * - slow_cold
     - extracted
     - 12
     - 12.42
     - 1.23
     - 2.74
     - -13.47
     - -8.80
     - 1.92
     - 3.08
   * - slow_hot
     - schematic
     - 8
     - 12.12
     - 1.46
     - 3.75
     - -8.86
     - -8.36
     - 2.36
     - 3.64
   * - slow_hot
     - extracted
     - 12
     - 12.44
     - 1.11
     - 3.81
     - -12.43
     - -8.65
     - 1.83
     - 4.27
   * - fast_cold
     - schematic
     - 4
     - 12.50
     - 1.60
     - 2.76
     - -12.20
     - -8.84
     - 2.39
     - 3.47
   * - fast_cold
     - extracted
     - 6
     - 12.77
     - 1.31
     - 2.77
     - -15.57
     - -8.47
     - 1.92
     - 3.85
   * - fast_hot
     - schematic
     - 4
     - 13.00
     - 1.51
     - 3.72
     - -11.33
     - -9.05
     - 2.24
     - 4.88
   * - fast_hot
     - extracted
     - 6
     - 13.08
     - 1.24
     - 3.79
     - -14.75
     - -8.22
     - 1.81
     - 5.36

Operating points
----------------

From ``signoff run signoff/lna.toml`` on 2026-12-24 with the high band's path in place and
band = 0 (held bench, extracted core with the wire resistance include), at the code picked for
each process at 27 C and 1.2 V and held. The saturation voltages and gm/Id come from the
one-device deck of the schematic's M1 and M2 at the measured terminal voltages. With the high
band's path on the same supply feed, typical picks code 10 where it picked 9 before, and the fast
corners 7 where they picked 6.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - stack (mA)
     - M1 VDS - Vdsat (V)
     - M1 gm/Id (1/V)
     - M2 VSD (V)
     - M2 VSD - Vdsat (V)
     - M2 gm/Id (1/V)
     - M1 VDS - Vdsat at code 15 (V)
   * - typical
     - 10
     - 4.28
     - 0.303
     - 11.4
     - 0.640
     - 0.403
     - 7.8
     - 0.253
   * - slow_cold
     - 12
     - 3.12
     - 0.244
     - 13.8
     - 0.692
     - 0.508
     - 9.7
     - 0.220
   * - slow_hot
     - 12
     - 4.29
     - 0.182
     - 10.4
     - 0.678
     - 0.413
     - 6.9
     - 0.152
   * - fast_cold
     - 7
     - 4.06
     - 0.434
     - 12.3
     - 0.593
     - 0.385
     - 8.9
     - 0.353
   * - fast_hot
     - 7
     - 5.63
     - 0.369
     - 9.4
     - 0.573
     - 0.284
     - 6.5
     - 0.266

Budgets still missed
--------------------

Each budget below was tried three times or more, and the design keeps the best balance against
the rows. Each stays in signoff/pending with its figure. Unless an entry says otherwise, the
attempts were made on the schematic with wire-load estimates, and the figure each budget now
stands at on the extracted core is given last, from ``signoff run signoff/lna.toml`` of
2026-12-24 unless another run is named.

- **M2 source-drain voltage at slow_cold, at most 0.65 V.** (1) M2 of 230 um, kept: 0.672 V.
  (2) M2 of 330 um with the passives sized again (sizing run): 0.653 V, but S22 rose to -8.5 dB
  at slow_hot, the ripple to 2.1 dB and the supply current at typical by 0.47 mA. (3) M2 of 390 um sized again
  (sizing run): 0.634 V, but S22 -6.0 dB, K 1.02 at slow_hot and the lowest in-band S21 10.47 dB
  at slow_cold. A wide M2 in moderate inversion has a gm near 50 mS, so its output sits near
  1/gm, well below 50 ohm. M1 keeps at least 0.246 V of margin with the M2 kept. Extracted: 0.683 V at slow_cold, and M1
  keeps 0.218 V. After the low-loss repair: 0.691 V at slow_cold, with 0.184 V for M1 at slow_hot.
- **S21 ripple about the 4 GHz value, at most 1.0 dB.** (1) First cut: 3.5 dB. (2) Kept: 1.72 to
  1.82 dB. (3) A sizing run that weighted the ripple ten times harder: 1.45 to 1.60 dB, but K
  fell to 0.71 at slow_hot. The gain of the inductively degenerated stage falls as 1/f across the
  band, about 3.8 dB from 3.1 to 4.8 GHz, and the peaking that would cancel it costs K.
  (4) On the extracted core, Ld2 of 1.9 nH (kept): 1.22 to 1.31 dB; 1.6 nH gave 0.80 to 0.86 dB
  at slow_hot and fast_hot but S22 of -5.5 dB (held, ``signoff sim``). (5) The low-loss repair,
  whose Rx2 lowers the peak near 3.1 GHz: 1.11 to 1.31 dB.
- **S22, at most -10 dB.** (1) First cut: -6.0 dB. (2) Sizing runs with S22 in their cost, before
  Rb and the bias changed: -9.6 to -9.9 dB at the worst corner. (3) -9.21 dB at slow_hot on the schematic with wire loads. (4) The extracted core gave -6.8 to
  -7.3 dB with Ld2 of 2.11 nH; Ld2 of 1.9 nH (kept) gives -8.08 dB at worst (slow_hot), while
  2.0 nH gave -7.57 dB and 1.75 nH -6.85 dB at slow_hot (held, ``signoff sim``). After the
  low-loss repair -8.22 dB at worst (fast_hot). The stretch row (-8 dB) is met.
- **Stack current at code 8, typical, 3.5 mA.** (1) First cut: 3.9 mA. (2) Centred on 14.05 dB
  at code 8 with a 10 % longer bias resistor (sizing run): 3.48 mA, but the slowest of 30 ss
  samples reached only 14.52 dB at code 15, with no margin left for 60. (3) Kept, centred for
  reach: 3.82 mA at code 8 (startup bench), while typical picks code 6 and runs at 3.46 mA.
  Extracted: 3.93 mA at code 8, where S21 averages 14.23 dB over 20 typical samples (trim
  bench); typical picks code 7 and runs at 3.75 mA. After the low-loss repair 3.91 mA at code 8
  (startup bench), where S21 averages 13.68 dB over 20 typical samples (``make codes``); typical
  picks code 9 and runs at 4.09 mA.
- **Trim reach at the process ends, 15.0 dB at code 15 (ss) and 13.0 dB at code 0 (ff).** The
  plan's table asks for these, and the review's reach budget for 14.5 and 13.5 dB. (1) Kept on
  the schematic with wire loads: ``make codes`` over 60 samples gave 14.94 dB at worst at ss and
  13.19 dB at worst at ff. (2) Centred lower, as in attempt 2 above: the ss end fell to
  14.52 dB over 30 samples. (3) A base mirror of 8 units in place of 9 (sizing run, no
  mismatch): 15.29 dB at ss code 15 against 15.47 dB for the kept design, and 11.87 dB at ff
  code 0. The spread of 0.28 dB (sigma) at ss leaves no room for both ends of the plan's budget.
  (4) On the extracted core every code lost about 0.6 dB and the ss end fell to 14.39 dB, under
  the review's budget. RS shortened from 30 to 28.8 um (kept) lifts every code by about 0.13 dB:
  14.53 dB at worst at ss and 12.89 dB at worst at ff (``make codes``, extracted), which meets
  the review's budget and the plan's ff end, and misses the plan's ss end by 0.47 dB. (5) The
  low-loss repair took 0.5 to 0.7 dB at every code: 14.23 dB at worst at ss and 12.23 dB at worst
  at ff (``make codes`` of 2026-12-24, extracted), 0.27 dB under the review's ss figure. Every ss
  sample still reaches the 14 dB target.

- **Trim span, +-3 dB about code 8 at typical.** (1) Kept: +1.41 and -2.97 dB on the
  schematic with no mismatch (``signoff sim signoff/lna.toml codes --schematic --samples 0``),
  +1.49 and -3.13 dB on average over 20 samples on the extracted core (``make codes``).
  (2) DAC units 1.5 times wider (6 um) over a base mirror of 5 units, code 8 at the same current
  (sizing run, schematic, no mismatch): +1.92 and -6.03 dB, but a largest step of 1.41 dB
  (1.51 dB at slow_cold) and 11.2 mW at code 15 at fast_hot. (3) A base mirror of 7 units and
  DAC units of 4.53 um, code 15 at the same current (sizing run): +1.65 and -4.00 dB, a largest
  step of 0.77 dB and 10.19 mW at code 15 at fast_hot, with code 8 0.27 dB lower. It was not
  kept, because it adds 0.24 dB of span for a larger step and would need the 60-sample reach
  run again at ss, where the extracted core has 0.03 dB of margin. The DAC adds equal steps of
  current, and the gain rises about 5.0 dB for each e-fold of stack current near code 0 and
  3.9 dB near code 15. With the step held to 1.0 dB and the current at code 15 held to the power
  budget, the span upward cannot pass about +1.8 dB. +3 dB would take 2.3 times the code-8
  current at code 15, near 17 mW at fast_hot. The span is out of reach of a linear current DAC,
  and the steps meet their own budget. After the low-loss repair: +1.49 and -3.14 dB on average
  over 20 typical samples, steps of 0.61 dB at most and 0.29 dB from code 8 up (``make codes``).

- **Wiring capacitance, at most 20 fF on each of g1, d1, g2 and d2, and S21 at code 15 at most
  0.5 dB below the schematic's.** (1) The core as drawn: 52, 108 (88.5 of it to src), 57 and
  105 fF (75 of it to vdd), and 0.54 to 0.87 dB below the schematic at the five corners (core
  bench). (2) M1's source columns joined below and its drain columns above on Metal2, each
  column's Metal2 over half the finger only, so that the columns no longer face each other over
  their length (``signoff run signoff/lna_core.toml`` on a trial copy of lna_amp.tcl, DRC and
  LVS clean): d1 68 fF (50 to src) and 0.49 to 0.78 dB. The held bench then gave 1.37 dB of
  ripple at typical against 1.26 dB, S11 of -10.73 dB at slow_hot against -11.46 dB, and a
  lowest in-band S21 of 12.32 dB there against 12.56 dB, for 0.05 to 0.09 dB of gain at
  code 15. (3) The same split on
  M2 as well: d2 70 fF (41 to vdd) and 0.44 to 0.77 dB, but S22 of -7.89 dB at slow_hot, which
  would lose the stretch row with Ld2 tuned for the drawn d2. Neither was kept, because each
  trades more in the band's ripple, match and floor than it gains at 4 GHz. With each net's
  wiring capacitance taken out of the extracted netlist in turn at slow_hot, S21 rose by
  0.33 dB for d1, 0.24 dB for g2, 0.23 dB for g1, 0.15 dB for src and nothing for d2. About
  39 fF of d1 to src is the sideways coupling between neighbouring Metal1 columns inside the
  kit's 54-finger device, which only shorter contacts would reduce, at the cost of M1's match
  to Mref. Taking the Metal1 off the top and bottom of M1's tie ring took 11.5 fF from g1 to
  vss, but weakens the substrate tie for about 0.05 dB, so it was not kept either. After the
  low-loss repair the same nets carry 52, 109, 58 and 105 fF, and S21 at code 15 is 0.56 to
  0.89 dB below the schematic's.

- **Supply power, at most 4.6 mW at typical and 10 mW at code 15 at fast_hot.** (1) Schematic
  with wire loads: 4.35 mW at typical. (2) Extracted core with RS of 30 um: 4.59 mW at typical
  and 9.90 mW at code 15 at fast_hot (held). (3) Kept, RS of 28.8 um, which buys the trim's
  reach at ss (14.53 dB against 14.39 dB): 4.70 mW and 10.12 mW (held, ``signoff run`` of
  2026-12-24). (4) The low-loss repair, which moved typical from code 7 to code 9: 5.13 mW and
  10.01 mW (held, ``signoff run`` of 2026-12-24). The specification's 10 mW at typical is met with
  room to spare.

Model
-----

The real-number model (model/lna.sv) computes S21 at 4 GHz as the product of seven factors of
the two stages: the input network's gain to M1's gate-source voltage, gm of M1, the impedance at
d1, the coupling from d1 to the M2 gate, gm of M2 less the feedforward through Rf, the impedance
at d2 and the output coupling into 50 ohm. The model bench (benches/model.py) takes each factor
from the extracted core in the macro's own bias, with the coils and pad outside it as in
lna_top: a 1 F tee holds a node at AC ground or drives it without moving the operating point,
and a 1 A source into d1 or d2 gives the impedance there. Magnitudes are taken at codes 0, 8 and
15 and interpolated against the stack current. The stack current against code is
I = i0 + iu n + i2 n^2 in the DAC's units n (the bit weights times the bits), passed exactly
through operating points at codes 0, 1, 2, 4, 8 and 15 read at the 0 V source where Ls returns
to ground. The block runs wire the macro from lna_top's own elements, the high band's path
included, with band = 0. The 4 GHz S21 of the transistors is never a parameter. It is simulated only to be
compared. The notes below are failures met while the bench was built, each from ``signoff sim
signoff/lna.toml model --corner CORNER`` on the extracted core.

- **Power sweep too slow on the extracted core.** Ten levels of 20 cycles at 40 points a period
  took 71 s of the bench's 93 s at typical, because every PWL point is a time step of the
  extracted core. A first draft with ``tran 1p`` took 2 minutes 45 seconds, since tstep caps the
  step. Fix: eight levels from -40 to -9 dBm of 12 cycles at 20 points a period, with tstep of
  1 ns. The whole bench takes about a minute at each corner, and the transistors' P1dB from the
  short sweep (-17.7 dBm at typical) lies within 0.3 dB of the model's.
- **The mux moved the stack current.** Reading the stack current and vbn in one operating point
  with atest_en high gave 2.221 mA at code 0 against 2.231 mA with the mux off, because the on
  mux loads vbn. Fix: each DAC point reads the stack current with the mux off, then turns the mux
  on and reads vbn on atest.
- **Turn-on too short.** A first-order fit to the 10 and 90 % points of the stack current gave
  a model turn-on of 0.165 us at typical against 0.21 us from the turn_on bench. The stack
  current overshoots by 4.8 % and is within 1 % only 0.32 us after en. Fix: the time constant is
  set so that the model enters its 0.2 dB band when the current has settled into the band that
  moves the gain by 0.2 dB (d ln g / d ln I of 0.63 at typical, from the model's own equations).
  The model's turn-on is now 0.225 us at typical.
- **Cubic term folding back.** With a positive third-order coefficient the term x - k3 x^3 turns
  over at x = 1/sqrt(3 k3), so the model's gain rose again above -7 dBm in a power sweep. Fix: the
  model holds its input at that peak, which changes nothing below it.
- **Third-order coefficient poorly set by one sweep.** The fit of k3 and vsat to the eight levels
  leaves them correlated. k3 comes out from -44 /V^2 at fast_hot to +14 /V^2 at slow_cold, with
  vsat of 0.25 to 0.27 V and a residual of 0.04 to 0.16 dB (rms). The model's IIP3 therefore
  rests on the soft limit more than on k3. A two-tone run on the transistors at typical
  (``make twotone``, 4.00 and 4.05 GHz) gave an IIP3 of -8.36 dBm at -30 dBm a tone and
  -8.41 dBm at -25 dBm, against -8.85 dBm from the model, so the fit is kept and no separate
  fitting of k3 was added.
- **One-point sweeps.** ``noise ... lin 1 4e9 4e9`` gives a scalar ``inoise_spectrum`` and
  ``sp lin 2 2.45e9 5.5e9`` gave one point, not two. The benches use one-point sweeps and read
  scalars, and a missing figure stops the bench.

- **The model stopped in Verilator.** Verilator 5.046 made WIDTHTRUNC (integers assigned to
  the trim code and to single bits) and ZERODLY (delays it cannot prove non-zero) fatal, and its
  ``$sscanf`` returns -1 on a failed match where Icarus returns a count, so the parameter file
  stopped at its first line. Fix: explicit size casts, ``--no-sched-zero-delay`` (every delay is
  positive; Debian's 5.032 has no such option and does not ask), and each value checked as a
  number before it is read, with a read that ends early failing the bench. The CR character is
  written as an octal escape.
- **Lint under -Wall.** Verilator flagged unused signals, initialised process variables,
  SYNCASYNCNET over the RF path and test mux, and, in 5.032, BLKSEQ in event-woken processes. The
  first two were fixed. The last two are rules for clocked RTL and are turned off around those
  processes, each with its reason in the source.
- **The same noise in every sample.** Verilator 5.032 drops the seed update of ``$dist_normal``
  on a module-level seed, so every noise sample came out equal (4.2e-5 V rms against 9.4e-5).
  Fix: the seed passes through a local copy.
- **A NaN hung Verilator.** A NaN never equals itself, so a process that watched a real signal
  kept waking until Verilator stopped with DIDNOTCONVERGE. The testbench now watches the bit
  pattern of the real (``$realtobits``). The planted bug that gives an x trim bit cannot fail
  a two-state simulator, so a second planted bug gives a NaN at code 0 and fails in both.
- **Band shape fitted at one code.** With the shape at 3.1 and 4.8 GHz taken at code 8 alone,
  the model was 0.47 dB off at 3.1 GHz at code 0 at fast_hot. Fix: the shape is fitted at codes
  0, 8 and 15 and interpolated against the stack current. The worst error at the band edges is now
  0.13 to 0.20 dB (model bench at slow_cold, typical and fast_hot). Most of what was left was at
  code 15, where the model's linear sum of the DAC bits gave more current than was simulated.
- **Fit on a macro without the high band's path, and the DAC's droop.** The block runs wired the
  core alone, which raised S21 by 0.10 to 0.16 dB, and the model summed the stack current from
  single bits, giving 5.32 mA at code 15 against 5.15 mA simulated at typical. Against the macro
  as shipped the model read 0.14 dB high at the trimmed code, 0.11 and 0.18 dB high at codes 3 and
  12, and up to 0.38 dB high at the band edges at code 15 (0.48 dB at fast_hot). Fix: the block
  runs take lna_top's own elements with the high band's path in place, and the stack current is
  fitted through code 15 with the second-order term above (i2 of -1.26 uA at typical). The bench
  also reports its error at codes 3 and 12, which are not fitted (``unfitted_error_db``). After the
  fix the gain error is 0.04, 0.05 and 0.002 dB, the band-edge error 0.049, 0.051 and 0.045 dB,
  and the error at codes 3 and 12 at most 0.050, 0.052 and 0.048 dB (model bench at typical,
  slow_cold and fast_hot, ``signoff sim``, 2026-12-24, extracted core with the first cut of the
  high band's leaf). The seven-factor product reads 0.025 to 0.033 dB below the transistors at
  codes 0, 8 and 15, which is most of what remains.
- **The DAC fault stopped at the trim.** With the two upper trim bits swapped, the faulted part
  gives 11.55 dB at code 8 at slow_cold, which the trim refuses as out of reach (13.95 dB at most
  against 14.0 dB, after the low band's clamp took 0.06 dB). The bench stopped there, so the
  sign-off read the fault's row as unmeasured, not as caught (clean-clone CI run of 2026-12-24).
  Fix: a part that the trim refuses is fitted about code 8 and reports every figure that needs
  no trimmed code, while the gain error at a trimmed code is left out, so model_gain reads not
  measured and fails. The faulted part now misses model_step with 2.18 dB at slow_cold (``signoff
  sim`` on a patched copy).

Stretch rows
------------

- **S22 at most -8 dB.** Met on the extracted core at -8.08 dB (slow_hot, held, ``signoff
  run``). The four attempts against the plan's -10 dB are under Budgets still missed.
- **IIP3 at least -16 dBm, model.** Met at every corner from the model bench: -8.1 dBm at
  slow_hot and fast_hot to -10.1 dBm at slow_cold (``signoff sim``, model on the extracted
  core's parameters), with the transistor check above at typical.

Benches and tools
-----------------

- **Noise source temperature.** An instance ``temp=16.85`` on the source resistor read 0.1 dB
  high on a matched 6.02 dB attenuator at 290 K. ``dtemp`` (the offset from the circuit
  temperature) reads the attenuator exactly, so the benches use it.
- **One-point S-parameter sweep.** ``sp lin 1 4e9 4e9`` gives scalars, so ``s_2_1[0]`` is an error
  that ngspice reports but still exits 0. The trim adapter treats a missing ``gain_db`` line as a
  failed measurement, which is how it was caught.
- **Transient benches too slow.** With a SIN tone and a 4 ps step limit the atest bench ran
  4 minutes at one corner, and with the limit removed but ``tran 2p`` the whole bench took 289k
  steps, because ngspice caps the step at tstep when no limit is given. The tones are now PWL
  bursts (40 points a period) that set time points only where they move, and tstep is 1 ns:
  the whole bench fell to 30k steps at typical, and its gain moved from 13.95 to 13.90 dB, with
  the source's own fundamental measured the same way as the output's.
- **Compression read while the bias settled.** The p1db sweep began 200 ns after en. At
  slow_hot its lowest levels read 12.76, 12.84 and 12.91 dB against a settled 13.19 dB, and
  P1dB read -16.4 dBm. The turn_on bench (tone gain in 2 ns windows after en, supply up) gave
  0.18 us at fast_hot, 0.22 us at typical and slow_hot and 0.26 us at slow_cold, so the sweep
  now starts 1 us after en, and the bench stops with an error when its two lowest levels differ
  by more than 0.05 dB (the old start differed by 0.085 dB). ``signoff sim`` then gave -17.8 dBm
  at slow_hot and -20.4 dBm at slow_cold, where -17.2 dBm had been read before.
- **PWL points cost steps.** After each PWL point ngspice restarts with a step below a
  picosecond and needs six or seven steps to reach the next point. A tone held for the whole
  1.4 us of the turn_on bench took 345k steps and 4.5 minutes at typical at 10 points a period,
  and would take about a million at 40. A SIN tone with a 10 ps step limit took 197k steps but
  read the settled gain 0.16 dB lower, an integration error at that step. The bench now samples
  the gain with 3 ns bursts every 20 ns (the first nanosecond of each burst left out): 59k steps
  and 49 s at typical, with a turn-on time of 0.213 us against the 0.216 us of the held tone
  (``signoff sim signoff/lna.toml turn_on --corner typical``, schematic, on the first cut's sizes).
- **Singular operating point in the gate deck.** With Lg taken away, lg_a met only Cin, so the
  operating point was singular and ngspice fell back to a transient one, which signoff noted. A
  1 Gohm tie from lg_a to ground fixed it, and the deck now prints the stack current from its
  operating point (3.36 mA at slow_cold at code 15), which shows the bias running. The gate
  figures did not move.
- **xschem subcircuit netlists.** The Tcl variable is ``top_is_subckt``. ``top_subckt`` is ignored
  silently and the ``.subckt`` lines come out commented. The Makefile also sets PDK, because a
  PDK of another kit in the environment loads the wrong rc file.
- **Held bench under mismatch samples.** With ``--samples 10`` at slow_cold, 4 of 10 samples
  stopped the held bench: the one-device deck rebuilt M1 at 2.671 mA against a stack of
  2.806 mA. The rebuilt device drew its own mismatch, a whole length and threshold for one
  device, where the drawn M1 averages the draws of 54 fingers. Fix: the rebuilt M1 and M2 take no
  draw of their own (mm_ok=0). The same run then passed 10 of 10, with the rebuilt M1 within
  1.7 % of the stack (``signoff sim signoff/lna.toml held --corner slow_cold --samples 10``).
  The first ``make mismatch`` still stopped 1 of 20 samples at slow_cold and 1.14 V, with the
  nominal M1 at 3.122 mA against 3.029 mA (3.1 %), because the drawn M1 carries its own draws
  (0.66 mV of threshold sigma over its 35 um2, 0.9 % of current at a gm/Id of 14). Fix: under
  mismatch the check allows four standard deviations of that on top of its 3 %, from the kit's
  threshold mismatch and the device's gate area. A wrong net or size is still far outside it.
- **S-parameter noise at the circuit temperature.** ngspice 45 refers the noise of its ``sp``
  analysis to 4kT at the circuit temperature, not to 290 K: on the attenuator NFmin read
  6.02 dB at every temperature, where .noise with a 290 K source gives 7.21 dB at 105 C. Fix: the
  touchstone bench scales F - 1 and Rn by T/290 K and keeps the optimum source reflection. The
  scaled 50 ohm noise figure then matches .noise to 1e-4 dB on the attenuator at -40, 27 and
  105 C, and to 1.6e-6 dB on the macro, the gap between ngspice's Boltzmann constant and the
  exact one. Unscaled, the 4 GHz noise figure would read 0.57 dB low at slow_hot.
- **wrs2p writes nothing without Rbase.** It prints an error, writes no file and ngspice still
  exits 0. The touchstone bench writes the whole file itself.
- **Blocker gain moved between windows.** At reltol 1e-4 the 4 GHz tone's gain changed by up to
  0.09 dB from one 25 ns window to the next (2.44 GHz blocker at -20 dBm, typical), because the
  blocker is about 30 dB above the tone and the simulator's allowed error on its swing lands on
  the tone. Fix: the blockers bench runs its transients at reltol 1e-5, where the windows agree
  within 0.005 dB for about 30 % more steps.
- **A recorded target passed a failed bench.** The first ``make blockers`` exited 0 when its bench
  failed, because it followed the crossings' rule (fail only on "not measured" or exit 2), and a
  bench that feeds no row never prints "not measured". Fix: the blockers and esd targets fail on
  any non-zero exit of ``signoff sim``.
- **Recovery time read from sparse bursts.** In the atest bench the burst gains scatter by about
  0.03 dB (simulator error at reltol 1e-4) while the gain returns slowly at slow_cold. With bursts
  20 ns apart one window landed 0.2016 dB off and the recovery read 0.66 us, with bursts 40 ns
  apart 0.56 us. The bench keeps 40 ns, and the datasheet gives the slow_cold figure to about
  0.1 us.
- **Kit MOS width.** ``w`` is the total width over all fingers. A copy of M1 written as w=10u
  ng=36 drew 65 uA instead of milliamperes.

High band
---------

The high band (6.0 to 8.3 GHz) repeats the low band's complementary current reuse in its own
leaf, lna_amp_hb, with its own pins rfin_hb and rfout_hb. It shares the bias, the trim DAC and
the test mux. Its coils are lumped models at a Q of 10 at 7 GHz, outside the core like the low
band's, and the leaf is simulated from its schematic with the wire-load estimates of
cells/lna_amp_hb_wires.spice until it is drawn. Unless a figure names another run, the figures
below come from ``signoff sim signoff/lna_hb.toml BENCH --corner CORNER`` on 2026-12-24, one
bench at one corner, on the extracted core with the leaf from its schematic and wire-load
estimates, at the code the trim picks at 27 C and 1.2 V for each process and then holds.

Sizing from the one-device deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ft bench (benches/nmos_ft.sp) runs one 5 um by 0.13 um finger of sg13_lv_nmos at a VDS of
0.4 V, which is M1_hb's drain-source voltage at the slow corners (0.385 to 0.406 V; 0.50 to
0.62 V elsewhere), at the two current densities (``signoff sim signoff/lna_hb.toml ft``):

.. list-table::
   :header-rows: 1

   * - corner
     - 30 uA/um: VGS, fT, gm/Id
     - 15 uA/um: VGS, fT, gm/Id
     - Cgs, Cgg per um (30 uA/um)
   * - typical
     - 0.628 V, 26.3 GHz, 9.2
     - 0.561 V, 17.3 GHz, 11.6
     - 0.81, 1.66 fF
   * - slow_hot
     - 0.651 V, 24.5 GHz, 8.2
     - 0.577 V, 16.5 GHz, 10.6
     - 0.78, 1.60 fF
   * - fast_hot
     - 0.535 V, 24.0 GHz, 8.3
     - 0.461 V, 15.8 GHz, 10.5
     - 0.81, 1.66 fF

The first cut sized Ls_hb from the same deck at 0.5 V. At 0.4 V fT moves by 2 % or less, so
Ls_hb stays near 0.35 nH (0.33 nH after the retune). At the low band's density the effective
fT after wiring and Miller capacitance would be near 12 GHz, about 31 ohm with 0.4 nH of Ls. In
the high band the reference flows into one of Mref's two 5 um instances, which doubles the
density that M1_hb copies.

Sizes
~~~~~

- M1_hb 170 um in 34 fingers of 5 um at 0.13 um, 5.0 mA at code 8 at typical. M2_hb 150 um in
  15 fingers.
- Offset device Moff_hb, 3 um at 0.13 um, gate on vbn_hb, drain on g2, source through Roff_hb
  (rppd, 1.1 kohm) to vss.
- Lg_hb 1.65 nH and Ls_hb 0.33 nH, Ld1 1.215 nH, Lc 1.86 nH, Ld2 0.96 nH.
- Cin_hb 2.4 pF, a 10 fF gate-source MIM, Cc 0.42 pF, Cx 14.5 pF, Cout 0.48 pF, Cd 9.4 pF.
- Rb_hb 1.64 kohm, Rd 141 ohm across Ld1 (85 ohm of rppd in series with 55 ohm of rsil),
  Rf 3.21 kohm, Rx1 4.07 ohm and Rx2 2.23 ohm (both rppd, flat over temperature).
- Off-path clamp Mclamp_hb, PMOS 6 um in two fingers from g2 to vdd, gate on band.
- Band switching in lna_bias as in the first cut (below), with band_n brought out to the low
  band's clamp.

Stack split and headroom
~~~~~~~~~~~~~~~~~~~~~~~~

The first cut gave M1_hb 0.028 V over its saturation voltage at slow_hot and put it in triode at
code 15. Rf makes M2_hb a diode at DC, so its source-drain voltage is its source-gate voltage,
0.72 to 0.79 V at 37 uA/um. The budget that the repair must close is the stack's voltage sum at
slow_hot (1.14 V). In the first cut at code 15 it asked for 0.84 V of M2_hb, 0.35 V of M1_hb
(Vdsat plus 0.10 V) and 0.125 V of passives, 1.31 V in all, so 0.17 V had to be found. As built
(held_hb at slow_hot, ``signoff run signoff/lna_hb.toml`` of 2026-12-24, schematic leaf, with
Rx1_hb and Rx2_hb in rppd and Rd_hb split, see Drift of the 7 GHz gain):

.. list-table::
   :header-rows: 1

   * - part of the stack
     - held code 13, 5.79 mA
     - code 15, 6.23 mA
   * - supply feed and strap
     - 8.5 mV
     - 9.2 mV
   * - M2_hb source-drain (source-gate less the offset)
     - 0.633 V (0.810 - 0.177)
     - 0.638 V (0.825 - 0.187)
   * - Ld2, Rx2, Rx1, Ld1 and straps, d2 to d1
     - 0.096 V
     - 0.103 V
   * - M1_hb drain-source (Vdsat, margin)
     - 0.394 V (0.231, 0.163)
     - 0.380 V (0.236, 0.144)
   * - Ls_hb and strap
     - 8.9 mV
     - 9.5 mV

The levers were costed on the schematic first with the first cut's tune, then in combination
with the passband retuned around them. Gains are S21 at 7 GHz at typical at code 8 from one
S-parameter deck of the macro; margins and K come from the held_hb and lowloss_hb benches.

.. list-table::
   :header-rows: 1

   * - lever
     - M1_hb margin, slow_hot, held / code 15
     - M2_hb margin, fast_hot, code 15
     - S21 at 7 GHz, typical, code 8
     - K, Q 20 coils, worst
     - NF, slow_hot
   * - first cut
     - 0.028 / -0.036 V
     - 0.354 V
     - 14.09 dB
     - 1.048
     - 4.03 dB
   * - M2_hb 160 um alone
     - (bench stopped, see below)
     -
     - 12.90 dB, peak at 5.7 GHz
     - 0.608
     - 4.00 dB
   * - offset device 2.5 um, no degeneration, alone
     - 0.147 / 0.087 V
     - 0.127 V
     - 14.09 dB
     - 1.019
     - 3.95 dB
   * - offset device 5 um alone
     - 0.274 / 0.242 V
     - -0.122 V
     - 
     - 1.070
     - 3.98 dB
   * - M2_hb 120 um, 2.5 um offset, retuned, 37 fingers
     - 0.156 / 0.098 V
     - 0.070 V
     - 14.23 dB
     - 1.032
     - 3.76 dB
   * - M2_hb 150 um, 2.2 um offset, retuned, 37 fingers
     - 0.165 / 0.130 V
     - 0.072 V
     - 13.95 dB
     - 1.290
     - 3.69 dB
   * - M2_hb 180 or 200 um, smaller offset, retuned
     -
     -
     - 12.91 or 12.38 dB
     - 1.31 or 1.51
     -
   * - M2_hb 150 um, 5 um offset over 1.1 kohm, 37 fingers
     - 0.178 / 0.135 V
     - 0.092 V
     - 
     -
     -
   * - chosen: M2_hb 150 um, 3 um offset over 1.1 kohm, 34 fingers
     - 0.154 / 0.134 V
     - 0.118 V
     - 13.48 dB (code 10 gives 13.91)
     - 1.295
     - 3.71 dB

- **Offset.** Moff_hb copies M1_hb's bias from vbn_hb and sinks 1.1 to 1.4 % of the stack
  through Rf, so g2 sits 0.13 to 0.20 V below d2 at the held codes and M2_hb's source-drain
  voltage drops by as much. It costs no gain and no noise figure at the same code. It follows
  the code and turns off with band or en low, where a resistor from g2 to vss would not. M2_hb's
  own margin is about its threshold less the offset, so the offset is bounded by M2_hb at
  fast_hot and code 15, where the stack reaches 9.8 mA against 6.2 mA at slow_hot.
- **Degeneration.** From the held code to code 15 the stack grows 1.08 times at slow_hot (held
  code 13) and 1.32 times at fast_hot (held code 8). Roff_hb makes the offset grow less than the
  stack, which gives M2_hb more at fast_hot than it takes from M1_hb at slow_hot.
- **M2_hb width.** 150 um lowers its source-gate voltage by about 0.04 V against 120 um.
  Wider devices cost 1.0 to 1.6 dB at 7 GHz through their capacitance on g2 and d2.
- **Passives.** The retune raised Rx1 from 3.8 to 4.1 ohm for K with Q 20 coils, so the passives
  took 0.106 V at the held code. They were not cut for headroom; the later change of Rx1_hb and
  Rx2_hb to rppd for the drift left them 0.096 V at slow_hot, since the rsil ones were highest
  when hot.
- **M1_hb density.** 37 fingers gave 0.4 mA more at the same code and 0.06 dB less at 7 GHz, from
  their wiring capacitance, so M1_hb stays at 34. The bleed into x (J3) was not tried.

Passband
~~~~~~~~

The first cut peaked at 6.3 to 6.7 GHz with 1.9 to 2.5 dB of ripple about the 7 GHz value. The
coils, Cc, Cout, Rd, Rx1, Rf and the gate-source MIM were tuned together on S-parameter decks of
the macro at typical, slow_cold, fast_cold and fast_hot at the codes that the trim picks there,
for the 7 GHz gain at typical against the peak, the ripple, S11, S22 and K with Q 20 coils. A
response centred at 7.0 GHz or above at every corner cost 0.5 dB at 7 GHz (two trim codes), which
put the fast corners one code higher and the supply power at fast_hot over the 10 mW row, so the
peak was left at the bottom of its window, where slow_cold missed it (6.60 GHz, 1.57 dB of ripple).
With Rx1_hb, Rx2_hb and Rd_hb changed for the drift (next section) the ripple is within its budget
at every corner and both slow corners peak at 6.70 GHz, under the window. The table is held_hb
from ``signoff run signoff/lna_hb.toml`` of 2026-12-24 (schematic leaf):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - peak
     - ripple about 7 GHz
     - lowest S21, 6.0 to 8.3 GHz
     - S21 at 5.5 GHz
     - NF
     - S11
     - S22
   * - typical
     - 10
     - 6.80 GHz
     - 1.31 dB
     - 12.59 dB
     - 11.03 dB
     - 2.99 dB
     - -11.58 dB
     - -9.73 dB
   * - slow_cold
     - 13
     - 6.70 GHz
     - 1.42 dB
     - 12.22 dB
     - 11.11 dB
     - 2.52 dB
     - -11.85 dB
     - -9.78 dB
   * - slow_hot
     - 13
     - 6.70 GHz
     - 1.39 dB
     - 12.14 dB
     - 10.97 dB
     - 3.56 dB
     - -10.97 dB
     - -9.95 dB
   * - fast_cold
     - 8
     - 6.95 GHz
     - 1.27 dB
     - 12.69 dB
     - 10.56 dB
     - 2.55 dB
     - -11.88 dB
     - -8.86 dB
   * - fast_hot
     - 8
     - 6.90 GHz
     - 1.22 dB
     - 12.70 dB
     - 10.74 dB
     - 3.51 dB
     - -11.27 dB
     - -9.27 dB

At both slow corners the response is flat from 6.7 to 7.0 GHz: the peak stands 0.08 dB over the
7 GHz value at slow_hot (13.61 against 13.53 dB) and 0.06 dB at slow_cold, so the peak's
frequency is where a flat top tips. Six coil changes were recorded to lift it (held_hb at
slow_hot and fast_cold, schematic, 2026-12-24, one change at a time on the design as built):

.. list-table::
   :header-rows: 1

   * - change
     - slow_hot: peak, ripple, code
     - fast_cold: peak, ripple, code
     - what else moved
   * - Ld1_hb 1.18 nH (from 1.215)
     - 6.70 GHz, 1.46 dB, 12
     - 6.95 GHz, 1.36 dB, 8
     - S11 -10.24 dB at slow_hot
   * - Ld2_hb 0.93 nH (from 0.96)
     - 6.75 GHz, 1.31 dB, 13
     - 7.05 GHz, 1.42 dB, 9
     - S22 -8.21 dB at fast_cold
   * - both
     - 6.75 GHz, 1.38 dB, 13
     - 7.05 GHz, 1.53 dB, 8
     - ripple over its budget at fast_cold, S22 -8.02 dB
   * - Lg_hb 1.58 nH (from 1.65)
     - 6.70 GHz, 1.42 dB, 12
     - 6.95 GHz, 1.32 dB, 8
     - S11 -10.15 dB at slow_hot
   * - Lc_hb 1.78 nH (from 1.86)
     - 6.75 GHz, 1.20 dB, 13
     - 7.05 GHz, 1.30 dB, 10
     - two codes up at fast_cold (7.75 against 7.06 mW); fast_hot not run
   * - Lg_hb 1.58 and Lc_hb 1.78 nH
     - 6.75 GHz, 1.23 dB, 13
     - 7.05 GHz, 1.37 dB, 9
     - S11 -9.80 dB at slow_hot

No change reached 6.8 GHz at slow_hot: a 3 to 4 % coil step moves the slow corners' peak by
50 MHz at most while it moves the fast corners' by 100 MHz and costs ripple, S22 or trim codes.
The design is kept as built, and the peak at the slow corners stands in signoff/pending.

S21 at 5.5 GHz is now below the band's lowest at every corner. The drift of the 7 GHz gain over
supply and temperature with the code held is read from make mismatch (next section).

Drift of the 7 GHz gain
~~~~~~~~~~~~~~~~~~~~~~~

The budget is 1.0 dB for the 7 GHz gain of one part with its code trimmed at 27 C and 1.2 V and
held over 1.14 to 1.26 V and -40 to 105 C. It must hold a supply part, a temperature part and
the spread that mismatch adds to both. The first ``make mismatch`` of the retuned high band
(2026-12-24, 30 samples at each process end) gave 1.67 dB at worst at the slow end and 1.40 dB
at the fast end. On the nominal slow part (held_hb at slow_cold and slow_hot) the supply took
0.57 to 0.66 dB and temperature 0.81 dB (13.92 dB at -40 C against 13.11 dB at 105 C, 1.14 V).
The stack's gm held within 2 % (M1_hb 44.2 and 44.9 mS, from the stack current and gm/Id), so
the temperature part came from the passives: Rx1_hb and Rx2_hb were rsil, whose +3100 ppm/K
took them from 3.2 and 1.8 ohm at -40 C to 5.1 and 2.8 ohm at 105 C, and they set the damping
of Ld1 and Ld2 at 7 GHz.

The options were costed on the nominal part at the four conditions of each process end (held_hb
at slow_cold, slow_hot, fast_cold and fast_hot, each at 1.14 and 1.26 V, schematic, 2026-12-24;
drift is the highest less the lowest 7 GHz gain at one process end):

.. list-table::
   :header-rows: 1

   * - change
     - drift, slow / fast
     - 7 GHz gain, -40 C less 105 C at 1.14 V, slow / fast
     - what else moved
   * - as retuned
     - 1.47 / 1.13 dB
     - +0.81 / +0.57 dB
     - M1_hb margin 0.154 V at slow_hot
   * - Rx1_hb and Rx2_hb as rppd at the same value at 27 C (60 um by 0.67 um and 100 um by
       0.59 um, whose contacts' negative coefficient cancels the body's: 4.12 / 4.07 / 4.03 ohm
       at -40 / 27 / 105 C)
     - 0.98 / 0.72 dB
     - +0.32 / +0.15 dB
     - M1_hb margin 0.164 V at slow_hot (less drop at hot)
   * - the same, and Rd_hb as rsil (2 um by 39.6 um, 112 / 142 / 176 ohm)
     - 0.82 / 0.87 dB
     - -0.27 / -0.47 dB
     - ripple 1.68 dB at fast_cold, peak at 6.5 GHz at slow_hot, held codes 12 and 9: the
       rsil's 79 um2 of poly loads d1
   * - chosen: the same Rx1_hb and Rx2_hb, and Rd_hb as 85 ohm of rppd in series with 55 ohm of
       rsil (Rd2_hb, 1 um by 6.7 um): 129 / 140 / 154 ohm
     - 0.78 / 0.57 dB
     - +0.11 / -0.10 dB
     - ripple 1.50 dB at most, peak 6.65 to 7.05 GHz, held codes 13 and 8 as before, K with
       every coil at Q 20 1.53 or more (1.295 before, at slow_cold, where the rsil Rx were
       lowest)

With the temperature part near zero, the supply part (0.42 to 0.67 dB) is most of what is left.
It comes from the stack current, which rises about 10 % from 1.14 to 1.26 V (4.91 to 5.38 mA at
fast_cold, code 8), because M1_hb's drain follows the supply while Mref's diode does not. As in
the low band, a bias whose current falls with the supply or a stack on a regulated rail would take
it; neither is built.

``make mismatch`` after the change (2026-12-24, 30 samples at each process end, seeds 101, 102
and 103, schematic leaf; runs/mismatch_summary.txt) gives a drift of 0.96 dB at most at the slow
end and 0.73 dB at the fast end (0.78 and 0.60 dB on average), within the 1.0 dB budget by
0.04 dB at worst. Over the 240 parts and conditions the 7 GHz gain lies within 13.33 to 14.40 dB,
the lowest in-band S21 is 11.93 dB and the highest noise figure 3.64 dB. M1_hb's margin over its
saturation voltage falls to 0.143 V on one slow sample at 105 C and 1.14 V; its row (0.15 V) is
judged on the nominal part at each corner, where it is 0.163 V at slow_hot.

The change sits in the high band's stack, which is off with band = 0. The low band's held bench at
slow_hot and 1.14 V gives the same figures to the printed digits as the nominal run of make
mismatch before the change (S21 at 4 GHz 13.618 dB, lowest in-band S21 12.499 dB, NF 3.765 dB,
M1 margin 0.172 V), so the low band's records in runs/ were not made again.

Stability with low-loss coils
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every coil at Q 20 the lowest K is 1.533 (fast_cold, at 7.9 GHz) and 1.55 or more
elsewhere (lowloss_hb, ``signoff run signoff/lna_hb.toml`` of 2026-12-24, schematic leaf), against
1.048 in the first cut and 1.295 at slow_cold after the retune, when Rx1_hb and Rx2_hb were rsil.
With the model's coils K is 2.19 or more and abs(delta) 0.969 at most, at 0.1 GHz (the DC blocks,
as in the low band). The real part looking into the M1_hb gate with Lg_hb lossless and taken
away (gate_hb, code 15) stays positive from 0.1 to 30 GHz:

.. list-table::
   :header-rows: 1

   * - corner
     - first cut, Q 10 / Q 20
     - retuned, Q 10 / Q 20
     - as built (Rx rppd, Rd split), Q 10 / Q 20
   * - typical
     - 8.40 / 5.37 ohm
     - 8.23 / 5.08 ohm
     - 8.29 / 5.15 ohm
   * - slow_cold
     - 6.65 / 3.54 ohm
     - 5.69 / 2.32 ohm
     - 7.52 / 4.35 ohm
   * - slow_hot
     - 9.14 / 6.78 ohm
     - 9.00 / 6.10 ohm
     - 6.51 / 3.32 ohm
   * - fast_cold
     - 7.50 / 3.87 ohm
     - 7.93 / 4.68 ohm
     - 10.48 / 7.50 ohm
   * - fast_hot
     - 9.90 / 6.95 ohm
     - 11.07 / 8.21 ohm
     - 9.33 / 6.28 ohm

With rsil Rx1_hb and Rx2_hb the damping rose with temperature, so the hot corners had the most
real part; with rppd the damping no longer rises with temperature, and the lowest real part is
now at slow_hot.

Band switching
~~~~~~~~~~~~~~

On the bias and DAC schematics vbn rises by 66 mV at code 8 and 74 mV at code 15 at typical
when band goes high, and by 54 and 60 mV at slow_cold. The low band's switch measures
3.4 kohm at code 8 and 2.3 kohm at code 15 at slow_cold, and the high band's 1.5 and 1.0 kohm,
so with 2 pF the time constant is at most about 7 ns. The off side's pull-down measures 150 to
300 ohm. With band = 0 the extracted core gave the low band's held, gate and startup figures
within 0.2 % of those before the band switches were drawn (typical).

The unselected path passed -18.7 to -18.9 dB in the low band and -18.8 to -19.3 dB in the high
band against -20 dB, through the capacitances of its off stack, Lc, Cc and Rf. Grounding g2 would
turn M2 fully on (1.5 mA through Rf with en low). A PMOS from g2 to vdd in each path now holds the
off path's M2 off and puts g2 at AC ground through Cd, drawing nothing. The low band's clamp,
gated by band_n from the bias's band inverter, is 10 um in two fingers about one drain (about
270 ohm at slow_hot, 6 fF on g2 when off). It is drawn right of Rf, and band_n runs down the
channel's right edge on Metal4 and along the top of the amplifier on Metal2. The high band's,
gated by band, is 6 um in two fingers. Sizes were swept from 1 to 40 um on the extracted core:
these leave at least 2.6 dB on the off gain, where 10 um in the high band would cost 0.12 to
0.16 dB at 7 GHz. With the clamps (band bench, ``signoff run signoff/lna_hb.toml`` of 2026-12-24,
the high band's leaf from its schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - off path, low band
     - off path, high band
     - cross-band, worst
     - off stacks, low / high
     - band change, up / down
   * - typical
     - -23.28 dB
     - -21.24 dB
     - -52.0 dB
     - 0.012 / 0.008 uA
     - 0.04 / 0.08 us
   * - slow_cold
     - -22.90 dB
     - -21.19 dB
     - -53.3 dB
     - 0.00002 / 0.000003 uA
     - 0.08 / 0.24 us
   * - slow_hot
     - -22.61 dB
     - -20.53 dB
     - -53.8 dB
     - 0.038 / 0.024 uA
     - 0.04 / 0.12 us
   * - fast_cold
     - -24.41 dB
     - -22.33 dB
     - -50.1 dB
     - 0.002 / 0.001 uA
     - 0.003 / 0.08 us
   * - fast_hot
     - -23.98 dB
     - -21.50 dB
     - -50.4 dB
     - 1.45 / 0.91 uA
     - 0.003 / 0.04 us

The low band's clamp took 0.05 dB from S21 at code 15 on the drawn core (14.09 dB at slow_hot,
core bench), and the trim at slow_hot picks code 13 in place of 12 (M1 keeps 0.172 V there).
The retuned high band passes more from its off input than the first cut did with the clamp
(-21.2 against -23.5 dB at typical), because its smaller Cc and Lc couple more through the off
stack. It still meets the row by 0.5 dB at slow_hot.

Operating points of the high band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From held_hb (band = 1), ``signoff run signoff/lna_hb.toml`` of 2026-12-24, schematic leaf. The
saturation voltages and gm/Id come from the one-device deck of the schematic's M1_hb and M2_hb at
the measured terminal voltages, the gate of M2_hb at g2.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - stack (mA)
     - M1_hb VDS - Vdsat (V)
     - M1_hb gm/Id (1/V)
     - M2_hb VSD (V)
     - M2_hb VSD - Vdsat (V)
     - M2_hb gm/Id (1/V)
     - offset d2 - g2 (V)
     - code 15: M1_hb, M2_hb margin (V)
     - code 0: M2_hb margin (V)
   * - typical
     - 10
     - 5.47
     - 0.295
     - 8.9
     - 0.591
     - 0.289
     - 5.6
     - 0.155
     - 0.248, 0.276
     - 0.315
   * - slow_cold
     - 13
     - 4.19
     - 0.223
     - 10.5
     - 0.656
     - 0.414
     - 6.9
     - 0.128
     - 0.208, 0.410
     - 0.441
   * - slow_hot
     - 13
     - 5.79
     - 0.163
     - 7.8
     - 0.633
     - 0.290
     - 4.8
     - 0.177
     - 0.144, 0.286
     - 0.319
   * - fast_cold
     - 8
     - 5.37
     - 0.416
     - 9.6
     - 0.549
     - 0.281
     - 6.4
     - 0.142
     - 0.350, 0.261
     - 0.304
   * - fast_hot
     - 8
     - 7.40
     - 0.361
     - 7.3
     - 0.513
     - 0.142
     - 4.6
     - 0.195
     - 0.276, 0.118
     - 0.171

Every headroom row of the high band is met at every corner, M1_hb by 13 mV at the held code at
slow_hot. Supply power at the held code is 9.73 mW at fast_hot against 10 mW, and 6.86 mW at
typical.

Crossings of both bands
~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` (2026-12-24, runs/crossing_*.csv, made again after Rx1_hb, Rx2_hb and Rd_hb
changed, see Drift of the 7 GHz gain) ran the low band's held, whole and startup benches and the
high band's held_hb, lowloss_hb and startup_hb at the nine crossings, on the extracted core with
the high band's leaf from its schematic. Every row of both bands is met at eight of them. At ss
MOS with bcs passives, 105 C and 1.14 V both bands miss M1's margin:

.. list-table::
   :header-rows: 1

   * - crossing
     - low band: code, M1 margin held / code 15
     - high band: code, M1_hb margin held / code 15, M2_hb margin code 15
     - high band: lowest S21, ripple, peak
   * - slow_bcs_hot
     - 11, 0.131 / 0.084 V
     - 13, 0.085 / 0.062 V, 0.293 V
     - 11.55 dB, 1.71 dB, 7.15 GHz
   * - typical_hot_low (tt, 105 C, 1.14 V)
     - 10, 0.221 / 0.166 V
     - 10, 0.216 / 0.162 V, 0.204 V
     - 12.19 dB, 1.29 dB, 6.80 GHz
   * - fs_hot
     - 10, 0.186 / 0.132 V
     - 11, 0.167 / 0.124 V, 0.245 V
     - 12.32 dB, 1.18 dB, 6.90 GHz
   * - fast_wcs_hot
     - 8, 0.414 / 0.337 V
     - 9, 0.422 / 0.361 V, 0.116 V
     - 12.27 dB, 1.77 dB, 6.45 GHz
   * - fast_hot_low
     - 7, 0.273 / 0.175 V
     - 8, 0.258 / 0.176 V, 0.128 V
     - 12.28 dB, 1.21 dB, 6.95 GHz
   * - slow_hot_high
     - 13, 0.265 / 0.245 V
     - 13, 0.264 / 0.244 V, 0.277 V
     - 12.60 dB, 1.48 dB, 6.65 GHz

With bcs resistors the constant-gm bias gives about 20 % more current at a code than with typical
resistors, on top of the slow MOS's higher source-gate voltages. Three attempts on the high band
were recorded with the earlier Rx1_hb, Rx2_hb and Rd_hb (held_hb at the crossing, which then gave
0.091 / 0.056 V at code 12): a heavier offset degeneration that makes the offset follow Rf over
Roff, both poly, gave 0.097 / 0.059 V (6 um over 2.2 kohm) and 0.073 / 0.045 V (10 um over
3.3 kohm); a larger offset (4 um over 1.1 kohm) gave M1_hb 0.155 V at slow_hot but left M2_hb
0.090 V at fast_hot and code 15, under its row. The margin is set by the shared bias's current at
bcs, so both bands' cases stand in signoff/pending. The high band's passband budgets also miss at
some crossings: the ripple reaches 1.71 dB at slow_bcs_hot and 1.77 dB at fast_wcs_hot, whose
peak lies at 6.45 GHz; the lowest in-band S21 (11.55 dB at worst) meets its budget at all nine,
and the high band's rows are met there.

The low band's gain with the high band's path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The high band's path lowers the low band's S21 by 0.13 dB at 3.95 GHz (typical, code 9), which
moved the typical trim from code 9 to 10. An S-parameter deck of the macro with parts of the
high band's path taken out (2026-12-24) shows that its supply decoupling Cd_hb (9.4 pF on vdd
behind the high band's strap) makes all of it: with Cd_hb alone left the low band reads as built
(13.880 against 13.877 dB), and without Cd_hb it reads within 0.006 dB of no high-band path
(13.999 against 14.005 dB). Three attempts were recorded on the same deck:

- one Cd_hb tile in place of two: the low band +0.06 dB, the high band -0.06 dB at 7.15 GHz;
- Cd_hb behind 2 ohm: the low band -0.01 dB, the high band -0.11 dB;
- the high band on a supply feed of its own (1 nH and 0.5 ohm to the same supply): the low band
  back to 14.005 dB, as with no high-band path.

The third needs a supply pin of the high band's own, which changes the macro's pins. It is left
to the hand-off macro, where the two cells' supply joins are drawn, and the margin stands in
signoff/pending with its current figure.

Budgets of the high band
~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/lna_hb.toml`` of 2026-12-24 (schematic leaf) unless named:

- Met: the lowest in-band S21 (12.14 dB at worst against 11.5 dB), the ripple about 7 GHz (1.22 to
  1.42 dB against 1.5 dB), the drift of the 7 GHz gain with the code held (0.96 dB at worst
  against 1.0 dB, make mismatch), noise figure (2.99 dB at typical, 3.56 dB at worst, against 4.0
  and 4.5 dB), S11 (-10.97 dB against -9 dB), K with Q 20 coils (1.533 against 1.2), P1dB at
  7 GHz (-16.9 dBm at slow_cold and -16.4 dBm at slow_hot against -27 dBm), band change (0.24 us
  against 1 us), off-stack current (1.45 uA against 5 uA).
- Missed: the peak at both slow corners (6.70 GHz against 6.8 to 7.4 GHz, after six recorded coil
  changes in Passband), the ripple at two crossings (1.71 dB at slow_bcs_hot and 1.77 dB at
  fast_wcs_hot, make crossings), and the stack current at code 8 at typical (4.97 mA against
  4.4 mA, startup_hb), the last for the trade with supply power in Passband, and the trim's reach at
  ss (make codes, 60 samples: 13.82 dB at code 15 at worst against 14.5 dB; the ff end, 11.84 dB
  at code 0, is met), not yet worked on in the high band. They are listed in signoff/pending.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

- **Mirror ratio of 30 gave 3.75 mA, not 4.35 mA.** M1_hb sits at about 0.43 V of VDS against
  Mref's 0.61 V diode, and the Ls and strap drop takes part of its VGS. Fix: 34 fingers
  (4.07 mA at code 8 at typical).
- **The low band scaled to 150 um peaked near 5 GHz.** Lg 1.1, Ld1 2.0 and Lc 1.5 nH gave
  10.3 dB at 7 GHz, S11 of -7 dB and K of 0.97 with every coil at Q 20, because the drain, the
  wiring and the Lc branch load d1. Fix: a smaller Ld1 and a retuned Lc and Lg.
- **Without Rd, K was -0.04 and the gate real part -13.8 ohm near 3.7 GHz,** because Cgd sees the
  inductive d1 load. Fix: Rd of 149 ohm across Ld1.
- **K near 0.94 with every coil at Q 20 near 5 GHz after tuning for gain.** With one coil at a
  time left at Q 10, the loss of Lg_hb held the most K. Fix: the 38 fF gate-source MIM and Rx1
  raised to 3.8 ohm. Rf above 1.9 kohm and M2_hb of 140 um each took K at Q 20 below 1.2 again.
- **Steering switch drop.** A drain-side NMOS has little gate drive at slow_cold, where its
  source sits at 0.65 V. At 20 um it dropped 70 mV at code 8 at slow_cold. Fix: 40 um, which
  drops 36 mV there and moves vbn at band = 0 by at most 1.3 mV against an unswitched Mref.
- **Bias leaf's NMOS row too long.** The four band-switch NMOS would have ended at 134 um against
  the leaf's 114.5 um edge. Fix: a second NMOS row on its own Metal1 rail.
- **vbn, vbn_lb and vbn_hb shorted to vss on the drawn core.** The four devices on the new rail
  were placed 1.6 um apart, so each device's right-hand Metal2 wire lay on its neighbour's
  left-hand one, and the last reached a source wire on the rail. It was found by extracting the
  bias leaf with Metal2 erased region by region. Fix: the bottom row's pitch of 2.6 um.
- **Two M2.c1 errors** where a pull-down's source Via1 met the rail without a Metal2 end. Fix: a
  Metal2 pad at each.
- **Band bench too slow.** Bursts every 20 ns through 4.2 us took 204k steps and 4 minutes at
  typical. Bursts every 40 ns, only around the changes, gave 73k steps and 87 s, with the same
  settling times.
- **Band bench refused its own tone.** The low band's first burst started at 0 s, which the PWL
  tone builder refuses as a point that overlaps the source's start, so the bench stopped before
  simulating. Fix: the first burst starts later (now only the bursts around the band changes are
  kept).
- **held_hb found no M1.** The one-device deck looked up M1 and M2 by name in the high band's
  schematic, where they are M1_hb and M2_hb, and the bench stopped. Fix: each band names its own
  devices.
- **Core row on a schematic leaf.** The core's own row (S21 at code 15) ran through lna_top,
  which now holds the high band's leaf, and the core's configuration listed that leaf with no
  layout, so the sign-off judged the row on a schematic and failed it in the first clean-clone
  CI run. Fix: the core bench wires the core and its coils as lna_top does, without the high
  band's path, which is not part of the core.
- **Off-path current read from the tone.** The first band bench averaged the magnitude of the
  unselected stack's current, and the high band's bursts, which begin before the band rises,
  drove their tone through Ls_hb: 3.6 uA. Fix: a time average of the signed current, 0.009 uA.
- **Side deck rebuilt M2 as a diode.** held's one-device deck tied M2's gate to d2, so with the
  offset it drew 2.1 mA against a 4.7 mA stack and stopped the bench at every corner. Fix: the
  deck takes g2 as measured, and rebuilds Rf beside M2 so that M2's expected current is the stack
  plus what Rf passes to the offset device.
- **A 5 um offset put M2_hb in triode.** At fast_hot and code 15 the stack reaches about 10 mA and
  the offset 0.3 V, which left M2_hb -0.122 V of margin. Fix: a 3 um device over 1.1 kohm, whose
  current grows less than the stack's toward code 15.
- **Supply power over the row at fast_hot.** With M1_hb at 37 fingers and the passband centred the
  fast corners trimmed to code 8 or 9 and drew 10.4 to 11.0 mW at fast_hot. Fix: 34 fingers,
  which gave more gain at 7 GHz at the same code for less current (9.70 mW).
- **gate_hb kept the first cut's coils.** The deck wires the high band's path without Lg_hb and
  so carries its own copy of the other four coils, which the retune did not reach. The bench test
  that compares the deck's coils with lna_hb failed. Fix: the deck's coils follow lna_hb.
- **hb_main held the first cut's code.** It read 13.23 dB at code 7 against 13 to 15 dB. Fix: code
  10, which the trim now picks at typical (13.91 dB).
- **Off-stack currents read as a missing prefix.** With the clamps the unselected stack draws
  nanoamperes, and signoff took 0.002 uA against 5 uA for a figure in the wrong unit. Fix: the
  band bench lists both figures as printed in uA.
- **Side-deck check stopped high-band mismatch samples.** With only the threshold draw allowed
  for, 14 of 240 high-band runs of make mismatch at the fast corners and slow_hot stopped on the
  M2 current check, 4 to 7 % off. M2_hb is one instance of 15 fingers on the schematic leaf and
  takes a single 2 nm length draw, about 1.5 % of its length, where the extracted low band's M2
  averages 23 such draws. Fix: the check allows the kit's mobility and length draws too, the
  length's effect measured on a copy 2 nm longer and counted once per instance until the leaf is
  drawn.
- **The 7 GHz gain fell 0.8 dB from -40 to 105 C with the code held.** Rx1_hb and Rx2_hb were
  rsil, which rises 45 % over the range and damps Ld1 and Ld2 harder at hot. Fix: both as rppd,
  and Rd_hb split into rppd and rsil so that its rise offsets what is left (Drift of the 7 GHz
  gain).
- **Metal2 notch at the low band's clamp gate.** The first gate riser ran between the two gate
  contact pads, 5 nm from each, and DRC reported M2.b. Fix: the riser covers both pads.
