"""Layout generators for the rove-sense current sensor on SKY130."""

from .kernel.errors import DesignError, RulesError

__all__ = ["Cell", "DesignError", "RulesError", "load_rules"]


# the bench scripts import parts of the package under a Python without gdstk
def __getattr__(name):
    if name == "Cell":
        from .kernel.cell import Cell
        return Cell
    if name == "load_rules":
        from .kernel.rules import load_rules
        return load_rules
    raise AttributeError(f"module 'rove_sense' has no attribute '{name}'")
