"""LEF against GDS family: size, pin shapes, pin set and obstructions"""

from collections import defaultdict

import klayout.db as db

from ..library import Library, LibraryCell
from ..report import Finding, Rule, um, um2
from ..tech import CUTS, LAYER, PIN_LAYERS, SUPPLY_USES

SIZE = Rule("LEF.SIZE", "lef", "LEF SIZE equals the cell boundary", "0 um difference", "LEF SIZE")
PIN_SHAPE = Rule("LEF.PIN_SHAPE", "lef", "Every LEF pin shape lies inside drawn metal of its layer on the net that "
                 "carries the pin's label", "0 um2 outside", "LEF PIN PORT and the GDS labels")
PIN_SET = Rule("LEF.PIN_SET", "lef", "The LEF pins and the labelled pins of the GDS are one set, with the same use",
               "same names and use", "LEF PIN USE and the GDS labels")
OBSTRUCTION = Rule("LEF.OBSTRUCTION", "lef", "All drawn routing-layer metal that is no pin lies under an OBS of its "
                   "layer", "0 um2 uncovered", "LEF OBS")
RULES = [SIZE, PIN_SHAPE, PIN_SET, OBSTRUCTION]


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


def nets(cell: LibraryCell, names, devices: bool = False) -> dict[str, dict[str, db.Region]]:
    """Drawn conductors of each labelled net, by layer, joined through mcon and the vias, and through licon to
    poly, diffusion and taps when devices is set."""
    gds = cell.gds
    drawn = {layer: gds.region(PIN_LAYERS[layer][0]) for layer in PIN_LAYERS}
    links = [(gds.region(layer), below, above) for layer, below, above in CUTS.values()]
    if devices:
        poly = gds.region(LAYER.POLY)
        drawn |= {"poly": poly, "diff": gds.region(LAYER.DIFF) - poly, "tap": gds.region(LAYER.TAP)}
        links += [(gds.region(LAYER.LICON1), lower, "li1") for lower in ("poly", "diff", "tap")]
    links = [link for link in links if not link[0].is_empty()]

    labels = defaultdict(lambda: defaultdict(db.Texts))
    for label in gds.labels:
        if label.layer in PIN_LAYERS and label.text in names:
            labels[label.text][label.layer].insert(db.Text(label.text, label.x, label.y))
    found = {}
    for name, texts in labels.items():
        net = {layer: drawn[layer].interacting(texts[layer]) if layer in texts else db.Region() for layer in drawn}
        grown = True
        while grown:
            grown = False
            for cut, below, above in links:
                for near, far in ((below, above), (above, below)):
                    joined = drawn[far].interacting(cut.interacting(net[near])) | net[far]
                    if joined.area() > net[far].area():
                        net[far] = joined
                        grown = True
        found[name] = net
    return found


def outside(cell: LibraryCell, labelled: dict, names) -> list[tuple[str, str, db.Region, bool]]:
    """(pin, layer, part outside its net, whether the net has metal there) for each LEF pin shape of names."""
    found = []
    for pin in (cell.macro.pins[name] for name in sorted(names)):
        for layer, region in sorted(pin.shapes.items()):
            if layer not in PIN_LAYERS:
                continue
            metal = labelled.get(pin.name, {}).get(layer, db.Region())
            for polygon in region.each():
                part = db.Region(polygon) - metal
                if not part.is_empty():
                    found.append((pin.name, layer, part, not metal.is_empty()))
    return found


def pin_shapes(cell: LibraryCell) -> list[Finding]:
    """Nets are first followed through metal alone; a pin with a shape outside is followed through its devices too."""
    missed = outside(cell, nets(cell, set(cell.macro.pins)), cell.macro.pins)
    if missed:
        names = {pin for pin, *_ in missed}
        missed = outside(cell, nets(cell, names, devices=True), names)
    found = []
    for pin, layer, part, reached in missed:
        empty = "" if reached else f", which has no {layer}"
        found.append(Finding.at(PIN_SHAPE, cell.name, part.bbox(), f"pin {pin}: {um2(part.area())} um2 of its {layer} "
                                f"shape lies outside the drawn {layer} of its labelled net{empty}", um2(part.area()), 0.0))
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
