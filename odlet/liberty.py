"""Liberty and Verilog views from characterised tables."""

import re

from . import char, families
from .families import ENVIRONMENT


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def table_text(rows):
    if len(rows) != len(char.SLEWS_NS):
        raise LibertyError(f"a table has {len(rows)} rows, not {len(char.SLEWS_NS)}")
    lines = []
    for row in rows:
        if len(row) != len(char.LOADS_PF):
            raise LibertyError(f"a table row has {len(row)} values, not {len(char.LOADS_PF)}")
        lines.append('            "' + ", ".join(number(v) for v in row) + '"')
    return ", \\\n".join(lines)


def lef_area(lef_text):
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_text)
    if not match:
        raise LibertyError("the LEF has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def library(result, area, netlist):
    """A whole Liberty library of one cell at one corner."""
    description = families.describe(result.cell)
    inputs = []
    for pin in description.inputs:
        rise, fall = result.capacitance[pin]
        inputs.append({"name": pin, "rise": number(rise), "fall": number(fall),
                       "capacitance": number((rise + fall) / 2)})
    outputs = []
    for output, function in description.functions.items():
        arcs = []
        for tables in result.arcs:
            if tables.output != output:
                continue
            arcs.append({"pin": tables.pin, "sense": tables.sense,
                         "tables": {name: table_text(getattr(tables, name))
                                    for name in ("cell_rise", "cell_fall", "rise_transition",
                                                 "fall_transition", "rise_power", "fall_power")}})
        outputs.append({"name": output, "function": function, "arcs": arcs})
    leakage = [(when, number(value)) for when, value in result.leakage if when]
    worst = number(char.worst_leakage(result.leakage)[1]) if result.leakage else None
    return ENVIRONMENT.get_template("liberty.lib.j2").render(
        library=f"{result.cell}_{result.corner.name}", cell=result.cell, corner=result.corner,
        netlist=netlist, area=number(area), tap=description.family in ("tap", "fill"),
        leakage=leakage, worst_leakage=worst, inputs=inputs, outputs=outputs,
        slews=", ".join(number(v) for v in char.SLEWS_NS), loads=", ".join(number(v) for v in char.LOADS_PF),
        max_slew=number(char.SLEWS_NS[-1]), max_load=number(char.LOADS_PF[-1]))


# specify delays are the typ table's at the fastest slew and the second load
SPECIFY_POINT = (0, 1)
# Round specify delays to 1 ps, so that a last-digit change of ngspice on another
# host does not change the committed model.
SPECIFY_DIGITS = 3


def verilog(result):
    description = families.describe(result.cell)
    delays = []
    row, column = SPECIFY_POINT
    for tables in result.arcs:
        delays.append({"pin": tables.pin, "output": tables.output,
                       "rise": f"{tables.cell_rise[row][column]:.{SPECIFY_DIGITS}f}",
                       "fall": f"{tables.cell_fall[row][column]:.{SPECIFY_DIGITS}f}"})
    return families.render(result.cell, description.family, {"delays": delays}, "v")
