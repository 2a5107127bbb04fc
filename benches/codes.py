import argparse

from lna_bench import Corner, NgspiceMeasure, gain_deck, report

# codes_hb sweeps the high band at 7 GHz.
parser = argparse.ArgumentParser()
parser.add_argument("--band", type=int, default=0, choices=(0, 1))
band = parser.parse_args().band

corner = Corner()
folder = corner.work / ("codes" if band == 0 else "codes_hb")
measure = NgspiceMeasure(lambda code, path: gain_deck(corner, code, path, band=band), folder)
gains = [measure(code) for code in range(16)]
steps = [upper - lower for lower, upper in zip(gains, gains[1:])]
for code, gain in enumerate(gains):
    report(f"gain_c{code:02d}_db", gain)
report("step_max_db", max(steps))
report("step_min_db", min(steps))
report("step_max_upper_db", max(steps[8:]))
report("gain_top_db", gains[15])
report("gain_bottom_db", gains[0])
