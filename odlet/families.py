"""Cell families: names, sizes and the hand-written templates they render."""

import os
import re
from dataclasses import dataclass, field

import jinja2

from . import folding, rows, rules, spice

TEMPLATES = os.path.join(os.path.dirname(__file__), "templates")
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)


class FamilyError(ValueError):
    pass


def size_text(value):
    return f"{value:.2f}"


BUILT_DRIVES = {"inv": (1, 4), "buf": (2,)}


def built_drive(family, drive):
    if drive not in BUILT_DRIVES[family]:
        built = " and ".join(str(value) for value in BUILT_DRIVES[family])
        raise FamilyError(f"{family} drive {drive} is not built, only drive {built}")


def inv(drive):
    built_drive("inv", drive)
    name = f"odlet_inv_{drive}"
    sizes = {"wn": size_text(rules.MAX_FINGER["nmos"] * drive),
             "wp": size_text(rules.MAX_FINGER["pmos"] * drive),
             "l": size_text(rules.GATE_LENGTH)}
    inputs, functions = FUNCTIONS["inv"]
    return name, "inv", sizes, inputs + list(functions)


def buf(drive):
    """A one-finger first stage and an output stage of `drive` fingers in each row."""
    built_drive("buf", drive)
    name = f"odlet_buf_{drive}"
    sizes = {"wn": size_text(rules.MAX_FINGER["nmos"]),
             "wp": size_text(rules.MAX_FINGER["pmos"]),
             "wn_out": size_text(rules.MAX_FINGER["nmos"] * drive),
             "wp_out": size_text(rules.MAX_FINGER["pmos"] * drive),
             "l": size_text(rules.GATE_LENGTH)}
    inputs, functions = FUNCTIONS["buf"]
    return name, "buf", sizes, inputs + list(functions)


def tap():
    return "odlet_tap", "tap", {}, []


def tie():
    sizes = single_finger(1)
    inputs, functions = FUNCTIONS["tie"]
    return "odlet_tie", "tie", sizes, inputs + list(functions)


def fill(sites=1):
    if sites != 1:
        raise FamilyError(f"only odlet_fill_1 is built, not {sites} sites")
    return "odlet_fill_1", "fill", {}, []


LETTERS = "ABCDEFGH"
GATE_INPUTS = range(2, 5)
BUILT_GROUPS = {"aoi": [[2, 1], [2, 2]], "oai": [[2, 1, 1]]}


def single_finger(drive):
    if drive != 1:
        raise FamilyError(f"only drive 1 is built, not drive {drive}, "
                          "because a larger drive needs parallel fingers")
    return {"wn": size_text(rules.MAX_FINGER["nmos"]),
            "wp": size_text(rules.MAX_FINGER["pmos"]),
            "l": size_text(rules.GATE_LENGTH)}


def gate_inputs(count):
    if count not in GATE_INPUTS:
        raise FamilyError(f"{count} inputs are not built, only {GATE_INPUTS.start} to {GATE_INPUTS.stop - 1}")
    return list(LETTERS[:count])


def group_pins(groups, family="aoi"):
    if (not isinstance(groups, list) or not groups
            or not all(isinstance(size, int) and not isinstance(size, bool) and size > 0 for size in groups)):
        raise FamilyError(f"{family} groups must be a list of positive integers, not {groups!r}")
    if groups not in BUILT_GROUPS[family]:
        built = " and ".join(",".join(map(str, built)) for built in BUILT_GROUPS[family])
        raise FamilyError(f"{family} groups {','.join(map(str, groups))} are not built, only {built}")
    return [[f"{LETTERS[index]}{member}" for member in range(1, size + 1)]
            for index, size in enumerate(groups)]


def nand(inputs, drive):
    gate_inputs(inputs)
    sizes = single_finger(drive)
    name = f"odlet_nand{inputs}_{drive}"
    return name, "nand", sizes, pins_of(name)


def nor(inputs, drive):
    gate_inputs(inputs)
    sizes = single_finger(drive)
    name = f"odlet_nor{inputs}_{drive}"
    return name, "nor", sizes, pins_of(name)


# drives of each aoi shape; a series stack at drive k is k copies of the stack, each with its own inner node
AOI_DRIVES = {(2, 1): (1,), (2, 2): (2,)}


def aoi(groups, drive):
    group_pins(groups)
    built = AOI_DRIVES[tuple(groups)]
    if drive not in built:
        raise FamilyError(f"aoi groups {','.join(map(str, groups))} are built at drive "
                          f"{' and '.join(map(str, built))} only, not drive {drive}")
    sizes = {"wn": size_text(rules.MAX_FINGER["nmos"]),
             "wp": size_text(rules.MAX_FINGER["pmos"] * drive),
             "l": size_text(rules.GATE_LENGTH)}
    if drive > 1:
        sizes["copies"] = drive
    name = f"odlet_aoi{''.join(map(str, groups))}_{drive}"
    return name, "aoi", sizes, pins_of(name)


