import math
import numbers
from dataclasses import dataclass

TARGET_DB = 14.0
WINDOW_DB = (13.0, 15.0)  # accepted gain after trim
MID_CODE = 8
LOWEST_CODE = 0
HIGHEST_CODE = 15
MAX_MEASUREMENTS = 7


class TrimError(Exception):
    pass


class MeasurementError(TrimError):
    pass


class OutOfReachError(TrimError):
    pass


class SlopeError(TrimError):
    pass


class FlatResponseError(TrimError):
    pass


class OutOfWindowError(TrimError):
    pass


class UnknownBandError(TrimError):
    pass


# BANDS
# The band pin's level selects the path. Slope and reach are the simulated figures around
# code 8 at typical (make codes), which the prediction and the midscale check use.
@dataclass(frozen=True)
class Band:
    level: int
    name: str
    frequency_hz: float
    slope_db: float
    reach_up_db: float
    reach_down_db: float


BANDS = {
    0: Band(0, "low", 4.0e9, slope_db=0.25, reach_up_db=1.4, reach_down_db=2.95),
    1: Band(1, "high", 7.0e9, slope_db=0.24, reach_up_db=1.25, reach_down_db=2.97),
}


def band_of(band):
    """The band for a band-pin level (0 or 1) or a band's name ("low" or "high")."""
    if isinstance(band, str):
        for known in BANDS.values():
            if band == known.name:
                return known
    elif isinstance(band, int) and not isinstance(band, bool) and band in BANDS:
        return BANDS[band]
    raise UnknownBandError(f"band {band!r} is not one of "
                           + ", ".join(f"{level} ({known.name})" for level, known in BANDS.items()))


@dataclass
class TrimResult:
    code: int
    gain_db: float
    gain_mid_db: float
    measurements: list  # (code, dB) in measurement order


