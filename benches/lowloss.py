from lna_bench import Corner, coil_sweep, report, trim

# A drawn coil can reach a Q of 15 to 20 where the lumped model has 10, so stability must not
# rest on the coils' loss. Each band is trimmed with its own coils at Q 20 and swept with the
# other path unselected.
COIL_Q = 20

corner = Corner()
for band in (0, 1):
    code = trim(corner, band=band).code
    report("code" if band == 0 else "code_hb", code)
    coil_sweep(corner, "lowloss", "S-parameters with low-loss coils, trim code held", code,
               {"q": COIL_Q}, band=band)
