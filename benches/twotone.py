import math

from lna_bench import Corner, report, static_pins, transient, trim
from measure import source_amplitude, tone_amplitude

LOW = 4.00e9
HIGH = 4.05e9
RECORD = 20e-9  # whole cycles of both tones and both products
SETTLE = 4e-9
POINTS_PER_NS = 80  # 20 points a period of the 4 GHz tone
LEVELS_DBM = (-30, -25)

corner = Corner()
code = trim(corner).code


def two_tones(amplitude, stop):
    steps = int(stop * 1e9 * POINTS_PER_NS)
    points = []
    for index in range(steps + 1):
        t = index / (POINTS_PER_NS * 1e9)
        points.append(f"{t:.6e} {amplitude * (math.sin(2 * math.pi * LOW * t) + math.sin(2 * math.pi * HIGH * t)):.6e}")
    return [f"Vtone tone 0 PWL({' '.join(points)})"]


def output_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


for level in LEVELS_DBM:
    stop = SETTLE + RECORD
    sources = two_tones(source_amplitude(level), stop) + ["Rsource tone rfin 50", "Rload rfout 0 50"]
    times, (output,) = transient(corner, f"twotone_{-level}", "Two tones at 4.00 and 4.05 GHz",
                                 static_pins(code), sources, stop, ["v(rfout)"], ramp=False)
    window = (SETTLE, stop)
    fundamental = [tone_amplitude(times, output, f, *window) for f in (LOW, HIGH)]
    products = [tone_amplitude(times, output, f, *window) for f in (2 * LOW - HIGH, 2 * HIGH - LOW)]
    fund_dbm = output_dbm(sum(fundamental) / 2)
    im3_dbm = output_dbm(max(products))
    report(f"fund_{-level}_dbm", fund_dbm)
    report(f"im3_{-level}_dbm", im3_dbm)
    report(f"iip3_{-level}_dbm", level + (fund_dbm - im3_dbm) / 2)
    report(f"gain_{-level}_db", fund_dbm - level)

report("code", code)
