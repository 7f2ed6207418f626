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

    # markers
    AREAID_SC: Layer = (81, 4)
    PR_BOUNDARY: Layer = (235, 4)


# pin and label purposes of each routing layer that carries a port
PIN_LAYERS = {
    "li1": (LAYER.LI1, LAYER.LI1_PIN, LAYER.LI1_LABEL),
    "met1": (LAYER.MET1, LAYER.MET1_PIN, LAYER.MET1_LABEL),
    "met2": (LAYER.MET2, LAYER.MET2_PIN, LAYER.MET2_LABEL),
}


def layer_tuple(layer) -> tuple[int, int]:
    """GDS layer and datatype of a LAYER member."""
    info = gf.get_layer_info(layer)
    return info.layer, info.datatype
