import math


class SearchError(Exception):
    pass


def search(passes, guess, width, steps, resolution, shifts, known=None):
    """The least value at which passes(value) holds, to within resolution above the edge.

    A bracket of the given width is centred on guess and moves by its width, one run a move, until it holds the
    edge. It is then halved a fixed number of times. known keeps every run's verdict, and may be shared between
    searches of one point."""
    if width / 2 ** steps > resolution * (1 + 1e-9):
        raise SearchError("%d halvings of %.4g leave %.4g, wider than the %.4g asked" % (
            steps, width, width / 2 ** steps, resolution))
    known = {} if known is None else known

    def judge(value):
        if value not in known:
            known[value] = bool(passes(value))
        return known[value]

    # values are kept to the femtosecond, so that a bracket's end is the value that was run
    low, high = round(guess - width / 2, 15), round(guess + width / 2, 15)
    for _ in range(shifts + 1):
        if not judge(high):
            low, high = high, round(high + width, 15)
        elif judge(low):
            low, high = round(low - width, 15), low
        else:
            break
    else:
        tried = sorted(known)
        verdict = ("passes everywhere" if all(known.values()) else "never passes" if not any(known.values())
                   else "passes and fails out of order")
        raise SearchError("no edge within %d moves of %.4g about %.4g: %s from %.4g to %.4g" % (
            shifts, width, guess, verdict, tried[0], tried[-1]))

    for _ in range(steps):
        middle = round((low + high) / 2, 15)
        if judge(middle):
            high = middle
        else:
            low = middle
    return high


def band(vdd, level, share=0.1):
    """The volts an output must lie within to read as level."""
    return (vdd * (1 - share), math.inf) if level else (-math.inf, vdd * share)


def captured(volts, level, vdd, share=0.1):
    """Whether the output reaches level and, once there, never leaves it again up to the end of the run."""
    low, high = band(vdd, level, share)
    inside = (volts >= low) & (volts <= high)
    if not inside.any():
        return False
    first = int(inside.argmax())
    return bool(inside[first:].all())


def kept(volts, level, vdd, share=0.1):
    """Whether the output stays at level for the whole run."""
    low, high = band(vdd, level, share)
    return bool(((volts >= low) & (volts <= high)).all())


def worst(values):
    """The greatest of several figures of one table point, where each is a limit that the design must meet."""
    values = list(values)
    if not values or any(value is None or math.isnan(value) for value in values):
        raise SearchError("a constraint figure is missing: %r" % (values,))
    return max(values)
