Design notes
============

Each note is a failure met while designing, with its cause and the fix. All figures are
schematic. Those of the amplifier come from S-parameter sweeps of the amplifier alone, with an
ideal reference current in place of the bias (sizing runs that are not kept), unless a signoff
run is named.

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

Operating points
----------------

From ``signoff run signoff/lna.toml`` on 2026-12-24 (held bench, schematic with wire loads), at
the code picked for each process at 27 C and 1.2 V and held. The saturation voltages and gm/Id
come from the one-device deck at the measured terminal voltages.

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
     - 6
     - 3.46
     - 0.364
     - 12.1
     - 0.615
     - 0.393
     - 8.5
     - 0.278
   * - slow_cold
     - 8
     - 2.50
     - 0.293
     - 14.8
     - 0.672
     - 0.500
     - 10.7
     - 0.240
   * - slow_hot
     - 8
     - 3.56
     - 0.246
     - 11.1
     - 0.654
     - 0.403
     - 7.5
     - 0.178
   * - fast_cold
     - 4
     - 3.35
     - 0.485
     - 13.0
     - 0.573
     - 0.378
     - 9.6
     - 0.377
   * - fast_hot
     - 4
     - 4.74
     - 0.436
     - 9.9
     - 0.549
     - 0.274
     - 7.0
     - 0.302

Budgets still missed
--------------------

Each budget below was tried three times, but for the drift, which has had two attempts, and the
design keeps the best balance against the rows. Each stays in signoff/pending with its figure.
All figures are schematic.

- **M2 source-drain voltage at slow_cold, at most 0.65 V.** (1) M2 of 230 um, kept: 0.672 V.
  (2) M2 of 330 um with the passives sized again (sizing run): 0.653 V, but S22 rose to -8.5 dB
  at slow_hot, the ripple to 2.1 dB and the supply current at typical by 0.47 mA. (3) M2 of 390 um sized again
  (sizing run): 0.634 V, but S22 -6.0 dB, K 1.02 at slow_hot and the lowest in-band S21 10.47 dB
  at slow_cold. A wide M2 in moderate inversion has a gm near 50 mS, so its output sits near
  1/gm, well below 50 ohm. M1 keeps at least 0.246 V of margin with the M2 kept.
- **S21 ripple about the 4 GHz value, at most 1.0 dB.** (1) First cut: 3.5 dB. (2) Kept: 1.72 to
  1.82 dB. (3) A sizing run that weighted the ripple ten times harder: 1.45 to 1.60 dB, but K
  fell to 0.71 at slow_hot. The gain of the inductively degenerated stage falls as 1/f across the
  band, about 3.8 dB from 3.1 to 4.8 GHz, and the peaking that would cancel it costs K.
- **S22, at most -10 dB.** (1) First cut: -6.0 dB. (2) Sizing runs with S22 in their cost, before
  Rb and the bias changed: -9.6 to -9.9 dB at the worst corner. (3) Kept: -9.21 dB at slow_hot. The stretch row (-8 dB) is met.
- **Series resistance of Ld1, Ld2 and Ls, at most 15 ohm.** (1) First cut: 20 ohm. (2) Ld1 cut to
  3.08 nH for 15.0 ohm (sizing run): S11 rose to -8.8 dB at slow_cold and the ripple to 1.96 dB.
  (3) Kept: 6.15 nH, 15.5 ohm. The headroom this budget protects is met directly by m1_headroom.
- **S21 drift at 4 GHz with the code held, at most 1.0 dB.** Two attempts so far. (1) rppd alone
  in the beta multiplier: 1.3 dB from slow_cold to slow_hot at the same code (``signoff run``).
  (2) Kept, two fifths rsil: 0.34 dB over temperature, but 1.04 dB over supply and temperature
  together, from 13.37 dB at slow_cold to 14.41 dB at the slow_hot_high crossing (ss, 105 C,
  1.26 V, ``make crossings``). The fast end drifts 0.58 dB.
- **Stack current at code 8, typical, 3.5 mA.** (1) First cut: 3.9 mA. (2) Centred on 14.05 dB
  at code 8 with a 10 % longer bias resistor (sizing run): 3.48 mA, but the slowest of 30 ss
  samples reached only 14.52 dB at code 15, with no margin left for 60. (3) Kept, centred for
  reach: 3.82 mA at code 8 (startup bench), while typical picks code 6 and runs at 3.46 mA.
- **Trim reach at the process ends, 15.0 dB at code 15 (ss) and 13.0 dB at code 0 (ff).** The
  plan's table asks for these, and the review's reach budget for 14.5 and 13.5 dB. ``make codes``
  over 60 samples gives 14.94 dB at worst at ss and 13.19 dB at worst at ff, which meets the
  review's budget and misses the plan's by 0.06 and 0.19 dB. (1) Kept, as above. (2) Centred
  lower, as in attempt 2 above: the ss end falls to 14.52 dB over 30 samples. (3) A base mirror
  of 8 units in place of 9 (sizing run, no mismatch): 15.29 dB at ss code 15 against 15.47 dB for
  the kept design, and 11.87 dB at ff code 0. The spread of 0.28 dB (sigma) at ss leaves no
  room for both ends of the plan's budget.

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
- **Kit MOS width.** ``w`` is the total width over all fingers. A copy of M1 written as w=10u
  ng=36 drew 65 uA instead of milliamperes.
