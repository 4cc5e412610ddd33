from odlet import cli, levels, model, rows, spice

CONTACT = 16            # Cnt.a in 10 nm steps
CONTACT_TO_GATE = 11    # Cnt.f

# a NAND2 at drive 2 with its series stack as two copies, each with its own inner node; the B gates
# stand at both ends of the NMOS row, so B joins by drops and a lane
TWO_COPIES = """.subckt odlet_nand2_2 A B Y VDD VNW VSS VSUB
MN0 Y A n1 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 n1 B VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y A n2 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 n2 B VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.44u l=0.13u ng=1 m=1
MP1 Y B VDD VNW sg13_lv_pmos w=1.44u l=0.13u ng=1 m=1
.ends
"""


def cell_model(name):
    return cli.cell_model(*cli.family_of_name(name))[1]


def model_of(text, pins, symmetry=True):
    subckt = next(iter(spice.read_text(text).values()))
    fingers = {kind: rows.fingers_of(subckt, kind) for kind in ("nmos", "pmos")}
    return model.CellModel(subckt.name, fingers, list(pins), rows.terminal_counts(subckt), subckt.ports,
                           symmetry=symmetry)


def contacts_at_cnt_f(sub):
    for kind, items in sub.items.items():
        for index, item in enumerate(items):
            if item.kind != "diff" or not item.contacted:
                continue
            if index + 1 < len(items) and items[index + 1].kind == "gate":
                sub.model.Add(sub.x[kind, index + 1] == sub.x[kind, index] + CONTACT + CONTACT_TO_GATE)
            if index > 0 and items[index - 1].kind == "gate":
                length = levels.g(items[index - 1].length)
                sub.model.Add(sub.x[kind, index] == sub.x[kind, index - 1] + length + CONTACT_TO_GATE)


def row(words, width):
    """Row items from a written order such as 'Y [A] n [B] VSS'."""
    items, first = [], True
    for word in words.split():
        if word.startswith("["):
            items.append(rows.Item("gate", word.strip("[]"), width=width, length=0.13))
        else:
            items.append(rows.Item("diff", word.strip("()"), not word.startswith("("), width, new_island=first))
            first = False
    return items
