from lna_bench import Corner, report, trim

corner = Corner()
result = trim(corner)
report("gain_db", result.gain_db)
report("gain_mid_db", result.gain_mid_db)
report("code", result.code)
report("measurements", len(result.measurements))
