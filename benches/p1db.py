import argparse

from lna_bench import (EN_AT, PATHS, PINS_AT, SETTLED_AFTER_EN, Corner, band_of, pulse_pins,
                       report, tone, transient, trim)
from measure import gain_db, p1db_dbm, source_amplitude, tone_amplitude

# p1db_hb runs the same sweep at 7 GHz in the high band.
parser = argparse.ArgumentParser()
parser.add_argument("--band", type=int, default=0, choices=(0, 1))
selected = band_of(parser.parse_args().band)
FREQUENCY = selected.frequency_hz
RF_IN, RF_OUT = PATHS[selected.level]
POWERS_DBM = list(range(-40, -9))
# The sweep starts the turn_on row's full 1 us after en, four times the slowest
# turn-on measured (0.25 us at slow_hot). With no tone the simulator takes 1 ns steps,
# so the wait costs about a thousand steps.
SWEEP_FROM = EN_AT + SETTLED_AFTER_EN
LEVEL_CYCLES = 20
SETTLE_CYCLES = 4
SETTLED_DB = 0.05  # largest gain step between the two lowest levels

corner = Corner()
code = trim(corner, band=selected.level).code

# One amplitude level each 5 ns, levels back to back; the first cycles of a level settle.
level = LEVEL_CYCLES / FREQUENCY
bursts = [(SWEEP_FROM + index * level, LEVEL_CYCLES, source_amplitude(power))
          for index, power in enumerate(POWERS_DBM)]
stop = SWEEP_FROM + len(POWERS_DBM) * level

sources = tone("Vtone", "tone", FREQUENCY, bursts)
sources += [f"Rsource tone {RF_IN} 50", f"Rload {RF_OUT} 0 50"]
times, (output, source) = transient(
    corner, "p1db", f"Input compression at {FREQUENCY / 1e9:g} GHz, one power sweep",
    pulse_pins(code, rise_at=PINS_AT, en_at=EN_AT, band=selected.level), sources, stop,
    [f"v({RF_OUT})", "v(tone)"], band=selected.level)
gains = []
for start, cycles, amplitude in bursts:
    window = (start + SETTLE_CYCLES / FREQUENCY, start + cycles / FREQUENCY)
    gains.append(gain_db(tone_amplitude(times, output, FREQUENCY, *window),
                         tone_amplitude(times, source, FREQUENCY, *window)))
(corner.work / "p1db_gains.csv").write_text(
    "power_dbm,gain_db\n" + "".join(f"{power},{gain:.4f}\n"
                                     for power, gain in zip(POWERS_DBM, gains)))

# The lowest levels must read one small-signal gain, or the bias was still moving
# and the 1 dB point would be read against a gain that is not the settled one.
settle_db = gains[1] - gains[0]
if abs(settle_db) > SETTLED_DB:
    raise SystemExit(f"p1db: the gain moved {settle_db:+.3f} dB from {POWERS_DBM[0]} to "
                     f"{POWERS_DBM[1]} dBm, more than {SETTLED_DB} dB: the sweep began before "
                     "the bias settled")

report("code", code)
report("gain_small_db", gains[0])
report("settle_db", settle_db)
report("p1db_dbm", p1db_dbm(POWERS_DBM, gains))
report("steps", len(times))
