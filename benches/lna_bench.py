import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.lna_trim import UnknownBandError, band_of, trim_band  # noqa: E402, F401
from trim.ngspice_measure import NgspiceMeasure  # noqa: E402

from measure import band as within, db, read_columns, s_parameters, stability  # noqa: E402

# RF PINS OF EACH BAND
# The band pin's level, its input and output, and the span of its sweeps
PATHS = {0: ("rfin", "rfout"), 1: ("rfin_hb", "rfout_hb")}
SPANS = {0: (3.1e9, 4.8e9, 18), 1: (6.0e9, 8.3e9, 24)}
WIDE_STOP = {0: 2e10, 1: 3e10}

PIN_RESISTANCE = "1k"
EDGE = "100p"

# TIMELINE OF THE POWER-UP BENCHES
PINS_AT = 150e-9
EN_AT = 200e-9
SETTLED_AFTER_EN = 1e-6  # the turn-on limit, so a tone from here sees a settled bias


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        self.work = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        self.temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not (self.header and self.netlist and os.path.exists(self.header)
                and os.path.exists(self.netlist)):
            raise SystemExit("bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
        if not (math.isfinite(self.vdd) and math.isfinite(self.temperature)):
            raise SystemExit("bench: SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
        # A mismatch sample loads the kit's mismatch sections in its header.
        self.mismatch = "_mismatch" in Path(self.header).read_text()


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} out of range")
    return [(code >> index) & 1 for index in range(4)]


def deck_head(corner, title, trim_conditions=False):
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT}/cells/lna_top.spice"]
    if trim_conditions:
        # The code is chosen at 27 C and 1.2 V whatever the corner's own conditions.
        lines += [".temp 27", ".param vdd=1.2"]
    lines += [".option method=gear reltol=1e-4"]
    return lines


def macro(ramp=False, coils=None, esd=False, band=0, probed=False):
    """The macro with its supply feed, pads and tester; coils sets lna_top's coil parameters
    (q, cw, cox), each coil's own model where it is None, and esd adds the pad ring's diodes.
    The path that band leaves unselected is terminated in 50 ohm at both pins; with band None
    the deck terminates both paths itself. probed puts lna_top's own elements in the deck in
    place of its instance, with Ls returned to ground through the 0 V source Vstack."""
    unused = [] if band is None else PATHS[1 - band_of(band).level]
    lines = ["* SUPPLY AND MACRO",
             "Vsupply supply 0 PWL(0 0 100n {vdd})" if ramp else "Vsupply supply 0 {vdd}",
             "Lsupply supply supply_l 1n",
             "Rsupply supply_l vdd 0.5"]
    if probed:
        lines += top_elements(coils, returns={"xls": "stack_return"}) + ["Vstack stack_return 0 0"]
    else:
        top = " ".join(["lna_top"] + [f"{name}={value}" for name, value in (coils or {}).items()])
        lines.append(f"xdut vdd 0 en trim0 trim1 trim2 trim3 atest_en atest rfin rfout band rfin_hb rfout_hb {top}")
    lines += ["Cpad rfin 0 100f",
              "Cpad_hb rfin_hb 0 100f"]
    lines += [f"Rterm_{pin} {pin} 0 50" for pin in unused]
    lines += ["Rtester atest 0 1meg",
              "Ctester atest 0 50p"]
    if esd:
        lines += esd_pair()
    return lines


