"""SKY130 technology for mesa-audit and mesa_clk"""

from functools import partial

import gdsfactory as gf

from .layers import CUTS, LAYER, PIN_LAYERS, SUPPLY_USES, WELL_LAYERS, layer_tuple
from .rules import RULES, rule
from .tracks import KITS, TechLefError, Track, kit_tracks, read_tracks

RAIL_WIDTH = 0.48

# cross-sections for drawing wires on the kit's layers
poly = partial(gf.cross_section.cross_section, layer=LAYER.POLY, width=rule("poly.1a"))
li1 = partial(gf.cross_section.cross_section, layer=LAYER.LI1, width=rule("li.1"))
met1 = partial(gf.cross_section.cross_section, layer=LAYER.MET1, width=rule("m1.1"))
rail = partial(gf.cross_section.cross_section, layer=LAYER.MET1, width=RAIL_WIDTH)

CROSS_SECTIONS = {"poly": poly, "li1": li1, "met1": met1, "rail": rail}

PDK = gf.Pdk(name="mesa_sky130", layers=LAYER, cross_sections=CROSS_SECTIONS)
PDK.activate()

__all__ = ["CROSS_SECTIONS", "CUTS", "KITS", "LAYER", "PDK", "PIN_LAYERS", "RAIL_WIDTH", "RULES", "SUPPLY_USES", "TechLefError",
           "Track", "WELL_LAYERS", "kit_tracks", "layer_tuple", "read_tracks", "rule"]
