"""Technology module: rules and tracks read from the kit"""

import pytest

from mesa_audit.tech import TechLefError, kit_tracks, read_tracks, rule
from mesa_audit.tech.tracks import Track, tech_lef_path


def test_tracks_from_the_kit():
    tracks = kit_tracks()
    print("tracks:", tracks["li1"], tracks["met1"])
    assert (tracks["li1"].direction, tracks["li1"].pitch, tracks["li1"].offset) == ("VERTICAL", 0.46, 0.23)
    assert (tracks["met1"].direction, tracks["met1"].pitch, tracks["met1"].offset) == ("HORIZONTAL", 0.34, 0.17)
    assert tracks["met1"].positions(2.4, 3.0) == [2.55, 2.89]


def test_missing_tech_lef(tmp_path):
    with pytest.raises(TechLefError, match="can't read the technology LEF"):
        read_tracks(tmp_path / "absent.tlef")


def test_garbled_tech_lef(tmp_path):
    path = tmp_path / "garbled.tlef"
    path.write_text("LAYER li1\n  TYPE ROUTING ;\n  PITCH banana ;\nEND li1\n")
    with pytest.raises(TechLefError, match="no DIRECTION, PITCH or OFFSET"):
        read_tracks(path)


def test_empty_tech_lef(tmp_path):
    path = tmp_path / "empty.tlef"
    path.write_text("")
    with pytest.raises(TechLefError, match="no routing layer"):
        read_tracks(path)


def test_unknown_kit_is_refused():
    with pytest.raises(TechLefError, match="unknown kit 'nokit'"):
        tech_lef_path("nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechLefError, match="PDK_ROOT is not set"):
        tech_lef_path("sky130A")


def test_pitch_pair_is_x_then_y(tmp_path):
    path = tmp_path / "pair.tlef"
    path.write_text("LAYER m\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n  PITCH 0.46 0.34 ;\n  OFFSET 0.23 0.17 ;\nEND m\n"
                    "LAYER v\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n  PITCH 0.46 0.34 ;\n  OFFSET 0.23 0.17 ;\nEND v\n")
    tracks = read_tracks(path)
    assert (tracks["m"].pitch, tracks["m"].offset) == (0.34, 0.17)
    assert (tracks["v"].pitch, tracks["v"].offset) == (0.46, 0.23)


def test_track_positions_include_both_ends():
    assert Track("li1", "VERTICAL", 0.46, 0.23).positions(0.23, 1.15) == [0.23, 0.69, 1.15]


def test_rules_by_kit_name():
    assert rule("nwell.2a") == 1.27
    assert rule("LU.2") == 15.0
    with pytest.raises(KeyError, match="no rule 'li.99'"):
        rule("li.99")
