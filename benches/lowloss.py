from lna_bench import Corner, control, deck_head, macro, ports, report, run, static_pins, trim, write
from measure import band, s_parameters, stability

# A drawn coil can reach a Q of 15 to 20 where the lumped model has 10, so stability must not
# rest on the coils' loss.
COIL_Q = 20

corner = Corner()
code = trim(corner).code
report("code", code)

deck = corner.work / "lowloss_sp.sp"
lines = deck_head(corner, "S-parameters with low-loss coils, trim code held")
lines += macro(coils={"q": COIL_Q}) + static_pins(code) + ports()
lines += control(["sp dec 50 1e8 2e10",
                  "wrdata wide.dat s_1_1 s_1_2 s_2_1 s_2_2"])
write(deck, lines)
run(deck)

k_min, k_frequency, delta_max = stability(band(s_parameters(corner.work / "wide.dat"), 1e8, 2e10))
report("k_min", k_min)
report("k_min_ghz", k_frequency / 1e9)
report("delta_max", delta_max)
