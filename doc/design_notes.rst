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
  and 49 s at typical, with a turn-on time of 0.213 us against the 0.216 us of the held tone.
- **xschem subcircuit netlists.** The Tcl variable is ``top_is_subckt``. ``top_subckt`` is ignored
  silently and the ``.subckt`` lines come out commented. The Makefile also sets PDK, because a
  PDK of another kit in the environment loads the wrong rc file.
- **Kit MOS width.** ``w`` is the total width over all fingers. A copy of M1 written as w=10u
  ng=36 drew 65 uA instead of milliamperes.
