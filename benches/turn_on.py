from lna_bench import Corner, pulse_pins, report, tone, transient, trim
from measure import rising_edge, settling_time, window_gains

FREQUENCY = 4e9
SOURCE_AMPLITUDE = 1e-3  # -50 dBm available, well inside the linear range
TOLERANCE_DB = 0.2

# TIMELINE
EN_AT = 40e-9
EN_MIDDLE = EN_AT + 50e-12  # half the 100 ps edge
WINDOW = 8 / FREQUENCY
TONE_FROM = EN_MIDDLE - 10 * WINDOW
SPAN = 1.4e-6
STOP = EN_MIDDLE + SPAN
SETTLED_SPAN = 150e-9

# Ten points a period keep the run near 350k steps, because ngspice restarts with a short
# step at each PWL point and takes six or seven steps to the next. Output and source are
# measured alike, so the coarser tone moves every window's gain the same way.
POINTS_PER_PERIOD = 10

corner = Corner()
code = trim(corner).code

cycles = round((STOP - TONE_FROM) * FREQUENCY)
sources = tone("Vtone", "tone", FREQUENCY, [(TONE_FROM, cycles, SOURCE_AMPLITUDE)],
               points_per_period=POINTS_PER_PERIOD)
sources += ["Rsource tone rfin 50", "Rload rfout 0 50"]
times, (output, source, enable) = transient(
    corner, "turn_on", "Gain settling at 4 GHz after en rises, supply up",
    pulse_pins(code, rise_at=None, en_at=EN_AT), sources, STOP,
    ["v(rfout)", "v(tone)", "v(en)"], ramp=False)

# GAIN IN WINDOWS
# The first window holds the tone's own start and is left out.
ends, gains = window_gains(times, output, source, FREQUENCY, TONE_FROM + WINDOW, STOP, WINDOW)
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
