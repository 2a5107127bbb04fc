from lna_bench import (EN_AT, PINS_AT, SETTLED_AFTER_EN, Corner, pulse_pins, report, tone,
                       transient)
from measure import gain_db, tone_amplitude, value_at

FREQUENCY = 4e9
SOURCE_AMPLITUDE = 1e-3
CYCLES = 80
OFF_BURST = EN_AT + SETTLED_AFTER_EN
MUX_ON_AT = 1.3e-6
# The tester's 50 pF settles through the mux on-resistance, about 8 time constants at 10 kohm.
ON_BURST = MUX_ON_AT + 4e-6
STOP = ON_BURST + CYCLES / FREQUENCY + 1e-9
SETTLE_BAND = 1e-3

corner = Corner()

# The mux is checked at midscale, code 8.
sources = tone("Vtone", "tone", FREQUENCY,
               [(OFF_BURST, CYCLES, SOURCE_AMPLITUDE), (ON_BURST, CYCLES, SOURCE_AMPLITUDE)])
sources += ["Rsource tone rfin 50", "Rload rfout 0 50"]
times, (output, source, vbn, atest) = transient(
    corner, "atest", "Test mux on during a 4 GHz tone, with the tester on atest",
    pulse_pins(8, rise_at=PINS_AT, en_at=EN_AT, atest_en_at=MUX_ON_AT), sources, STOP,
    ["v(rfout)", "v(tone)", "v(xdut.xcore.vbn)", "v(atest)"])


def burst_gain(start):
    window = (start + 20 / FREQUENCY, start + CYCLES / FREQUENCY)
    return gain_db(tone_amplitude(times, output, FREQUENCY, *window),
                   tone_amplitude(times, source, FREQUENCY, *window))


vbn_off = value_at(times, vbn, MUX_ON_AT - 10e-9)
vbn_on = value_at(times, vbn, ON_BURST - 10e-9)
atest_on = value_at(times, atest, ON_BURST - 10e-9)
# Settling: the last moment atest lies more than 1 mV from its settled value, after atest_en rises
settled_from = MUX_ON_AT + 50e-12
outside = [t for t, v in zip(times, atest) if settled_from <= t <= ON_BURST - 10e-9
           and abs(v - atest_on) > SETTLE_BAND]
if not outside:
    raise SystemExit("atest: atest never moved after atest_en rose")
report("settle_us", (max(outside) - settled_from) * 1e6)
report("vbn_error_mv", abs(atest_on - vbn_off) * 1e3)
report("ron_kohm", (vbn_on - atest_on) / (atest_on / 1e6) / 1e3)
report("gain_off_db", burst_gain(OFF_BURST))
report("s21_change_db", abs(burst_gain(ON_BURST) - burst_gain(OFF_BURST)))
report("steps", len(times))
