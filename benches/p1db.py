from lna_bench import Corner, pulse_pins, report, tone, transient, trim
from measure import gain_db, p1db_dbm, source_amplitude, tone_amplitude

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

sources = tone("Vtone", "tone", FREQUENCY, bursts) + ["Rsource tone rfin 50", "Rload rfout 0 50"]
times, (output, source) = transient(corner, "p1db", "Input compression at 4 GHz, one power sweep",
                                    pulse_pins(code, rise_at=PINS_AT, en_at=EN_AT), sources, stop,
                                    ["v(rfout)", "v(tone)"])
gains = []
for start, cycles, amplitude in bursts:
    window = (start + SETTLE_CYCLES / FREQUENCY, start + cycles / FREQUENCY)
    gains.append(gain_db(tone_amplitude(times, output, FREQUENCY, *window),
                         tone_amplitude(times, source, FREQUENCY, *window)))
report("gain_small_db", gains[0])
report("p1db_dbm", p1db_dbm(POWERS_DBM, gains))
report("steps", len(times))
