import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "characterise"))

import netlist  # noqa: E402

MODEL = "sky130_fd_pr__nfet_01v8_lvt"
INNER = "ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15"


def bank(*lines):
    return "\n".join([".subckt bank a c g vss"] + list(lines) + [".ends", ""])


def transistors(text):
    return [line for line in text.splitlines() if MODEL in line]


def test_equal_fingers_merge_either_way_round():
    text = bank(f"X0 a g c vss {MODEL} {INNER}", f"X1 c g a vss {MODEL} {INNER}", f"X2 a g c vss {MODEL} {INNER}")
    result, changes = netlist.merge_parallel(text)
    assert transistors(result) == [f"X0 a g c vss {MODEL} {INNER} m=3"]
    assert changes == {"bank": (3, 1)}


def test_edge_finger_keeps_its_own_areas():
    edge = "ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15"
    flipped = "ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15"
    text = bank(f"X0 a g c vss {MODEL} {INNER}", f"X1 a g c vss {MODEL} {edge}", f"X2 c g a vss {MODEL} {flipped}",
                f"X3 a g c vss {MODEL} {INNER}")
    result, changes = netlist.merge_parallel(text)
    assert sorted(transistors(result)) == [f"X0 a g c vss {MODEL} {INNER} m=2", f"X1 a g c vss {MODEL} {edge} m=2"]
    assert changes == {"bank": (4, 2)}


def test_unequal_fingers_stay_apart():
    text = bank(f"X0 a g c vss {MODEL} {INNER}", f"X1 a g c vss {MODEL} ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=0.15",
                f"X2 a c g vss {MODEL} {INNER}", f"X3 a g c a {MODEL} {INNER}",
                f"X4 a g c vss sky130_fd_pr__nfet_01v8 {INNER}")
    result, changes = netlist.merge_parallel(text)
    assert len(transistors(result)) == 4 and "X4 a g c vss sky130_fd_pr__nfet_01v8" in result
    assert changes == {}


def test_other_lines_and_multiplied_devices_are_left_alone():
    text = bank(f"X0 a g c vss {MODEL} w=4 l=0.15 nf=16", f"X1 a g c vss {MODEL} w=4 l=0.15 nf=16",
                f"X2 a g c vss {MODEL} {INNER} $ switch", f"X3 a g c vss {MODEL} {INNER} $ switch",
                "X4 a c vss sky130_fd_pr__res_xhigh_po_0p35 l=5", "X5 a c vss sky130_fd_pr__res_xhigh_po_0p35 l=5",
                "C0 a c 1e-15", "C1 a c 1e-15")
    result, changes = netlist.merge_parallel(text)
    assert changes == {}
    assert result.count("nf=16") == 2 and result.count("$ switch") == 2
    assert result.count("res_xhigh_po_0p35") == 2 and "C1 a c 1e-15" in result


def test_fingers_outside_a_subcircuit_and_in_other_subcircuits_stay_apart():
    line = f"X0 a g c vss {MODEL} {INNER}"
    text = line + "\n" + bank(line) + bank(line.replace("X0", "X1"))
    result, changes = netlist.merge_parallel(text)
    assert result.startswith(line + "\n") and len(transistors(result)) == 3 and changes == {}


def test_garbled_netlists_fail():
    with pytest.raises(netlist.NetlistError, match="name=value"):
        netlist.merge_parallel(bank(f"X0 a g c vss {MODEL} w=4 l"))
    with pytest.raises(netlist.NetlistError, match="twice"):
        netlist.merge_parallel(bank(f"X0 a g c vss {MODEL} w=4 w=2"))
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.merge_parallel(".subckt bank a c\n" + f"X0 a g c vss {MODEL} {INNER}\n")
    with pytest.raises(netlist.NetlistError, match="never opened"):
        netlist.merge_parallel(".ends\n")


