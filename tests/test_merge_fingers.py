import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

# three fingers of one switch between m and x, the middle one turned round as in a real
# finger row, with unequal junctions so that a swapped side shows; a shorted dummy; a
# capacitor and a resistor that must pass unchanged
EXTRACTED = """\
* NGSPICE file created from cell.ext - technology: ihp-sg13g2
.subckt cell vss x m vdd gna g
X0 m gna x vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u
X1 x gna m vss sg13_hv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.45u
X2 m gna x vss sg13_hv_nmos ad=100p
+ pd=200u as=300p ps=400u w=5u l=0.45u
X3 vss vss vss vss sg13_hv_nmos ad=2p pd=6u as=4p ps=10u w=6u l=0.6u
X4 g vdd vss rppd l=24u w=0.5u
C0 m x 1.5f $ **FLOATING
.ends
"""

# two resistors in series, r1 from a to mid and r2 from mid to b, each body a node of its own
# that only capacitors reach
CHAIN = """\
.subckt chain a b vdd vss
X0 a mid vdd rppd l=23u w=0.5u
X1 mid b vdd rppd l=23u w=0.5u
X2 b a vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.45u
C0 body1 vss 2f
C1 body1 a 0.4f
C2 body1 body2 0.8f
C3 body2 vdd 6f
C4 a vss 1f
.ends
"""
CHAIN_EXT = [
    'device rsubckt rppd 100 200 101 201 w=50 l=2300 "vdd" "body1" 0 0 "a" 50 100,20 "mid" 50 100,20\n',
    'device rsubckt rppd 300 200 301 201 w=50 l=2300 "vdd" "body2" 0 0 "mid" 50 100,20 "b" 50 100,20\n',
]


def parse(line):
    fields = line.split()
    return fields[1:6], dict(p.split("=") for p in fields[6:])


def merged(text=EXTRACTED, ports=("x", "m", "g", "gna", "vdd", "vss")):
    return merge_fingers.merge(text.splitlines(True), list(ports))


def test_fingers_join_with_each_node_keeping_its_own_junctions():
    out = merged()
    switch = [line for line in out if line.startswith("XM") and " gna " in line]
    assert len(switch) == 1
    (first, gate, second, bulk, model), params = parse(switch[0])
    assert (gate, bulk, model) == ("gna", "vss", "sg13_hv_nmos")
    assert {first, second} == {"m", "x"}
    assert params["ng"] == "3" and float(params["w"]) == pytest.approx(15e-6)
    assert float(params["l"]) == pytest.approx(0.45e-6)
    # m is the drain of X0 and X2 and the source of X1; x the other way round
    area = {first: float(params["ad"]), second: float(params["as"])}
    perimeter = {first: float(params["pd"]), second: float(params["ps"])}
    assert area["m"] == pytest.approx(131e-12) and area["x"] == pytest.approx(313e-12)
    assert perimeter["m"] == pytest.approx(242e-6) and perimeter["x"] == pytest.approx(424e-6)
    assert params["pre_layout"] == "0"


def test_shorted_dummy_keeps_its_whole_junction_once():
    dummy = next(line for line in merged() if line.split()[1:5] == ["vss"] * 4)
    _, params = parse(dummy)
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(6e-12)
    assert float(params["pd"]) + float(params["ps"]) == pytest.approx(16e-6)
    assert params["ng"] == "1"


def test_other_elements_pass_unchanged_and_ports_take_the_schematic_order():
    out = merged()
    assert out[0] == ".subckt cell x m g gna vdd vss"
    assert "X4 g vdd vss rppd l=24u w=0.5u" in out
    assert "C0 m x 1.5e-15" in out
    assert out[-1] == ".ends cell"


def test_labelled_internal_net_stays_inside():
    out = merged(ports=("x", "g", "vdd", "vss"))
    assert out[0] == ".subckt cell x g vdd vss"


def test_different_lengths_are_not_joined():
    text = EXTRACTED.replace("X1 x gna m vss sg13_hv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.45u",
                             "X1 x gna m vss sg13_hv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.5u")
    switch = [line for line in merged(text) if line.startswith("XM") and " gna " in line]
    assert sorted(parse(line)[1]["ng"] for line in switch) == ["1", "2"]


