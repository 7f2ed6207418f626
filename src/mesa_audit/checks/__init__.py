"""Check families and their rules"""

from . import grid, lef_gds

RULES = {rule.name: rule for rule in [*grid.RULES, *lef_gds.RULES]}
FAMILIES = {"grid": grid.check, "lef": lef_gds.check}

__all__ = ["FAMILIES", "RULES"]
