"""Strawman of the template's bands with SG13_dev PCells, for the kit's DRC.

Run in KLayout's own Python, where the PCells load:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/strawman.py -rd out=FILE.gds
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "layout"))

from tech import template as t  # noqa: E402
from ubex.draw import Canvas, db  # noqa: E402
import tap  # noqa: E402

WIDTH = 18 * t.SITE_WIDTH


def device(layout, canvas, kind, params, x, y):
    """A PCell placed with its Activ's lower left corner at (x, y)."""
    pcell = layout.create_cell(kind, "SG13_dev", params)
    if pcell is None:
        raise RuntimeError(f"PCell {kind} did not load; set KLAYOUT_PATH and technology sg13g2")
    activ = pcell.bbox_per_layer(layout.layer(1, 0))
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x - activ.left, y - activ.bottom)))
    return pcell


def ring(canvas, outer, inner, layer):
    region = db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))
    canvas.cell.shapes(canvas.index[layer]).insert(region)


def draw(layout):
    c = Canvas(layout, "STRAWMAN")
    half = t.RAIL_WIDTH // 2
    c.pin("Metal1", "VSS", 0, -half, WIDTH, half)
    c.pin("Metal1", "VDD", 0, t.HEIGHT - half, WIDTH, t.HEIGHT + half)

    # NMOS BAND
    nmos_w = t.HV_NMOS_ACTIV[1] - t.HV_NMOS_ACTIV[0]
    device(layout, c, "nmosHV", {"w": f"{nmos_w / 1000}u", "l": "0.45u", "ng": "1"}, 1500, t.HV_NMOS_ACTIV[0])
    device(layout, c, "nmos", {"w": f"{nmos_w / 1000}u", "l": "0.13u", "ng": "1"}, 3400, t.HV_NMOS_ACTIV[0])

    # HV ISLAND AND ITS P+ GUARD RING
    ix0, ix1 = t.ISLAND_SIDE, WIDTH - t.ISLAND_SIDE
    c.box("NWell", ix0, t.ISLAND[0], ix1, t.ISLAND[1])
    outer = (ix0 - 540, t.GUARD_LOW[0], ix1 + 540, t.GUARD_HIGH[1])
    inner = (ix0 - 240, t.GUARD_LOW[1], ix1 + 240, t.GUARD_HIGH[0])
    ring(c, outer, inner, "Activ")
    ring(c, (outer[0] - 30, outer[1] - 30, outer[2] + 30, outer[3] + 30),
         (inner[0] + 30, inner[1] + 30, inner[2] - 30, inner[3] - 30), "pSD")
    ring(c, outer, inner, "Metal1")
    for y0, y1 in (t.GUARD_LOW, t.GUARD_HIGH):
        c.contacts(ix0, y0 + 70, ix1, y1 - 70)
    c.box("Metal1", outer[0], 0, outer[0] + 300, outer[1] + 10)

    pmos_w = t.ISLAND_PMOS[1] - t.ISLAND_PMOS[0]
    device(layout, c, "pmosHV", {"w": f"{2 * pmos_w / 1000}u", "l": "0.4u", "ng": "2"}, 2400, t.ISLAND_PMOS[0])
    tie0, tie1 = t.ISLAND_TIE
    c.box("Activ", ix0 + 240, tie0, ix1 - 240, tie1)
    c.contacts(ix0 + 310, tie0 + 70, ix1 - 310, tie1 - 70)
    c.box("Metal1", ix0 + 240, tie0, ix1 - 240, tie1)
    via_x = WIDTH // 2 - 95
    c.box("Via1", via_x, tie0 + 55, via_x + 190, tie0 + 245)
    c.pin("Metal2", "VDDH", via_x - 50, t.VDDH_PIN_Y[0], via_x + 240, t.VDDH_PIN_Y[1])

    # LV NWELL BAND
    c.box("NWell", 0, t.Y_NW, WIDTH, t.HEIGHT)
    c.box("pSD", 0, t.PSD_BAND[0], WIDTH, t.PSD_BAND[1])
    device(layout, c, "pmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}, 1400, t.LV_PMOS_LOW)
    hv_w = t.HV_PMOS_LV_BAND[1] - t.HV_PMOS_LV_BAND[0]
    device(layout, c, "pmosHV", {"w": f"{hv_w / 1000}u", "l": "0.4u", "ng": "1"}, 3300, t.HV_PMOS_LV_BAND[0])
    c.boundary(WIDTH, t.HEIGHT)
    return c


def rows(layout, strawman, tap_cell):
    """Three rows, the outer two flipped across VSS and VDD, and strawmen side by side in both flips."""
    top = Canvas(layout, "STRAWMAN_ROWS")
    row = [(tap_cell, False), (strawman, False), (strawman, True), (tap_cell, False)]
    for y, mirror in ((0, False), (0, True), (2 * t.HEIGHT, True)):
        x = 0
        for child, turn in row:
            width = child.bbox_per_layer(layout.layer(189, 0)).width()
            rot = db.Trans.M90 if turn else db.Trans.R0
            trans = db.Trans(rot, x + (width if turn else 0), 0)
            if mirror:
                trans = db.Trans(db.Trans.M0, 0, y) * trans
            top.cell.insert(db.CellInstArray(child.cell_index(), trans))
            x += width
    return top


layout = db.Layout()
layout.dbu = t.DBU_UM
layout.technology_name = "sg13g2"
tap_canvas = tap.draw(layout)
strawman = draw(layout)
rows(layout, strawman.cell, tap_canvas.cell)
layout.write(out)  # noqa: F821  (set by -rd out=...)
