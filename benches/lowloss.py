from lna_bench import Corner, coil_sweep, report, trim

# A drawn coil can reach a Q of 15 to 20 where the lumped model has 10, so stability must not
# rest on the coils' loss.
COIL_Q = 20

corner = Corner()
code = trim(corner).code
report("code", code)
coil_sweep(corner, "lowloss", "S-parameters with low-loss coils, trim code held", code,
           {"q": COIL_Q})
