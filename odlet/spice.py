"""Reader for the flat subcircuits that odlet writes and signoff extracts."""

from dataclasses import dataclass, field


class SpiceError(Exception):
    pass


@dataclass
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    def size(self, key):
        return parse_value(self.params[key])


@dataclass
class Passive:
    name: str
    nodes: tuple
    value: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    passives: list = field(default_factory=list)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_value(text):
    text = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            number = text[: -len(suffix)]
            try:
                return float(number) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise SpiceError(f"cannot read the value {text!r}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SpiceError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_text(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise SpiceError(f"subckt {words[1] if len(words) > 1 else '?'} opens inside {current.name}")
            if len(words) < 2:
                raise SpiceError("subckt without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = Subckt(words[1], ports)
        elif key == ".ends":
            if current is None:
                raise SpiceError(".ends without a subckt")
            cells[current.name] = current
            current = None
        elif key.startswith("."):
            if current is not None and key not in (".param",):
                raise SpiceError(f"unexpected {words[0]} inside {current.name}")
        elif key[0] in "mx" and current is not None:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) != 5:
                raise SpiceError(f"cannot read the device line {line!r}")
            drain, gate, source, bulk, model = nodes
            device = Mosfet(words[0], drain, gate, source, bulk, model, params)
            for needed in ("w", "l"):
                if needed not in params:
                    raise SpiceError(f"{words[0]} has no {needed}")
                device.size(needed)
            current.devices.append(device)
        elif key[0] in "cr" and current is not None:
            if len(words) < 4:
                raise SpiceError(f"cannot read the line {line!r} in {current.name}")
            current.passives.append(Passive(words[0], (words[1], words[2]), parse_value(words[3])))
        elif current is not None:
            raise SpiceError(f"cannot read the line {line!r} in {current.name}")
    if current is not None:
        raise SpiceError(f"subckt {current.name} has no .ends")
    if not cells:
        raise SpiceError("no subckt found")
    return cells


def read_file(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    return read_text(text)