def top_elements(coils=None, returns=None):
    """lna_top's elements, read from its netlist, as lines of a deck: its pins become nets of
    the same name, vss becomes ground, its internal nets keep their names and its parameters
    take coils' values or their defaults. returns names, by element, the net that takes the
    place of vss at that element."""
    text = (ROOT / "cells/lna_top.spice").read_text()
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    heads = [index for index, card in enumerate(cards) if card.lower().startswith(".subckt lna_top ")]
    ends = [index for index, card in enumerate(cards) if card.lower().startswith(".ends")]
    if len(heads) != 1 or not any(index > heads[0] for index in ends):
        raise SystemExit("bench: cells/lna_top.spice holds no single lna_top subcircuit")
    head = cards[heads[0]].split()[2:]
    parameters = dict(token.split("=", 1) for token in head if "=" in token)
    unknown = set(coils or {}) - set(parameters)
    if unknown:
        raise SystemExit(f"bench: lna_top has no parameter {', '.join(sorted(unknown))}")
    parameters.update({name: str(value) for name, value in (coils or {}).items()})
    body = cards[heads[0] + 1:min(index for index in ends if index > heads[0])]
    lines = []
    for card in body:
        if card.startswith("."):
            continue
        name, *tokens = card.split()
        ground = (returns or {}).get(name, "0")
        for key, value in parameters.items():
            tokens = [token.replace(f"{{{key}}}", value) for token in tokens]
        lines.append(" ".join([name] + [ground if token == "vss" else token for token in tokens]))
    missing = set(returns or {}) - {line.split()[0] for line in lines}
    if missing:
        raise SystemExit(f"bench: lna_top has no element {', '.join(sorted(missing))}")
    return lines


# The 2 kV diode pair of the pad ring, from the kit's sg13g2_esd.lib, which every corner
# header loads through its diode corner library. The rows are run without it.
ESD_PAIR = ("diodevdd_2kv", "diodevss_2kv")


def esd_pair():
    lines = ["* ESD DIODES OF THE PAD RING"]
    for node in ("rfin", "rfout"):
        lines += [f"xesd_{node}_{cell[5:8]} vdd {node} 0 {cell}" for cell in ESD_PAIR]
    return lines


def static_pins(code, en=1, atest_en=0, band=0):
    levels = dict(en=en, atest_en=atest_en, band=band_of(band).level)
    levels.update({f"trim{index}": bit for index, bit in enumerate(bits(code))})
    lines = ["* PINS"]
    for pin, level in levels.items():
        lines.append(f"V{pin} {pin}_drive 0 {{{level}*vdd}}")
        lines.append(f"R{pin} {pin}_drive {pin} {PIN_RESISTANCE}")
    return lines


def pulse_pins(code, rise_at, en_at, atest_en_at=None, band=0):
    """Pins that rise once, through the pin resistance with 100 ps edges.

    With rise_at None the trim pins hold the code from the start. band holds its level
    throughout.
    """
    lines = ["* PINS"]
    trims = {f"trim{index}": bit for index, bit in enumerate(bits(code))}
    timings = {pin: (rise_at if bit else None) for pin, bit in trims.items()}
    timings["en"] = en_at
    timings["atest_en"] = atest_en_at
    for pin, at in timings.items():
        if rise_at is None and trims.get(pin):
            lines.append(f"V{pin} {pin}_drive 0 {{vdd}}")
        elif at is None:
            lines.append(f"V{pin} {pin}_drive 0 0")
        else:
            lines.append(f"V{pin} {pin}_drive 0 PULSE(0 {{vdd}} {at} {EDGE} {EDGE} 1 2)")
        lines.append(f"R{pin} {pin}_drive {pin} {PIN_RESISTANCE}")
    lines += [f"Vband band_drive 0 {{{band_of(band).level}*vdd}}",
              f"Rband band_drive band {PIN_RESISTANCE}"]
    return lines


def tone(name, node, frequency, bursts, points_per_period=40, reference="0"):
    """A PWL source of sine bursts, as (start, cycles, amplitude), zero between them.

    A PWL tone sets time points only where it moves, so the simulator can take long steps
    while the bias settles, where a SIN source would need a small step limit throughout.
    """
    points = [(0.0, 0.0)]
    period = 1 / frequency
    for start, cycles, amplitude in bursts:
        gap = start - points[-1][0]
        if gap < -1e-15 or (start == 0 and points[-1][0] == 0):
            raise ValueError("tone bursts must be in order and must not overlap")
        if gap > 1e-15:
            points.append((start, 0.0))
        for index in range(1, cycles * points_per_period + 1):
            phase = 2 * math.pi * index / points_per_period
            points.append((start + index * period / points_per_period, amplitude * math.sin(phase)))
    text = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return [f"{name} {node} {reference} PWL({text})"]


