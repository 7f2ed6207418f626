"""The block's tap script (block/tap_lib.tcl), run in OpenROAD on row pairs of this test's own.

Every site of every row pair is measured against the kit's rules LU.2 and LU.3: each of its points
lies within 15 um of the centre of a tap contact. The kit's Magic deck makes the same measure by
growing each 0.17 um tap contact by 14.915 um. A pair of rows is one n-well band between two
p-well bands, all tapped by the same double-height tap, so only the taps of the same pair count, and
the distances across the pair's 5.44 um height stay well under 15 um: the measure is along the row.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import region
from mesa_audit.tech import LAYER, layer_tuple

ROOT = Path(__file__).resolve().parent.parent
TAP_LIB = ROOT / "block" / "tap_lib.tcl"
TAP_FILE = ROOT / "cells" / "tap.toml"
SITE = 0.46
PAIR = 5.44
REACH = 15.0  # LU.2 and LU.3, from the centre of a tap contact
UNITS = 1000


def tech_lef() -> Path:
    """The sky130hd platform's technology LEF; FLOW_HOME must name OpenROAD-flow-scripts, as for make block."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise FileNotFoundError("FLOW_HOME is not set; it must name OpenROAD-flow-scripts")
    path = Path(flow) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
    if not path.is_file():
        raise FileNotFoundError(f"no sky130hd technology LEF at {path}")
    return path


def contact_offsets(built) -> list[float]:
    """x of the centres of the tap cell's contacts on tap diffusion, from the cell's own layout."""
    layout = built["mesa_clk__tap_1"]
    contacts = region(layout, layer_tuple(LAYER.LICON1)) & region(layout, layer_tuple(LAYER.TAP))
    centres = sorted({box.center().x * layout.dbu for box in (polygon.bbox() for polygon in contacts.each())})
    if not centres:
        raise ValueError("the tap cell has no contact on tap diffusion")
    return centres


# The measurement

def unreached(rows: list[dict], taps: list[tuple[str, float]], offsets: list[float]) -> list[str]:
    """Sites that some point of lies farther than REACH from every tap contact of its own row pair.

    rows: {"name", "x0", "sites", "free"}, where free lists the (first, end) site spans that hold cells,
    taps: (row name, x of the tap's origin) in um. Sites under a blockage are not measured.
    """
    found = []
    for row in rows:
        contacts = [x + offset for name, x in taps if name == row["name"] for offset in offsets]
        for first, end in row["free"]:
            for site in range(first, end):
                left = row["x0"] + site * SITE
                right = left + SITE
                worst = min((max(abs(left - c), abs(right - c)) for c in contacts), default=float("inf"))
                if worst > REACH + 1e-9:
                    found.append(f"{row['name']} site {site}: {worst:.3f} um from the nearest tap contact")
    return found


# Running the tap script