@pytest.mark.parametrize("text, message", [
    ("", "no complete"),
    (EXTRACTED.replace(".ends\n", ""), "no complete"),
    (EXTRACTED.replace("ad=1p", "ad=1q"), "not a number"),
    (EXTRACTED.replace(" as=3p", ""), "has no as"),
    (EXTRACTED.replace("w=5u l=0.45u\nX1", "w=5u l=0.45u ng=2\nX1"), "not a single finger"),
    (EXTRACTED.replace("X4 g", ".subckt inner a\n.ends\nX4 g"), "not flat|outside"),
    (EXTRACTED.replace("C0 m x 1.5f", "C0 m x"), "unreadable capacitor"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merged(text)


def test_missing_port_fails():
    with pytest.raises(merge_fingers.NetlistError, match="ports"):
        merged(ports=("x", "m", "out", "vss"))


def capacitance(lines):
    total = {}
    for line in lines:
        if line.startswith("C"):
            _, a, b, farad = line.split()
            key = frozenset((a, b))
            total[key] = total.get(key, 0.0) + float(farad)
    return total


def test_resistor_bodies_are_read_from_the_ext_file():
    assert merge_fingers.resistor_bodies(CHAIN_EXT + ['node "a" 1 2 3\n']) == {
        "body1": ("a", "mid"), "body2": ("mid", "b")}


def test_resistor_body_charge_goes_half_to_each_end():
    bodies = merge_fingers.resistor_bodies(CHAIN_EXT)
    total = capacitance(merge_fingers.merge(CHAIN.splitlines(True), ["a", "b", "vdd", "vss"], bodies))
    approx = pytest.approx
    # body1 to vss (2 fF) and a's own 1 fF to vss
    assert total[frozenset(("a", "vss"))] == approx(2e-15)
    assert total[frozenset(("mid", "vss"))] == approx(1e-15)
    # body1 to its own end a: the half at a is shorted and dropped, the half at mid stays
    # body1 to body2: a quarter to each pair of ends, mid to mid dropped
    assert total[frozenset(("a", "mid"))] == approx(0.2e-15 + 0.2e-15)
    assert total[frozenset(("a", "b"))] == approx(0.2e-15)
    assert total[frozenset(("mid", "b"))] == approx(0.2e-15)
    # body2 to vdd, unequal to body1's so that swapped resistors show
    assert total[frozenset(("mid", "vdd"))] == approx(3e-15)
    assert total[frozenset(("b", "vdd"))] == approx(3e-15)
    assert len(total) == 7


def test_node_that_only_capacitors_reach_fails():
    with pytest.raises(merge_fingers.NetlistError, match="only capacitors reach: body1 body2"):
        merge_fingers.merge(CHAIN.splitlines(True), ["a", "b", "vdd", "vss"], {})


@pytest.mark.parametrize("line", [
    'device rsubckt rppd 1 2 3 4 w=5 l=6 "vdd" "body" 0 0 "a" 5 1,2\n',
    'device rsubckt rppd 1 2 3 4 w=5 l=6 "vdd" "body" 0 0 "a" 5 1,2 "b" 5 1,2 "c" 5 1,2\n',
])
def test_resistor_without_two_ends_fails(line):
    with pytest.raises(merge_fingers.NetlistError, match="ends"):
        merge_fingers.resistor_bodies([line])


def test_command_writes_the_netlist_and_fails_on_a_wrong_schematic(tmp_path):
    extracted = tmp_path / "cell.fingers.spice"
    extracted.write_text(EXTRACTED)
    ext = tmp_path / "cell.ext"
    ext.write_text("tech ihp-sg13g2\n")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell x m\n+ g gna vdd vss\nXM1 m gna x vss sg13_hv_nmos w=15u l=0.45u ng=3\n.ends\n")
    out = tmp_path / "cell.merged.spice"
    merge_fingers.main(["merge_fingers.py", str(extracted), str(ext), str(schematic), str(out)])
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* generated by scripts/merge_fingers.py")
    assert lines[1] == ".subckt cell x m g gna vdd vss"
    schematic.write_text(".subckt other x m g gna vdd vss\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(extracted), str(ext), str(schematic), str(out)])
