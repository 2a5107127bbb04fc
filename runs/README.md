# Recorded runs

The files here are written by `make codes`, `make crossings`, `make curves`, `make linearity`,
`make twotone`, `make blockers`, `make esd`, `make mismatch` and `make coils` (generated, not
hand-written) and committed as the record of those runs, failures too. This index is written by
hand. Every run was made on the extracted lna_core with the high band's leaf from its schematic
(wire-load estimates), on 2026-12-24 or 2026-12-25, after Rx1_hb and Rx2_hb went to rppd and
Rd_hb was split (design notes, Drift of the 7 GHz gain). The low band's records were made again
after that change; their figures are the same as before it to the printed digits.

| file | holds |
|---|---|
| codes_CORNER.csv, codes_hb_CORNER.csv | S21 at 4 GHz (low band) or 7 GHz (high band) at every trim code for each mismatch sample at 27 C and 1.2 V (20 at typical, 60 at slow_cold and fast_hot), with the largest and smallest step, the largest step from code 8 up, and the gain at codes 15 and 0 |
| codes_CORNER.log, codes_hb_CORNER.log | what signoff printed for that run: the range and sigma of each figure over the samples |
| crossing_CROSSING.csv | every figure that the low band's held, whole and startup benches and the high band's held_hb, lowloss_hb and startup_hb benches printed at one crossing of the ranges, as bench, figure and value |
| crossing_CROSSING.log | what signoff printed for those benches there, with each row met or missed |
| mismatch_held_CORNER.csv, mismatch_held_hb_CORNER.csv | code, centre gain, lowest in-band S21, highest noise figure and the M1 and M2 margins of the held or held_hb bench for 10 samples under each of the seeds 101, 102 and 103, each trimmed at 27 C and 1.2 V and held at 1.14 and 1.26 V at the corner's temperature, at slow_cold, slow_hot, fast_cold and fast_hot, as seed, run, figure and value |
| mismatch_held_CORNER.log, mismatch_held_hb_CORNER.log | what signoff printed for those runs: each row over the samples and the nominal part |
| mismatch_summary.txt | written by benches/mismatch_summary.tcl from the mismatch files: for each band and process end, the range, mean and sigma of the centre gain, the lowest in-band S21, the highest noise figure, the lowest margins and each sample's drift with its code held |
| coils_CORNER.csv, coils_hb_CORNER.csv | every figure of the coils or coils_hb bench (every coil as a pi model, trim included) at the five corners; where the trim refuses the part only the code-8 and code-15 gains are printed |
| coils.log, coils_hb.log | what signoff printed for those runs |
| linearity_CORNER.csv | the model's gain against input power from -40 to 0 dBm and its P1dB, and the output tone, third-order product and IIP3 of two tones at -40, -30 and -25 dBm a tone, 10 to 400 MHz apart, on the parameters that the model bench fitted at that corner |
| linearity_CORNER.log | what signoff printed for that model bench run, then the linearity script's line |
| twotone_typical.csv | two tones at 4.00 and 4.05 GHz on the transistors at typical at the trimmed code: output tone, third-order product and IIP3 at -30 and -25 dBm a tone |
| twotone_typical.log | what signoff printed for that run |
| blockers_CORNER.csv | the blockers bench at typical and slow_cold: the 4 GHz gain alone, the blocker level (available power) that takes 1 dB off it for a blocker at 2.44 and at 5.5 GHz, and S21 at 2.45 and 5.5 GHz, code trimmed at 27 C and 1.2 V and held |
| blockers_CORNER.log | what signoff printed for that run, then each search's levels and gains |
| esd_CORNER.csv | every figure of the held bench run with the pad ring's 2 kV diode pair at rfin and rfout (esd bench), at typical and slow_hot, trim included |
| esd_CORNER.log | what signoff printed for that run |
| curves/s_parameters_CORNER.csv | S11, S21 and S22 in dB from 0.1 to 20 GHz (50 points a decade) with the trim code held, from the held bench |
| curves/noise_figure_CORNER.csv | noise figure in dB from 3.1 to 4.8 GHz with the trim code held, from the held bench |
| curves/p1db_typical.csv | gain at 4 GHz against available input power, from the p1db bench |
| curves/turn_on_typical.csv | gain at 4 GHz of each tone burst against its time after en, from the turn_on bench |

