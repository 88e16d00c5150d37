import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "shifter_layout"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def draw(cell, out, cdl=None, kit=True):
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "shifters.py"), "-rd", f"cell={cell}", "-rd", f"out={out}"]
    if cdl is not None:
        command += ["-rd", f"cdl={cdl}"]
    # the kit's PCell library uses fixed file names in the temporary folder, so each run gets its own
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(Path(out).parent))
    if not kit:
        del environment["KLAYOUT_PATH"]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


def schematic(tmp_path, cell, replace=None):
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    if replace:
        old, new = replace
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"{cell}.cdl"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", ["LSUP_TSCC", "LSUP_TSCC_CL", "LSDN"])
def test_cell_is_drawn_with_its_pins_on_the_site(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    result = draw(cell, out)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == cell
    boundary = top.bbox_per_layer(layout.layer(189, 0))
    assert boundary.bottom == 0 and boundary.top == 10080 and boundary.width() % 480 == 0
    labels = {shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()}
    ports = re.search(r"\.SUBCKT \S+ (.*)", (ROOT / "cells" / cell / f"{cell}.cdl").read_text()).group(1).split()
    assert labels == set(ports)
    assert len(list(layout.each_cell())) == 1

    # every signal pin holds a Via1 landing at its label, which is on the pin grid
    metal = db.Region(top.shapes(layout.layer(8, 0))).merged()
    long, short = 290, 210
    for shape in top.shapes(layout.layer(8, 25)).each():
        if not shape.is_text() or shape.text_string in ("VDD", "VDDH", "VSS"):
            continue
        x, y = shape.text.x, shape.text.y
        assert x % 480 == 0 and y % 420 == 0, shape.text_string
        landings = [db.Box(x - w // 2, y - h // 2, x + w // 2, y + h // 2) for w, h in ((long, short), (short, long))]
        assert any((db.Region(box) - metal).is_empty() for box in landings), shape.text_string

    # an up-shifter's input wire runs down the Metal2 track through its pin's grid point
    if cell.startswith("LSUP_TSCC"):
        a = [shape.text for shape in top.shapes(layout.layer(8, 25)).each() if shape.is_text() and shape.text_string == "A"][0]
        wire = db.Region(db.Box(a.x - 100, a.y - 4000, a.x + 100, a.y))
        assert (wire - db.Region(top.shapes(layout.layer(10, 0)))).is_empty()


def drawn(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {shape.text_string: (shape.text.x, shape.text.y) for shape in top.shapes(layout.layer(8, 25)).each()
              if shape.is_text() and shape.text_string in ("A", "Y")}
    metal = {layer: db.Region(top.shapes(layout.layer(layer, 0))) for layer in (8, 10)}
    return labels, metal


def test_clamped_shifter_is_lsup_tscc_moved_by_whole_sites(tmp_path):
    for cell in ("LSUP_TSCC", "LSUP_TSCC_CL"):
        result = draw(cell, tmp_path / f"{cell}.gds")
        assert result.returncode == 0, result.stdout + result.stderr
    (plain, plain_metal), (clamped, clamped_metal) = drawn(tmp_path / "LSUP_TSCC.gds"), drawn(tmp_path / "LSUP_TSCC_CL.gds")
    move = clamped["A"][0] - plain["A"][0]
    assert move > 0 and move % 480 == 0
    assert all(clamped[pin] == (plain[pin][0] + move, plain[pin][1]) for pin in ("A", "Y"))

    # the shifter's wiring round each pin is LSUP_TSCC's, moved with the pin
    for pin in ("A", "Y"):
        x, y = plain[pin]
        window = db.Region(db.Box(x - 1000, y - 1500, x + 1000, y + 1500))
        for layer in (8, 10):
            assert ((plain_metal[layer] & window).moved(move, 0) ^ (clamped_metal[layer] & window.moved(move, 0))).is_empty()


# A finger just past each band's limit, and schematics the script cannot draw
@pytest.mark.parametrize("cell, old, new, message", [
    ("LSUP_TSCC", "MN1 N1 AN VSS VSS sg13_hv_nmos m=1 w=2.4u l=450n ng=4",
     "MN1 N1 AN VSS VSS sg13_hv_nmos m=1 w=2.44u l=450n ng=4", "610 nm fingers; the band holds at most 600 nm"),
    ("LSUP_TSCC", "MP1 N1 N2 VDDH VDDH sg13_hv_pmos m=1 w=300n",
     "MP1 N1 N2 VDDH VDDH sg13_hv_pmos m=1 w=510n", "510 nm fingers; the band holds at most 500 nm"),
    ("LSUP_TSCC", "MN0 AN A VSS VSS sg13_lv_nmos m=1 w=620n",
     "MN0 AN A VSS VSS sg13_lv_nmos m=1 w=630n", "630 nm fingers; the band holds at most 620 nm"),
    ("LSUP_TSCC", "MN1 N1 AN VSS VSS sg13_hv_nmos m=1 w=2.4u l=450n ng=4",
     "MN1 N1 AN VSS VSS sg13_hv_nmos m=1 w=1.5u l=450n ng=3", "one finger or an even number"),
    ("LSUP_TSCC", "MN3 YN N1 VSS VSS sg13_hv_nmos m=1", "MN3 YN N1 VSS VSS sg13_hv_nmos m=2", "draw fingers with ng"),
    ("LSUP_TSCC", "MN3 YN N1 VSS VSS sg13_hv_nmos", "MN3 YN N1 VSS VSS nokit_nmos", "which no PCell here draws"),
    ("LSUP_TSCC_CL", "MND DET VDD VSS VSS sg13_hv_nmos m=1 w=1u l=450n ng=2",
     "MND DET VDD VSS VSS sg13_hv_nmos m=1 w=1u l=450n ng=1", "MND is drawn with 2 fingers"),
    ("LSUP_TSCC_CL", "MNC N1 DET VSS VSS sg13_hv_nmos m=1 w=600n",
     "MNC N1 DET VSS VSS sg13_hv_nmos m=1 w=610n", "610 nm fingers; the band holds at most 600 nm"),
    ("LSUP_TSCC_CL", "MPD DET VDD VDDH VDDH sg13_hv_pmos m=1 w=300n",
     "MPD DET VDD VDDH VDDH sg13_hv_pmos m=1 w=510n", "510 nm fingers; the band holds at most 500 nm"),
    ("LSUP_TSCC_CL", "MNC N1 DET VSS VSS sg13_hv_nmos", "* MNC N1 DET VSS VSS sg13_hv_nmos", "the clamp needs a device MNC"),
    ("LSDN", "MP1 AN A VDD VDD sg13_hv_pmos m=1 w=1.66u l=400n ng=2",
     "MP1 AN A VDD VDD sg13_hv_pmos m=1 w=1.68u l=400n ng=2", "one or two fingers, each fitting the band"),
])
def test_schematic_past_a_limit_fails(tmp_path, cell, old, new, message):
    result = draw(cell, tmp_path / "out.gds", schematic(tmp_path, cell, (old, new)))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_missing_schematic_fails(tmp_path):
    result = draw("LSDN", tmp_path / "out.gds", tmp_path / "absent.cdl")
    assert result.returncode != 0
    assert "absent.cdl" in result.stdout + result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_garbled_size_fails(tmp_path):
    cdl = schematic(tmp_path, "LSDN", ("MN1 AN A VSS VSS sg13_hv_nmos m=1 w=300n", "MN1 AN A VSS VSS sg13_hv_nmos m=1 w=wide"))
    result = draw("LSDN", tmp_path / "out.gds", cdl)
    assert result.returncode != 0
    assert "not a number" in result.stdout + result.stderr
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("cell, kit, message", [
    ("LSDN", False, "PCell nmosHV did not load; set KLAYOUT_PATH and technology sg13g2"),
    ("C2", True, "no drawing for cell C2; this script draws LSUP_TSCC, LSUP_TSCC_CL, LSDN"),
])
def test_missing_pcells_or_drawing_fails(tmp_path, cell, kit, message):
    result = draw(cell, tmp_path / "out.gds", kit=kit)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "out.gds").exists()
