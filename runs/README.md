# Recorded runs

The files here are written by `make codes`, `make crossings`, `make curves`, `make linearity`,
`make twotone`, `make blockers` and `make esd` (generated, not hand-written) and committed as the
record of those runs, failures too.

| file | holds |
|---|---|
| codes_CORNER.csv | S21 at 4 GHz at every trim code for each mismatch sample at 27 C and 1.2 V (20 at typical, 60 at slow_cold and fast_hot), extracted core since 2026-12-24, with the largest and smallest step, the largest step from code 8 up, and the gain at codes 15 and 0 |
| codes_CORNER.log | what signoff printed for that run: the range and sigma of each figure over the samples |
| crossing_CROSSING.csv | every figure that the held, whole and startup benches printed at one crossing of the ranges (extracted core since 2026-12-24), as bench, figure and value |
| crossing_CROSSING.log | what signoff printed for those benches there, with each row met or missed |
| linearity_CORNER.csv | the model's gain against input power from -40 to 0 dBm and its P1dB, and the output tone, third-order product and IIP3 of two tones at -40, -30 and -25 dBm a tone, 10 to 400 MHz apart, on the parameters that the model bench fitted at that corner |
| linearity_CORNER.log | what signoff printed for that model bench run, then the linearity script's line |
| twotone_typical.csv | two tones at 4.00 and 4.05 GHz on the extracted core at typical at the trimmed code: output tone, third-order product and IIP3 at -30 and -25 dBm a tone |
| twotone_typical.log | what signoff printed for that run |
| blockers_CORNER.csv | the blockers bench at typical and slow_cold, extracted core: the 4 GHz gain alone, the blocker level (available power) that takes 1 dB off it for a blocker at 2.44 and at 5.5 GHz, and S21 at 2.45 and 5.5 GHz, code trimmed at 27 C and 1.2 V and held |
| blockers_CORNER.log | what signoff printed for that run, then each search's levels and gains |
| esd_CORNER.csv | every figure of the held bench run with the pad ring's 2 kV diode pair at rfin and rfout (esd bench), at typical and slow_hot, extracted core, trim included |
| esd_CORNER.log | what signoff printed for that run |
| curves/s_parameters_CORNER.csv | S11, S21 and S22 in dB from 0.1 to 20 GHz (50 points a decade) with the trim code held, from the held bench |
| curves/noise_figure_CORNER.csv | noise figure in dB from 3.1 to 4.8 GHz with the trim code held, from the held bench |
| curves/p1db_typical.csv | gain at 4 GHz against available input power, from the p1db bench |
| curves/turn_on_typical.csv | gain at 4 GHz of each tone burst against its time after en, from the turn_on bench |

Last run of `make codes` (extracted core, 2026-12-24): every ss sample reaches at least 14.53 dB
at code 15 and every ff sample comes down to 12.89 dB or less at code 0, inside the 14.5 and
13.5 dB reach budget. The largest step is 0.63 dB (slow_cold) and the largest step from code 8
up 0.30 dB, within the 1.0 and 0.6 dB of the budget. Code 8 to 15 adds 1.49 dB on average at
typical against the 3 dB of the plan, and code 8 to 0 takes off 3.13 dB. The code-8 gain spreads
by 0.24 dB (sigma) at typical and 0.28 dB at slow_cold.

Last run of `make crossings` (extracted core, 2026-12-24): every row that the three benches feed
was met at all eight crossings, the typical-only main_typical and the S22 stretch row included.
Against the design review's budgets, the lowest in-band S21 is 12.01 dB (sf_cold, budget 11.0 dB),
the highest noise figure 3.75 dB (slow_bcs_hot, budget 4.3 dB) and the lowest K 1.64
(slow_hot_high, budget 1.2). M1 keeps at least 0.183 V over its saturation voltage at the held
code and 0.103 V at code 15 (slow_bcs_hot, against the row's 0.10 V), and the bias starts with at
least 3.12 mA of stack current (fs_cold). S22 is -8.05 dB at worst (slow_hot_high), above the
plan's budget of -10 dB at every crossing. With the code held, S21 at 4 GHz at the slow process
spans 13.65 dB (slow_cold, signoff run) to 14.46 dB (slow_hot_high), 0.82 dB, and at the fast
process 13.77 to 14.60 dB, 0.83 dB.

Last run of `make curves` (extracted core, 2026-12-24): the held bench at typical, slow_cold,
slow_hot, fast_cold and fast_hot, and the p1db and turn_on benches at typical. Each file begins
with comment lines naming its bench, corner and run folder and a few of the figures that the bench
printed, which `make datasheet` uses to label the plots in doc/plots/. The held codes are 7 at
typical, 10 at the slow corners and 4 at the fast ones. In-band S21 spans 12.37 dB (slow_cold) to
14.90 dB (fast_hot) and the noise figure peaks at 3.64 dB (slow_hot, 4.8 GHz). At typical the input
P1dB is -18.2 dBm against 13.95 dB of small-signal gain, and the gain overshoots to 14.15 dB before
it settles within 0.2 dB of 13.92 dB, 0.21 us after en.

Last run of `make linearity` (model on the extracted core's parameters, 2026-12-24): IIP3 at
-30 dBm a tone is -10.10 dBm at slow_cold, -9.51 dBm at fast_cold, -8.85 dBm at typical and
-8.10 and -8.09 dBm at slow_hot and fast_hot, and P1dB -19.22 to -17.35 dBm. The model has no
memory, so the spacing from 10 to 400 MHz leaves every figure unchanged. IIP3 moves by 0.5 dB or
less between -40 and -25 dBm a tone.

Last run of `make twotone` (extracted core, typical, code 7, 2026-12-24): IIP3 of -8.36 dBm at
-30 dBm a tone and -8.40 dBm at -25 dBm, against -8.85 dBm from the model at the same corner.

Last run of `make blockers` (extracted core, 2026-12-24, 593 s on two cores): with a -50 dBm tone
at 4 GHz, a blocker at 2.44 GHz takes 1 dB off its gain at -21.59 dBm at typical (code 7) and
-23.11 dBm at slow_cold (code 10), and a blocker at 5.5 GHz at -16.74 and -17.70 dBm. S21 at the
same code is 10.10 and 10.18 dB at 2.45 GHz and 11.07 and 10.74 dB at 5.5 GHz. Each search took six
runs and ended in a 0.375 dB bracket.

Last run of `make esd` (extracted core, 2026-12-24, 18 s on two cores): with the 2 kV pair at both
pads (55 fF at typical, 58 fF at slow_hot, at 4 GHz), the trim picks code 7 at typical and 9 at
slow_hot (10 without the pair). The highest in-band S11 is -12.35 dB at typical and -10.82 dB at
slow_hot, against -12.71 and -11.46 dB without the pair, and the highest noise figure 3.10 and
3.68 dB, against 3.11 and 3.64 dB.
