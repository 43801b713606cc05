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
