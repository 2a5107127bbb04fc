import argparse

from lna_bench import (EN_AT, PATHS, PINS_AT, SETTLED_AFTER_EN, Corner, band_of, pulse_pins,
                       report, tone, transient)
from measure import gain_db, recovery, rising_edge, tone_amplitude, value_at

# atest_hb runs the same check in the high band at 7 GHz, where vbn stands higher. Burst
# lengths scale with the tone, so each window spans the same time in both bands.
parser = argparse.ArgumentParser()
parser.add_argument("--band", type=int, default=0, choices=(0, 1))
selected = band_of(parser.parse_args().band)
FREQUENCY = selected.frequency_hz
SCALE = FREQUENCY / 4e9
RF_IN, RF_OUT = PATHS[selected.level]
SOURCE_AMPLITUDE = 1e-3
CYCLES = round(80 * SCALE)
OFF_BURST = EN_AT + SETTLED_AFTER_EN
MUX_ON_AT = 1.3e-6
# The tester's 50 pF settles through the mux on-resistance, about 8 time constants at 10 kohm.
ON_BURST = MUX_ON_AT + 4e-6
STOP = ON_BURST + CYCLES / FREQUENCY + 1e-9
SETTLE_BAND = 1e-3

# BLANKING WHEN THE MUX TURNS ON
# The tester starts at 0 V, so the mux pulls vbn down as it charges the 50 pF. The gain is
# sampled in short bursts, as in the turn_on bench, but 40 ns apart over 1 us to hold the
# steps down. slow_cold needs about 0.6 us to recover.
BURST_STARTS = [-60e-9, -40e-9, -20e-9] + [index * 40e-9 for index in range(25)]
BURST_CYCLES = round(12 * SCALE)
SKIPPED_CYCLES = round(4 * SCALE)
RECOVERY_BAND_DB = 0.2

corner = Corner()

# The mux is checked at midscale, code 8. The short bursts come from a second source in
# series, at ten points a period to save steps.
short_bursts = [(MUX_ON_AT + start, BURST_CYCLES, SOURCE_AMPLITUDE) for start in BURST_STARTS]
sources = tone("Vtone", "tone", FREQUENCY,
               [(OFF_BURST, CYCLES, SOURCE_AMPLITUDE), (ON_BURST, CYCLES, SOURCE_AMPLITUDE)],
               reference="short")
sources += tone("Vshort", "short", FREQUENCY, short_bursts, points_per_period=10)
sources += [f"Rsource tone {RF_IN} 50", f"Rload {RF_OUT} 0 50"]
times, (output, source, vbn, atest, enable) = transient(
    corner, "atest", f"Test mux on during a {FREQUENCY / 1e9:g} GHz tone, with the tester on atest",
    pulse_pins(8, rise_at=PINS_AT, en_at=EN_AT, atest_en_at=MUX_ON_AT, band=selected.level),
    sources, STOP, [f"v({RF_OUT})", "v(tone)", "v(xdut.xcore.vbn)", "v(atest)", "v(atest_en)"],
    band=selected.level)


def burst_gain(start):
    window = (start + 20 * SCALE / FREQUENCY, start + CYCLES / FREQUENCY)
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
report("vbn_v", vbn_off)
report("vbn_error_mv", abs(atest_on - vbn_off) * 1e3)
report("ron_kohm", (vbn_on - atest_on) / (atest_on / 1e6) / 1e3)
report("gain_off_db", burst_gain(OFF_BURST))
report("s21_change_db", abs(burst_gain(ON_BURST) - burst_gain(OFF_BURST)))

# GAIN OF EACH SHORT BURST
ends, gains = [], []
for start, cycles, amplitude in short_bursts:
    window = (start + SKIPPED_CYCLES / FREQUENCY, start + cycles / FREQUENCY)
    gains.append(gain_db(tone_amplitude(times, output, FREQUENCY, *window),
                         tone_amplitude(times, source, FREQUENCY, *window)))
    ends.append(window[1])
mux_on = rising_edge(times, enable, corner.vdd / 2)
(corner.work / "atest_gains.csv").write_text(
    "end_ns,gain_db\n" + "".join(f"{(end - mux_on) * 1e9:.3f},{gain:.4f}\n"
                                  for end, gain in zip(ends, gains)))
dip_db, recovered_at, _ = recovery(ends, gains, mux_on, RECOVERY_BAND_DB)
report("dip_db", dip_db)
report("recovery_us", (recovered_at - mux_on) * 1e6)
report("steps", len(times))
