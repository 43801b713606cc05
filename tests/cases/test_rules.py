import re

import pytest

from rove_sense import RulesError, load_rules
from rove_sense.kernel.rules import KITS, RULES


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


GARBLED = {
    "missing rule": ("[rules.mcon_space]\nvalue = 0.19\n", "[rules.mcon_gap]\nvalue = 0.19\n", "mcon_space is missing"),
    "missing layer": ("lvtn = [125, 44]\n", "", "layer lvtn"),
    "value as text": ("[rules.mcon_space]\nvalue = 0.19\n", '[rules.mcon_space]\nvalue = "0.19"\n', "mcon_space"),
    "negative value": ("[rules.mcon_space]\nvalue = 0.19\n", "[rules.mcon_space]\nvalue = -0.19\n", "mcon_space"),
    "zero value": ("[rules.mcon_space]\nvalue = 0.19\n", "[rules.mcon_space]\nvalue = 0\n", "mcon_space"),
    "value off the grid": ("[rules.mcon_space]\nvalue = 0.19\n", "[rules.mcon_space]\nvalue = 0.193\n", "off the"),
    "value not a number": ("[rules.mcon_space]\nvalue = 0.19\n", "[rules.mcon_space]\nvalue = nan\n", "mcon_space"),
    "empty source": ('source = "ct.2, KLayout"', 'source = ""', "mcon_space must name its source"),
    "short layer": ("met1 = [68, 20]", "met1 = [68]", "layer met1"),
    "broken TOML": ("[rules.mcon_space]", "[rules.mcon_space", "not valid TOML"),
    "another kit": ('kit = "sky130"', 'kit = "nokit"', "nokit"),
    "unknown rule": ("# LATCH-UP\n", '# LATCH-UP\n[rules.mystery]\nvalue = 1.0\nsource = "nowhere"\n\n', "mystery"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_rules_file_fails(tmp_path, case):
    old, new, words = GARBLED[case]
    with pytest.raises(RulesError, match=words):
        load_rules("sky130", garbled(tmp_path, old, new))