def checked_gain(code, value):
    if value is None:
        raise MeasurementError(f"code {code}: no measurement")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise MeasurementError(f"code {code}: gain {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"code {code}: gain is {value}")
    return value


def check_options(target_db, slope_db, reach_up_db, reach_down_db, tolerance_db, window_db):
    def finite(value):
        return (isinstance(value, numbers.Real) and not isinstance(value, bool)
                and math.isfinite(value))

    if not finite(target_db):
        raise ValueError(f"target_db must be a finite number, got {target_db!r}")
    if not (finite(slope_db) and slope_db > 0):
        raise ValueError(f"slope_db must be positive, got {slope_db!r}")
    for name, value in (("reach_up_db", reach_up_db), ("reach_down_db", reach_down_db),
                        ("tolerance_db", tolerance_db)):
        if not (finite(value) and value >= 0):
            raise ValueError(f"{name} must not be negative, got {value!r}")

    try:
        low_db, high_db = window_db
    except (TypeError, ValueError):
        raise ValueError(f"window_db must be a pair (low, high), got {window_db!r}") from None
    if not (finite(low_db) and finite(high_db) and low_db < high_db):
        raise ValueError(f"window_db must be (low, high) with low below high, got {window_db!r}")
    if not low_db <= target_db <= high_db:
        raise ValueError(f"target_db {target_db} lies outside window_db {window_db!r}")
    return low_db, high_db


def find_trim_code(measure, *, target_db=TARGET_DB, slope_db=BANDS[0].slope_db,
                   reach_up_db=BANDS[0].reach_up_db, reach_down_db=BANDS[0].reach_down_db,
                   tolerance_db=1.0, window_db=WINDOW_DB):
    low_db, high_db = check_options(target_db, slope_db, reach_up_db, reach_down_db,
                                    tolerance_db, window_db)

    gains = {}
    measurements = []

    def check_slope(code):
        # A rising part can still read a little lower at a higher code, from tester noise or
        # a DAC carry, so a fall counts only when it exceeds half a nominal step. Every new
        # code is compared with every measured one, so a falling part is stopped at its
        # second measurement.
        for other in sorted(gains):
            lower, higher = sorted((code, other))
            if gains[higher] < gains[lower] - slope_db / 2:
                raise SlopeError(
                    f"gain falls as the code rises: {gains[lower]:.2f} dB at code {lower}, "
                    f"{gains[higher]:.2f} dB at code {higher}")

    def gain_at(code):
        if code not in gains:
            # A MeasurementError already names the code, so it is passed on as it is. Any
            # other exception, another TrimError included, is wrapped. KeyboardInterrupt and
            # SystemExit are left alone, because they stop the run rather than fail the part.
            try:
                value = measure(code)
            except MeasurementError:
                raise
            except Exception as error:
                raise MeasurementError(
                    f"code {code}: no measurement ({type(error).__name__}: {error})") from error
            gains[code] = checked_gain(code, value)
            measurements.append((code, gains[code]))
            check_slope(code)
        return gains[code]

    def check_response(predicted):
        # A dead DAC reads the same gain at every code and would otherwise be given the
        # predicted code. At least one step beside the prediction must rise by a quarter of
        # the slope.
        codes = [code for code in (predicted - 1, predicted, predicted + 1) if code in gains]
        rises = [gains[upper] - gains[lower] for lower, upper in zip(codes, codes[1:])]
        if max(rises) < slope_db / 4:
            readings = ", ".join(f"{gains[code]:.2f} dB at code {code}" for code in codes)
            raise FlatResponseError(
                f"gain does not follow the code: {readings}, each step under a quarter "
                f"of the {slope_db} dB slope")

    def distance(code):
        return abs(gains[code] - target_db)

    def nearest():
        # Equal distances go to the lower code, which draws less current.
        # Keying on the code as well keeps the choice independent of the
        # order in which the codes were measured.
        return min(gains, key=lambda code: (distance(code), code))

    # MIDSCALE CHECK
    gain_mid = gain_at(MID_CODE)
    lowest_db = gain_mid - reach_down_db - tolerance_db
    highest_db = gain_mid + reach_up_db + tolerance_db
    if not lowest_db <= target_db <= highest_db:
        raise OutOfReachError(
            f"gain {gain_mid:.2f} dB at code {MID_CODE} cannot be trimmed to "
            f"{target_db} dB (reachable {lowest_db:.2f} to {highest_db:.2f} dB)")

    # PREDICTION AND NEIGHBOURS
    predicted = round(MID_CODE + (target_db - gain_mid) / slope_db)
    predicted = min(max(predicted, LOWEST_CODE), HIGHEST_CODE)
    for code in (predicted, predicted - 1, predicted + 1):
        if LOWEST_CODE <= code <= HIGHEST_CODE:
            gain_at(code)
    check_response(predicted)
    best = nearest()

    # STEP TOWARD TARGET
    # A code next to the best one that is already measured is known to be no
    # closer, so only an unmeasured code in range is worth a step.
    while len(measurements) < MAX_MEASUREMENTS and gains[best] != target_db:
        step = 1 if gains[best] < target_db else -1
        code = best + step
        if not LOWEST_CODE <= code <= HIGHEST_CODE or code in gains:
            break
        previous_distance = distance(best)
        gain_at(code)
        best = nearest()
        if distance(code) >= previous_distance:
            break

    # WINDOW CHECK
    if not low_db <= gains[best] <= high_db:
        raise OutOfWindowError(
            f"best code {best} gives {gains[best]:.2f} dB, outside the window of "
            f"{low_db} to {high_db} dB")

    return TrimResult(best, gains[best], gain_mid, measurements)


def trim_band(measure, band, **options):
    """The trim of one band: measure(code, frequency_hz) is called at that band's frequency,
    and the band's slope and reach are used unless options name others."""
    selected = band_of(band)
    settings = dict(slope_db=selected.slope_db, reach_up_db=selected.reach_up_db,
                    reach_down_db=selected.reach_down_db)
    settings.update(options)
    return find_trim_code(lambda code: measure(code, selected.frequency_hz), **settings)
