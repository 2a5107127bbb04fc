import argparse

from lna_bench import Corner, coil_sweep, report, trim

# A drawn coil can reach a Q of 15 to 20 where the lumped model has 10, so stability must not
# rest on the coils' loss. The band is trimmed with the model's coils, then swept with every
# coil at Q 20 and the other path unselected; lowloss_hb runs it in the high band.
COIL_Q = 20

parser = argparse.ArgumentParser()
parser.add_argument("--band", type=int, default=0, choices=(0, 1))
band = parser.parse_args().band

corner = Corner()
code = trim(corner, band=band).code
report("code" if band == 0 else "code_hb", code)
coil_sweep(corner, "lowloss", "S-parameters with low-loss coils, trim code held", code,
           {"q": COIL_Q}, band=band)
