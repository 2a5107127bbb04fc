from lna_bench import Corner, control, deck_head, macro, pulse_pins, report, run, trim, write
from measure import (gain_db, p1db_dbm, read_columns, source_amplitude, tone_amplitude)

FREQUENCY = 4e9
POWERS_DBM = list(range(-40, -9))
PINS_AT = 150e-9
EN_AT = 200e-9
SWEEP_FROM = 400e-9
LEVEL = 5e-9
SETTLE = 1e-9
EDGE = 0.1e-9

corner = Corner()
code = trim(corner).code
report("code", code)

# One amplitude level each 5 ns; the first nanosecond of a level is left to settle.
points = ["0 0", f"{SWEEP_FROM - EDGE} 0"]
for index, power in enumerate(POWERS_DBM):
    start = SWEEP_FROM + index * LEVEL
    amplitude = source_amplitude(power)
    points += [f"{start} {amplitude}", f"{start + LEVEL - EDGE} {amplitude}"]
stop = SWEEP_FROM + len(POWERS_DBM) * LEVEL

deck = corner.work / "p1db.sp"
lines = deck_head(corner, "Input compression at 4 GHz, one power sweep")
lines += macro()
lines[lines.index("Vsupply supply 0 {vdd}")] = "Vsupply supply 0 PWL(0 0 100n {vdd})"
lines += pulse_pins(code, rise_at=PINS_AT, en_at=EN_AT)
lines += ["* SOURCE AND LOAD",
          f"Venvelope envelope 0 PWL({' '.join(points)})",
          f"Vcarrier carrier 0 SIN(0 1 {FREQUENCY})",
          "Btone tone 0 V=v(envelope)*v(carrier)",
          "Rsource tone rfin 50",
          "Rload rfout 0 50"]
lines += control([f"tran 2p {stop} 0 4p",
                  "wrdata out.dat v(rfout)"])
write(deck, lines)
run(deck)

rows = read_columns(corner.work / "out.dat", 2)
times = [row[0] for row in rows]
output = [row[1] for row in rows]
gains = []
for index, power in enumerate(POWERS_DBM):
    start = SWEEP_FROM + index * LEVEL + SETTLE
    stop_level = start + 12 / FREQUENCY
    gains.append(gain_db(tone_amplitude(times, output, FREQUENCY, start, stop_level),
                         source_amplitude(power)))
report("gain_small_db", gains[0])
report("p1db_dbm", p1db_dbm(POWERS_DBM, gains))
report("steps", len(rows))
