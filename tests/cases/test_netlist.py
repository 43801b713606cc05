import pytest

from rove_sense import DesignError
from rove_sense.kernel.netlist import read_subcircuits


def read(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return read_subcircuits(path)


def test_continuations_join_and_comments_drop(tmp_path):
    found = read(tmp_path, "* top\n.subckt pair A B\n+ Y VDD\n* inner\nx1 A Y\n+ VDD inv w=1\n.ends\n")
    assert found["pair"].ports == ("A", "B", "Y", "VDD")
    assert found["pair"].instances == (("x1", ("A", "Y", "VDD"), "inv"),)


@pytest.mark.parametrize("text, words", [
    (".subckt a X\nx1 X y\n", "no .ends"),
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "inside another"),
    (".ends\n", "outside"),
    ("+ X\n", "nothing to continue"),
    (".subckt a X\nm1 X X X X nfet\n.ends\n", "can't read"),
    (".subckt a X\n.ends\n.subckt a X\n.ends\n", "defined twice"),
])
def test_a_garbled_netlist_is_refused(tmp_path, text, words):
    with pytest.raises(DesignError, match=words):
        read(tmp_path, text)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(DesignError, match="can't read"):
        read_subcircuits(tmp_path / "none.spice")


# DEVICE SIZES
def test_sizes_come_from_the_instance_line(tmp_path):
    found = read(tmp_path, ".subckt s D G S B\nxm D G S B pfet W=1.5\n+ l=0.35\nxn D G S B nfet l=2 w=0.42\n.ends\n")
    assert found["s"].sizes("xm") == (1.5, 0.35)
    assert found["s"].sizes("xn") == (0.42, 2.0)


@pytest.mark.parametrize("line, instance, words", [
    ("xm D G S B pfet w=1 l=0.35", "xq", "no instance xq"),
    ("xm D G S B pfet w=1", "xm", "no numeric w and l"),
    ("xm D G S B pfet w=wide l=0.35", "xm", "no numeric w and l"),
])
def test_a_missing_or_garbled_size_is_refused(tmp_path, line, instance, words):
    found = read(tmp_path, f".subckt s D G S B\n{line}\n.ends\n")
    with pytest.raises(DesignError, match=words):
        found["s"].sizes(instance)
