"""Findings and the reports written from them"""

import json
from collections import Counter
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

DBU = 0.001  # um per database unit; every region of the audit is in nm


def um(value: int) -> float:
    """A length in nm as um."""
    return round(value * DBU, 4)


def um2(area: int) -> float:
    """An area in nm2 as um2."""
    return round(area * DBU * DBU, 6)


@dataclass(frozen=True)
class Rule:
    name: str
    family: str
    what: str
    limit: str
    source: str
    severity: str = "error"


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    box: tuple[float, float, float, float]  # um
    value: float | None
    limit: float | None
    message: str
    orientation: str = "R0"
    severity: str = "error"

    @classmethod
    def at(cls, rule: Rule, cell: str, box: db.Box, message: str, value=None, limit=None, orientation="R0"):
        """A finding of rule, with its box given in nm."""
        corners = tuple(round(coordinate * DBU, 4) for coordinate in (box.left, box.bottom, box.right, box.top))
        return cls(rule.name, cell, corners, value, limit, message, orientation, rule.severity)


def errors(findings: list[Finding]) -> list[Finding]:
    return [finding for finding in findings if finding.severity == "error"]


def write_jsonl(findings: list[Finding], path: Path) -> None:
    with path.open("w") as out:
        for finding in findings:
            out.write(json.dumps(asdict(finding)) + "\n")


def write_summary(library, families: list[str], rules: dict[str, Rule], findings: list[Finding], path: Path) -> None:
    by_rule = Counter(finding.rule for finding in findings)
    cells_by_rule = {name: len({finding.cell for finding in findings if finding.rule == name}) for name in by_rule}
    by_cell = Counter(finding.cell for finding in findings)
    checked = [rule for rule in rules.values() if rule.family in families]
    lines = [f"# Audit of {library.name}", "",
             f"{len(library.cells)} cells, families: {', '.join(families)}. "
             f"{len(errors(findings))} error findings in {len(by_cell)} cells.", "",
             "## Inputs", "",
             *[f"- GDS `{path}`" for path in library.gds_files],
             *[f"- LEF `{path}`" for path in library.lef_files],
             f"- row site `{library.row_site.name}`, {library.row_site.width * DBU:.3f} by {library.row_site.height * DBU:.3f} um",
             f"- rails: {', '.join(f'{rail.net} on {rail.layer} at y = {rail.y * DBU:.3f}, {rail.width * DBU:.3f} wide' for rail in library.rails) or 'none found'}",
             "", "## Findings per rule", "", "| Rule | Severity | Findings | Cells |", "| --- | --- | --- | --- |",
             *[f"| {rule.name} | {rule.severity} | {by_rule[rule.name]} | {cells_by_rule.get(rule.name, 0)} |" for rule in checked],
             "", "## Findings per cell", ""]
    if by_cell:
        lines += ["| Cell | " + " | ".join(rule.name for rule in checked) + " |",
                  "| --- |" + " --- |" * len(checked)]
        for cell in sorted(by_cell):
            counts = Counter(finding.rule for finding in findings if finding.cell == cell)
            lines.append(f"| {cell} | " + " | ".join(str(counts[rule.name]) for rule in checked) + " |")
    else:
        lines.append("No cell has a finding.")
    path.write_text("\n".join(lines) + "\n")


def write_markers(library_name: str, rules: dict[str, Rule], families: list[str], findings: list[Finding], path: Path) -> None:
    database = rdb.ReportDatabase(f"mesa-audit {library_name}")
    database.original_file = library_name
    categories = {rule.name: database.create_category(rule.name) for rule in rules.values() if rule.family in families}
    for name, category in categories.items():
        category.description = f"{rules[name].what} ({rules[name].limit})"
    cells = {}
    for finding in findings:
        if finding.cell not in cells:
            cells[finding.cell] = database.create_cell(finding.cell)
        item = database.create_item(cells[finding.cell].rdb_id(), categories[finding.rule].rdb_id())
        item.add_value(db.DBox(*finding.box))
        item.add_value(finding.message)
    database.save(str(path))


def read_counts(path: Path) -> Counter:
    """Findings per rule of a findings.jsonl file."""
    return Counter(json.loads(line)["rule"] for line in Path(path).read_text().splitlines() if line.strip())
