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

