import math

from lna_bench import (EN_AT, PINS_AT, SETTLED_AFTER_EN, Corner, control, deck_head, macro,
                       out_of_band_analyses, out_of_band_s21, ports, pulse_pins, report, run,
                       static_pins, transient, trim, write)
from measure import (available_power_dbm, common_period, compression_level, gain_db,
                     source_amplitude, tone_amplitude)

FREQUENCY = 4e9
SOURCE_AMPLITUDE = 1e-3  # -50 dBm available
BLOCKERS = {"2g44": 2.44e9, "5g5": 5.5e9}

# SEARCH
LOW_DBM = -34
HIGH_DBM = -10
STEPS = 6  # a final bracket of 0.375 dB, interpolated
SETTLED_DB = 0.05  # largest gain change between two windows with the tone alone

# TIMELINE
TONE_FROM = EN_AT + SETTLED_AFTER_EN
SETTLE = 5e-9
SHORTEST_WINDOW = 20e-9
POINTS_PER_NS = 80

# The blocker is about 30 dB above the tone, and at reltol 1e-4 the error the simulator
# allows on the blocker's swing moved the tone's gain by up to 0.09 dB from one window to the
# next (2.44 GHz at -20 dBm, typical). At 1e-5 the windows agree within 0.005 dB.
OPTIONS = [".option reltol=1e-5"]

corner = Corner()
code = trim(corner).code
step_counts = []


def window_length(blocker):
    """The shortest run of whole common periods of tone and blocker, 20 ns or longer."""
    period = common_period([FREQUENCY, blocker])
    return period * math.ceil(SHORTEST_WINDOW / period - 1e-9)


def tones(blocker, blocker_amplitude, stop):
    """Tone and blocker summed in one PWL source, zero until TONE_FROM, sampled evenly."""
    points = ["0 0", f"{TONE_FROM:.6e} 0"]
    for index in range(1, int(round((stop - TONE_FROM) * POINTS_PER_NS * 1e9)) + 1):
        t = index / (POINTS_PER_NS * 1e9)
        value = (SOURCE_AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * t)
                 + blocker_amplitude * math.sin(2 * math.pi * blocker * t))
        points.append(f"{TONE_FROM + t:.6e} {value:.6e}")
    return [f"Vtone tone 0 PWL({' '.join(points)})", "Rsource tone rfin 50", "Rload rfout 0 50"]


def tone_run(name, blocker, blocker_amplitude, windows=1):
    """Gain of the tone and the blocker's available power in each window after SETTLE."""
    length = window_length(blocker)
    stop = TONE_FROM + SETTLE + windows * length
    times, (output, source) = transient(
        corner, name, "A 4 GHz tone and a blocker, bias settled first",
        pulse_pins(code, rise_at=PINS_AT, en_at=EN_AT), tones(blocker, blocker_amplitude, stop),
        stop, ["v(rfout)", "v(tone)"], options=OPTIONS)
    results = []
    for index in range(windows):
        start = TONE_FROM + SETTLE + index * length
        window = (start, start + length)
        gain = gain_db(tone_amplitude(times, output, FREQUENCY, *window),
                       tone_amplitude(times, source, FREQUENCY, *window))
        level = (available_power_dbm(tone_amplitude(times, source, blocker, *window))
                 if blocker_amplitude else -math.inf)
        results.append((level, gain))
    step_counts.append(len(times))
    return results


# TONE ALONE
# Two windows of the tone alone must read one gain, or the bias was still moving.
(_, reference_db), (_, later_db) = tone_run("blockers_reference", BLOCKERS["2g44"], 0,
                                            windows=2)
settle_db = later_db - reference_db
if abs(settle_db) > SETTLED_DB:
    raise SystemExit(f"blockers: the tone's gain moved {settle_db:+.3f} dB between its first two "
                     f"windows, more than {SETTLED_DB} dB: the bias had not settled")
report("code", code)
report("gain_db", reference_db)
report("settle_db", settle_db)

# BLOCKER LEVEL FOR 1 DB OF COMPRESSION
for label, blocker in BLOCKERS.items():
    points = []

    def gain_at(level):
        (applied, gain), = tone_run(f"blockers_{label}_{len(points) + 1}", blocker,
                                    source_amplitude(level))
        points.append((level, applied, gain))
        return applied, gain

    level, runs = compression_level(gain_at, LOW_DBM, HIGH_DBM, STEPS, reference_db)
    (corner.work / f"blockers_{label}.csv").write_text(
        "set_dbm,blocker_dbm,gain_db\n" + "".join(f"{set_level:.4f},{applied:.4f},{gain:.4f}\n"
                                                  for set_level, applied, gain in points))
    report(f"blocker_{label}_dbm", level)
    report(f"runs_{label}", len(runs))

# S21 OUT OF BAND
deck = corner.work / "blockers_sp.sp"
lines = deck_head(corner, "S21 out of band with the trim code held")
lines += macro() + static_pins(code) + ports()
lines += control(out_of_band_analyses())
write(deck, lines)
run(deck)
for label, s21_db in out_of_band_s21(corner.work).items():
    report(f"s21_{label}_db", s21_db)
report("steps", sum(step_counts))
