# Recorded runs

The files here are written by `make codes` (generated, not hand-written) and committed as the
record of that run, failures too.

| file | holds |
|---|---|
| codes_CORNER.csv | S21 at 4 GHz at every trim code for each of 20 mismatch samples at 27 C and 1.2 V, schematic, with the largest and smallest step and the largest step from code 8 up |

Last run (schematic, 2026-12-23): the largest step was 0.68 dB (slow_cold) and the largest step
from code 8 up 0.30 dB, within the 1.0 and 0.6 dB of the budget. Code 8 to 15 adds 1.1 to
1.7 dB against the 3 dB of the budget, and code 8 to 0 takes off 2.9 to 3.8 dB.