def test_merged_file_names_its_source(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(bank(f"X0 a g c vss {MODEL} {INNER}", f"X1 a g c vss {MODEL} {INNER}"))
    target, changes = netlist.merged(source, tmp_path)
    assert target.read_text().startswith("* cells.spice with parallel fingers merged")
    assert changes == {"bank": (2, 1)}
    with pytest.raises(netlist.NetlistError, match="can't be read"):
        netlist.merged(tmp_path / "missing.spice", tmp_path)


# Subcircuit blocks

BLOCKS = """* The cells of bench vco
.subckt pump a b
r1 a b 1k
.ends
* second block
.subckt bias c d
r2 c d 2k
.ends
"""


def test_blocks_ignore_comments_and_order():
    swapped = ".subckt bias c d\nr2 c d 2k\n.ends\n* other title\n.subckt pump a b\nr1 a b 1k\n.ends\n"
    assert netlist.subcircuits(BLOCKS) == netlist.subcircuits(swapped)
    assert sorted(netlist.subcircuits(BLOCKS)) == ["bias", "pump"]
    assert netlist.subcircuits(BLOCKS)["pump"] == ".subckt pump a b\nr1 a b 1k\n.ends"


@pytest.mark.parametrize("text, complaint", [
    (".subckt pump a b\nr1 a b 1k\n", "no .ends"),
    ("r1 a b 1k\n", "outside"),
    (BLOCKS + ".subckt pump a b\n.ends\n", "twice"),
    ("* nothing\n", "no subcircuit"),
    (".subckt pump a b\n.subckt bias c d\n.ends\n", "not closed"),
])
def test_garbled_blocks_fail(text, complaint):
    with pytest.raises(netlist.NetlistError, match=complaint):
        netlist.subcircuits(text)


# Clock front end of a block whose later stages sit behind a shut clock gate

P = "sky130_fd_pr__pfet_01v8 w=1 l=0.15"
N = "sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"


def counter(*extra):
    return "\n".join([
        ".subckt count clk en q0 q1 vdd vss",
        f"xck_p clkb clk vdd vdd {P}", f"xck_n clkb clk vss vss {N}",
        f"xgate_p g clkb vdd vdd {P}", f"xgate_n g en vss vss {N}",
        f"xst_p q0 g vdd vdd {P}", f"xst_n q0 g vss vss {N}",
        f"xhold_p q1 q0 vdd vdd {P}", f"xhold_n q1 q0 vss vss {N}",
        *extra, ".ends", ""])


def test_front_end_keeps_the_named_devices_and_ties_the_ports_that_they_leave():
    text, counts = netlist.front_end(counter(), "count", ("xck", "xgate"), "clk", "vss", "count_front")
    lines = text.splitlines()
    assert lines[0] == ".subckt count_front clk en q0 q1 vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["xck_p", "xck_n", "xgate_p", "xgate_n", "rtie_q0", "rtie_q1"]
    assert lines[-2] == "rtie_q1 q1 vss 1g" and lines[-1] == ".ends count_front"
    assert counts == (8, 4)


def test_front_end_keeps_a_port_that_a_kept_device_reaches():
    text, counts = netlist.front_end(counter(), "count", ("xck", "xgate", "xst"), "clk", "vss", "front")
    assert "rtie_q0" not in text and "rtie_q1 q1 vss 1g" in text
    assert counts == (8, 6)


@pytest.mark.parametrize("extra, keep, complaint", [
    ([f"xload_n x clk vss vss {N}"], ("xck", "xgate"), "xload_n of count sit on clk"),
    ([], ("xck", "xst"), "gates on g, which nothing kept drives"),
    (["r1 q1 vss 1k"], ("xck", "xgate"), "not one kit transistor"),
    ([], ("xnothing",), "no device of count starts with xnothing"),
])
def test_front_end_refuses_a_cut_that_changes_the_clock_or_floats(extra, keep, complaint):
    with pytest.raises(netlist.NetlistError, match=complaint):
        netlist.front_end(counter(*extra), "count", keep, "clk", "vss", "front")


def test_front_end_needs_the_cell_and_its_ports():
    with pytest.raises(netlist.NetlistError, match="no subcircuit nocell"):
        netlist.front_end(counter(), "nocell", ("xck",), "clk", "vss", "front")
    with pytest.raises(netlist.NetlistError, match="no port gnd"):
        netlist.front_end(counter(), "count", ("xck",), "clk", "gnd", "front")
