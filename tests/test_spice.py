import pytest

from odlet import spice

GOOD = """* title
.subckt odlet_x A Y VDD VNW VSS VSUB
MN0 Y A VSS VSUB sg13_lv_nmos w=0.50u l=0.13u
MP0 Y A VDD VNW sg13_lv_pmos
+ w=720n l=130n
.ends odlet_x
"""


def test_reads_a_subckt():
    cells = spice.read_text(GOOD)
    cell = cells["odlet_x"]
    assert cell.ports == ["A", "Y", "VDD", "VNW", "VSS", "VSUB"]
    assert [d.name for d in cell.devices] == ["MN0", "MP0"]
    assert cell.devices[1].size("w") == pytest.approx(0.72e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_file(tmp_path / "none.sp")


@pytest.mark.parametrize("text", [
    GOOD.replace(".ends odlet_x\n", ""),                       # no .ends
    GOOD.replace("w=0.50u", "w=fat"),                          # garbled value
    GOOD.replace("MN0 Y A VSS VSUB", "MN0 Y A VSS"),           # node missing
    GOOD.replace(" l=0.13u", ""),                              # no length
    "* nothing here\n",
    GOOD.replace(".subckt odlet_x", ".subckt odlet_x A\n.subckt odlet_y"),
])
def test_garbled_subckt_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.read_text(text)
