"""Folding of a device width into equal fingers that fit one row."""

import math

from . import rules


class FoldError(ValueError):
    pass


def steps(width_um):
    return round(width_um / rules.GRID_UM)


def fold(width_um, kind):
    """Return the finger widths in um for a device of kind nmos or pmos.

    Fingers are equal where the width divides evenly on the 10 nm grid,
    otherwise the first fingers take one more grid step.  A width that no
    count of fingers between the least finger and the row limit can make
    is refused before any solving.
    """
    if kind not in rules.MAX_FINGER:
        raise FoldError(f"unknown device kind {kind!r}")
    total = steps(width_um)
    if abs(total * rules.GRID_UM - width_um) > 1e-9:
        raise FoldError(f"{width_um} um is not on the 10 nm grid")
    least = steps(rules.MIN_FINGER)
    most = steps(rules.MAX_FINGER[kind])
    if total < least:
        raise FoldError(f"{width_um:g} um is below the least finger of {rules.MIN_FINGER:g} um "
                        "(Cnt.a plus two Cnt.c)")
    count = math.ceil(total / most)
    if total < count * least:
        lower = (count - 1) * most * rules.GRID_UM
        upper = count * least * rules.GRID_UM
        raise FoldError(f"{width_um:g} um cannot be folded into fingers of {rules.MIN_FINGER:g} to "
                        f"{rules.MAX_FINGER[kind]:g} um; the nearest widths that can be built are "
                        f"{lower:g} and {upper:g} um")
    base, extra = divmod(total, count)
    return [round((base + (1 if i < extra else 0)) * rules.GRID_UM, 2) for i in range(count)]
