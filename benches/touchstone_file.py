import cmath
import math
import re
from collections import namedtuple

from measure import T0, MeasureError, finite, read_columns

NetworkPoint = namedtuple("NetworkPoint", "frequency s11 s21 s12 s22")
NoisePoint = namedtuple("NoisePoint", "frequency nfmin_db gamma_opt rn_ohm")
TwoPortFile = namedtuple("TwoPortFile", "network noise reference comments")

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
KELVIN = 273.15


# SIMULATOR OUTPUT

def read_sp_sweep(path):
    """Network and noise values of a noise-enabled sp run, from wrdata of
    s_1_1 s_2_1 s_1_2 s_2_2 nf nfmin sopt rn: NetworkPoints, NF in dB, NoisePoints."""
    network, figures, noise = [], [], []
    for row in read_columns(path, 24):
        # wrdata writes the scale before every vector: f re im f re im ...
        frequency = row[0]
        values = [complex(row[3 * index + 1], row[3 * index + 2]) for index in range(8)]
        s11, s21, s12, s22, nf, nfmin, sopt, rn = values
        network.append(NetworkPoint(frequency, s11, s21, s12, s22))
        figures.append(nf.real)
        noise.append(NoisePoint(frequency, nfmin.real, sopt, rn.real))
    return network, figures, noise


TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def analysis_temperature(output):
    """The one circuit temperature (C) at which ngspice reports running its analyses."""
    found = {float(match.group(1)) for match in TEMPERATURE_LINE.finditer(output)}
    if len(found) != 1:
        raise MeasureError(f"ngspice reported {len(found)} analysis temperatures, one expected")
    return found.pop()


# ngspice normalises the noise of its sp analysis by 4kT at the circuit temperature, so its
# NF, NFmin and Rn refer to a source at that temperature. The standard figures refer to a
# 290 K source: F - 1 and Rn scale by T / 290 K, and the optimum source does not move.
def figure_at_290k(figure_db, temperature):
    ratio = (finite(temperature, "temperature") + KELVIN) / T0
    factor = 10 ** (finite(figure_db, "noise figure") / 10)
    return 10 * math.log10(1 + ratio * (factor - 1))


def noise_at_290k(point, temperature):
    ratio = (finite(temperature, "temperature") + KELVIN) / T0
    return NoisePoint(point.frequency, figure_at_290k(point.nfmin_db, temperature),
                      point.gamma_opt, point.rn_ohm * ratio)


def figure_from_parameters(point, gamma_source=0j, reference=50.0):
    """Noise figure (dB) of a NoisePoint's two-port fed from a source of the given reflection."""
    if not abs(gamma_source) < 1:
        raise MeasureError("the source reflection must lie inside the unit circle")
    factor = (10 ** (finite(point.nfmin_db, "NFmin") / 10)
              + 4 * point.rn_ohm / reference * abs(gamma_source - point.gamma_opt) ** 2
              / ((1 - abs(gamma_source) ** 2) * abs(1 + point.gamma_opt) ** 2))
    return 10 * math.log10(factor)


# TOUCHSTONE 1.x, TWO PORTS

def check_rising(frequencies, what):
    for frequency in frequencies:
        finite(frequency, f"{what} frequency")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"{what} frequencies must rise")


def check_noise_point(point, where):
    finite(point.nfmin_db, f"NFmin {where}")
    if not cmath.isfinite(point.gamma_opt) or abs(point.gamma_opt) > 1:
        raise MeasureError(f"optimum source reflection {point.gamma_opt} {where} is outside "
                           "the unit circle")
    if not finite(point.rn_ohm, f"Rn {where}") >= 0:
        raise MeasureError(f"Rn {where} is negative")


def number(value):
    return f"{value:.8g}"


def polar(value):
    return f"{number(abs(value)):>14} {number(math.degrees(cmath.phase(value))):>14}"


