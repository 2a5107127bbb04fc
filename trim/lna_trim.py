import math
import numbers
from dataclasses import dataclass

TARGET_DB = 14.0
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


@dataclass
class TrimResult:
    code: int
    gain_db: float
    gain_mid_db: float
    measurements: list  # (code, dB) in measurement order


def checked_gain(code, value):
    if value is None:
        raise MeasurementError(f"code {code}: no measurement")
    if isinstance(value, str):
        try:
            value = float(value)
        except ValueError:
            raise MeasurementError(f"code {code}: cannot parse {value!r}") from None
    elif isinstance(value, numbers.Real) and not isinstance(value, bool):
        value = float(value)
    else:
        raise MeasurementError(f"code {code}: not a number ({type(value).__name__})")
    if not math.isfinite(value):
        raise MeasurementError(f"code {code}: gain is {value}")
    return value


def find_trim_code(measure, *, target_db=TARGET_DB, slope_db=0.45,
                   reach_up_db=3.0, reach_down_db=3.0, tolerance_db=1.0):
    if not (math.isfinite(slope_db) and slope_db > 0):
        raise ValueError(f"slope_db must be positive, got {slope_db}")

    gains = {}
    measurements = []

    def gain_at(code):
        if code not in gains:
            gains[code] = checked_gain(code, measure(code))
            measurements.append((code, gains[code]))
        return gains[code]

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

    return TrimResult(best, gains[best], gain_mid, measurements)
