"""Shared fixtures"""

import klayout.db as db
import pytest

from mesa_clk.layout.build import GENERATORS


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """{cell: flat klayout Region getter} for every generated cell, written and read back as GDS."""
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name, generator in GENERATORS.items():
        path = folder / f"{name}.gds"
        generator(name).component.write_gds(path, with_metadata=False)
        layout = db.Layout()
        layout.read(str(path))
        cells[name] = layout
        print(f"built {name}")
    return cells


def region(layout: db.Layout, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout: db.Layout, layer: tuple[int, int]) -> dict:
    """{text: klayout Text} of the labels on one layer of the top cell and its children."""
    found = {}
    index = layout.find_layer(*layer)
    shapes = layout.top_cell().begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            found[shapes.shape().text.string] = shapes.shape().text
        shapes.next()
    return found



MET1_TRACKS = [0.17 + 0.34 * k for k in range(16)]  # met1 tracks of the kit's technology LEF, in a double-height cell


def access_points(layout: db.Layout, name: str) -> list[float]:
    """Met1 tracks where an mcon centred on the pin's centre line fits inside the li1 pin, with a 0.29 by 0.23 um
    landing at least 0.14 um from all other met1 of the cell."""
    from mesa_audit.tech import LAYER, layer_tuple

    pin = region(layout, layer_tuple(LAYER.LI1_PIN))
    found = labels(layout, layer_tuple(LAYER.LI1_LABEL))
    if name not in found:
        raise KeyError(f"no li1 label {name}")
    text = found[name]
    shapes = [polygon.bbox() for polygon in pin.each() if polygon.bbox().contains(db.Point(text.x, text.y))]
    if not shapes:
        raise KeyError(f"label {name} stands on no li1 pin shape")
    shape = shapes[0]
    metal = region(layout, layer_tuple(LAYER.MET1))
    centre = shape.center().x
    points = []
    for track in MET1_TRACKS:
        y = round(track * 1000)
        via = db.Box(centre - 85, y - 85, centre + 85, y + 85)
        landing = db.Box(centre - 145, y - 115, centre + 145, y + 115)
        if shape.contains(via.p1) and shape.contains(via.p2) and not metal.interacting(db.Region(landing.enlarged(139))):
            points.append(track)
    print(f"{name} access points at met1 tracks", points)
    return points
