import os

from lna_bench import (Corner, control, deck_head, macro, noise_analysis, noise_source_and_load,
                       ports, report, run, static_pins, trim, write)
from measure import noise_figure_db, read_columns
from touchstone_file import (analysis_temperature, figure_at_290k, figure_from_parameters,
                             nfmin_excess, noise_at_290k, read_s2p, read_sp_sweep, write_s2p)

# FREQUENCY GRID
# 100 MHz steps over the whole span and 10 MHz steps across the band
WIDE = (200, 0.1e9, 20e9)
BAND = (171, 3.1e9, 4.8e9)
CENTRE = 4e9
SAME = 1e3  # Hz, for frequencies that two sweeps both hit


def core_origin(netlist):
    with open(netlist) as handle:
        for line in handle:
            if line.startswith("* lna_core"):
                text = line[2:].strip()
                return text if "extracted" in text else f"{text} (schematic)"
    raise SystemExit(f"touchstone: {netlist} does not say where lna_core comes from")


corner = Corner()
code = trim(corner).code
report("code", code)

# NOISE-ENABLED S-PARAMETERS
# The trailing 1 of each sp line turns on the noise parameters.
VECTORS = "s_1_1 s_2_1 s_1_2 s_2_2 nf nfmin sopt rn"
deck = corner.work / "touchstone_sp.sp"
lines = deck_head(corner, "S-parameters and noise parameters with the trim code held")
lines += macro() + static_pins(code) + ports()
lines += control([f"sp lin {WIDE[0]} {WIDE[1]:g} {WIDE[2]:g} 1",
                  f"wrdata wide.dat {VECTORS}",
                  f"sp lin {BAND[0]} {BAND[1]:g} {BAND[2]:g} 1",
                  f"wrdata band.dat {VECTORS}"])
write(deck, lines)
output = run(deck)

temperature = analysis_temperature(output)
if abs(temperature - corner.temperature) > 1e-3:
    raise SystemExit(f"touchstone: ngspice ran at {temperature} C, the corner is at "
                     f"{corner.temperature} C")

wide = read_sp_sweep(corner.work / "wide.dat")
band = read_sp_sweep(corner.work / "band.dat")
for sweep, (count, low, high) in ((wide, WIDE), (band, BAND)):
    frequencies = [point.frequency for point in sweep[0]]
    if (len(frequencies) != count or abs(frequencies[0] - low) > SAME
            or abs(frequencies[-1] - high) > SAME):
        raise SystemExit(f"touchstone: the sweep from {low:g} to {high:g} Hz came back with "
                         f"{len(frequencies)} points, {count} expected")

# The band sweep replaces the wide one from 3.1 to 4.8 GHz.
outside = [index for index, point in enumerate(wide[0])
           if not BAND[1] - SAME <= point.frequency <= BAND[2] + SAME]
network = [wide[0][index] for index in outside] + band[0]
noise = [wide[2][index] for index in outside] + band[2]
network.sort(key=lambda point: point.frequency)
noise.sort(key=lambda point: point.frequency)
noise = [noise_at_290k(point, temperature) for point in noise]

# TOUCHSTONE FILE
process = os.environ.get("SIGNOFF_PROCESS")
if not process:
    raise SystemExit("touchstone: SIGNOFF_PROCESS must name the MOS corner")
passives = "".join(f", {kind} {os.environ[f'SIGNOFF_{kind.upper()}']}" for kind in ("res", "cap", "hbt")
                   if os.environ.get(f"SIGNOFF_{kind.upper()}"))
path = corner.work / f"lna_top_{corner.name}.s2p"
write_s2p(path, network, noise, [
    "rebind-uwb LNA macro lna_top, port 1 rfin, port 2 rfout, 50 ohm reference",
    f"corner {corner.name}: {process} MOS{passives}, {corner.temperature:g} C, {corner.vdd:g} V",
    f"trim code {code}, chosen at 27 C and 1.2 V and held, en high, atest_en low",
    f"core netlist: {core_origin(corner.netlist)}, inside lna_top with its coils and wire resistance",
    "100 fF of pad capacitance at rfin, supply through 1 nH and 0.5 ohm",
    "ngspice sp with noise, noise parameters referred to a 290 K source",
    "written by benches/touchstone.py"])
report("points", len(network))

# READ-BACK CHECK
# NFmin from the file against the 50 ohm noise figure that .noise gives, as in the held bench
deck = corner.work / "touchstone_noise.sp"
lines = deck_head(corner, "Noise figure with the trim code held")
lines += macro() + static_pins(code) + noise_source_and_load(corner.temperature)
lines += control(noise_analysis())
write(deck, lines)
run(deck)
reference = [(row[0], noise_figure_db(row[1])) for row in read_columns(corner.work / "noise.dat", 2)]
if len(reference) != 18:
    raise SystemExit(f"touchstone: .noise gave {len(reference)} points, 18 expected")

written = read_s2p(path)
if len(written.network) != len(network) or len(written.noise) != len(noise):
    raise SystemExit(f"touchstone: {path.name} reads back {len(written.network)} network and "
                     f"{len(written.noise)} noise points, {len(network)} written")
for before, after in zip(network, written.network):
    if (abs(after.frequency - before.frequency) > SAME
            or max(abs(a - b) for a, b in zip(after[1:], before[1:])) > 1e-6 * max(1, abs(before.s21))):
        raise SystemExit(f"touchstone: {path.name} reads back other S-parameters at "
                         f"{before.frequency / 1e9:g} GHz")

excess, frequency = nfmin_excess(written.noise, reference)
report("nfmin_excess_db", excess)
report("nfmin_excess_ghz", frequency / 1e9)

# The 50 ohm figure of the sp analysis itself, and the one rebuilt from the file's NFmin, Gopt
# and Rn, against .noise. The first is the two analyses' agreement. The second checks the
# whole noise block, its scaling to 290 K and the normalised Rn included.
sp_figures = {round(point.frequency / SAME): figure_at_290k(figure, temperature)
              for point, figure in zip(band[0], band[1])}
file_figures = {round(point.frequency / SAME): figure_from_parameters(point, 0j, written.reference)
                for point in written.noise}
try:
    report("nf50_sp_error_db", max(abs(sp_figures[round(f / SAME)] - figure)
                                   for f, figure in reference))
    report("nf50_file_error_db", max(abs(file_figures[round(f / SAME)] - figure)
                                     for f, figure in reference))
except KeyError:
    raise SystemExit("touchstone: the file misses a .noise frequency") from None

try:
    centre, = [point for point in written.noise if abs(point.frequency - CENTRE) <= SAME]
    centre_figure, = [figure for f, figure in reference if abs(f - CENTRE) <= SAME]
except ValueError:
    raise SystemExit("touchstone: no single point at 4 GHz") from None
report("nfmin_4g_db", centre.nfmin_db)
report("nf50_4g_db", centre_figure)
report("gamma_opt_4g_mag", abs(centre.gamma_opt))
report("rn_4g_ohm", centre.rn_ohm)
