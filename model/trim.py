import math
import numbers

CODES = range(32)
MID_CODE = 16
TARGET_RATIO = 2.0


class TrimInputError(ValueError):
    pass


class TrimOutOfReach(Exception):
    """The target ratio lies outside the span of ratios that the codes reach.

    nearest_code and nearest_ratio give the end code that comes closest, ratios every code's.
    """

    def __init__(self, target, ratios):
        self.target = target
        self.ratios = ratios
        self.nearest_code = min(ratios, key=lambda code: abs(ratios[code] - target))
        self.nearest_ratio = ratios[self.nearest_code]
        low, high = min(ratios.values()), max(ratios.values())
        super().__init__(f"ratio {target} outside the trim's reach {low:.6f} to {high:.6f}")


class TrimResult:
    def __init__(self, code, ratio, ratios, gain_a, gains_b):
        self.code = code              # chosen code
        self.ratio = ratio            # B / A at that code
        self.ratios = ratios          # B / A by code
        self.gain_a = gain_a          # bitstream mean per volt, range A
        self.gains_b = gains_b        # by code


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def range_gain(levels, means):
    """Slope of bitstream mean against differential input through two DC levels."""
    levels, means = list(levels), list(means)
    if len(levels) != 2 or len(means) != 2:
        raise TrimInputError(f"two levels and two means needed, got {len(levels)} and "
                             f"{len(means)}")
    values = levels + means
    if not all(is_number(v) and math.isfinite(v) for v in values):
        raise TrimInputError(f"levels {levels} or means {means} are not finite numbers")
    # levels under 1 mV apart leave the slope to the means' last digits
    if abs(levels[1] - levels[0]) < 1e-3:
        raise TrimInputError(f"levels {levels} are too close for a gain")
    gain = (means[1] - means[0]) / (levels[1] - levels[0])
    if gain == 0:
        raise TrimInputError(f"means {means} do not move between the levels")
    return gain


def choose_code(range_a, range_b, target=TARGET_RATIO):
    """The code that brings the gain ratio of range B to range A closest to target.

    range_a is (levels, means) for range A; range_b maps every code 0..31 to (levels, means)
    measured in range B at that code. Raises TrimInputError for garbled input and
    TrimOutOfReach when target lies outside the ratios that the codes reach.
    """
    if not (is_number(target) and math.isfinite(target) and target > 0):
        raise TrimInputError(f"target ratio {target} is not a positive number")
    if set(range_b) != set(CODES):
        missing = sorted(set(CODES) - set(range_b))
        extra = sorted(set(range_b) - set(CODES), key=str)
        raise TrimInputError(f"range B codes missing {missing}, unknown {extra}")
    gain_a = range_gain(*range_a)
    gains_b = {code: range_gain(*range_b[code]) for code in CODES}
    ratios = {code: gains_b[code] / gain_a for code in CODES}
    if not min(ratios.values()) <= target <= max(ratios.values()):
        raise TrimOutOfReach(target, ratios)
    code = min(CODES, key=lambda c: abs(ratios[c] - target))
    return TrimResult(code, ratios[code], ratios, gain_a, gains_b)
