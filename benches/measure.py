import bisect
import cmath
import math
from fractions import Fraction

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


class MeasureError(Exception):
    pass


def finite(value, what):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a number: {value!r}")
    return float(value)


def read_columns(path, count):
    """Rows of a wrdata file as lists of floats, x and y pairs flattened to count columns."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) < count:
                    raise MeasureError(f"{path}:{number}: {len(fields)} columns, {count} expected")
                try:
                    rows.append([float(field) for field in fields[:count]])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


def value_at(times, values, moment):
    """Linear interpolation of a waveform at one time."""
    if not times or not times[0] <= moment <= times[-1]:
        raise MeasureError(f"the waveform does not cover {moment:.4g} s")
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 <= moment <= t2:
            return v1 if t2 == t1 else v1 + (v2 - v1) * (moment - t1) / (t2 - t1)
    raise MeasureError(f"the waveform does not cover {moment:.4g} s")


def rising_edge(times, values, level):
    """Time at which the waveform first rises through the level, interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("an edge needs two or more matched samples")
    values = [finite(value, "waveform value") for value in values]
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v1 < level <= v2:
            return t1 + (level - v1) * (t2 - t1) / (v2 - v1)
    raise MeasureError(f"the waveform never rises through {level:.4g}")


# TONE

def tone_amplitude(times, values, frequency, start, stop):
    """Peak amplitude of one tone over [start, stop], by trapezoidal correlation."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(points) < 8:
        raise MeasureError(f"only {len(points)} samples between {start} and {stop}")
    span = points[-1][0] - points[0][0]
    if span < 0.98 * (stop - start):
        raise MeasureError(f"the waveform covers {span:.3g} s of a {stop - start:.3g} s window")
    omega = 2 * math.pi * frequency
    in_phase = quadrature = 0.0
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        step = t2 - t1
        in_phase += 0.5 * step * (v1 * math.cos(omega * t1) + v2 * math.cos(omega * t2))
        quadrature += 0.5 * step * (v1 * math.sin(omega * t1) + v2 * math.sin(omega * t2))
    return 2.0 / span * math.hypot(in_phase, quadrature)


def gain_db(output_amplitude, source_amplitude):
    """Gain that matches S21: the source amplitude is the open-circuit one."""
    output_amplitude = finite(output_amplitude, "output amplitude")
    source_amplitude = finite(source_amplitude, "source amplitude")
    if output_amplitude <= 0 or source_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * math.log10(2 * output_amplitude / source_amplitude)


def available_power_dbm(source_amplitude):
    return 10 * math.log10(source_amplitude ** 2 / (8 * Z0) / 1e-3)


def source_amplitude(power_dbm):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


# SETTLING

def window_gains(times, output, source, frequency, start, stop, width):
    """Tone gain in back-to-back windows of one width from start to stop: window ends, gains."""
    start, stop, width = (finite(value, "window time") for value in (start, stop, width))
    if width <= 0:
        raise MeasureError("the window width must be positive")
    count = int((stop - start) / width + 1e-6)
    if count < 1:
        raise MeasureError(f"no {width:.3g} s window fits between {start:.4g} and {stop:.4g} s")
    if not times or times[0] > start or times[-1] < start + count * width - 1e-3 * width:
        covered = f"{times[0]:.4g} to {times[-1]:.4g} s" if times else "nothing"
        raise MeasureError(f"the waveform covers {covered}, the windows need {start:.4g} "
                           f"to {stop:.4g} s")
    ends, gains = [], []
    for index in range(count):
        # Widened by a hair, so that a time point on a window's edge is not lost to rounding
        low = start + index * width - 1e-6 * width
        high = start + (index + 1) * width + 1e-6 * width
        first = bisect.bisect_left(times, low)
        last = bisect.bisect_right(times, high)
        piece = times[first:last]
        gains.append(gain_db(tone_amplitude(piece, output[first:last], frequency, low, high),
                             tone_amplitude(piece, source[first:last], frequency, low, high)))
        ends.append(start + (index + 1) * width)
    return ends, gains


def settling_time(ends, gains, tolerance_db, settled_from):
    """End of the last window whose gain lies outside the tolerance of the settled gain.

    The settled gain is the mean of the windows that end after settled_from; returns the time
    and the settled gain.
    """
    if len(ends) != len(gains):
        raise MeasureError("window ends and gains must match")
    ends = [finite(end, "window end") for end in ends]
    gains = [finite(gain, "window gain") for gain in gains]
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise MeasureError("window ends must rise")
    settled = [gain for end, gain in zip(ends, gains) if end > settled_from]
    if len(settled) < 4:
        raise MeasureError(f"{len(settled)} windows end after {settled_from:.4g} s, "
                           "4 or more are needed")
    if len(settled) == len(gains):
        raise MeasureError("no window ends before the settled span")
    settled_db = sum(settled) / len(settled)

    # A slow drift can stay inside the tolerance over the settled span and still pass
    # for settled, so the two halves of that span must agree.
    half = len(settled) // 2
    drift = sum(settled[half:]) / (len(settled) - half) - sum(settled[:half]) / half
    if abs(drift) > tolerance_db / 4:
        raise MeasureError(f"the gain still moves {drift:+.3f} dB across the settled span")

    outside = [end for end, gain in zip(ends, gains) if abs(gain - settled_db) > tolerance_db]
    if not outside:
        raise MeasureError(f"the gain is within {tolerance_db} dB of {settled_db:.2f} dB in every "
                           "window, so the waveform does not show it settling")
    if outside[-1] > settled_from:
        raise MeasureError(f"the gain is still {tolerance_db} dB away from {settled_db:.2f} dB "
                           f"at {outside[-1]:.4g} s, in the settled span")
    return outside[-1], settled_db


def recovery(ends, gains, event, tolerance_db):
    """Lowest gain after an event, and the end of the last window after it whose gain lies
    more than the tolerance from the gain before it.

    The gain before is the mean of the windows that end before the event; returns the lowest
    gain, the end of that last window and the gain before.
    """
    if len(ends) != len(gains):
        raise MeasureError("window ends and gains must match")
    ends = [finite(end, "window end") for end in ends]
    gains = [finite(gain, "window gain") for gain in gains]
    event = finite(event, "event time")
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise MeasureError("window ends must rise")
    before = [gain for end, gain in zip(ends, gains) if end <= event]
    after = [(end, gain) for end, gain in zip(ends, gains) if end > event]
    if len(before) < 2:
        raise MeasureError(f"{len(before)} windows end before {event:.4g} s, 2 or more are needed")
    reference_db = sum(before) / len(before)
    if max(before) - min(before) > tolerance_db / 4:
        raise MeasureError(f"the gain moves {max(before) - min(before):.3f} dB before the event")

    outside = [index for index, (end, gain) in enumerate(after)
               if abs(gain - reference_db) > tolerance_db]
    if not outside:
        raise MeasureError(f"the gain stays within {tolerance_db} dB of {reference_db:.2f} dB "
                           "after the event, so there is no recovery to time")
    if len(after) - outside[-1] - 1 < 4:
        raise MeasureError(f"the gain is not back within {tolerance_db} dB of "
                           f"{reference_db:.2f} dB for 4 windows before {ends[-1]:.4g} s")
    return min(gain for end, gain in after), after[outside[-1]][0], reference_db


# RINGING

def ring_ratio_db(times, values, kick, delay, window):
    """Largest output from delay to delay + window after the kick, against the kick's own peak."""
    after = [abs(v) for t, v in zip(times, values) if kick <= t < kick + delay]
    late = [abs(v) for t, v in zip(times, values) if kick + delay <= t <= kick + delay + window]
    if len(after) < 4 or len(late) < 4:
        raise MeasureError("the waveform does not cover the kick and its window")
    peak = max(after)
    if peak <= 0:
        raise MeasureError("the kick produced no output")
    residual = max(max(late), 1e-30 * peak)
    return 20 * math.log10(residual / peak)


