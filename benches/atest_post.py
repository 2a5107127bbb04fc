import os
from pathlib import Path

from measure import gain_db, read_columns, tone_amplitude

FREQUENCY = 4e9
SOURCE_AMPLITUDE = 1e-3

rows = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "out.dat", 2)
times = [row[0] for row in rows]
output = [row[1] for row in rows]
mux_off = gain_db(tone_amplitude(times, output, FREQUENCY, 520e-9, 539e-9), SOURCE_AMPLITUDE)
mux_on = gain_db(tone_amplitude(times, output, FREQUENCY, 3.52e-6, 3.539e-6), SOURCE_AMPLITUDE)
print(f"gain_off_db = {mux_off:.6g}")
print(f"s21_change_db = {abs(mux_on - mux_off):.6g}")
