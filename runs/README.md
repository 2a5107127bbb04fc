# Recorded runs

The files here are written by `make codes`, `make crossings`, `make curves`, `make linearity`,
`make twotone`, `make blockers`, `make esd`, `make mismatch` and `make coils` (generated, not
hand-written) and committed as the record of those runs, failures too. Every run below was made
on 2026-12-24 on the extracted core after the low-loss repair (Rx1, Rx2, Rb of 1.05 kohm).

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
| mismatch_CORNER.csv | code, 4 GHz gain, lowest in-band S21 and highest noise figure of the held bench for 20 samples (seed 2) trimmed at 27 C and 1.2 V and held at the corner's temperature at 1.14 and at 1.26 V, at slow_cold, slow_hot, fast_cold and fast_hot, as run, figure and value |
| mismatch_CORNER.log | what signoff printed for that run: each row over the samples and the nominal part |
| coils_CORNER.csv | every figure of the coils bench (every coil as a pi model, trim included) at typical and fast_hot |
| coils_CORNER.log | what signoff printed for that run |
| curves/s_parameters_CORNER.csv | S11, S21 and S22 in dB from 0.1 to 20 GHz (50 points a decade) with the trim code held, from the held bench |
| curves/noise_figure_CORNER.csv | noise figure in dB from 3.1 to 4.8 GHz with the trim code held, from the held bench |
| curves/p1db_typical.csv | gain at 4 GHz against available input power, from the p1db bench |
| curves/turn_on_typical.csv | gain at 4 GHz of each tone burst against its time after en, from the turn_on bench |

Last run of `make codes`: every ss sample reaches at least 14.23 dB at code 15 and every ff
sample comes down to 12.23 dB or less at code 0, against the 14.5 and 13.5 dB reach budget, so
the ss end misses it by 0.27 dB (signoff/pending) while every sample still reaches 14 dB. The
largest step is 0.61 dB (slow_cold) and the largest step from code 8 up 0.29 dB, within the 1.0
and 0.6 dB of the budget. Code 8 to 15 adds 1.49 dB on average at typical against the 3 dB of
the plan, and code 8 to 0 takes off 3.14 dB. The code-8 gain spreads by 0.21 dB (sigma) at
typical and 0.26 dB at slow_cold.

Last run of `make crossings`: every row that the three benches feed was met at seven of the eight
crossings. At slow_bcs_hot M1 keeps 0.145 V over its saturation voltage at the held code and
0.087 V at code 15, against rows of 0.15 and 0.10 V (signoff/pending). Against the design
review's budgets, the lowest in-band S21 is 12.17 dB (sf_cold, budget 11.0 dB), the highest noise
figure 3.96 dB (slow_bcs_hot, budget 4.3 dB) and the lowest K 1.75 (slow_hot_high, budget 1.2).
The bias starts with at least 3.11 mA of stack current (fs_cold). S22 is -8.44 dB at worst
(fs_hot), above the plan's budget of -10 dB at every crossing.

Last run of `make mismatch`: over 20 samples at each process end, each at 1.14 and 1.26 V at its
corner's temperature, the held 4 GHz gain spans 13.35 dB (fast_cold, 1.14 V) to 14.52 dB
(slow_cold, 1.26 V), the lowest in-band S21 is 12.11 dB and the highest noise figure 3.93 dB
(fast_hot, 1.14 V). With the code held, S21 at 4 GHz of the nominal part spans 13.55 to 14.38 dB
at the slow process (0.82 dB) and 13.44 to 14.32 dB at the fast process (0.87 dB).

Last run of `make coils`: with every coil as a pi model the trim picks code 14 at typical and 10
at fast_hot. K is 2.27 or more, the lowest in-band S21 12.39 and 12.53 dB, the highest noise
figure 3.64 and 4.25 dB, and S22 -8.28 and -7.64 dB.

Last run of `make curves`: the held bench at typical, slow_cold, slow_hot, fast_cold and fast_hot,
and the p1db and turn_on benches at typical. Each file begins with comment lines naming its
bench, corner and run folder and a few of the figures that the bench printed, which `make
datasheet` uses to label the plots in doc/plots/. The held codes are 9 at typical, 12 at the
slow corners and 6 at the fast ones. In-band S21 spans 12.42 dB (slow_cold) to 14.76 dB, and the
noise figure peaks at 3.81 dB (slow_hot). At typical the input P1dB is -17.8 dBm against 13.93 dB
of small-signal gain, and the gain overshoots to 14.39 dB before it settles near 13.89 dB, 0.21 us
after en.

Last run of `make linearity` (model on the extracted core's parameters): IIP3 at -30 dBm a tone
is -9.98 dBm at slow_cold, -8.88 dBm at fast_cold, -8.40 dBm at typical and -7.61 and -7.72 dBm
at slow_hot and fast_hot, and P1dB -19.10 to -16.93 dBm. The model has no memory, so the spacing
from 10 to 400 MHz leaves every figure unchanged.

Last run of `make twotone` (typical, code 9): IIP3 of -7.94 dBm at -30 dBm a tone and -8.05 dBm
at -25 dBm, against -8.40 dBm from the model at the same corner.

Last run of `make blockers`: with a -50 dBm tone at 4 GHz, a blocker at 2.44 GHz takes 1 dB off
its gain at -21.09 dBm at typical (code 9) and -22.64 dBm at slow_cold (code 12), and a blocker
at 5.5 GHz at -16.42 and -17.38 dBm. S21 at the same code is 10.11 and 10.20 dB at 2.45 GHz and
11.09 and 10.80 dB at 5.5 GHz.

Last run of `make esd`: with the 2 kV pair at both pads (55 fF at typical, 58 fF at slow_hot, at
4 GHz), the trim picks code 9 at typical and 12 at slow_hot. The highest in-band S11 is
-13.62 dB at typical and -12.01 dB at slow_hot, against -14.09 and -12.43 dB without the pair,
and the highest noise figure 3.24 and 3.80 dB, against 3.25 and 3.81 dB.
