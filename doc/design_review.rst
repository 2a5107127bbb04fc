Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked by calculation from the plan's figures, with no simulation, and reported faults
they could show (R1 to R10). A second reading of the plan added cases C1 to C4. The first cut on
schematic was then reviewed by running its netlists and benches again at the corners, the
crossings of the ranges and 60 mismatch samples at each process end (D1 to D7), and the work after
it was read against the plan and the sign-off tool's own help pages (E1 to E5). The drawn and
extracted low band was then run again past CI, with coils of other losses, the kit's ESD
diodes, blockers, mismatch samples through the held bench, the model at the band edges and in
Verilator, and the trim procedure on parts outside its window (F1 to F7). The plan's high band
was read by calculation before it was built (G1 to G5). The low band's repairs and the high
band's first cut were run again from a clean clone at corners, crossings and mismatch samples,
with the trim, the model and the Touchstone files used as a test engineer and an integrator
would (H1 to H10), and the plan's repair of the high band was read by hand (J1 to J6).

The table keeps each finding, what was done about it and the run or test that covers it.
"Pending" in the last column means the covering row exists and is run, but it is on the pending
list because its part is not built or its figure is not yet met. "Not built yet" means the part
that brings the cover is a later step.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A gate coil sized for the first noise share resonates too little gate capacitance, so the
       input Q is near 1.5 and S11 is near -5 dB at both band edges.
     - serious
     - Lg plus Ls at most 3.6 nH (3.53 nH), about 0.5 pF of gate series capacitance (a 270 um
       M1 with a 76 fF gate-source MIM), Cin well above 3 pF.
     - s11_band at every corner
   * - R2
     - Without a cascode, the inductive d1 load below its resonance and Cgd of M1 give the gate a
       negative conductance, which only the loss of Lg hides, so K and delta can fail.
     - serious
     - d1 damped by a kit resistor across Ld1, Rb low enough (3.9 kohm) to keep the gate's real
       part positive with Lg lossless, and a kick at the end of the whole transient.
     - rollett_k and rollett_delta at every corner, gate_conductance (gate bench) at every
       corner, whole.ring_db at every corner
   * - R3
     - Nothing bypasses vdd, so 1 nH of package inductance degenerates M2 by about 25 ohm and
       supply ripple reaches the bias.
     - serious
     - a 15 pF MIM Cd beside M2, and every RF bench feeds vdd through 1 nH and 0.5 ohm.
     - every RF bench (trim, held, whole, atest, p1db)
   * - R4
     - The constant-gm bias makes the stack current follow 1/(mu R^2), so headroom, power and the
       start-up floor were budgeted at the wrong corners.
     - serious
     - headroom at slow_hot, power at fast_hot, current at slow_cold; start-up floor 1.0 mA.
     - startup, p1db and main_corners rows, held at slow_hot; the fast, hot, low-supply crossing
       is a run outside CI (pending)
   * - R5
     - A linear binary DAC cannot hold a 0.25 to 0.5 dB step, and one slope is off by two to three
       times at the ends of the code range.
     - serious
     - step budget of 1.0 dB (0.6 dB from code 8 up), residual after trim within 0.6 dB.
     - gain_trimmed over 3 corners by 20 samples; ``make codes`` sweeps all 16 codes per sample and records them in runs/
   * - R6
     - An ss sample predicted beyond code 15 asks for code 16, a fast one for code -1, and a dead
       part for code 76.
     - serious
     - prediction clamped to 0 to 15, only existing codes measured, stepping on toward 14 dB while
       it improves (at most seven measurements), a code-8 gain out of reach refused.
     - tests/test_trim.py; gain_trimmed
   * - R7
     - The band-edge S21 stack-up of trim, drift, ripple and extraction leaves about 9.7 dB.
     - serious
     - the lowest in-band S21 is budgeted directly (11.0 dB on schematic with wire loads), ripple
       and drift at most 1.0 dB.
     - s21_band and main_corners at every corner
   * - R8
     - .noise counts the output termination, and a source at the corner temperature misstates NF.
     - minor
     - noiseless output termination, source resistor held at 290 K.
     - nf_band; the attenuator case in tests/test_measure.py
   * - R9
     - The start-up row has only a floor, so a start-up branch that never lets go passes, and only
       a slow ramp is tried.
     - minor
     - startup deck with a 1 us and a 100 us ramp and en cycled; the kick device of the start-up
       branch must be off by 100 mV once settled, and the supply current with en low is bounded,
       both as rows of our own.
     - startup bench (kick_release, power_down and bias_current rows)
   * - R10
     - No bench turns the test mux on, and at slow_cold the transmission gate passes vbn near
       threshold into a 1 Mohm tester.
     - minor
     - atest deck with a 50 pF and 1 Mohm tester, on-resistance at most 10 kohm at slow_cold.
     - atest bench at every corner (ron_kohm, vbn_error_mv, s21_change_db)
   * - C1
     - Capacitance-only extraction hides wire and gate-finger resistance in the gate path, where
       13 ohm takes up the whole noise margin at 105 C.
     - serious
     - the layout script computes the resistance of the gate path (metal, the two gate plates
       and the 54 poly fingers contacted at both ends), the source strap, the d1 and d2 straps and
       the supply strap from the drawn widths and lengths, and writes it with its geometry into
       cells/lna_core_res.spice, which lna_top uses; the gate path comes to 0.83 ohm.
     - nf_band on the extracted core at every corner (``signoff run signoff/lna.toml``); the
       include is checked against the script's output by the rebuilt check of
       signoff/lna_core.toml
   * - C2
     - The P1dB deck runs at midscale, while the shipped part runs at its trimmed code with less
       M1 headroom.
     - serious
     - p1db is a command that trims at the slow process, 27 C and 1.2 V first and holds that code
       at both temperatures.
     - p1db row at slow_cold and slow_hot
   * - C3
     - No row holds the ringing after the kick, so a slowly growing internal oscillation passes
       gain, K and delta.
     - serious
     - a row of our own at every corner limits the output 5 to 15 ns after the kick, with the
       tone off and 50 ohm ports, to 40 dB below the kick's own peak.
     - whole.ring_db at every corner
   * - C4
     - The model's input voltage is undefined, so a chip simulation can read 6 dB too much gain.
     - serious
     - rf_in is half the open-circuit source voltage and rf_out the voltage across a 50 ohm load;
       the model's port table, its bench and the datasheet must state it.
     - the model's port table in doc/datasheet.rst and the port comments of model/lna.sv;
       the model bench drives the block runs with a 2 V source EMF, so rf_in is 1 V, and the
       self-checking testbench and the measuring top use available power P = rf_in^2 / 100 ohm;
       model_gain at every corner (0.044 dB at worst, ``signoff run`` of 2026-12-24)
   * - D1
     - M1 sat at the edge of triode at slow_hot (23 mV over its saturation voltage with the code
       picked at ss), because M2 took 0.79 V and the constant-gm bias raises the stack current
       when hot.
     - serious
     - M2 widened to 230 um, M1 to 270 um at a lower overdrive with a small gate-source MIM, and
       less bias current rise when hot; M1's margin is a row of our own, measured from the nets d1
       and src and a one-device deck of the kit's NMOS at the measured bias. M2 still takes
       0.672 V at slow_cold (held, ``signoff run`` of 2026-12-24, schematic) after three
       attempts in the design notes, so its budget is pending.
     - m1_headroom and m1_headroom_top at every corner (held); M2's source-drain voltage is
       printed by held (m2_vsd_v)
   * - D2
     - The trim had no reach left at ss: the slowest of 60 samples ended at code 15 with 13.79 dB.
     - serious
     - a reach budget of 14.5 dB at code 15 on every ss sample and 13.5 dB at code 0 on every ff
       sample; the bias devices enlarged against mismatch, Mref drawn as two instances, and the
       base mirror and DAC units resized.
     - gain_trimmed; ``make codes`` records each sample's reach at ss and ff in runs/
   * - D3
     - The passband was centred near 3.1 GHz, with 3.5 dB of ripple and a lowest in-band S21 of
       10.79 dB at a crossing.
     - serious
     - the stages' resonances staggered across the band and the lowest in-band S21 held at
       11.0 dB or more at every corner and crossing on the schematic.
     - s21_band and main_corners; ``make crossings``; the ripple budget is pending
   * - D4
     - The noise figure had 0.27 dB of margin at slow_hot.
     - serious
     - M1 out of triode and wider, and its gate contacted at both ends in the layout; at most
       4.3 dB at every corner and crossing on the schematic. Rb at 10 kohm was tried and left the
       gate with a negative real part when Lg is lossless (R2), so it was 3.9 kohm on the
       schematic. On the extracted core it is 1.8 kohm, for K and the gate's real part below the
       band (design notes, Drawn core), which costs 0.11 dB of noise figure at slow_hot.
     - nf_band; ``make crossings``
   * - D5
     - The compression sweep started while the bias was still settling, so P1dB read 1.4 dB high
       at slow_hot.
     - serious
     - the sweep starts 1 us after en and the bench fails when its two lowest levels differ by
       more than 0.05 dB; a row of our own for the turn-on time.
     - p1db (settle_db); turn_on at every corner
   * - D6
     - K was 1.17 at fast_hot, and raising Rb or widening M2 alone made it worse.
     - serious
     - the node x, shared by both loads, held at AC ground by a larger Cx (43 pF), which broke
       the loop from d2 back to d1 that had limited K; K at least 1.2 at every corner and
       crossing.
     - rollett_k; ``make crossings``
   * - D7
     - The amplifier schematic was written by a script while the other leaves were edited in
       xschem, so an edit in xschem would be lost.
     - minor
     - every leaf's .sch is its own source; the writer and its test were removed.
     - none needed
   * - E1
     - Once the core is drawn, a circuit fault that patches only a schematic leaves the extracted
       netlist unchanged, and under a layout fault only nets labelled in the top cell can be
       probed.
     - serious
     - each circuit fault patches the schematic and the layout script alike, with a build that
       remakes both; start, ngate and vbn are nets of the core's own level.
     - the start-up fault (bias schematic and lna_bias.tcl, built by ``make netlists gds``)
       fails startup on the extracted core, the model fault (lna_dac.sch and lna_dac.tcl, the
       same build) fails model_step, and the layout fault fails LVS, in ``signoff run`` of
       signoff/lna.toml and signoff/lna_core.toml; start, ngate and vbn are labelled at the core's
       top edge
   * - E2
     - The extracted core renumbers its devices, so an @-probe of M1 voids the run.
     - serious
     - figures from nets and terminal currents; device quantities from a one-device deck at the
       measured bias.
     - held (m1_headroom and the M2 figures) at every corner on the extracted core in
       ``signoff run signoff/lna.toml``, whose only @-probes are of the side deck's own devices;
       the model bench reads its block quantities at the core's pins and the stack current at a
       0 V source where Ls returns to ground
   * - E3
     - CI ran sign-off on one configuration only, so a second one would never be judged.
     - serious
     - ``make test`` runs every configuration in signoff/ in turn.
     - .ci/run
   * - E4
     - A common shift of the code-8 gain cannot give both process ends reach against a 1.46 dB
       mismatch spread.
     - serious
     - reach budget of 14.5 dB at code 15 (ss) and 13.5 dB at code 0 (ff), with the Mref to M1
       ratio and the DAC units as levers against the spread.
     - gain_trimmed; ``make codes`` at ss and ff
   * - E5
     - The repairs, the drawn core and the faults did not fit one piece of work.
     - minor
     - the repairs and the drawn core are separate steps, in that order.
     - none needed
   * - F1
     - K rests on the drain coils' series loss: with Ld1 alone at a Q near 12, K falls to 0.85 at
       1.7 GHz, and with every coil at Q 20 the extracted core gave K of 0.08 to 0.34 at
       1.66 GHz.
     - serious
     - Ld1 and Ld2 return to x through Rx1 (1.15 ohm) and Rx2 (1.5 ohm), drawn in the core,
       which damp both loads below the band, and Rb falls from 1.8 to 1.05 kohm; coil.spice takes
       the Q and its frequency as parameters.
     - lowloss_k and lowloss_delta at every corner (every coil at Q 20, K 1.39 or more);
       rollett_k (1.81 or more with Q 10); gate_conductance, whose deck also prints the
       low-loss figure; ``make coils`` with a pi model of every coil at typical and fast_hot
   * - F2
     - The held bench cannot run with mismatch samples: its one-device deck draws its own
       mismatch, and its current check failed 4 of 10 slow_cold samples.
     - serious
     - the rebuilt M1 and M2 take no draw of their own (mm_ok=0), since the drawn devices
       average the draws of 54 and 23 fingers; the datasheet states only what a run with samples
       shows.
     - held with ``--samples 10`` at slow_cold (10 of 10 pass); ``make mismatch``, 20 samples
       at each process end at both ends of supply and temperature, recorded in runs/
   * - F3
     - The trim procedure reports a code outside the 13 to 15 dB window without an error, does
       not notice a gain that falls with the code, and lets a missing file escape.
     - serious
     - OutOfWindowError for a best code outside the window, SlopeError for a gain that falls
       by more than half a step as the code rises, MeasurementError for any missing
       measurement, ValueError for a negative tolerance or another bad option.
     - tests/test_trim.py, a case each (12.9 dB top, 12.5 dB flat, 15.6 dB bottom, falling gain,
       missing file, negative tolerance)
   * - F4
     - The model fails in Verilator (fatal WIDTHTRUNC and ZERODLY warnings, a different
       ``$sscanf`` count), and yosys read_slang stops on a non-standard escape.
     - minor
     - the model and its benches build with ``verilator --binary -Wall`` and pass, every
       warning turned off has its reason, values are checked before they are read, standard
       escapes only; x and z checks are listed as not run under two states.
     - ``make model-verilator`` in .ci/run; tests/test_model.py with the planted NaN at code 0
       in both simulators. yosys read_slang still stops with an internal assertion on
       elaboration of lna.sv (not an escape), which is not worked round.
   * - F5
     - The model's band shape was fitted at code 8 only and is 0.47 dB off at 3.1 GHz at
       code 0 at fast_hot.
     - minor
     - band shape fitted at codes 0, 8 and 15 and interpolated against the stack current.
     - model_band_edge at every corner (0.5 dB; 0.13 to 0.20 dB at typical, slow_cold and
       fast_hot)
   * - F6
     - The datasheet omitted that atest_en rising with a tester at 0 V blanks the gain for about
       0.3 us, and compared the model's P1dB with the model itself.
     - minor
     - the atest bench prints the gain dip and the recovery time; the datasheet states them and
       compares the model's P1dB with the p1db bench.
     - atest bench figures dip_db and recovery_us (-21.2 dB and 0.28 us at typical, -20.6 dB and
       0.56 us at slow_cold); the datasheet's model table
   * - F7
     - No out-of-band figures: S21 at 2.45 GHz is only about 4 dB under the band, and a 2.44 GHz
       blocker compresses the in-band gain below the in-band P1dB.
     - minor
     - blocker levels at 2.44 and 5.5 GHz and S21 there in the datasheet, and the kit's 2 kV
       diode pair at rfin and rfout as an option of the benches' pad model.
     - ``make blockers`` and ``make esd``, recorded in runs/
   * - G1
     - A shared rfin needs a clamp on g1 in the high band. At 3 ohm (slow_hot) it is 500 to 750 um
       of NMOS with 0.6 to 0.9 pF on g1 in the low band, which divides the Ls real part by 5 to 8,
       moves the input resonance to about 2.7 GHz and takes NF to 6 to 8 dB.
     - serious
     - the high band has its own input pin, rfin_hb, as it has its own output, rfout_hb.
     - held and held_hb at every corner; the band bench's cross-band rows
   * - G2
     - M1_hb mirroring the low band's Mref runs at about 15 uA/um, where the effective fT near
       12 GHz gives 31 ohm with Ls of 0.4 nH and NF near 4.5 dB at typical.
     - serious
     - in the high band the reference flows into one of Mref's two instances, so M1_hb (about
       150 um) runs at twice the density; fT from the one-device deck (the ft bench) before the
       coils were sized.
     - hb_nf_band at every corner (4.03 dB at worst, slow_hot); the startup_hb and atest_hb rows
       at every corner (start-up release and the mux at the higher vbn); hb_m1_headroom, which
       misses at the slow corners and is pending
   * - G3
     - A band switch between Rb and its AC ground makes Rb act several kohm larger, which gave a
       negative gate real part and K near 1 on the drawn core.
     - serious
     - a MIM of about 2 pF from vbn_lb and from vbn_hb to vss, after the switches.
     - gate and gate_hb at every corner (9.39 and 6.65 ohm at worst), the K rows of both bands
       with both coil losses (lowloss_k_hb 1.048 at fast_cold)
   * - G4
     - The high band's off input branch resonates near 9.2 GHz and loads a shared input with
       0.25 to 0.28 pF across the low band.
     - minor
     - removed by the separate input (G1).
     - none needed
   * - G5
     - The planted band fault starved the high band instead of turning the low band on, because
       a clamp held g1 low.
     - minor
     - no clamp (G1); the fault swaps the gates of the two band switches in the schematic and
       the layout script, so band = 1 turns the low band on and the high band off.
     - the band [[fault]], which fails hb_main_typical (-22.3 dB at typical in the signoff run of
       2026-12-24)
   * - H1
     - M1_hb keeps 0.028 V over its saturation voltage at slow_hot and 0.086 V at tt, 105 C,
       1.14 V, and is in triode at code 15 at both, because M2_hb, a diode at DC through Rf,
       takes 0.72 to 0.79 V.
     - serious
     - the stack's voltage sum written first, levers costed alone and together; M2_hb 150 um and
       an offset device from g2 copying vbn_hb over 1.1 kohm (design notes, Stack split and
       headroom).
     - hb_m1_headroom, hb_m1_headroom_top, hb_m2_headroom_top and hb_m2_headroom_bottom at every
       corner (0.163, 0.144, 0.118 and 0.171 V at worst); the high band in make crossings,
       typical_hot_low included
   * - H2
     - The high band's S21 peaks at 6.3 to 6.7 GHz and falls to 11.8 dB at 8.3 GHz, with 1.9 to
       2.5 dB of ripple about 7 GHz, and a 5.5 GHz signal gets more gain than 8.3 GHz.
     - serious
     - coils, Cc, Cout, Rd, Rx1, Rf and the gate-source MIM retuned at four corners; the peak
       left at the bottom of its window to keep supply power under its row; Rx1_hb and Rx2_hb
       in rppd and Rd_hb split into rppd and rsil for the drift; six coil changes recorded for
       the slow corners' peak.
     - held_hb prints the peak, the ripple, the lowest in-band S21 and S21 at 5.5 GHz: ripple
       1.22 to 1.42 dB; peak 6.80 to 6.95 GHz except the slow corners (6.70 GHz, 0.08 dB over the
       7 GHz value, pending); lowest in-band S21 12.14 dB; S21 at 5.5 GHz under the band's lowest
       at every corner
   * - H3
     - With every coil at Q 20 the high band's K is 1.048 at fast_cold and 1.10 at fs, -40 C,
       1.26 V, against 1.2.
     - serious
     - damping retuned with the new stack split (Rx1 4.1 ohm, a 10 fF gate-source MIM, Rd 141 ohm),
       then Rx1_hb and Rx2_hb in rppd, whose damping holds when cold.
     - lowloss_k_hb at every corner (1.533 at fast_cold), the high band's crossings (lowloss_hb)
   * - H4
     - The model bench fits the model on a macro without the high band's path, 0.09 to 0.15 dB
       hotter than the macro as shipped; the code-15 current is summed from single bits (+0.17 dB);
       codes 3 and 12 read 0.11 and 0.18 dB high.
     - serious
     - the bench wires the macro from lna_top's own elements with both paths; the stack current is
       fitted through code 15 with a second-order term; the error at codes 3 and 12 is printed.
     - model_gain, model_band_edge and model_step; model.unfitted_error_db (0.050, 0.052 and
       0.048 dB at typical, slow_cold and fast_hot)
   * - H5
     - Pending rows and recorded runs lag the design: crossing_m1_headroom and the datasheet give
       figures recorded before the high band's path was merged.
     - serious
     - make crossings, mismatch, codes and coils rerun on the macro as landed, both bands; each
       cited figure names its run.
     - runs/ (2026-12-24); signoff/pending
   * - H6
     - The datasheet gives the held gain over supply and temperature from one draw of 20 samples.
     - minor
     - make mismatch runs three seeds of its own (101, 102, 103) in both bands; the datasheet
       states the range with its count and seeds.
     - runs/mismatch_held_*.csv and runs/mismatch_held_hb_*.csv; the datasheet
   * - H7
     - The trim passes exceptions of the measurement through unchanged, accepts numeric strings,
       has defaults that differ from the documented figures, and gives a dead DAC a code.
     - minor
     - every failure of the measurement becomes a MeasurementError with its cause chained; a gain
       must be a number; defaults from the low band; FlatResponseError for a part whose
       confirming steps move less than a quarter of the slope.
     - tests/test_trim.py (test_any_failure_chained, test_numeric_string_refused,
       DefaultTest, FlatResponseTest)
   * - H8
     - Documents disagree with the design: the README's density, the Rx1 and Rx2 comments, the
       fT table's VDS, the Verilator command, and the datasheet's pin table.
     - minor
     - corrected at the source; the fT deck runs at 0.4 V, M1_hb's VDS at the slow corners.
     - read again at the next review
   * - H9
     - With pi-model coils at slow_cold the trim runs out of codes; make coils runs only two
       corners.
     - minor
     - make coils at all five corners in both bands, with the code-15 gain as the reach.
     - runs/coils_*.csv and runs/coils_hb_*.csv
   * - H10
     - abs(delta) peaks at 0.1 GHz at 0.940 to 0.969 in both bands, set by the near-lossless DC
       blocks.
     - watch
     - the design notes say why; a change that moves it is read at 0.1 GHz first.
     - the Rollett rows (0.969 at worst in both bands)
   * - J1
     - At slow_hot and code 15 the high band's stack asks for 1.31 V from 1.14 V, and no one
       lever closes it alone.
     - serious
     - the sum written first (design notes); a combination chosen.
     - the headroom rows at the held code and code 15
   * - J2
     - A resistor from g2 to vss for the offset puts M2_hb in triode at fast_hot and draws
       0.2 mA with en or band low.
     - serious
     - the offset current is drawn by an NMOS that copies M1_hb's bias from vbn_hb, degenerated,
       so it follows the code and turns off with band and en.
     - hb_m2_headroom_top and hb_m2_headroom_bottom, power_down_hb (3.41 uA at fast_hot),
       band_off_stack_hb
   * - J3
     - A fixed bleed into x leaves M2_hb without current at the fast corners' low codes.
     - serious
     - no bleed is used; the offset scales with the code.
     - hb_gain_trimmed at the fast corners, hb_m2_headroom_bottom
   * - J4
     - With the peak at 7.0 to 7.3 GHz, 1.5 dB of ripple, 0.82 dB of drift and 0.6 dB of trim
       residual, a band edge falls to 11.1 dB.
     - serious
     - budgets that add up: drift at most 1.0 dB, ripple at most 1.5 dB, floor at least 11.5 dB;
       Rx1_hb and Rx2_hb in rppd and Rd_hb split into rppd and rsil, which took the drift from
       1.67 to 0.96 dB.
     - held_hb (floor 12.14 dB, ripple 1.42 dB) and the high band in make mismatch (drift 0.96 dB
       at worst, runs/mismatch_summary.txt)
   * - J5
     - Grounding the off path's M2 gate turns that PMOS fully on and draws 1.5 mA with en low.
     - serious
     - a PMOS in each path clamps the off path's g2 to vdd.
     - band_off_gain and band_off_gain_hb (-22.61 and -20.53 dB at worst), power_down and
       power_down_hb
   * - J6
     - lna_core's height row allows 450 um.
     - minor
     - the core's height row is back at 300 um.
     - core_height in signoff/lna_core.toml; the row on the two cells as placed comes with the
       hand-off layout

The specification asks for the latch-up rule LU.b and the wide-metal spacings to be measured by
a script of our own as well. The sign-off's DRC runs the kit's own rules for both (LU.b in the
kit's front-end deck, M1.e, M2.e to M5.e and TM2.bR in its back-end deck, each listed as executed
in that run's DRC log), and the project writes no check that its sign-off makes, so no such script
was written. The drawn core is clean in that DRC
(``signoff run signoff/lna_core.toml``).
