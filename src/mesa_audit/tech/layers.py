"""SKY130 layer map"""

import gdsfactory as gf
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer


class LAYER(LayerMap):
    # wells and implants
    NWELL: Layer = (64, 20)
    NWELL_LABEL: Layer = (64, 5)
    NWELL_PIN: Layer = (64, 16)
    PWELL: Layer = (64, 44)
    PWELL_LABEL: Layer = (64, 59)
    PWELL_PIN: Layer = (122, 16)
    NSDM: Layer = (93, 44)
    PSDM: Layer = (94, 20)
    HVTP: Layer = (78, 44)
    NPC: Layer = (95, 20)

    # front end
    DIFF: Layer = (65, 20)
    DIFF_LABEL: Layer = (65, 6)
    DIFF_PIN: Layer = (65, 16)
    TAP: Layer = (65, 44)
    TAP_LABEL: Layer = (65, 5)
    POLY: Layer = (66, 20)
    POLY_LABEL: Layer = (66, 5)
    POLY_PIN: Layer = (66, 16)
    LICON1: Layer = (66, 44)

    # interconnect
    LI1: Layer = (67, 20)
    LI1_LABEL: Layer = (67, 5)
    LI1_PIN: Layer = (67, 16)
    MCON: Layer = (67, 44)
    MET1: Layer = (68, 20)
    MET1_LABEL: Layer = (68, 5)
    MET1_PIN: Layer = (68, 16)
    VIA: Layer = (68, 44)
    MET2: Layer = (69, 20)
    MET2_LABEL: Layer = (69, 5)
    MET2_PIN: Layer = (69, 16)
    VIA2: Layer = (69, 44)
    MET3: Layer = (70, 20)
    MET3_LABEL: Layer = (70, 5)
    MET3_PIN: Layer = (70, 16)
    VIA3: Layer = (70, 44)
    MET4: Layer = (71, 20)
    MET4_LABEL: Layer = (71, 5)
    MET4_PIN: Layer = (71, 16)
    VIA4: Layer = (71, 44)
    MET5: Layer = (72, 20)
    MET5_LABEL: Layer = (72, 5)
    MET5_PIN: Layer = (72, 16)

    # markers
    AREAID_SC: Layer = (81, 4)
    PR_BOUNDARY: Layer = (235, 4)


# drawing, pin and label purposes of each routing layer, by its LEF name
PIN_LAYERS = {
    "li1": (LAYER.LI1, LAYER.LI1_PIN, LAYER.LI1_LABEL),
    "met1": (LAYER.MET1, LAYER.MET1_PIN, LAYER.MET1_LABEL),
    "met2": (LAYER.MET2, LAYER.MET2_PIN, LAYER.MET2_LABEL),
    "met3": (LAYER.MET3, LAYER.MET3_PIN, LAYER.MET3_LABEL),
    "met4": (LAYER.MET4, LAYER.MET4_PIN, LAYER.MET4_LABEL),
    "met5": (LAYER.MET5, LAYER.MET5_PIN, LAYER.MET5_LABEL),
}

# the same for the wells, which carry the bias pins VPB and VNB
WELL_LAYERS = {
    "nwell": (LAYER.NWELL, LAYER.NWELL_PIN, LAYER.NWELL_LABEL),
    "pwell": (LAYER.PWELL, LAYER.PWELL_PIN, LAYER.PWELL_LABEL),
}

# each cut by its LEF name, with the routing layers below and above it
CUTS = {"mcon": (LAYER.MCON, "li1", "met1"), "via": (LAYER.VIA, "met1", "met2"), "via2": (LAYER.VIA2, "met2", "met3"),
        "via3": (LAYER.VIA3, "met3", "met4"), "via4": (LAYER.VIA4, "met4", "met5")}

# the kit's names of supply pins and their LEF use; every other pin is a signal
SUPPLY_USES = {"VPWR": "POWER", "VPB": "POWER", "KAPWR": "POWER", "VPWRIN": "POWER", "LOWLVPWR": "POWER",
               "VGND": "GROUND", "VNB": "GROUND"}


def layer_tuple(layer) -> tuple[int, int]:
    """GDS layer and datatype of a LAYER member."""
    info = gf.get_layer_info(layer)
    return info.layer, info.datatype