def def_text(rows: list[dict], blockages: list[tuple], placed: list[tuple]) -> str:
    """A DEF with unithd row pairs and mesa_clk_site rows over them, hard blockages and fixed cells."""
    width = max(row["x0"] + row["sites"] * SITE for row in rows) + 10
    height = len(rows) * PAIR + 20
    lines = ["VERSION 5.8 ;", "DIVIDERCHAR \"/\" ;", "BUSBITCHARS \"[]\" ;", "DESIGN taps ;",
             f"UNITS DISTANCE MICRONS {UNITS} ;", f"DIEAREA ( 0 0 ) ( {round(width * UNITS)} {round(height * UNITS)} ) ;"]
    for index, row in enumerate(rows):
        x, y = round(row["x0"] * UNITS), round((10 + index * PAIR) * UNITS)
        orient = "N" if index % 2 == 0 else "FS"
        lines.append(f"ROW {row['name']} mesa_clk_site {x} {y} {orient} DO {row['sites']} BY 1 STEP 460 0 ;")
        lines.append(f"ROW {row['name']}_a unithd {x} {y} N DO {row['sites']} BY 1 STEP 460 0 ;")
        lines.append(f"ROW {row['name']}_b unithd {x} {y + 2720} FS DO {row['sites']} BY 1 STEP 460 0 ;")
    if placed:
        lines.append(f"COMPONENTS {len(placed)} ;")
        for name, master, row_index, site in placed:
            row = rows[row_index]
            x = round((row["x0"] + site * SITE) * UNITS)
            y = round((10 + row_index * PAIR) * UNITS)
            lines.append(f"- {name} {master} + FIXED ( {x} {y} ) N ;")
        lines.append("END COMPONENTS")
    if blockages:
        lines.append(f"BLOCKAGES {len(blockages)} ;")
        for row_index, first, end in blockages:
            row = rows[row_index]
            x0, x1 = (round((row["x0"] + site * SITE) * UNITS) for site in (first, end))
            y0 = round((10 + row_index * PAIR) * UNITS)
            lines.append(f"- PLACEMENT RECT ( {x0} {y0} ) ( {x1} {y0 + round(PAIR * UNITS)} ) ;")
        lines.append("END BLOCKAGES")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def run_taps(tmp_path: Path, rows: list[dict], blockages=(), placed=(), tap_file: Path = TAP_FILE):
    """Runs mesa_tap::place in OpenROAD; returns (exit status, output, [(row, x of origin in um)])."""
    openroad = shutil.which("openroad")
    if not openroad:
        raise FileNotFoundError("openroad is not on PATH")
    (tmp_path / "taps.def").write_text(def_text(rows, list(blockages), list(placed)))
    script = tmp_path / "run.tcl"
    lefs = [tech_lef(), ROOT / "cells/lef/mesa_clk_site.lef", ROOT / "cells/lef/mesa_clk__tap_1.lef",
            ROOT / "cells/lef/mesa_clk__mux2_1.lef"]
    script.write_text("\n".join([*(f"read_lef {path}" for path in lefs), f"read_def {tmp_path / 'taps.def'}",
                                 f"source {TAP_LIB}", f"mesa_tap::place [ord::get_db_block] {tap_file}",
                                 "foreach inst [[ord::get_db_block] getInsts] {",
                                 "  if {[[$inst getMaster] getName] eq \"mesa_clk__tap_1\"} {",
                                 "    puts \"TAP [$inst getName] [lindex [$inst getLocation] 0] [$inst getOrient]\"",
                                 "  }", "}", ""]))
    done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    taps = []
    for line in done.stdout.splitlines():
        if match := re.fullmatch(r"TAP mesa_tap_(\S+)_(\d+) (\d+) (\S+)", line.strip()):
            taps.append((match[1], int(match[3]) / UNITS))
    return done.returncode, done.stdout + done.stderr, taps


def row(name: str, sites: int, free=None, x0: float = 4.6) -> dict:
    return {"name": name, "x0": x0, "sites": sites, "free": free or [(0, sites)]}


# Tests

def test_pitch_is_sixty_sites_of_the_declared_28_um(tmp_path):
    status, output, taps = run_taps(tmp_path, [row("R", 300)])
    assert status == 0, output
    assert "at most 60 sites apart" in output
    xs = sorted(x for _, x in taps)
    assert all(round((b - a) / SITE) <= 60 for a, b in zip(xs, xs[1:]))


@pytest.mark.parametrize("sites", [1, 2, 30, 31, 59, 60, 61, 62, 91, 121, 130, 300])
def test_every_site_of_a_row_pair_reaches_a_tap(tmp_path, built, sites):
    rows = [row("R", sites)]
    status, output, taps = run_taps(tmp_path, rows)
    assert status == 0, output
    assert taps, output
    assert unreached(rows, taps, contact_offsets(built)) == []


def test_several_pairs_and_one_split_by_a_blockage(tmp_path, built):
    rows = [row("A", 130), row("B", 200, free=[(0, 80), (100, 200)]), row("C", 75), row("D", 130)]
    status, output, taps = run_taps(tmp_path, rows, blockages=[(1, 80, 100)])
    assert status == 0, output
    assert unreached(rows, taps, contact_offsets(built)) == []
    # No tap under the blockage, and a tap within half a pitch of each end that the blockage makes.
    b = sorted(round((x - 4.6) / SITE) for name, x in taps if name == "B")
    assert not [site for site in b if 80 <= site < 100]
    assert max(site for site in b if site < 80) >= 80 - 1 - 30
    assert min(site for site in b if site >= 100) <= 100 + 30
    # Each pair of rows has its own taps: the tap rows were placed in all four.
    assert {name for name, _ in taps} == {"A", "B", "C", "D"}


def test_taps_stand_against_a_cell_placed_before_them(tmp_path, built):
    # The block's case: the 64-column mux fixed in a 130-site pair, wider than the 59-site gap between taps.
    rows = [row("M", 130)]
    status, output, taps = run_taps(tmp_path, rows, placed=[("u_mux", "mesa_clk__mux2_1", 0, 35)])
    assert status == 0, output
    sites = sorted(round((x - 4.6) / SITE) for _, x in taps)
    assert 34 in sites and 99 in sites, sites
    assert not [site for site in sites if 35 <= site < 99]
    assert unreached(rows, taps, contact_offsets(built)) == []