def oai(groups, drive):
    group_pins(groups, "oai")
    sizes = single_finger(drive)
    name = f"odlet_oai{''.join(map(str, groups))}_{drive}"
    return name, "oai", sizes, pins_of(name)


PSC_DEFAULTS = {"wp_off": "4", "wn_off": "1", "wp_on": "0.5", "wn_on": "0.5", "l_on": "0.5"}
PSC_KINDS = {"wp_off": "pmos", "wn_off": "nmos", "wp_on": "pmos", "wn_on": "nmos"}
NUMBER = re.compile(r"(\d+(\.\d*)?|\.\d+)")


def psc(**given):
    """Sizes in um kept as the strings given, so that the schematic carries exactly what was typed."""
    sizes = dict(PSC_DEFAULTS)
    for key, text in given.items():
        if key not in PSC_DEFAULTS:
            raise FamilyError(f"psc has no size {key}")
        if text is not None:
            sizes[key] = text
    for key, text in sizes.items():
        option = "--" + key.replace("_", "-")
        if not isinstance(text, str) or not NUMBER.fullmatch(text):
            raise FamilyError(f"cannot read {option} {text!r} as a size in um")
        value = float(text)
        if key == "l_on":
            if abs(round(value / rules.GRID_UM) * rules.GRID_UM - value) > 1e-9:
                raise FamilyError(f"{option} {text} um is not on the 10 nm grid")
            if value < rules.GATE_LENGTH - 1e-9:
                raise FamilyError(f"{option} {text} um is under the kit's least gate length of "
                                  f"{rules.GATE_LENGTH:g} um")
            continue
        try:
            rows.contacted_fingers(value, PSC_KINDS[key])
        except (folding.FoldError, rows.RowError) as error:
            raise FamilyError(f"{option}: {error}") from None
    sizes["l"] = size_text(rules.GATE_LENGTH)
    inputs, functions = FUNCTIONS["psc"]
    return "odlet_psc", "psc", sizes, inputs + list(functions)


def psc_sizes(origin):
    """The sizes of a psc from the origin line of its layout source, as written by odlet gen."""
    words = origin.split()
    if not words or words[0] != "psc":
        raise FamilyError(f"no psc sizes in {origin!r}")
    given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    given.pop("l", None)
    return given


def pins_of(name):
    description = describe(name)
    return description.inputs + list(description.functions)


def render(name, family, sizes, suffix):
    template = ENVIRONMENT.get_template(f"{family}.{suffix}.j2")
    description = describe(name)
    return template.render(name=name, inputs=description.inputs, groups=description.groups, **sizes)


def schematic(name, family, sizes):
    text = (f"* generated by odlet gen from the {family} family template; regenerate it rather than edit it\n"
            + render(name, family, sizes, "sp"))
    cells = spice.read_text(text)
    if name not in cells:
        raise FamilyError(f"template {family} did not define {name}")
    return text, cells[name]


@dataclass
class Description:
    family: str
    inputs: list
    functions: dict       # output -> Liberty function
    groups: list = field(default_factory=list)    # aoi and oai pins, one list for each AND or OR


FUNCTIONS = {
    "inv": (["A"], {"Y": "!A"}),
    "buf": (["A"], {"X": "A"}),
    "psc": (["A"], {"Y": "A"}),
    "tie": ([], {"HI": "1", "LO": "0"}),
    "tap": ([], {}),
    "fill": ([], {}),
}


def describe(cell):
    """Family, inputs and functions of a cell, from its name."""
    match = re.fullmatch(r"odlet_([a-z]+?)(\d*)(?:_(\d+))?", cell)
    if not match:
        raise FamilyError(f"no family for cell {cell}")
    family, digits = match.group(1), match.group(2)

    # fixed families
    if family in FUNCTIONS and not digits:
        inputs, functions = FUNCTIONS[family]
        return Description(family, list(inputs), dict(functions))

    # input count or AND groups from the name
    if family in ("nand", "nor") and digits:
        inputs = gate_inputs(int(digits))
        operator = "&" if family == "nand" else "|"
        return Description(family, inputs, {"Y": f"!({operator.join(inputs)})"})
    if family == "aoi" and digits:
        groups = group_pins([int(digit) for digit in digits])
        terms = ["&".join(group) for group in groups]
        return Description(family, [pin for group in groups for pin in group],
                           {"Y": f"!({'|'.join(terms)})"}, groups)
    if family == "oai" and digits:
        groups = group_pins([int(digit) for digit in digits], "oai")
        terms = [group[0] if len(group) == 1 else f"({'|'.join(group)})" for group in groups]
        return Description(family, [pin for group in groups for pin in group],
                           {"Y": f"!({'&'.join(terms)})"}, groups)
    raise FamilyError(f"no family for cell {cell}")