# Out of band, at the 2.4 GHz ISM band and the 5 GHz WLAN band
OUT_OF_BAND = {"2g45": "2.45e9", "5g5": "5.5e9"}


def out_of_band_analyses():
    lines = []
    for label, frequency in OUT_OF_BAND.items():
        lines += [f"sp lin 1 {frequency} {frequency}",
                  f"wrdata outside_{label}.dat s_1_1 s_1_2 s_2_1 s_2_2"]
    return lines


def out_of_band_s21(work):
    """S21 in dB at each out-of-band point of out_of_band_analyses, by label."""
    figures = {}
    for label, frequency in OUT_OF_BAND.items():
        outside = s_parameters(Path(work) / f"outside_{label}.dat")
        points = [s21 for f, s11, s12, s21, s22 in outside if abs(f - float(frequency)) < 1e6]
        if len(points) != 1:
            raise SystemExit(f"bench: no point at {float(frequency) / 1e9} GHz")
        figures[label] = db(points[0])
    return figures


def ports(band=0):
    rf_in, rf_out = PATHS[band_of(band).level]
    return ["* PORTS",
            f"V1 {rf_in} 0 dc 0 ac 1 portnum 1 z0 50",
            f"V2 {rf_out} 0 dc 0 ac 1 portnum 2 z0 50"]


def noise_source_and_load(temperature, band=0):
    # The source resistor is held at 290 K and the output termination is noiseless,
    # whatever the corner temperature. The offset goes in dtemp, because an instance
    # temp= on a resistor read 0.1 dB high on a matched attenuator.
    rf_in, rf_out = PATHS[band_of(band).level]
    return ["* SOURCE AND LOAD",
            "Vsource source 0 dc 0 ac 1",
            f"Rsource source {rf_in} 50 dtemp={16.85 - temperature:.4f}",
            f"Rload {rf_out} 0 50 noisy=0"]


def noise_analysis(data="noise.dat", band=0):
    rf_out = PATHS[band_of(band).level][1]
    low, high, points = SPANS[band_of(band).level]
    return [f"noise v({rf_out}) Vsource lin {points} {low:.4g} {high:.4g}",
            "setplot noise1",
            f"wrdata {data} inoise_spectrum"]


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


def write(path, lines):
    Path(path).write_text("\n".join(lines) + "\n")


