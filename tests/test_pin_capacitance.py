import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "odlet_inv_1.spice"
LIBERTY = ROOT / "cells" / "odlet_inv_1" / "odlet_inv_1_typ.lib"

# sg13_lv model card, pre_layout=0
OXIDE = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
OVERLAP = {"sg13_lv_nmos": 2.9423e-8, "sg13_lv_pmos": 2.5254e-8}
VT = 0.4
VDD = 1.2


def metres(value):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


# Each device on A adds Cox*W*L*(1 - Vt/VDD) + 2*Cox*lov*W, with
# Cox = 3.9*8.854e-12/tox, and the extracted wiring on A is added as it is.
def hand_capacitance():
    assert NETLIST.is_file(), "build/extracted/odlet_inv_1.spice is missing, run make first"
    total = 0.0
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue

        # gates on A
        if fields[0].startswith("X") and fields[2] == "A":
            model = fields[5]
            size = dict(field.split("=") for field in fields[6:])
            width, length = metres(size["w"]), metres(size["l"])
            cox = 3.9 * 8.854e-12 / OXIDE[model]
            total += cox * width * length * (1 - VT / VDD) + 2 * cox * OVERLAP[model] * width

        # wiring on A
        if fields[0].startswith("Cw") and "A" in fields[1:3]:
            total += float(fields[3])
    return total * 1e12


def test_input_capacitance_near_hand_figure():
    assert LIBERTY.is_file(), "cells/odlet_inv_1/odlet_inv_1_typ.lib is missing"
    pin = re.search(r"pin \(A\)\s*\{[^}]*?\bcapacitance : ([-+0-9.eE]+);", LIBERTY.read_text())
    assert pin, "no capacitance on pin A"
    library = float(pin.group(1))
    hand = hand_capacitance()

    print(f"pin A capacitance: liberty {library:.6f} pF, hand {hand:.6f} pF")
    assert hand > 0
    assert 0.6 * hand <= library <= 1.4 * hand