Last run of `make codes` (low band 2026-12-25, high band 2026-12-24): in the low band the slowest
ss sample reaches 13.81 dB at code 15 and the fastest ff sample comes down to 11.95 dB at code 0,
against the 14.5 and 13.5 dB reach budget (signoff/pending); code 8 to 15 adds 1.46 dB on average
at typical and code 8 to 0 takes off 3.09 dB; the largest step is 0.64 dB and the largest from
code 8 up 0.30 dB. In the high band code 8 gives 13.43 dB on average at typical, 12.95 dB at
slow_cold and 13.88 dB at fast_hot, and code 8 to 15 adds 1.27 dB at typical.

Last run of `make crossings` (2026-12-24): every row of both bands is met at eight of the nine
crossings. At slow_bcs_hot M1 keeps 0.131 V over its saturation voltage at the held code and
0.084 V at code 15, and M1_hb 0.085 and 0.062 V, against rows of 0.15 and 0.10 V
(signoff/pending). The low band's lowest in-band S21 is 12.30 dB (sf_cold), its highest noise
figure 3.91 dB (slow_bcs_hot), its lowest K 1.83 (slow_hot_high) and its S22 -8.91 dB at worst
(fast_hot_low). The high band's lowest in-band S21 is 11.55 dB (slow_bcs_hot), its ripple about
7 GHz 1.77 dB at worst (fast_wcs_hot), its highest noise figure 3.85 dB and its lowest K with
every coil at Q 20 1.48 (fast_wcs_hot). The bias starts with at least 3.11 mA of stack current
(fs_cold).

Last run of `make mismatch` (low band 2026-12-25, high band 2026-12-24), 30 samples at each
process end in each band, held at 1.14 and 1.26 V at the corner's temperature
(mismatch_summary.txt): the low band's 4 GHz gain lies within 13.33 to 14.49 dB and drifts at
most 0.95 dB with its code held; the high band's 7 GHz gain within 13.33 to 14.40 dB, drifting
0.96 dB at most. The lowest in-band S21 is 12.09 and 11.93 dB and the highest noise figure 3.88
and 3.64 dB.

Last run of `make coils` (low band 2026-12-25, high band 2026-12-24): with every coil as a pi
model the low band trims to code 15 at typical (14.01 dB) and at the slow corners, where code 15
gives 13.43 dB, and to code 11 at the fast corners; K is 2.37 or more and S22 -8.05 dB at worst
(fast_hot). The high band's 7 GHz gain at code 8 falls to 10.32 to 11.34 dB and code 15 gives
11.77 to 12.43 dB, so its trim refuses the part at every corner (signoff/pending).

Last run of `make curves` (2026-12-25): the held bench at typical, slow_cold, slow_hot, fast_cold
and fast_hot, and the p1db and turn_on benches at typical. Each file begins with comment lines
naming its bench, corner and run folder and a few of the figures that the bench printed, which
`make datasheet` uses to label the plots in doc/plots/. The held codes are 10 at typical, 13 at
the slow corners and 7 at the fast ones; in-band S21 is 12.50 dB at its lowest (slow_hot).

Last run of `make linearity` (2026-12-25, model on the extracted core's parameters): IIP3 at
-30 dBm a tone is -9.69 dBm at slow_cold, -8.16 dBm at fast_cold, -7.90 dBm at typical and -7.19
dBm at slow_hot and fast_hot, and P1dB -18.80 to -16.60 dBm. The model has no memory, so the
spacing from 10 to 400 MHz leaves every figure unchanged.

Last run of `make twotone` (2026-12-25, typical, code 10): IIP3 of -7.53 dBm at -30 dBm a tone
and -7.60 dBm at -25 dBm, against -7.90 dBm from the model at the same corner.

Last run of `make blockers` (2026-12-25): with a -50 dBm tone at 4 GHz, a blocker at 2.44 GHz
takes 1 dB off its gain at -20.75 dBm at typical (code 10) and -22.32 dBm at slow_cold (code 13),
and a blocker at 5.5 GHz at -15.70 and -16.58 dBm. S21 at the same code is 10.44 and 10.60 dB at
2.45 GHz and 11.10 and 10.87 dB at 5.5 GHz.

Last run of `make esd` (2026-12-25): with the 2 kV pair at both pads the trim picks code 10 at
typical and 12 at slow_hot; the highest in-band S11 is -14.16 dB at typical and -12.22 dB at
slow_hot, and the highest noise figure 3.19 and 3.79 dB.
