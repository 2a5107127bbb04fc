import argparse

from lna_bench import (SPANS, Corner, NgspiceMeasure, coil_sweep, control, deck_head, gain_deck,
                       macro, noise_analysis, noise_source_and_load, report, run, static_pins,
                       trim, write)
from measure import band, db, noise_figure_db, read_columns, s_parameters

# Pi model of every coil: the lumped coil at Q 10 with 10 fF of winding capacitance and 30 fF
# of oxide capacitance at each end through 500 ohm of substrate. The part is trimmed with
# these coils, as a tester would trim it with its own. coils_hb runs the high band.
COILS = {"q": 10, "cw": "10f", "cox": "30f"}

parser = argparse.ArgumentParser()
parser.add_argument("--band", type=int, default=0, choices=(0, 1))
level = parser.parse_args().band
low, high, points = SPANS[level]

corner = Corner()

# Reach of the trim with these coils, at 27 C and 1.2 V, before the trim, so that a part the
# trim refuses still shows how far it falls short
reach = NgspiceMeasure(lambda at_code, path: gain_deck(corner, at_code, path, COILS, band=level),
                       corner.work / "coils_reach")
report("gain_mid_db", reach(8))
report("gain_top_db", reach(15))

code = trim(corner, coils=COILS, band=level).code
report("code", code)

coil_sweep(corner, "coils", "S-parameters with pi-model coils, trim code held", code, COILS,
           band=level)
suffix = "" if level == 0 else "_hb"
in_band = band(s_parameters(corner.work / f"band{suffix}.dat"), low, high)
report("s21_min_db", min(db(s21) for f, s11, s12, s21, s22 in in_band))
report("s11_max_db", max(db(s11) for f, s11, s12, s21, s22 in in_band))
report("s22_max_db", max(db(s22) for f, s11, s12, s21, s22 in in_band))

deck = corner.work / "coils_noise.sp"
lines = deck_head(corner, "Noise figure with pi-model coils, trim code held")
lines += macro(coils=COILS, band=level) + static_pins(code, band=level)
lines += noise_source_and_load(corner.temperature, level)
lines += control(noise_analysis(band=level))
write(deck, lines)
run(deck)
report("nf_max_db", max(noise_figure_db(row[1])
                        for row in read_columns(corner.work / "noise.dat", 2)))
