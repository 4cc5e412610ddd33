"""Cell families: names, sizes and the hand-written templates they render."""

import os
import re
from dataclasses import dataclass

import jinja2

from . import rules, spice

TEMPLATES = os.path.join(os.path.dirname(__file__), "templates")
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)


class FamilyError(ValueError):
    pass


def size_text(value):
    return f"{value:.2f}"


def inv(drive):
    if drive < 1:
        raise FamilyError("drive must be 1 or more")
    name = f"odlet_inv_{drive}"
    sizes = {"wn": size_text(rules.MAX_FINGER["nmos"] * drive),
             "wp": size_text(rules.MAX_FINGER["pmos"] * drive),
             "l": size_text(rules.GATE_LENGTH)}
    inputs, functions = FUNCTIONS["inv"]
    return name, "inv", sizes, inputs + list(functions)


def tap():
    return "odlet_tap", "tap", {}, []


def render(name, family, sizes, suffix):
    template = ENVIRONMENT.get_template(f"{family}.{suffix}.j2")
    return template.render(name=name, **sizes)


def schematic(name, family, sizes):
    text = render(name, family, sizes, "sp")
    cells = spice.read_text(text)
    if name not in cells:
        raise FamilyError(f"template {family} did not define {name}")
    return text, cells[name]


@dataclass
class Description:
    family: str
    inputs: list
    functions: dict       # output -> Liberty function


FUNCTIONS = {
    "inv": (["A"], {"Y": "!A"}),
    "tap": ([], {}),
}


def describe(cell):
    """Family, inputs and functions of a cell, from its name."""
    match = re.fullmatch(r"odlet_([a-z]+?)(\d*)(?:_(\d+))?", cell)
    if not match or match.group(1) not in FUNCTIONS:
        raise FamilyError(f"no family for cell {cell}")
    inputs, functions = FUNCTIONS[match.group(1)]
    return Description(match.group(1), list(inputs), dict(functions))
