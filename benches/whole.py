from lna_bench import (EN_AT, PINS_AT, SETTLED_AFTER_EN, Corner, pulse_pins, report, tone,
                       transient, trim)
from measure import gain_db, ring_ratio_db, tone_amplitude

FREQUENCY = 4e9
SOURCE_AMPLITUDE = 1e-3  # -50 dBm available, well inside the linear range

# TIMELINE
TONE_FROM = EN_AT + SETTLED_AFTER_EN
TONE_CYCLES = 160
MEASURE_FROM = TONE_FROM + 20e-9
TONE_TO = TONE_FROM + TONE_CYCLES / FREQUENCY
KICK_AT = TONE_TO + 5e-9
KICK_WIDTH = 100e-12
KICK_AMPLITUDE = 50e-3
RING_DELAY = 5e-9
RING_WINDOW = 10e-9
STOP = KICK_AT + RING_DELAY + RING_WINDOW

corner = Corner()
code = trim(corner).code
report("code", code)

# The kick is one short pulse once the tone is off, so the late window holds only what
# the amplifier rings on its own.
sources = tone("Vtone", "tone", FREQUENCY, [(TONE_FROM, TONE_CYCLES, SOURCE_AMPLITUDE)])
sources += [f"Vkick kick tone PULSE(0 {KICK_AMPLITUDE} {KICK_AT} 20p 20p {KICK_WIDTH} 1)",
            "Rsource kick rfin 50",
            "Rload rfout 0 50"]
times, (output, source) = transient(corner, "whole", "Whole macro from power-up to a 4 GHz tone and a kick",
                                    pulse_pins(code, rise_at=PINS_AT, en_at=EN_AT), sources, STOP,
                                    ["v(rfout)", "v(tone)"])

report("gain_db", gain_db(tone_amplitude(times, output, FREQUENCY, MEASURE_FROM, TONE_TO),
                          tone_amplitude(times, source, FREQUENCY, MEASURE_FROM, TONE_TO)))
report("ring_db", ring_ratio_db(times, output, KICK_AT, RING_DELAY, RING_WINDOW))
report("steps", len(times))
