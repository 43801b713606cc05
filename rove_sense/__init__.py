"""Layout generators for the rove-sense current sensor on SKY130."""

from .cell import Cell
from .errors import DesignError, RulesError
from .rules import load_rules

__all__ = ["Cell", "DesignError", "RulesError", "load_rules"]
