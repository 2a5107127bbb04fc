from lna_bench import Corner, control, deck_head, macro, pulse_pins, report, run, tone, trim, write
from measure import gain_db, p1db_dbm, read_columns, source_amplitude, tone_amplitude

FREQUENCY = 4e9
POWERS_DBM = list(range(-40, -9))
PINS_AT = 150e-9
EN_AT = 200e-9
SWEEP_FROM = 400e-9
LEVEL_CYCLES = 20
SETTLE_CYCLES = 4

corner = Corner()
code = trim(corner).code
report("code", code)

# One amplitude level each 5 ns, levels back to back; the first cycles of a level settle.
level = LEVEL_CYCLES / FREQUENCY
bursts = [(SWEEP_FROM + index * level, LEVEL_CYCLES, source_amplitude(power))
          for index, power in enumerate(POWERS_DBM)]
stop = SWEEP_FROM + len(POWERS_DBM) * level

deck = corner.work / "p1db.sp"
lines = deck_head(corner, "Input compression at 4 GHz, one power sweep")
lines += macro()
lines[lines.index("Vsupply supply 0 {vdd}")] = "Vsupply supply 0 PWL(0 0 100n {vdd})"
lines += pulse_pins(code, rise_at=PINS_AT, en_at=EN_AT)
lines += ["* SOURCE AND LOAD"]
lines += tone("Vtone", "tone", FREQUENCY, bursts)
lines += ["Rsource tone rfin 50", "Rload rfout 0 50"]
lines += control([f"tran 100p {stop}",
                  "wrdata out.dat v(rfout) v(tone)"])
write(deck, lines)
run(deck)

rows = read_columns(corner.work / "out.dat", 4)
times = [row[0] for row in rows]
output = [row[1] for row in rows]
source = [row[3] for row in rows]
gains = []
for start, cycles, amplitude in bursts:
    window = (start + SETTLE_CYCLES / FREQUENCY, start + cycles / FREQUENCY)
    gains.append(gain_db(tone_amplitude(times, output, FREQUENCY, *window),
                         tone_amplitude(times, source, FREQUENCY, *window)))
report("gain_small_db", gains[0])
report("p1db_dbm", p1db_dbm(POWERS_DBM, gains))
report("steps", len(rows))
