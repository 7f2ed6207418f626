"""Grid family: site, origin, manufacturing grid, pin tracks and boundary"""

import math

import klayout.db as db

from ..library import Library, LibraryCell
from ..report import Finding, Rule, um
from ..tech import Track, rule

SITE = Rule("GRID.SITE", "grid", "Width a multiple of the site width, height a multiple of the row height",
            "site width; row height", "the macro's LEF SITE; the row site")
ORIGIN = Rule("GRID.ORIGIN", "grid", "Boundary starts at (0, 0) and equals the LEF ORIGIN", "0, 0", "LEF ORIGIN")
MANUFACTURING = Rule("GRID.MANUFACTURING", "grid", "Every vertex on the manufacturing grid", "0.005 um", "x.2")
PIN_TRACK = Rule("GRID.PIN_TRACK", "grid", "Every signal pin shape is crossed by a track of its own layer",
                 "one track", "technology LEF PITCH and OFFSET")
BOUNDARY = Rule("GRID.BOUNDARY", "grid", "The boundary is one rectangle on prBoundary or areaid.sc",
                "one rectangle", "prBoundary (235/4), areaid.sc (81/4)")
RULES = [SITE, ORIGIN, MANUFACTURING, PIN_TRACK, BOUNDARY]


def check(library: Library) -> list[Finding]:
    findings = []
    for cell in library.cells.values():
        findings += boundary(cell)
        findings += manufacturing(cell)
        if cell.boundary is not None:
            findings += site(library, cell)
            findings += origin(cell)
        findings += pin_tracks(library, cell)
    return findings


def boundary(cell: LibraryCell) -> list[Finding]:
    box = cell.boundary or cell.gds.cell.bbox().transformed(db.ICplxTrans(cell.gds.scale))
    found = [Finding.at(BOUNDARY, cell.name, box, f"{note}, so it is not used") for note in cell.boundary_notes]
    if cell.boundary_source == "LEF SIZE":
        found.append(Finding.at(BOUNDARY, cell.name, box, "no prBoundary or areaid.sc rectangle, so the LEF SIZE is used"))
    elif cell.boundary_source == "none":
        found.append(Finding.at(BOUNDARY, cell.name, box, "no prBoundary or areaid.sc rectangle and no LEF SIZE"))
    return found


def site(library: Library, cell: LibraryCell) -> list[Finding]:
    box, name = cell.boundary, cell.macro.header.site
    if name is None:
        return [Finding.at(SITE, cell.name, box, "the macro has no SITE")]
    if name not in library.sites:
        return [Finding.at(SITE, cell.name, box, f"site {name} is not defined in any LEF read")]
    found = []
    width, row = library.sites[name].width, library.row_site.height
    if box.width() % width:
        found.append(Finding.at(SITE, cell.name, box, f"width {um(box.width())} is not a multiple of site {name}'s "
                                f"{um(width)}", um(box.width()), um(width)))
    if box.height() % row:
        found.append(Finding.at(SITE, cell.name, box, f"height {um(box.height())} is not a multiple of the row "
                                f"height {um(row)}", um(box.height()), um(row)))
    return found


def origin(cell: LibraryCell) -> list[Finding]:
    corner, box = cell.boundary.p1, cell.boundary
    found = []
    if (corner.x, corner.y) != (0, 0):
        found.append(Finding.at(ORIGIN, cell.name, box, f"the boundary starts at ({um(corner.x)}, {um(corner.y)})",
                                um(max(abs(corner.x), abs(corner.y))), 0.0))
    x, y = cell.macro.header.origin
    if (-x, -y) != (corner.x, corner.y):
        found.append(Finding.at(ORIGIN, cell.name, box, f"LEF ORIGIN {um(x)} {um(y)} does not bring the boundary's "
                                f"corner ({um(corner.x)}, {um(corner.y)}) to (0, 0)",
                                um(max(abs(corner.x + x), abs(corner.y + y))), 0.0))
    return found


def grid_offset(value: int, grid: int) -> int:
    """Distance from value to the nearest grid line."""
    rest = value % grid
    return min(rest, grid - rest)


def manufacturing(cell: LibraryCell) -> list[Finding]:
    """One finding per shape with a vertex off the grid, measured at its worst vertex."""
    layout, dbu = cell.gds.layout, cell.gds.layout.dbu
    grid = rule("x.2") / dbu
    if abs(grid - round(grid)) > 1e-6:
        return [Finding.at(MANUFACTURING, cell.name, cell.boundary or db.Box(),
                           f"the database unit {dbu} um can't express the {rule('x.2')} um grid")]
    grid = round(grid)
    found = []
    for index in cell.gds.layer_indexes():
        shapes = cell.gds.cell.begin_shapes_rec(index)
        region = db.Region(shapes)
        region.merged_semantics = False
        if region.grid_check(grid, grid).is_empty():
            continue
        info = layout.get_info(index)
        for polygon in region.each():
            worst = max((max(grid_offset(point.x, grid), grid_offset(point.y, grid)) for point in polygon.each_point_hull()),
                        default=0)
            if worst:
                box = polygon.bbox().transformed(db.ICplxTrans(cell.gds.scale))
                found.append(Finding.at(MANUFACTURING, cell.name, box,
                                        f"a shape on {info.layer}/{info.datatype} has a vertex {round(worst * dbu, 6)} um "
                                        f"off the grid", round(worst * dbu, 6), rule("x.2")))
    return found


