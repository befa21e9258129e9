import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
LINE = re.compile(r"^matched (\w+) (\w+): well (\d+\.\d+) um(?: vias((?: \d+)+))?$")

# group: kind ("mos" wants 3 um of well margin, "res" equal vias of 2 x 2 cuts at each end)
GROUPS = {
    "ptat": {"VA": "mos", "VB": "mos", "VP": "mos", "IPH": "mos", "IPL": "mos", "R1": "res", "Rp": "res"},
    "otp_cmp": {"pair": "mos", "loads": "mos", "Ron": "res", "Rth": "res", "diode": "mos", "bit0": "mos",
                "bit1": "mos", "bit2": "mos", "bit3": "mos", "bit4": "mos", "half": "mos"},
}


def parse(text):
    """{(cell, group): (well um, [vias] or None)} from the layout scripts' matching lines"""
    groups = {}
    for line in text.splitlines():
        if not line.startswith("matched "):
            continue
        found = LINE.match(line)
        if not found:
            raise ValueError(f"unparsed matching line: {line}")
        cell, group, well, vias = found.groups()
        groups[(cell, group)] = (float(well), [int(v) for v in vias.split()] if vias else None)
    return groups


def check(groups, cell, wanted):
    """faults of one cell's printout against its groups"""
    faults = []
    for group, kind in wanted.items():
        if (cell, group) not in groups:
            faults.append(f"{cell} {group}: not printed")
            continue
        well, vias = groups[(cell, group)]
        if kind == "mos" and well < 3.0:
            faults.append(f"{cell} {group}: {well} um from a well edge")
        if kind == "res" and (not vias or len(set(vias)) != 1 or vias[0] < 8):
            faults.append(f"{cell} {group}: vias {vias}")
    return faults


def test_parse_reads_both_forms():
    text = "drawn\nmatched ptat VA: well 11.40 um\nmatched ptat R1: well 18.90 um vias 8 8 8\n"
    assert parse(text) == {("ptat", "VA"): (11.4, None), ("ptat", "R1"): (18.9, [8, 8, 8])}


def test_parse_fails_on_a_garbled_line():
    with pytest.raises(ValueError):
        parse("matched ptat VA: well near um\n")


def test_check_catches_margin_vias_and_missing_groups():
    groups = {("c", "m"): (2.9, None), ("c", "r"): (9.0, [8, 4, 8])}
    faults = check(groups, "c", {"m": "mos", "r": "res", "x": "mos"})
    assert len(faults) == 3
    assert check({("c", "m"): (3.0, None), ("c", "r"): (0.0, [8, 8])}, "c", {"m": "mos", "r": "res"}) == []


def test_well_distance_known_answers():
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import shapes
    layout = shapes.new_layout()
    cell = layout.create_cell("t")
    shapes.rect(cell, "nwell", 0, 0, 10, 10)
    box = shapes.db.DBox
    assert shapes.well_distance(cell, box(2, 3, 4, 4)) == pytest.approx(2.0)
    assert shapes.well_distance(cell, box(13, 14, 14, 15)) == pytest.approx(5.0)
    assert shapes.well_distance(cell, box(-1, 2, 1, 3)) == pytest.approx(0.0)


def test_dac_groups_share_the_centre():
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import otp_cmp
    grid = otp_cmp.DAC_GRID
    places = {}
    for r, line in enumerate(grid):
        for c, kind in enumerate(line):
            places.setdefault(kind.upper(), []).append((r, c))
    sizes = {kind: len(cells) for kind, cells in places.items()}
    assert sizes == {"D": 8, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "H": 2, "X": 4}
    for kind, cells in places.items():
        assert 2 * sum(r for r, _ in cells) == (len(grid) - 1) * len(cells), kind
        assert 2 * sum(c for _, c in cells) == (len(grid[0]) - 1) * len(cells), kind


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_drawn_cell_matching(cell, tmp_path):
    done = subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", f"{cell}.py")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert check(parse(done.stdout), cell, GROUPS[cell]) == []


@pytest.mark.parametrize("cell", ["ptat", "clamp_amp", "otp_cmp"])
def test_drawn_cell_ports(cell):
    """every port of the schematic's subcircuit is labelled once in the drawn top cell, and nothing else"""
    done = subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", f"{cell}.py")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as f:
        head = next(line for line in f if line.lower().startswith(f".subckt {cell} "))
    ports = head.split()[2:]
    import klayout.db as db
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "gds", f"{cell}.gds"))
    top = layout.cell(cell)
    labels = [s.text_string for li in layout.layer_indexes() if layout.get_info(li).datatype == 5
              for s in top.shapes(li).each() if s.is_text()]
    assert sorted(labels) == sorted(ports)
