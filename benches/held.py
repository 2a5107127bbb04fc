from lna_bench import (Corner, control, deck_head, macro, noise_analysis, noise_source_and_load,
                       ports, report, run, static_pins, trim, write)
from measure import band, db, noise_figure_db, read_columns, rollett, s_parameters

corner = Corner()
code = trim(corner).code
report("code", code)

# S-PARAMETERS
deck = corner.work / "held_sp.sp"
lines = deck_head(corner, "S-parameters with the trim code held")
lines += macro() + static_pins(code) + ports()
lines += control(["sp dec 50 1e8 2e10",
                  "wrdata wide.dat s_1_1 s_1_2 s_2_1 s_2_2",
                  "sp lin 18 3.1e9 4.8e9",
                  "wrdata band.dat s_1_1 s_1_2 s_2_1 s_2_2"])
write(deck, lines)
run(deck)

wide = s_parameters(corner.work / "wide.dat")
stability = [rollett(*point[1:]) for point in band(wide, 1e8, 2e10)]
report("k_min", min(k for k, delta in stability))
report("delta_max", max(delta for k, delta in stability))

in_band = band(s_parameters(corner.work / "band.dat"), 3.1e9, 4.8e9)
report("s21_min_db", min(db(s21) for f, s11, s12, s21, s22 in in_band))
report("s21_max_db", max(db(s21) for f, s11, s12, s21, s22 in in_band))
report("s11_max_db", max(db(s11) for f, s11, s12, s21, s22 in in_band))
report("s22_max_db", max(db(s22) for f, s11, s12, s21, s22 in in_band))

# NOISE
deck = corner.work / "held_noise.sp"
lines = deck_head(corner, "Noise figure with the trim code held")
lines += macro() + static_pins(code) + noise_source_and_load(corner.temperature)
lines += control(noise_analysis())
write(deck, lines)
run(deck)
report("nf_max_db", max(noise_figure_db(row[1])
                        for row in read_columns(corner.work / "noise.dat", 2)))

# SUPPLY POWER
# Idle current comes from a transient, because a failed operating point would
# silently leave the bias in its zero state.
deck = corner.work / "held_power.sp"
lines = deck_head(corner, "Supply power with the trim code held")
lines += macro(ramp=True) + static_pins(code)
lines += ["Rsource rfin 0 50", "Rload rfout 0 50"]
lines += control(["tran 1n 3u",
                  "let supply_power = -i(Vsupply) * v(supply)",
                  "meas tran power_w avg supply_power from=2u to=3u",
                  "let power_mw = power_w * 1e3",
                  'echo "power_mw = $&power_mw"'])
write(deck, lines)
output = run(deck)
power = [line.split("=")[1] for line in output.splitlines() if line.startswith("power_mw =")]
if len(power) != 1:
    raise SystemExit("held: no power figure in the transient")
report("power_mw", float(power[0]))