def run(deck, log=None):
    """Run one deck; a simulation that fails stops the bench."""
    log = Path(log or Path(deck).with_suffix(".log"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=Path(deck).parent, timeout=1800)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"bench: ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if "failed" in line.lower() and ("meas" in line.lower() or "simulation" in line.lower()):
            raise SystemExit(f"bench: {line.strip()} in {deck}")
    return result.stdout


def transient(corner, name, title, pins, sources, stop, probes, ramp=True, options=(), band=0):
    """One transient, from a 100 ns supply ramp unless ramp is False; returns the time points
    and each probe's values. Option lines go after the deck's own and override them."""
    deck = corner.work / f"{name}.sp"
    lines = deck_head(corner, title) + list(options) + macro(ramp=ramp, band=band) + pins
    lines += ["* SOURCE AND LOAD"] + sources
    lines += control([f"save {' '.join(probes)}", f"tran 1n {stop}",
                      f"wrdata {name}.dat {' '.join(probes)}"])
    write(deck, lines)
    run(deck)
    rows = read_columns(corner.work / f"{name}.dat", 2 * len(probes))
    return [row[0] for row in rows], [[row[2 * index + 1] for row in rows]
                                      for index in range(len(probes))]


# TRIM

def gain_deck(corner, code, path, coils=None, esd=False, band=0):
    frequency = band_of(band).frequency_hz
    lines = deck_head(corner, f"S21 at {frequency / 1e9:g} GHz for one trim code",
                      trim_conditions=True)
    lines += macro(coils=coils, esd=esd, band=band) + static_pins(code, band=band) + ports(band)
    lines += control([f"sp lin 1 {frequency:g} {frequency:g}",
                      "let gain_db = db(s_2_1)",
                      'echo "gain_db = $&gain_db"'])
    write(path, lines)


def trim(corner, coils=None, esd=False, band=0):
    """The production trim of one band at 27 C and 1.2 V, measured on the macro."""
    selected = band_of(band)
    folder = corner.work / ("trim" if selected.level == 0 else f"trim_{selected.name}")
    folder.mkdir(exist_ok=True)
    simulate = NgspiceMeasure(lambda code, path: gain_deck(corner, code, path, coils, esd, band),
                              folder)

    def measure(code, frequency_hz):
        if frequency_hz != selected.frequency_hz:
            raise SystemExit(f"bench: the trim asked for {frequency_hz:g} Hz in the "
                             f"{selected.name} band")
        return simulate(code)

    return trim_band(measure, selected.level)


def report(name, value):
    print(f"{name} = {value:.6g}")


ECHOED_LINE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def echoed(output, names):
    """Values of 'name = number' lines that a deck echoed; a missing one stops the bench."""
    values = {}
    for line in output.splitlines():
        match = ECHOED_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SystemExit(f"bench: cannot read {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SystemExit(f"bench: {line.strip()!r} is not a number")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"bench: no {', '.join(missing)} in the deck's output")
    return values


# STABILITY WITH OTHER COILS

def coil_sweep(corner, name, title, code, coils, band=0):
    """S-parameters from 0.1 GHz to the band's wide stop (wide.dat) and over the band
    (band.dat) with the code held and the given coils; reports the lowest K, its frequency and
    the highest abs(delta), with the band's suffix in the high band."""
    level = band_of(band).level
    suffix = "" if level == 0 else "_hb"
    low, high, points = SPANS[level]
    deck = corner.work / f"{name}{suffix}_sp.sp"
    lines = deck_head(corner, title) + macro(coils=coils, band=level)
    lines += static_pins(code, band=level) + ports(level)
    lines += control([f"sp dec 50 1e8 {WIDE_STOP[level]:g}",
                      f"wrdata wide{suffix}.dat s_1_1 s_1_2 s_2_1 s_2_2",
                      f"sp lin {points} {low:g} {high:g}",
                      f"wrdata band{suffix}.dat s_1_1 s_1_2 s_2_1 s_2_2"])
    write(deck, lines)
    run(deck)
    k_min, k_frequency, delta_max = stability(within(s_parameters(corner.work / f"wide{suffix}.dat"),
                                                    1e8, WIDE_STOP[level]))
    report(f"k_min{suffix}", k_min)
    report(f"k_min{suffix}_ghz", k_frequency / 1e9)
    report(f"delta_max{suffix}", delta_max)


# DEVICE SIZES

def device_size(cell, name, folder=ROOT / "xschem", keys=("w", "l", "ng", "model")):
    """w, l and ng of one transistor (or the keys named) as drawn in its leaf schematic, the
    source of its sizes."""
    path = Path(folder) / f"{cell}.sch"
    text = path.read_text()
    match = re.search(r"\{name=" + re.escape(name) + r"\n([^}]*)\}", text)
    if not match:
        raise SystemExit(f"bench: no device {name} in {path}")
    attributes = dict(line.split("=", 1) for line in match.group(1).splitlines() if "=" in line)
    try:
        return {key: attributes[key] for key in keys}
    except KeyError as error:
        raise SystemExit(f"bench: {name} in {path} has no {error.args[0]}") from None
