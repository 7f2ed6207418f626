"""LEF against GDS family: size, pin shapes, pin set and obstructions"""

from collections import defaultdict

import klayout.db as db

from ..library import Library, LibraryCell
from ..report import Finding, Rule
from ..tech import CUTS, PIN_LAYERS, SUPPLY_USES

SIZE = Rule("LEF.SIZE", "lef", "LEF SIZE equals the cell boundary", "0 um difference", "LEF SIZE")
PIN_SHAPE = Rule("LEF.PIN_SHAPE", "lef", "Every LEF pin shape lies inside drawn metal of its layer on the net that "
                 "carries the pin's label", "0 um2 outside", "LEF PIN PORT and the GDS labels")
PIN_SET = Rule("LEF.PIN_SET", "lef", "The LEF pins and the labelled pins of the GDS are one set, with the same use",
               "same names and use", "LEF PIN USE and the GDS labels")
OBSTRUCTION = Rule("LEF.OBSTRUCTION", "lef", "All drawn routing-layer metal that is no pin lies under an OBS of its "
                   "layer", "0 um2 uncovered", "LEF OBS")
RULES = [SIZE, PIN_SHAPE, PIN_SET, OBSTRUCTION]


def um(value: int) -> float:
    return round(value / 1000, 4)


def um2(area: int) -> float:
    return round(area / 1e6, 6)


def check(library: Library) -> list[Finding]:
    findings = []
    for cell in library.cells.values():
        findings += size(cell)
        findings += pin_shapes(cell)
        findings += pin_set(cell)
        findings += obstructions(cell)
    return findings


def size(cell: LibraryCell) -> list[Finding]:
    header = cell.macro.header
    if header.size is None:
        return [Finding.at(SIZE, cell.name, cell.boundary or db.Box(), "the macro has no SIZE")]
    if cell.boundary is None or cell.boundary_source == "LEF SIZE":
        return []
    width, height = header.size
    box = cell.boundary
    worst = max(abs(width - box.width()), abs(height - box.height()))
    if not worst:
        return []
    return [Finding.at(SIZE, cell.name, box, f"LEF SIZE {um(width)} BY {um(height)}, boundary {um(box.width())} by "
                       f"{um(box.height())}", um(worst), 0.0)]


def nets(cell: LibraryCell) -> dict[str, dict[str, db.Region]]:
    """Drawn routing metal of each labelled net, by layer, joined through the cuts."""
    drawn = {layer: cell.gds.region(PIN_LAYERS[layer][0]) for layer in PIN_LAYERS}
    cuts = {name: cell.gds.region(layer) for name, (layer, _, _) in CUTS.items()}
    labels = defaultdict(lambda: defaultdict(db.Texts))
    for label in cell.gds.labels:
        if label.layer in PIN_LAYERS:
            labels[label.text][label.layer].insert(db.Text(label.text, label.x, label.y))
    found = {}
    for name, texts in labels.items():
        net = {layer: drawn[layer].interacting(texts[layer]) if layer in texts else db.Region() for layer in PIN_LAYERS}
        while True:
            grown = False
            for cut, (_, below, above) in CUTS.items():
                if cuts[cut].is_empty():
                    continue
                for near, far in ((below, above), (above, below)):
                    joined = drawn[far].interacting(cuts[cut].interacting(net[near])) | net[far]
                    if joined.area() > net[far].area():
                        net[far] = joined
                        grown = True
            if not grown:
                break
        found[name] = net
    return found


def pin_shapes(cell: LibraryCell) -> list[Finding]:
    found = []
    labelled = nets(cell)
    for pin in cell.macro.pins.values():
        for layer, region in sorted(pin.shapes.items()):
            if layer not in PIN_LAYERS:
                continue
            metal = labelled.get(pin.name, {}).get(layer, db.Region())
            for polygon in region.each():
                outside = db.Region(polygon) - metal
                if outside.is_empty():
                    continue
                where = "no drawn metal that carries its label" if metal.is_empty() else "the drawn metal that carries its label"
                found.append(Finding.at(PIN_SHAPE, cell.name, outside.bbox(),
                                        f"pin {pin.name}: {um2(outside.area())} um2 of its {layer} shape lies outside "
                                        f"{where}", um2(outside.area()), 0.0))
    return found


def use_class(use: str) -> str:
    return use if use in ("POWER", "GROUND") else "SIGNAL"


def pin_set(cell: LibraryCell) -> list[Finding]:
    found = []
    box = cell.boundary or db.Box()
    labels = {}
    for label in cell.gds.labels:
        labels.setdefault(label.text, label)
    for name in sorted(set(cell.macro.pins) - set(labels)):
        found.append(Finding.at(PIN_SET, cell.name, box, f"LEF pin {name} has no label in the GDS"))
    for name in sorted(set(labels) - set(cell.macro.pins)):
        label = labels[name]
        found.append(Finding.at(PIN_SET, cell.name, db.Box(label.x - 50, label.y - 50, label.x + 50, label.y + 50),
                                f"GDS label {name} on {label.layer} is no LEF pin"))
    for name in sorted(set(labels) & set(cell.macro.pins)):
        lef, gds = use_class(cell.macro.pins[name].use), SUPPLY_USES.get(name, "SIGNAL")
        if lef != gds:
            found.append(Finding.at(PIN_SET, cell.name, box, f"pin {name} has USE {cell.macro.pins[name].use} in the LEF, "
                                    f"where the kit's naming makes it a {gds.lower()} pin"))
    return found


def obstructions(cell: LibraryCell) -> list[Finding]:
    found = []
    for layer, (drawing, _, _) in PIN_LAYERS.items():
        drawn = cell.gds.region(drawing)
        if drawn.is_empty():
            continue
        covered = cell.macro.obstructions.get(layer, db.Region()).dup()
        for pin in cell.macro.pins.values():
            covered += pin.shapes.get(layer, db.Region())
        for polygon in (drawn - covered).each():
            found.append(Finding.at(OBSTRUCTION, cell.name, polygon.bbox(),
                                    f"{um2(polygon.area())} um2 of drawn {layer} is neither pin nor OBS",
                                    um2(polygon.area()), 0.0))
    return found
