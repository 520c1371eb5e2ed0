# Netlist flattening and merged extraction

import pytest

from surround.netlist import (NetlistError, flat_devices, merge_extracted, number, read_subcircuits,
                              simulated_views, view_text)

SCHEMATIC = """* test cell
.subckt pair D G S B
XM1 D G n1 B sg13_lv_nmos w=4u l=0.5u ng=2
XM2 n1 G S B sg13_lv_nmos w=4u l=0.5u ng=2
.ends
.subckt cell A B VDD VSS
XP A A VDD VDD sg13_lv_pmos w=3u l=1u ; diode
XS B A VSS VSS pair
.ends
"""

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 A A VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=4u w=1.5u l=1u pre_layout=0
X1 VDD A A VDD sg13_lv_pmos ad=0.7p pd=5u as=0.8p ps=6u w=1.5u l=1u pre_layout=0
X2 B A xs_n1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.5u pre_layout=0
X3 xs_n1 A B VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=2u l=0.5u pre_layout=0
X4 xs_n1 A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
X5 VSS A xs_n1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
Cw0 A VSS 2.5e-15
Cw1 A B 1.5e-15
.ends
"""


def merged_cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_number():
    assert number("1.5u") == pytest.approx(1.5e-6)
    assert number("0.19p") == pytest.approx(0.19e-12)
    assert number("3meg") == pytest.approx(3e6)
    assert number("2.5e-15") == pytest.approx(2.5e-15)
    with pytest.raises(NetlistError):
        number("wide")


def test_flat_devices_name_inner_nets_as_magic_does():
    devices = flat_devices(read_subcircuits(SCHEMATIC), "cell")
    assert [device.name for device in devices] == ["XP", "XS_M1", "XS_M2"]
    assert (devices[1].drain, devices[1].source) == ("B", "XS_n1")
    assert (devices[2].drain, devices[2].source) == ("XS_n1", "VSS")


def test_merge_sums_fingers_and_orients_junctions():
    text, summary = merge_extracted(EXTRACTED, SCHEMATIC, "cell")
    devices = merged_cards(text)
    print(text)
    assert set(devices) == {"XP", "XS_M1", "XS_M2"}
    assert summary == {"devices": 3, "fingers": 6, "dummies": 1, "capacitors": 2,
                       "capacitance_ff": pytest.approx(4.0)}

    # X1 is drawn with drain and source the other way round
    params = dict(word.split("=") for word in devices["XP"][6:])
    assert devices["XP"][1:6] == ["A", "A", "VDD", "VDD", "sg13_lv_pmos"]
    assert (params["w"], params["ng"]) == ("3u", "2")
    assert number(params["ad"]) == pytest.approx(0.5e-12 + 0.8e-12)
    assert number(params["as"]) == pytest.approx(0.6e-12 + 0.7e-12)
    assert number(params["pd"]) == pytest.approx(3e-6 + 6e-6)
    assert number(params["ps"]) == pytest.approx(4e-6 + 5e-6)
    assert params["pre_layout"] == "0"

    # the stack's lower segment keeps the schematic's drain on B
    params = dict(word.split("=") for word in devices["XS_M1"][6:])
    assert number(params["ad"]) == pytest.approx(0.1e-12 + 0.4e-12)
    assert "Cw1 A B 1.5e-15" in text


@pytest.mark.parametrize("change, message", [
    ("X5 VSS A xs_n1 VSS sg13_lv_nmos", "no extracted finger matches XS_M2"),
    ("X4 xs_n1 A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.2u", "add up to"),
    ("X7 A B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u\nX8", "match no schematic device"),
    ("R0 A B 100\nX9", "unread card"),
])
def test_merge_refuses_a_layout_unlike_the_schematic(change, message):
    lines = EXTRACTED.splitlines()
    if change.startswith("X5"):
        lines = [line for line in lines if not line.startswith(("X4", "X5"))]
    elif change.startswith("X4"):
        lines = [change + " l=0.5u pre_layout=0" if line.startswith("X4") else line for line in lines]
    else:
        first, _ = change.split("\n")
        lines.insert(3, first)
    with pytest.raises(NetlistError, match=message):
        merge_extracted("\n".join(lines), SCHEMATIC, "cell")


def test_merge_needs_the_cell():
    with pytest.raises(NetlistError, match="no subcircuit"):
        merge_extracted(EXTRACTED.replace("cell", "other"), SCHEMATIC, "cell")


def test_views_name_each_block():
    text = ("* The cells of bench range\n* diffusor_array, extracted by the project\n"
            ".subckt diffusor_array N1 VSS\n.ends\n* bias_gen\n.subckt bias_gen VDD VSS\n.ends\n"
            "* input_mirror, extracted by Magic\n.subckt input_mirror IN VSS\n.ends\n")
    views = simulated_views(text)
    assert views == {"diffusor_array": "merged", "input_mirror": "finger", "bias_gen": "schematic"}
    assert view_text(views) == ("extracted diffusor_array, input_mirror (one device per finger); "
                                "schematic bias_gen")
    assert view_text(simulated_views("* bias_gen\n.subckt bias_gen VDD VSS\n.ends\n")) == "schematic bias_gen"
    assert view_text({}) == "no block of the row"
