import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = "layout/check_rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def n_area(cell, layout, x, y, width=1.0):
    box(cell, layout, ACTIV, x, y, x + width, y + 1)


def write(tmp_path, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    draw(cell, layout)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return str(path)


def run(gds):
    result = subprocess.run([sys.executable, SCRIPT, gds], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: int(value) for name, value in figures.items()}


def lines(cell, layout, metal, width, space, run, other_width=None):
    """A wide line and a second line beside it, sharing a parallel run."""
    other_width = other_width if other_width is not None else width
    box(cell, layout, METAL[metal], 0, 0, run, width)
    box(cell, layout, METAL[metal], 0, width + space, run, width + space + other_width)


# latch-up distance

@pytest.mark.parametrize("distance, failing", [(19, False), (21, True), (25, True)])
def test_n_area_distance_to_tie(tmp_path, distance, failing):
    def draw(cell, layout):
        tie(cell, layout, 0, 0)
        n_area(cell, layout, 1 + distance, 0)
    code, figures = run(write(tmp_path, draw))
    assert code == 0
    assert (figures["lu_b_violations"] > 0) == failing


def test_far_end_of_long_area_fails(tmp_path):
    # the near end touches the tie's reach, the far end lies 25 um away
    def draw(cell, layout):
        tie(cell, layout, 0, 0)
        n_area(cell, layout, 5, 0, width=21)
    code, figures = run(write(tmp_path, draw))
    assert code == 0 and figures["lu_b_violations"] == 1


def test_area_inside_nwell_is_no_n_plus(tmp_path):
    def draw(cell, layout):
        tie(cell, layout, 0, 0)
        n_area(cell, layout, 40, 0)
        box(cell, layout, NWELL, 39, -1, 42, 2)
    code, figures = run(write(tmp_path, draw))
    assert code == 0 and figures["lu_b_violations"] == 0


def test_tie_without_contact_does_not_count(tmp_path):
    def draw(cell, layout):
        box(cell, layout, ACTIV, 0, 0, 1, 1)
        box(cell, layout, PSD, -0.1, -0.1, 1.1, 1.1)
        n_area(cell, layout, 5, 0)
    code, figures = run(write(tmp_path, draw))
    assert code == 0 and figures["lu_b_violations"] == 1


# wide-metal spacing

@pytest.mark.parametrize("metal, width, space, run_length, failing", [
    ("Metal1", 0.6, 0.20, 2.0, True),
    ("Metal1", 0.6, 0.23, 2.0, False),
    ("Metal1", 0.3, 0.20, 2.0, False),
    ("Metal1", 0.6, 0.20, 0.8, False),
    ("Metal3", 0.8, 0.22, 2.0, True),
    ("Metal3", 0.8, 0.25, 2.0, False),
    ("Metal3", 0.39, 0.22, 2.0, False),
    ("Metal5", 0.8, 0.22, 2.0, True),
    ("Metal2", 12.0, 0.4, 12.0, True),
    ("Metal2", 12.0, 0.7, 12.0, False),
    ("Metal2", 12.0, 0.4, 8.0, False),
    ("TopMetal2", 6.0, 4.0, 60.0, True),
    ("TopMetal2", 6.0, 5.2, 60.0, False),
    ("TopMetal2", 6.0, 4.0, 40.0, False),
])
def test_wide_metal_space(tmp_path, metal, width, space, run_length, failing):
    def draw(cell, layout):
        tie(cell, layout, -5, -5)
        lines(cell, layout, metal, width, space, run_length)
    code, figures = run(write(tmp_path, draw))
    assert code == 0
    assert (figures["wide_metal_violations"] > 0) == failing


def test_narrow_line_beside_wide_one_fails(tmp_path):
    def draw(cell, layout):
        tie(cell, layout, -5, -5)
        lines(cell, layout, "Metal4", 1.0, 0.22, 3.0, other_width=0.2)
    code, figures = run(write(tmp_path, draw))
    assert code == 0 and figures["wide_metal_violations"] > 0


def test_clean_layout_passes(tmp_path):
    def draw(cell, layout):
        tie(cell, layout, 0, 0)
        n_area(cell, layout, 15, 0)
        n_area(cell, layout, 0, 18)
        lines(cell, layout, "Metal1", 0.6, 0.23, 5.0)
        for metal in ["Metal2", "Metal3", "Metal4", "Metal5"]:
            lines(cell, layout, metal, 12.0, 0.65, 12.0)
        lines(cell, layout, "TopMetal2", 6.0, 5.1, 60.0)
    code, figures = run(write(tmp_path, draw))
    assert code == 0
    assert figures == {"lu_b_violations": 0, "wide_metal_violations": 0}


# inputs that can't be checked

def test_missing_gds_fails(tmp_path):
    code, figures = run(str(tmp_path / "absent.gds"))
    assert code != 0 and not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream at all")
    code, figures = run(str(path))
    assert code != 0 and not figures


def test_empty_layout_fails(tmp_path):
    code, figures = run(write(tmp_path, lambda cell, layout: None))
    assert code != 0 and not figures


def test_missing_layer_properties_fails(tmp_path):
    def draw(cell, layout):
        tie(cell, layout, 0, 0)
    result = subprocess.run([sys.executable, SCRIPT, write(tmp_path, draw), "--properties",
                             str(tmp_path / "none.lyp")], capture_output=True, text=True)
    assert result.returncode != 0 and "lu_b_violations" not in result.stdout


def test_netlist_must_hold_the_cell(tmp_path):
    def draw(cell, layout):
        tie(cell, layout, 0, 0)
    gds = write(tmp_path, draw)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    result = subprocess.run([sys.executable, SCRIPT, gds, "--netlist", str(netlist)], capture_output=True, text=True)
    assert result.returncode != 0 and "lu_b_violations" not in result.stdout
    netlist.write_text("* extracted\n.subckt top a b\n.ends\n")
    result = subprocess.run([sys.executable, SCRIPT, gds, "--netlist", str(netlist)], capture_output=True, text=True)
    assert result.returncode == 0 and "lu_b_violations = 0" in result.stdout
