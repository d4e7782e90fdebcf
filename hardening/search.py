from dataclasses import dataclass


@dataclass(frozen=True)
class Critical:
    """The least charge of the search grid that flipped Q, or None when the
    ceiling did not. floor is set when the first grid step already flipped."""
    charge: object
    step: float
    ceiling: float
    runs: int

    @property
    def upset(self):
        return self.charge is not None

    @property
    def floor(self):
        return self.upset and self.charge <= self.step * (1 + 1e-9)

    def words(self, unit=1e-15):
        if not self.upset:
            return "not upset up to %.4g fC" % (self.ceiling / unit)
        if self.floor:
            return "at most %.4g fC (the first step)" % (self.charge / unit)
        return "%.4g fC" % (self.charge / unit)


def critical_charge(flips, ceiling, steps):
    """Bisection over the grid ceiling / 2**steps: the ceiling first, then
    steps halvings, each run once. The flip is taken to be monotonic in the
    charge."""
    step = ceiling / 2 ** steps
    if not flips(ceiling):
        return Critical(None, step, ceiling, 1)
    low, high = 0, 2 ** steps
    for _ in range(steps):
        middle = (low + high) // 2
        if flips(middle * step):
            high = middle
        else:
            low = middle
    return Critical(high * step, step, ceiling, steps + 1)


def least(results):
    """The key and result of the least critical charge; None when no
    result was upset."""
    upset = [(key, result) for key, result in results.items() if result.upset]
    if not upset:
        return None
    return min(upset, key=lambda item: item[1].charge)
