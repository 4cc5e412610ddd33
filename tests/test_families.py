import itertools

import pytest

from odlet import char, families, spice

CELLS = [
    (families.nand, 4, "odlet_nand4_1", ["A", "B", "C", "D"], "!(A&B&C&D)", 8),
    (families.nor, 4, "odlet_nor4_1", ["A", "B", "C", "D"], "!(A|B|C|D)", 8),
    (families.aoi, [2, 1], "odlet_aoi21_1", ["A1", "A2", "B1"], "!(A1&A2|B1)", 6),
]
SUPPLIES = ["VDD", "VNW", "VSS", "VSUB"]


def build(builder, shape):
    name, family, sizes, pins = builder(shape, 1)
    text, subckt = families.schematic(name, family, sizes)
    return name, family, pins, text, subckt


def conducts(subckt, model, values, start, end):
    """Whether start reaches end through the devices of one model that are on."""
    on_level = 1 if model == "sg13_lv_nmos" else 0
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for device in subckt.devices:
            if device.model != model or values[device.gate] != on_level:
                continue
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    return end in reached


@pytest.mark.parametrize("builder, shape, name, inputs, function, count", CELLS)
def test_schematic_ports_devices_and_bulks(builder, shape, name, inputs, function, count):
    built, _, pins, text, subckt = build(builder, shape)
    assert built == name
    assert pins == inputs + ["Y"]
    assert text.startswith(f"* {name}: ")
    assert list(spice.read_text(text)) == [name]
    assert subckt.ports == inputs + ["Y"] + SUPPLIES
    assert len(subckt.devices) == count
    for device in subckt.devices:
        assert device.bulk == {"sg13_lv_nmos": "VSUB", "sg13_lv_pmos": "VNW"}[device.model]
        assert device.params["l"] == "0.13u"
        assert device.params["w"] == ("0.50u" if device.model == "sg13_lv_nmos" else "0.72u")
        assert (device.params["ng"], device.params["m"]) == ("1", "1")


@pytest.mark.parametrize("builder, shape, name, inputs, function, count", CELLS)
def test_switch_network_matches_the_function(builder, shape, name, inputs, function, count):
    subckt = build(builder, shape)[4]
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, levels))
        down = conducts(subckt, "sg13_lv_nmos", values, "Y", "VSS")
        up = conducts(subckt, "sg13_lv_pmos", values, "Y", "VDD")
        assert up != down, f"{name} fights or floats at {values}"
        assert up == char.evaluate(function, values), f"{name} at {values}"


@pytest.mark.parametrize("builder, shape, name, inputs, function, count", CELLS)
def test_describe(builder, shape, name, inputs, function, count):
    description = families.describe(name)
    assert description.family == name.split("_")[1].rstrip("0123456789")
    assert description.inputs == inputs
    assert description.functions == {"Y": function}


def test_describe_keeps_the_inverter_and_tap():
    assert families.describe("odlet_inv_1").functions == {"Y": "!A"}
    assert families.describe("odlet_tap").inputs == []


@pytest.mark.parametrize("build_call", [
    lambda: families.nand(2, 2),
    lambda: families.nor(3, 2),
    lambda: families.aoi([2, 1], 2),
    lambda: families.nand(5, 1),
    lambda: families.nor(1, 1),
    lambda: families.aoi([2, 2], 1),
    lambda: families.aoi([2, 0], 1),
    lambda: families.aoi("2,1", 1),
])
def test_refused_shapes(build_call):
    with pytest.raises(families.FamilyError):
        build_call()


def test_refusals_name_what_is_built():
    with pytest.raises(families.FamilyError, match="only drive 1"):
        families.nand(4, 2)
    with pytest.raises(families.FamilyError, match="only 2,1"):
        families.aoi([2, 2], 1)


@pytest.mark.parametrize("builder, shape, name, inputs, function, count", CELLS)
def test_verilog_renders_with_delays(builder, shape, name, inputs, function, count):
    _, family, _, _, _ = build(builder, shape)
    delays = [{"pin": pin, "output": "Y", "rise": "0.021", "fall": "0.017"} for pin in inputs]
    text = families.render(name, family, {"delays": delays}, "v")
    assert "`timescale 1ns/1ps" in text
    assert f"module {name} ({', '.join(inputs)}, Y, VDD, VNW, VSS, VSUB);" in text
    for pin in inputs:
        assert f"({pin} => Y) = (0.021, 0.017);" in text
    assert "specify" not in families.render(name, family, {"delays": []}, "v")
