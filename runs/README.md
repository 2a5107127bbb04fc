# Recorded runs

The files here are written by `make codes` and `make crossings` (generated, not hand-written) and
committed as the record of those runs, failures too.

| file | holds |
|---|---|
| codes_CORNER.csv | S21 at 4 GHz at every trim code for each of 20 mismatch samples at 27 C and 1.2 V, schematic, with the largest and smallest step and the largest step from code 8 up |
| crossing_CROSSING.csv | every figure that the held, whole and startup benches printed at one crossing of the ranges, schematic, as bench, figure and value |
| crossing_CROSSING.log | what signoff printed for those benches there, with each row met or missed |

Last run of `make codes` (schematic, 2026-12-23): the largest step was 0.68 dB (slow_cold) and the
largest step from code 8 up 0.30 dB, within the 1.0 and 0.6 dB of the budget. Code 8 to 15 adds 1.1
to 1.7 dB against the 3 dB of the budget, and code 8 to 0 takes off 2.9 to 3.8 dB.

Last run of `make crossings` (schematic, 2026-12-24): every row that the three benches feed was
met at all seven crossings but two, and neither gates the design there. signoff judges each row at
every corner it is given:

- main_typical (13 to 15 dB) is a typical-corner row; it reads 12.92 dB at sf_cold and 12.60 dB at
  slow_bcs_hot, where main_corners holds the same figure to 10 dB and is met.
- s22_band is a stretch row and is missed at every crossing, from -7.85 dB at fast_hot_low to
  -6.54 dB at slow_bcs_hot.

Against the design review's budgets for the resized amplifier, the lowest in-band S21 is 10.79 dB
at sf_cold and 10.99 dB at fs_cold (budget 11.0 dB), and the highest noise figure 4.71 dB at
slow_bcs_hot, 4.53 dB at fs_hot and 4.35 dB at sf_hot (budget 4.3 dB). The lowest K is 1.33 at
fast_wcs_hot, and the bias starts with at least 2.88 mA of stack current (fs_cold).
