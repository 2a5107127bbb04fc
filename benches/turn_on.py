from lna_bench import Corner, pulse_pins, report, tone, transient, trim
from measure import gain_db, rising_edge, settling_time, tone_amplitude

FREQUENCY = 4e9
SOURCE_AMPLITUDE = 1e-3  # -50 dBm available, well inside the linear range
TOLERANCE_DB = 0.2

# TIMELINE
EN_AT = 40e-9
EN_MIDDLE = EN_AT + 50e-12  # half the 100 ps edge
BURST_EVERY = 20e-9
BURST_CYCLES = 12
SKIPPED_CYCLES = 4  # the tanks' own start at each burst
FIRST_BURST = EN_AT - 1.5 * BURST_EVERY
SPAN = 1.4e-6
STOP = EN_MIDDLE + SPAN
SETTLED_SPAN = 150e-9

# The gain is sampled by short bursts, because ngspice restarts with a short step at each
# PWL point: a continuous tone over the whole span took 350k steps at ten points a period.
# Ten points a period are kept, and output and source are measured alike, so the coarser
# tone moves every burst's gain the same way.
POINTS_PER_PERIOD = 10

corner = Corner()
code = trim(corner).code

bursts = []
start = FIRST_BURST
while start + BURST_CYCLES / FREQUENCY < STOP:
    bursts.append((start, BURST_CYCLES, SOURCE_AMPLITUDE))
    start += BURST_EVERY
sources = tone("Vtone", "tone", FREQUENCY, bursts, points_per_period=POINTS_PER_PERIOD)
sources += ["Rsource tone rfin 50", "Rload rfout 0 50"]
times, (output, source, enable) = transient(
    corner, "turn_on", "Gain settling at 4 GHz after en rises, supply up",
    pulse_pins(code, rise_at=None, en_at=EN_AT), sources, STOP,
    ["v(rfout)", "v(tone)", "v(en)"], ramp=False)

# GAIN OF EACH BURST
ends, gains = [], []
for start, cycles, amplitude in bursts:
    window = (start + SKIPPED_CYCLES / FREQUENCY, start + cycles / FREQUENCY)
    gains.append(gain_db(tone_amplitude(times, output, FREQUENCY, *window),
                         tone_amplitude(times, source, FREQUENCY, *window)))
    ends.append(window[1])
(corner.work / "turn_on_gains.csv").write_text(
    "end_ns,gain_db\n" + "".join(f"{(end - EN_MIDDLE) * 1e9:.3f},{gain:.4f}\n"
                                  for end, gain in zip(ends, gains)))

# SETTLING FROM EN
settled_at, settled_db = settling_time(ends, gains, TOLERANCE_DB, STOP - SETTLED_SPAN)
en_middle = rising_edge(times, enable, corner.vdd / 2)

report("code", code)
report("gain_db", settled_db)
report("turn_on_us", (settled_at - en_middle) * 1e6)
report("steps", len(times))
