"""Production trim at one supply and temperature, held at another"""

from typing import NamedTuple, Optional

from trim.search import TrimError, checked, rejection, search


class Trim(NamedTuple):
    code: int
    readings: dict
    held: float
    rejected: Optional[str]


def trim_and_hold(measure, trim_point, corner_point, log=print):
    """Search the code at trim_point, then read it at corner_point.

    measure(code, vdd, temp) returns the output in volts. Each point is (vdd, temp). The reading at the trim
    point is reused when both points are the same, because the part is then already at its corner.

    A part whose output does not rise with the code is rejected, and rejected holds the reason. The code that
    the best-of-all rule kept is still held and read, so a bench can report what such a part would do.
    """
    for name, point in (("trim", trim_point), ("corner", corner_point)):
        if len(point) != 2 or not all(isinstance(value, (int, float)) for value in point):
            raise TrimError(f"the {name} point {point!r} is not (vdd, temp)")
    trim_vdd, trim_temp = trim_point
    code, readings = search(lambda code: measure(code, trim_vdd, trim_temp), log=log)

    # Judge the response over every reading taken
    rejected = rejection(readings)
    if rejected:
        log(f"trim: part rejected, {rejected}")

    # Hold the code at the corner's own supply and temperature
    if tuple(corner_point) == tuple(trim_point):
        held = readings[code]
    else:
        held = checked(code, measure(code, *corner_point))
    log(f"trim: code {code:04b} gives {held:.4f} V at {corner_point[0]:g} V and {corner_point[1]:g} C")
    return Trim(code, readings, held, rejected)
