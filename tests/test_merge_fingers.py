"""Finger merging of the extracted integrator."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vssa
X0 a g vssa vssa sky130_fd_pr__nfet_01v8 ad=0.3335 pd=2.88 as=0.3335 ps=2.88 w=1.15 l=4
X1 vssa g a vssa sky130_fd_pr__nfet_01v8 ad=0.3335 pd=2.88 as=0.3335 ps=2.88 w=1.15 l=4
X2 a g vssa vssa sky130_fd_pr__nfet_01v8 ad=0.3335 pd=2.88 as=1.5k ps=2.88 w=1.15 l=4
X3 b g vssa vssa sky130_fd_pr__nfet_01v8 ad=0.3335 pd=2.88 as=0.3335 ps=2.88 w=1.15 l=4
X4 a b vssa vssa sky130_fd_pr__nfet_01v8 ad=0.3335 pd=2.88 as=0.3335 ps=2.88 w=1.15 l=4
X5 a vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
C0 a b 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_in_either_orientation_become_one_device():
    print("Merging three parallel fingers, one of them turned round")
    text, fingers, merged = merge_fingers.merge(NETLIST)
    assert (fingers, merged) == (5, 3)
    first = devices(text)[0]
    assert first[:6] == ["X0", "a", "g", "vssa", "vssa", "sky130_fd_pr__nfet_01v8"]
    assert "w=3.45" in first and "nf=3" in first and "l=4" in first
    assert "as=1500.67" in first


def test_other_nets_and_other_devices_stay_apart():
    print("Keeping fingers on other drains or gates, the MIM and the wire capacitor")
    text, _, _ = merge_fingers.merge(NETLIST)
    names = [words[0] for words in devices(text)]
    assert names == ["X0", "X3", "X4", "X5"]
    assert "C0 a b 1.5e-15" in text
    assert "X5 a vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4" in text


def test_garbled_parameter_fails():
    print("Refusing a parameter that is not a number")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace("w=1.15 l=4\nX1", "w=wide l=4\nX1"))


def test_netlist_without_transistors_fails():
    print("Refusing a netlist with no transistors")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt cell a vssa\nC0 a vssa 1f\n.ends cell\n")


def test_missing_file_fails(tmp_path, capsys):
    print("Failing on a missing netlist")
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err


STRING = """* cell, extracted by Magic
.subckt cell a b g vssa
X0 a g vssa vssa sky130_fd_pr__nfet_01v8 ad=0.3335 pd=2.88 as=0.3335 ps=2.88 w=1.15 l=4
X1 a m1 vssa sky130_fd_pr__res_high_po_0p35 l=21
X2 m2 m1 vssa sky130_fd_pr__res_high_po_0p35 l=21
X3 m2 b vssa sky130_fd_pr__res_high_po_0p35 l=10
X4 b t vssa sky130_fd_pr__res_high_po_0p35 l=5
X5 t g vssa sky130_fd_pr__res_high_po_0p35 l=5
X6 t vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 m1 g 2e-15
C1 m2 vssa 4e-15
C2 m1 m2 1e-15
.ends cell
"""


def test_resistor_string_becomes_one_device():
    print("Joining a string of three segments between two outer nets")
    text, fingers, _ = merge_fingers.merge(STRING)
    text, segments, strings = merge_fingers.join_strings(text)
    assert (segments, strings) == (5, 3)
    lines = text.splitlines()
    assert "X1 a b vssa sky130_fd_pr__res_high_po_0p35 l=52" in lines
    assert not any(" m1 " in f" {line} " or " m2 " in f" {line} " for line in lines)


def test_inner_capacitors_are_shared_between_the_ends():
    print("Sharing the inner nodes' capacitors between the string's ends")
    text, _, _ = merge_fingers.merge(STRING)
    text, _, _ = merge_fingers.join_strings(text)
    caps = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            caps[frozenset(words[1:3])] = caps.get(frozenset(words[1:3]), 0) + float(words[3])
    assert caps[frozenset(("a", "g"))] == pytest.approx(1e-15)
    assert caps[frozenset(("b", "g"))] == pytest.approx(1e-15)
    assert caps[frozenset(("a", "vssa"))] == pytest.approx(2e-15)
    assert caps[frozenset(("a", "b"))] == pytest.approx(0.5e-15)
    assert sum(caps.values()) == pytest.approx(6.5e-15)


def test_a_node_with_another_device_ends_the_string():
    print("Keeping segments apart where a MIM or a port sits between them")
    text, _, _ = merge_fingers.merge(STRING)
    text, _, _ = merge_fingers.join_strings(text)
    assert "X4 b t vssa sky130_fd_pr__res_high_po_0p35 l=5" in text
    assert "X5 t g vssa sky130_fd_pr__res_high_po_0p35 l=5" in text


def test_resistor_without_length_fails():
    print("Refusing a resistor segment with no length")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.join_strings(STRING.replace("l=10", "w=0.35"))
