"""Shared fixtures"""

import shutil
import subprocess
from pathlib import Path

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


ROOT = Path(__file__).resolve().parents[1]
EXTRACT_TIMEOUT = 600


def extract_afresh(cells: list[str], folder: Path, who: str) -> dict[str, Path]:
    """Netlists that signoff extracts from the current layout into folder/extracted, old ones removed first."""
    netlists = {cell: folder / "extracted" / f"{cell}.spice" for cell in cells}
    for netlist in netlists.values():
        netlist.unlink(missing_ok=True)
    if not shutil.which("signoff"):
        pytest.fail(f"signoff is not on PATH, so {' '.join(cells)} can't be extracted")

    # extract into the test's own folder
    command = ["signoff", "extract", "signoff/mesa_clk.toml", *cells, "--to", str((folder / "extracted").relative_to(ROOT)),
               "--out", str((folder / "extract").relative_to(ROOT))]
    print(f"{who}: " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"signoff extract did not finish within {EXTRACT_TIMEOUT} s")
    print(done.stdout + done.stderr, flush=True)
    if done.returncode:
        pytest.fail(f"signoff extract of {' '.join(cells)} failed with exit {done.returncode}: {(done.stdout + done.stderr).strip()}")
    absent = [str(netlist) for netlist in netlists.values() if not netlist.is_file()]
    if absent:
        pytest.fail(f"signoff extract wrote no {', '.join(absent)}")
    return netlists


def short_source_drains(layout: db.Layout, length: float) -> db.Region:
    """Where diffusion stops less than length (um) past a gate, across the whole of its width: each gate, the poly over
    diffusion, swept by length both ways along x, less the diffusion. The cells' gates all run along y.

    A layout with no diffusion or no poly layer can't be measured and raises ValueError.
    """
    from mesa_audit.tech import LAYER, layer_tuple

    for layer in (LAYER.DIFF, LAYER.POLY):
        if layout.find_layer(*layer_tuple(layer)) is None:
            raise ValueError(f"no layer {layer_tuple(layer)} to measure gates on")
    diff = region(layout, layer_tuple(LAYER.DIFF))
    gates = diff & region(layout, layer_tuple(LAYER.POLY))
    reach = round(length * 1000)
    return gates.minkowski_sum(db.Edge(-reach, 0, reach, 0)) - diff
