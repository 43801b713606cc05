import re

FUNCTIONS = ("inv", "nand2", "nor2")
GATE_NAME = re.compile(r"logic_(?P<function>[a-z0-9]+)_(?P<drive>[1-9][0-9]*)(?P<driver>_driver)?")


def gate_name(function, drive=1, driver=False):
    return f"logic_{function}_{drive}" + ("_driver" if driver else "")


def parse_gate_name(name):
    """(function, drive, driver) of a gate cell's name, or None for any other name."""
    match = GATE_NAME.fullmatch(name)
    if not match or match["function"] not in FUNCTIONS:
        return None
    return match["function"], int(match["drive"]), bool(match["driver"])
