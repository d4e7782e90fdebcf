import math
from dataclasses import dataclass

from . import HardeningError


@dataclass(frozen=True)
class Shape:
    name: str
    rise: float
    fall: float
    charge: float
    ceiling: float
    corners: int
    span: float

    def peak_current(self, charge):
        return charge / (self.fall - self.rise)

    def current(self, t, charge):
        if t <= 0:
            return 0.0
        return self.peak_current(charge) * (math.exp(-t / self.fall) - math.exp(-t / self.rise))

    @property
    def length(self):
        return self.span * self.fall


def corners(shape, charge):
    """Times from the start of the pulse and currents, spaced geometrically
    from a quarter of the rise constant to the end of the tail."""
    if shape.corners < 3:
        raise HardeningError("pulse %s needs at least 3 corners, not %d" % (shape.name, shape.corners))
    first = shape.rise / 4
    ratio = (shape.length / first) ** (1 / (shape.corners - 2))
    times = [0.0] + [first * ratio ** k for k in range(shape.corners - 1)]
    currents = [shape.current(t, charge) for t in times]
    currents[-1] = 0.0
    return list(zip(times, currents))


def area(points):
    return sum((i0 + i1) / 2 * (t1 - t0) for (t0, i0), (t1, i1) in zip(points, points[1:]))


def error(stated, measured):
    return (measured - stated) / stated


def check_charge(stated, measured, tolerance, what):
    off = error(stated, measured)
    if abs(off) > tolerance:
        raise HardeningError("%s: %.4g fC against %.4g fC stated (%+.2f%%, limit %g%%)"
                             % (what, measured * 1e15, stated * 1e15, off * 100, tolerance * 100))
    return off


def written(shape, charge, tolerance):
    """The corners of one pulse, held to the stated charge before any run."""
    points = corners(shape, charge)
    check_charge(charge, area(points), tolerance, "pulse %s as written with %d corners" % (shape.name, shape.corners))
    return points


def pwl(points, start, sign=1.0):
    return " ".join("%.6e %.6e" % (start + t, sign * i) for t, i in points)
