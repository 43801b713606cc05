import re

import pytest

from rove_sense import RulesError, load_rules
from rove_sense.rules import KITS, RULES


def garbled(tmp_path, old, new, count=1):
    text = (KITS / "sky130.toml").read_text()
    assert old in text
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_every_rule_names_its_source(rules):
    assert set(rules.values) == set(RULES)
    text = (KITS / "sky130.toml").read_text()
    for name in RULES:
        assert re.search(rf'\[rules\.{name}\]\nvalue = [0-9.]+\nsource = "[^"]+"', text), name


def test_unknown_kit_fails():
    with pytest.raises(RulesError, match="nokit"):
        load_rules("nokit")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RulesError, match="no rules"):
        load_rules("sky130", tmp_path / "absent.toml")


def test_missing_rule_fails(tmp_path):
    path = garbled(tmp_path, "[rules.mcon_space]\nvalue = 0.19\n", "[rules.mcon_gap]\nvalue = 0.19\n")
    with pytest.raises(RulesError, match="mcon_space is missing"):
        load_rules("sky130", path)


def test_missing_layer_fails(tmp_path):
    path = garbled(tmp_path, "lvtn = [125, 44]\n", "")
    with pytest.raises(RulesError, match="layer lvtn"):
        load_rules("sky130", path)


@pytest.mark.parametrize("value", ['"0.19"', "-0.19", "0", "0.193", "nan"])
def test_garbled_value_fails(tmp_path, value):
    path = garbled(tmp_path, "[rules.mcon_space]\nvalue = 0.19\n", f"[rules.mcon_space]\nvalue = {value}\n")
    with pytest.raises(RulesError, match="mcon_space"):
        load_rules("sky130", path)


def test_rule_without_source_fails(tmp_path):
    path = garbled(tmp_path, 'source = "ct.2, KLayout"', 'source = ""')
    with pytest.raises(RulesError, match="mcon_space must name its source"):
        load_rules("sky130", path)


def test_garbled_layer_fails(tmp_path):
    path = garbled(tmp_path, "met1 = [68, 20]", "met1 = [68]")
    with pytest.raises(RulesError, match="layer met1"):
        load_rules("sky130", path)


def test_broken_toml_fails(tmp_path):
    path = garbled(tmp_path, "[rules.mcon_space]", "[rules.mcon_space")
    with pytest.raises(RulesError, match="not valid TOML"):
        load_rules("sky130", path)


def test_file_of_another_kit_fails(tmp_path):
    path = garbled(tmp_path, 'kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(RulesError, match="nokit"):
        load_rules("sky130", path)


def test_unknown_rule_fails(tmp_path):
    path = garbled(tmp_path, "# LATCH-UP\n", '# LATCH-UP\n[rules.mystery]\nvalue = 1.0\nsource = "nowhere"\n\n')
    with pytest.raises(RulesError, match="mystery"):
        load_rules("sky130", path)
