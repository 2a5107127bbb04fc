import argparse

from lna_bench import Corner, report, trim

# trim_hb runs the same procedure in the high band.
parser = argparse.ArgumentParser()
parser.add_argument("--band", type=int, default=0, choices=(0, 1))
band = parser.parse_args().band

corner = Corner()
result = trim(corner, band=band)
report("gain_db", result.gain_db)
report("gain_mid_db", result.gain_mid_db)
report("code", result.code)
report("measurements", len(result.measurements))
