# ---------------------------------------------------------------
# search.py  search judge and bisection of constraints
# ---------------------------------------------------------------

import dataclasses
import math


class CharError(Exception):
    pass


# ---------------------------------------------------------------
# judge
# ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Look:
    """A node that must sit within the band of one rail at one judge point."""
    point: str
    node: str
    rail: int


def miss_pct(level, rail, supply):
    distance = supply - level if rail else level
    return max(0.0, distance / supply * 100)


def judge(readings, looks, supply, band_pct):
    """Pass only if every look lies within band_pct of VDD of its rail.

    readings maps (point, node) to volts. A look with no reading, or a reading
    that is not a finite number, stops the search.
    """
    if not looks:
        raise CharError("a search point has no looks")
    if not (isinstance(supply, (int, float)) and supply > 0):
        raise CharError(f"supply {supply!r} V")
    misses = []
    for look in looks:
        level = readings.get((look.point, look.node))
        if level is None:
            raise CharError(f"no reading of {look.node} at {look.point}")
        if not math.isfinite(level):
            raise CharError(f"{look.node} at {look.point} is {level}")
        miss = miss_pct(level, look.rail, supply)
        if miss >= band_pct:
            misses.append(f"{look.node} at {look.point} {level:.3f} V")
    return not misses, misses


# ---------------------------------------------------------------
# bisection
# ---------------------------------------------------------------

class Search:
    """Bisection of an offset whose passing side is the larger one.

    The ends of the bracket are never run. The result is the smallest offset
    that passed, and a search that saw no pass or no fail is undecided.
    """

    def __init__(self, name, low, high, steps):
        if not high > low:
            raise CharError(f"{name}: empty bracket {low} to {high}")
        if not (isinstance(steps, int) and steps > 0):
            raise CharError(f"{name}: {steps!r} steps")
        self.name = name
        self.low = low
        self.high = high
        self.steps = steps
        self.tried = []

    @property
    def done(self):
        return len(self.tried) >= self.steps

    def next(self):
        if self.done:
            raise CharError(f"{self.name}: past its {self.steps} steps")
        return (self.low + self.high) / 2

    def record(self, offset, passed):
        if self.done:
            raise CharError(f"{self.name}: past its {self.steps} steps")
        if offset != self.next():
            raise CharError(f"{self.name}: recorded {offset}, expected {self.next()}")
        self.tried.append((offset, bool(passed)))
        if passed:
            self.high = offset
        else:
            self.low = offset

    def result(self):
        if not self.done:
            raise CharError(f"{self.name}: {len(self.tried)} of {self.steps} steps run")
        passes = [offset for offset, passed in self.tried if passed]
        fails = [offset for offset, passed in self.tried if not passed]
        if not passes:
            raise CharError(f"{self.name}: undecided, no step passed up to {self.high}")
        if not fails:
            raise CharError(f"{self.name}: undecided, no step failed down to {self.low}")
        return min(passes)