def track_positions(pitch: int, offset: int, low: int, high: int) -> list[int]:
    """The tracks from low to high inclusive, in nm."""
    first = -((offset - low) // pitch)
    return [offset + index * pitch for index in range(first, (high - offset) // pitch + 1)]


def track_distance(pitch: int, offset: int, low: int, high: int) -> int:
    """How far the interval low to high lies from its nearest track, 0 where a track crosses it."""
    if track_positions(pitch, offset, low, high):
        return 0
    below = offset + ((low - offset) // pitch) * pitch
    return min(low - below, below + pitch - high)


def nm(value: float) -> int:
    return round(value * 1000)


def placements(library: Library, track: Track) -> list[tuple[int, bool]]:
    """Track offsets from a cell's origin, each plain and mirrored, over every site and row a cell may take.

    The met4 and met5 pitches are not whole fractions of the site width and row height, so their tracks cross
    a cell in other places in other columns or rows.
    """
    pitch, offset = nm(track.pitch), nm(track.offset)
    step = library.row_site.width if track.direction == "VERTICAL" else library.row_site.height
    offsets = [(offset - index * step) % pitch for index in range(pitch // math.gcd(step, pitch))]
    return [(value, mirrored) for value in dict.fromkeys(offsets) for mirrored in (False, True)]


def span(track: Track, box: db.Box, extent: int = 0, mirrored: bool = False) -> tuple[int, int]:
    """A box's extent across a track's direction, mirrored within the cell's extent if asked."""
    low, high = (box.left, box.right) if track.direction == "VERTICAL" else (box.bottom, box.top)
    return (extent - high, extent - low) if mirrored else (low, high)


def cell_box(cell: LibraryCell, polygon: db.Polygon) -> db.Box:
    """A shape's bounding box from the cell's own origin, its boundary's lower left corner."""
    corner = cell.boundary.p1 if cell.boundary is not None else db.Point()
    return polygon.bbox().moved(-corner.x, -corner.y)


def pin_track_counts(library: Library, cell: LibraryCell) -> dict[tuple[str, str], int]:
    """Tracks that cross each signal pin, by pin and layer, with the cell at the tracks' origin."""
    counts = {}
    for pin, layer, polygons in signal_shapes(library, cell):
        track = library.tracks[layer]
        pitch, offset = nm(track.pitch), nm(track.offset)
        counts[pin, layer] = len({position for polygon in polygons
                                  for position in track_positions(pitch, offset, *span(track, cell_box(cell, polygon)))})
    return counts


def signal_shapes(library: Library, cell: LibraryCell):
    """(pin, layer, polygons) for every signal pin on a routing layer."""
    for pin in cell.macro.pins.values():
        if pin.use in ("POWER", "GROUND"):
            continue
        for layer, region in sorted(pin.shapes.items()):
            if layer in library.tracks:
                yield pin.name, layer, list(region.each())


def pin_tracks(library: Library, cell: LibraryCell) -> list[Finding]:
    """Each pin shape is judged in the placement where it lies farthest from a track."""
    found = []
    boundary = cell.boundary or db.Box()
    for pin, layer, polygons in signal_shapes(library, cell):
        track = library.tracks[layer]
        pitch = nm(track.pitch)
        vertical = track.direction == "VERTICAL"
        extent = boundary.width() if vertical else boundary.height()
        for polygon in polygons:
            box = cell_box(cell, polygon)
            distance, offset, mirrored = max(
                ((track_distance(pitch, offset, *span(track, box, extent, mirrored)), offset, mirrored)
                 for offset, mirrored in placements(library, track)), key=lambda placement: placement[0])
            if not distance:
                continue
            where = "" if offset == nm(track.offset) % pitch and not mirrored else (
                f" where the tracks start {um(offset)} um from the cell's origin{', mirrored' if mirrored else ''}")
            orientation = ("MY" if vertical else "MX") if mirrored else "R0"
            found.append(Finding.at(PIN_TRACK, cell.name, polygon.bbox(),
                                    f"pin {pin} on {layer} lies {um(distance)} um from the nearest {layer} track{where}",
                                    um(distance), 0.0, orientation))
    return found
