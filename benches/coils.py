from lna_bench import (Corner, coil_sweep, control, deck_head, macro, noise_analysis,
                       noise_source_and_load, report, run, static_pins, trim, write)
from measure import band, db, noise_figure_db, read_columns, s_parameters

# Pi model of every coil: the lumped coil at Q 10 and 4 GHz with 10 fF of winding capacitance
# and 30 fF of oxide capacitance at each end through 500 ohm of substrate. The part is trimmed
# with these coils, as a tester would trim it with its own.
COILS = {"q": 10, "cw": "10f", "cox": "30f"}

corner = Corner()
code = trim(corner, coils=COILS).code
report("code", code)

coil_sweep(corner, "coils", "S-parameters with pi-model coils, trim code held", code, COILS)

in_band = band(s_parameters(corner.work / "band.dat"), 3.1e9, 4.8e9)
report("s21_min_db", min(db(s21) for f, s11, s12, s21, s22 in in_band))
report("s11_max_db", max(db(s11) for f, s11, s12, s21, s22 in in_band))
report("s22_max_db", max(db(s22) for f, s11, s12, s21, s22 in in_band))

deck = corner.work / "coils_noise.sp"
lines = deck_head(corner, "Noise figure with pi-model coils, trim code held")
lines += macro(coils=COILS) + static_pins(code) + noise_source_and_load(corner.temperature)
lines += control(noise_analysis())
write(deck, lines)
run(deck)
report("nf_max_db", max(noise_figure_db(row[1])
                        for row in read_columns(corner.work / "noise.dat", 2)))