# COMPRESSION

def p1db_dbm(powers_dbm, gains_db):
    """Input power where the gain has fallen 1 dB below its value at the lowest power."""
    if len(powers_dbm) != len(gains_db) or len(powers_dbm) < 3:
        raise MeasureError("a power sweep needs three or more matched points")
    pairs = sorted(zip(powers_dbm, gains_db))
    for power, gain in pairs:
        finite(power, "input power")
        finite(gain, "gain")
    small_signal = pairs[0][1]
    limit = small_signal - 1.0
    for (p1, g1), (p2, g2) in zip(pairs, pairs[1:]):
        if g1 >= limit > g2:
            return p1 + (g1 - limit) * (p2 - p1) / (g1 - g2)
    raise MeasureError(f"the gain never fell 1 dB below {small_signal:.2f} dB in the sweep")


# NOISE

def noise_figure_db(input_noise_density):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a 50 ohm source at 290 K."""
    density = finite(input_noise_density, "input noise density")
    if density <= 0:
        raise MeasureError("noise density must be positive")
    return 10 * math.log10(density ** 2 / (4 * BOLTZMANN * T0 * Z0))


# TWO-PORT

def rollett(s11, s12, s21, s22):
    """Rollett K and abs(delta) of one frequency point."""
    delta = s11 * s22 - s12 * s21
    coupling = abs(s12 * s21)
    if coupling == 0:
        return math.inf, abs(delta)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * coupling)
    return k, abs(delta)


def largest_difference_db(model_db, reference_db):
    """Largest magnitude of model minus reference, over points keyed alike in both."""
    if not reference_db or set(model_db) != set(reference_db):
        raise MeasureError(f"model points {sorted(model_db)} against reference points "
                           f"{sorted(reference_db)}")
    return max(abs(finite(model_db[key], f"model at {key}") - finite(reference_db[key], f"reference at {key}"))
               for key in reference_db)


def stability(points):
    """Lowest Rollett K with its frequency, and the highest abs(delta), over (f, s11, s12, s21,
    s22) points."""
    if not points:
        raise MeasureError("stability needs one or more S-parameter points")
    figures = [(rollett(*point[1:]), point[0]) for point in points]
    (k_min, _), k_frequency = min(figures, key=lambda item: item[0][0])
    return k_min, k_frequency, max(delta for (k, delta), frequency in figures)


def db(value):
    magnitude = abs(value)
    return -math.inf if magnitude == 0 else 20 * math.log10(magnitude)


def s_parameters(path):
    """frequency and the four complex S-parameters from wrdata of s_1_1 s_1_2 s_2_1 s_2_2."""
    points = []
    for row in read_columns(path, 12):
        # wrdata writes the scale before every vector: f re im f re im ...
        frequency = row[0]
        values = [complex(row[3 * index + 1], row[3 * index + 2]) for index in range(4)]
        points.append((frequency, *values))
    return points


def band(points, low, high):
    chosen = [point for point in points if low * (1 - 1e-9) <= point[0] <= high * (1 + 1e-9)]
    if not chosen:
        raise MeasureError(f"no point between {low} and {high} Hz")
    return chosen


def impedance(reflection):
    if reflection == 1:
        return cmath.inf
    return Z0 * (1 + reflection) / (1 - reflection)


# BLOCKERS

def common_period(frequencies):
    """Shortest time over which every tone completes whole cycles; frequencies in whole hertz."""
    if not frequencies:
        raise MeasureError("no frequency given")
    whole = []
    for frequency in frequencies:
        frequency = finite(frequency, "frequency")
        if frequency <= 0 or frequency != int(frequency):
            raise MeasureError(f"{frequency} Hz is not a positive whole number of hertz")
        whole.append(int(frequency))
    return float(Fraction(1, math.gcd(*whole)))


def compression_level(gain_at, low_dbm, high_dbm, steps, reference_db, drop_db=1.0):
    """Blocker level at which the gain falls drop_db below the reference, by bisection.

    gain_at(level) runs one level and returns the level as applied and the gain. Both ends
    of the final bracket are run, so a level outside the bracket fails; the result is
    interpolated between them. Returns the level and every (level, gain) run.
    """
    reference_db = finite(reference_db, "reference gain")
    limit = reference_db - drop_db
    runs = {}

    def compressed(level):
        if level not in runs:
            applied, gain = gain_at(level)
            runs[level] = (finite(applied, "applied level"), finite(gain, "gain"))
        return runs[level][1] < limit

    low, high = low_dbm, high_dbm
    if not low < high or steps < 1:
        raise MeasureError("a search needs a rising bracket and one or more steps")
    for _ in range(steps):
        middle = (low + high) / 2
        if compressed(middle):
            high = middle
        else:
            low = middle
    if compressed(low):
        raise MeasureError(f"the gain is already {drop_db} dB down at {low:.2f} dBm")
    if not compressed(high):
        raise MeasureError(f"the gain is not {drop_db} dB down at {high:.2f} dBm")
    (level_1, gain_1), (level_2, gain_2) = runs[low], runs[high]
    level = level_1 + (gain_1 - limit) * (level_2 - level_1) / (gain_1 - gain_2)
    return level, sorted(runs.values())
