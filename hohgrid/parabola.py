"""Best-fit parabola of a dc sweep, the error figure of the square mode."""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from hohgrid.measure import MeasureError, _curve

FEWEST_POINTS = 5
ROUNDS = 100

# the exchange stops once no sample lies further than this past the levelled error, in parts
# of the largest sample, so the error it reports is at most this much above the best one
SLACK = 1e-12


@dataclass(frozen=True)
class ParabolaFit:
    """peak (P at centre), centre and width (Vw, P falls to zero at centre +- width) of
    P(x) = peak (1 - (x - centre)^2 / width^2), and its largest error over the samples from
    low to high, as a fraction of the largest sample."""

    peak: float
    centre: float
    width: float
    error: float
    low: float
    high: float
    points: int

    @property
    def error_pct(self):
        return 100 * self.error


def _floor(value):
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"floor {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"floor {value!r} is not a number") from None

    # NaN fails this comparison as well
    if not 0 <= number < 0.5:
        raise MeasureError(f"floor {value!r} lies outside 0 <= floor < 0.5")
    return number


def _fit_range(x, y, floor):
    """First and last index of the run above floor x the largest sample, and that sample."""
    top = max(range(len(y)), key=y.__getitem__)
    largest = y[top]
    if largest <= 0:
        raise MeasureError(f"the largest sample is {largest:g}, not positive")
    level = floor * largest

    # walk out from the largest sample to the first sample at or below the level
    ends = {}
    for side, step, stop in (("left", -1, -1), ("right", 1, len(y))):
        inner = top
        for outer in range(top + step, stop, step):
            if y[outer] <= level:
                break
            inner = outer
        else:
            edge = x[0] if side == "left" else x[-1]
            raise MeasureError(f"no zero crossing on the {side} of the peak, y stays above "
                               f"{level:g} ({floor:g} of the largest sample) from "
                               f"x = {x[top]:g} to {edge:g}")
        ends[side] = inner

    first, last = ends["left"], ends["right"]
    if last - first + 1 < FEWEST_POINTS:
        raise MeasureError(f"{last - first + 1} sample(s) above {level:g} from x = "
                           f"{x[first]:g} to {x[last]:g}, at least {FEWEST_POINTS} are needed")
    return first, last, largest


def _exchange(reference, signs, residual, worst):
    """The reference with the worst sample swapped in, keeping the signs alternating."""
    positive = residual[worst] > 0
    same = [(sign > 0) == positive for sign in signs]
    position = bisect.bisect(reference, worst)
    if position == 0:
        return [worst, *reference[1:]] if same[0] else [worst, *reference[:3]]
    if position == len(reference):
        return [*reference[:3], worst] if same[3] else [*reference[1:], worst]

    # the two neighbours differ in sign, so exactly one of them matches
    replaced = position - 1 if same[position - 1] else position
    return [worst if index == replaced else point for index, point in enumerate(reference)]


def _minimax(u, v):
    """(a, b, c) of the quadratic a + b u + c u^2 with the least largest difference to v
    over the samples, and that difference. Stiefel's exchange on four reference points."""
    count = len(u)
    reference = [round(index * (count - 1) / 3) for index in range(4)]
    alternating = np.array([1.0, -1.0, 1.0, -1.0])
    for _ in range(ROUNDS):
        at = np.array(reference)
        system = np.column_stack([np.ones(4), u[at], u[at] ** 2, alternating])
        a, b, c, levelled = np.linalg.solve(system, v[at])
        residual = v - (a + b * u + c * u * u)
        worst = int(np.argmax(np.abs(residual)))
        largest = float(abs(residual[worst]))
        if largest <= abs(levelled) + SLACK or worst in reference:
            return (a, b, c), largest

        signs = alternating if levelled >= 0 else -alternating
        reference = _exchange(reference, signs, residual, worst)
    raise MeasureError(f"the minimax fit did not settle in {ROUNDS} exchanges "
                       f"({count} samples)")


def fit_parabola(x, y, floor=0.01):
    """The parabola with the least largest difference to y over the run of samples around
    the largest one that lie above floor x the largest sample."""
    x, y = _curve(x, y)
    floor = _floor(floor)
    first, last, largest = _fit_range(x, y, floor)

    # scale x to -1 .. 1 and y to the largest sample, which keeps the 4 x 4 systems well posed
    low, high = x[first], x[last]
    middle = (low + high) / 2
    half = (high - low) / 2
    u = (np.array(x[first:last + 1]) - middle) / half
    v = np.array(y[first:last + 1]) / largest
    (a, b, c), error = _minimax(u, v)

    if c >= 0:
        raise MeasureError(f"the best quadratic from x = {low:g} to {high:g} opens upward "
                           f"(c = {c * largest / half ** 2:g}), the curve has no peak")
    top = a - b * b / (4 * c)
    if top <= 0:
        raise MeasureError(f"the best quadratic peaks at {top * largest:g}, not positive")
    return ParabolaFit(peak=float(top * largest),
                       centre=float(middle - half * b / (2 * c)),
                       width=float(half * math.sqrt(-top / c)),
                       error=error, low=low, high=high, points=last - first + 1)