def write_s2p(path, network, noise, comments, reference=50.0):
    """S-parameters in magnitude and angle over frequency in GHz, then the noise block."""
    if not network:
        raise MeasureError("a Touchstone file needs network data")
    if not finite(reference, "reference impedance") > 0:
        raise MeasureError("the reference impedance must be positive")
    check_rising([point.frequency for point in network], "network")
    check_rising([point.frequency for point in noise], "noise")
    for point in network:
        for value in point[1:]:
            if not cmath.isfinite(value):
                raise MeasureError(f"S-parameter {value} at {point.frequency} Hz is not a number")
    for point in noise:
        check_noise_point(point, f"at {point.frequency} Hz")
    # A reader takes the noise block to start where the frequency stops rising.
    if noise and noise[0].frequency > network[-1].frequency:
        raise MeasureError("the noise block must start at or below the last network frequency")

    lines = [f"! {comment}" for comment in comments]
    if any("\n" in line for line in lines):
        raise MeasureError("a comment must be one line")
    lines += [f"# GHz S MA R {number(reference)}",
              "! freq_GHz          |S11|      ang(S11)          |S21|      ang(S21)"
              "          |S12|      ang(S12)          |S22|      ang(S22)"]
    for point in network:
        values = " ".join(polar(value) for value in (point.s11, point.s21, point.s12, point.s22))
        lines.append(f"{number(point.frequency / 1e9):<10} {values}")
    if noise:
        lines.append("! freq_GHz    NFmin_dB         |Gopt|     ang(Gopt)    Rn/R")
        for point in noise:
            lines.append(f"{number(point.frequency / 1e9):<10} {number(point.nfmin_db):>11} "
                         f"{polar(point.gamma_opt)} {number(point.rn_ohm / reference):>11}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_option_line(text, where):
    unit, parameter, form, reference = "ghz", "s", "ma", 50.0
    words = text.lower().split()
    index = 0
    while index < len(words):
        word = words[index]
        if word in UNITS:
            unit = word
        elif word in ("ri", "ma", "db"):
            form = word
        elif word in ("s", "y", "z", "h", "g"):
            parameter = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            try:
                reference = float(words[index])
            except ValueError:
                raise MeasureError(f"{where}: cannot read the reference {words[index]!r}") from None
        else:
            raise MeasureError(f"{where}: unknown option {word!r}")
        index += 1
    if parameter != "s":
        raise MeasureError(f"{where}: {parameter.upper()}-parameters, S-parameters expected")
    if not (math.isfinite(reference) and reference > 0):
        raise MeasureError(f"{where}: the reference impedance must be positive")
    return UNITS[unit], form, reference


def complex_value(first, second, form):
    if form == "ri":
        return complex(first, second)
    magnitude = 10 ** (first / 20) if form == "db" else first
    return cmath.rect(magnitude, math.radians(second))


def read_s2p(path):
    """A two-port Touchstone 1.x file with or without its noise block: a TwoPortFile, in Hz,
    complex S-parameters and noise resistance in ohm."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    option = None
    network, noise, comments = [], [], []
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{line_number}"
        data, _, comment = line.partition("!")
        if comment.strip():
            comments.append(comment.strip())
        data = data.strip()
        if not data:
            continue
        if data.startswith("#"):
            if option is not None:
                raise MeasureError(f"{where}: a second option line")
            if network:
                raise MeasureError(f"{where}: the option line must come before the data")
            option = read_option_line(data[1:], where)
            continue
        if option is None:
            raise MeasureError(f"{where}: data before the option line")
        try:
            values = [float(field) for field in data.split()]
        except ValueError:
            raise MeasureError(f"{where}: cannot read {data!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{where}: {data!r} is not all numbers")
        scale, form, reference = option
        frequency = values[0] * scale

        if not noise and (not network or frequency > network[-1].frequency):
            if len(values) != 9:
                raise MeasureError(f"{where}: {len(values)} values, a two-port line has 9")
            pairs = [complex_value(values[index], values[index + 1], form)
                     for index in range(1, 9, 2)]
            network.append(NetworkPoint(frequency, *pairs))
            continue

        if len(values) != 5:
            raise MeasureError(f"{where}: {len(values)} values, a noise line has 5")
        if noise and frequency <= noise[-1].frequency:
            raise MeasureError(f"{where}: noise frequencies must rise")
        point = NoisePoint(frequency, values[1], cmath.rect(values[2], math.radians(values[3])),
                           values[4] * reference)
        check_noise_point(point, f"on {where}")
        noise.append(point)

    if option is None:
        raise MeasureError(f"{path} has no option line")
    if not network:
        raise MeasureError(f"{path} holds no network data")
    return TwoPortFile(network, noise, option[2], comments)


# READ-BACK CHECK

def nfmin_excess(noise, reference_figures, tolerance=1e3):
    """Largest NFmin less the reference noise figure at the reference's frequencies, as
    (excess in dB, frequency); reference_figures holds (frequency, figure in dB) pairs, each of
    which must meet one noise point within the tolerance (Hz)."""
    if not reference_figures:
        raise MeasureError("no reference noise figures to compare")
    worst = None
    for frequency, figure in reference_figures:
        figure = finite(figure, f"noise figure at {frequency} Hz")
        matched = [point for point in noise if abs(point.frequency - frequency) <= tolerance]
        if len(matched) != 1:
            raise MeasureError(f"{len(matched)} noise points at {frequency / 1e9:.4g} GHz, "
                               "one expected")
        excess = finite(matched[0].nfmin_db, "NFmin") - figure
        if worst is None or excess > worst[0]:
            worst = (excess, frequency)
    return worst
