"""Audit runs: the committed hd report, crashes and libraries that can't be read as one"""

import re
from collections import Counter
from pathlib import Path

from audit_cells import TECH_LEF, refused, run, standard_cell, write_library

from mesa_audit.checks import FAMILIES, RULES
from mesa_audit.library import Library, Profile

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "audit_sky130_fd_sc_hd.rst"


def committed_counts(text: str) -> dict[str, int]:
    """Rule and finding count from the report's table of findings per rule."""
    table = text.split(".. list-table:: Findings per rule", 1)[1].split("\n\n", 2)[1]
    rows = re.findall(r"^   \* - ``([A-Z0-9_.]+)``\n     - (\d+)\n", table, re.M)
    return {rule: int(count) for rule, count in rows}


def test_hd_counts_match_the_committed_report():
    counts = committed_counts(REPORT.read_text())
    assert set(counts) == {rule.name for rule in RULES.values()}, "the report's table must list every rule once"

    # run both families on the kit's library
    library = Library(Profile.load(ROOT / "audit" / "sky130_fd_sc_hd.toml"))
    found = Counter(finding.rule for family in FAMILIES.values() for finding in family(library))
    print("hd findings per rule:", dict(found))
    assert {rule: found[rule] for rule in counts} == counts


def test_report_table_is_read_exactly():
    text = (".. list-table:: Findings per rule\n   :header-rows: 1\n\n   * - Rule\n     - Findings\n     - Cells\n"
            "   * - ``GRID.SITE``\n     - 0\n     - 0\n   * - ``LEF.SIZE``\n     - 12\n     - 3\n\nAfter the table.\n")
    assert committed_counts(text) == {"GRID.SITE": 0, "LEF.SIZE": 12}


def test_a_crash_is_no_list_of_findings(tmp_path, monkeypatch, capsys):
    def broken(library):
        raise ZeroDivisionError("planted in the test")

    monkeypatch.setitem(FAMILIES, "grid", broken)
    library = write_library(tmp_path, standard_cell())
    status = run(library, tmp_path / "out")
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip().splitlines()[-1]}")
    assert status == 3
    assert "the audit itself failed" in error


def test_cell_in_two_gds_files(tmp_path, capsys):
    folder = tmp_path / "library"
    library = write_library(folder, standard_cell("cell"))
    (folder / "copy.gds").write_bytes((folder / "cell.gds").read_bytes())
    assert "cell cell is in both" in refused(capsys, library, tmp_path / "out")


def test_lef_of_comments_only(tmp_path, capsys):
    comments = tmp_path / "comments.lef"
    comments.write_text("# a LEF file that defines nothing\n")
    folder = tmp_path / "library"
    write_library(folder, standard_cell())
    library = write_library(folder, standard_cell(), lef=[str(folder / "cells.lef"), str(comments)])
    assert "defines no SITE and no MACRO" in refused(capsys, library, tmp_path / "out")


def test_rails_are_counted_over_macros_with_a_size(tmp_path):
    sized = standard_cell("sized")
    unsized = [standard_cell(f"unsized_{index}") for index in range(2)]
    for cell in unsized:
        cell.size = None
        cell.pins.pop("VGND")
        cell.pins.pop("VPWR")
    rails = Library(Profile.load(write_library(tmp_path, sized, *unsized))).rails
    print("rails:", rails)
    assert [(rail.net, rail.y) for rail in rails] == [("VGND", 0), ("VPWR", 2720)]


def test_tech_lef_of_a_kit_that_is_not_here(tmp_path, capsys):
    library = write_library(tmp_path, standard_cell(), tech_lef=TECH_LEF.replace("sky130A", "nokit"))
    error = refused(capsys, library, tmp_path / "out")
    assert "no file matches" in error and "nokit" in error