def test_a_placed_cell_with_no_room_for_a_tap_beside_it_is_refused(tmp_path):
    # The mux at the row's start leaves its left side with no tap, and its diffusion there 27 um from one.
    status, output, taps = run_taps(tmp_path, [row("M", 130)], placed=[("u_mux", "mesa_clk__mux2_1", 0, 0)])
    assert status != 0
    assert "a gap of 0 sites beside a placed instance is too narrow for a tap" in output


def test_tap_origins_are_on_whole_sites(tmp_path):
    status, output, taps = run_taps(tmp_path, [row("A", 90), row("B", 90)])
    assert status == 0, output
    for _, x in taps:
        assert abs((x - 4.6) / SITE - round((x - 4.6) / SITE)) < 1e-6


# The measurement's own cases: a tap just inside and just past the reach of the row end

def hand_row(built, first_tap_x: float) -> list[str]:
    """A 40-site pair from x = 0 with one tap whose origin is first_tap_x, measured from the row end at 0."""
    return unreached([row("H", 40, x0=0.0, free=[(0, 1)])], [("H", first_tap_x)], contact_offsets(built))


def test_measure_passes_a_contact_at_15_um_from_the_row_end(built):
    offset = contact_offsets(built)[0]
    assert hand_row(built, 15.0 - offset) == []


def test_measure_fails_a_contact_5_nm_past_15_um_from_the_row_end(built):
    offset = contact_offsets(built)[0]
    assert len(hand_row(built, 15.005 - offset)) == 1


def test_measure_fails_a_row_end_left_as_the_reviewed_script_left_it(built):
    # Design review finding 17: taps at 27.5 and 55.5 um in a 60 um row left the row end 27 um from a tap.
    rows = [row("H", 130, x0=0.0)]
    assert unreached(rows, [("H", 27.6), ("H", 55.2)], contact_offsets(built))


@pytest.mark.xfail(strict=True, reason="listed miss: the issue expects a first tap at 14.5 um from the row end to "
                   "fail, but its contact centre is then 14.73 um from the end, inside LU.2's 15 um")
def test_measure_fails_a_first_tap_at_14_5_um_from_the_row_end(built):
    assert hand_row(built, 14.5)


def test_measure_picks_the_nearer_tap_in_either_order(built):
    offsets = contact_offsets(built)
    rows = [row("H", 150, x0=0.0)]
    near, far = ("H", 14.0), ("H", 40.0)
    # The sites past 15 um beyond the far tap's contact, and only they, are found in either order.
    expected = [site for site in range(150) if (site + 1) * SITE > 40.0 + offsets[0] + REACH + 1e-9]
    for taps in ([near, far], [far, near]):
        assert [int(line.split()[2].rstrip(":")) for line in unreached(rows, taps, offsets)] == expected


def test_measure_fails_a_row_with_no_tap(built):
    assert len(unreached([row("H", 3)], [], contact_offsets(built))) == 3


# The tap file

@pytest.mark.parametrize("text, says", [
    ("cell = \"mesa_clk__tap_1\"\n", "pitch_um is not given"),
    ("pitch_um = 28.0\n", "cell is not given"),
    ("cell = \"mesa_clk__tap_1\"\npitch_um = 28 um\n", "line 2: cannot read"),
    ("cell = \"mesa_clk__tap_1\"\npitch_um = 28.0\npitch_um = 29.0\n", "pitch_um is given twice"),
    ("cell = mesa_clk__tap_1\npitch_um = 28.0\n", "line 1: cannot read"),
    ("cell = \"mesa_clk__tap_1\"\npitch_um = 0\n", "pitch_um must be greater than 0"),
    ("cell = \"nokit__tap_1\"\npitch_um = 28.0\n", "tap cell nokit__tap_1 is in no library"),
    ("", "cell is not given"),
])
def test_a_garbled_tap_file_fails_with_a_clear_message(tmp_path, text, says):
    path = tmp_path / "tap.toml"
    path.write_text(text)
    status, output, taps = run_taps(tmp_path, [row("R", 130)], tap_file=path)
    assert status != 0
    assert says in output
    assert taps == []


def test_a_missing_tap_file_fails_with_a_clear_message(tmp_path):
    status, output, taps = run_taps(tmp_path, [row("R", 130)], tap_file=tmp_path / "none.toml")
    assert status != 0
    assert "no such readable file" in output
    assert taps == []


def test_the_tap_file_declares_the_library_tap_cell():
    import tomllib

    declared = tomllib.loads(TAP_FILE.read_text())
    assert declared == {"cell": "mesa_clk__tap_1", "pitch_um": 28.0}
    signoff = tomllib.loads((ROOT / "signoff" / "mesa_clk.toml").read_text())
    assert signoff["library"]["tap"] == declared["cell"]
