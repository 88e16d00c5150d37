"""C2: static Muller C-element, drawn with klayout.db from cells/C2/C2.cdl."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tech import template as t  # noqa: E402
from ubex import draw  # noqa: E402
from ubex.draw import Canvas, db  # noqa: E402

WIDTH = 8 * t.SITE_WIDTH

# Both rows share one gate order, so each gate is a single poly column from the PMOS down to
# the NMOS. Diffusions left to right: sp2/sn2, rail, sp2/sn2, n, sp1/sn1, rail, Y.
GATES = ["B", "A", "Y", "A", "B", "n"]
CONTACTED = [True, True, True, True, False, True, True]
NMOS_W = [420, 420, 420, 740, 740, 740]      # MN5 MN4 MN3 MN1 MN2 MN6
PMOS_W = [640, 640, 640, 1120, 1120, 1120]   # MP5 MP4 MP3 MP1 MP2 MP6
SIDE_NODE = (0, 2)           # sp2 and sn2, joined by a strap
RAILS = (1, 5)
NODE_N = 3
OUTPUT = 6
Y_GATE = GATES.index("Y")
N_GATE = GATES.index("n")
A_GATES = [i for i, gate in enumerate(GATES) if gate == "A"]
B_GATES = [i for i, gate in enumerate(GATES) if gate == "B"]

LINE = 160                   # Metal1 wiring width
Y_LINE = 240                 # wide enough for a Via1 landing
PIN = 260                    # A and B pin strips


def draw_cell(layout, name="C2"):
    c = Canvas(layout, name)
    width, height = WIDTH, t.HEIGHT
    space = draw.METAL1_SPACE

    # ROWS
    length = sum(draw.DIFFUSION[(flag, i in (0, len(GATES)))] for i, flag in enumerate(CONTACTED))
    length += len(GATES) * draw.GATE_LENGTH
    x0 = (width - length) // 2
    p_bottom = t.LV_PMOS_LOW
    pmos = c.chain(x0, p_bottom, PMOS_W, CONTACTED, align="bottom")

    # Wiring tracks between the rows, top down: n and the sp2 strap under the PMOS, Y on a
    # pin row, n again and the sn2 strap over the NMOS.
    n_high_top = p_bottom + draw.CONT_IN_ACTIV - draw.METAL1_OVER_CONT - space
    n_high = (n_high_top - LINE, n_high_top)
    y_row = (n_high[0] - space - Y_LINE // 2) // t.PIN_Y_PITCH * t.PIN_Y_PITCH
    y_line = (y_row - Y_LINE // 2, y_row + Y_LINE // 2)
    n_low = (y_line[0] - space - LINE, y_line[0] - space)
    n_top = n_low[0] - space - draw.METAL1_OVER_CONT + draw.CONT_IN_ACTIV
    nmos = c.chain(x0, n_top, NMOS_W, CONTACTED, align="top")

    # POLY COLUMNS
    for (gx0, gx1, _, top), (_, _, low, _) in zip(pmos.gates, nmos.gates):
        c.box("GatPoly", gx0, low - draw.GATE_EXTENSION, gx1, top + draw.GATE_EXTENSION)

    # INPUT LOOPS under the NMOS, A around the Y gate and B around A
    n_bottom = min(g[2] for g in nmos.gates)
    y_gate_end = nmos.gates[Y_GATE][2] - draw.GATE_EXTENSION
    a_pad_top = min(n_bottom - draw.GATE_TO_ACTIV, y_gate_end - draw.GATE_SPACE)
    a_cut_y = a_pad_top - draw.POLY_PAD // 2
    a_loop = (a_pad_top - draw.GATE_LENGTH, a_pad_top)
    b_pad_top = a_pad_top - draw.POLY_PAD - draw.GATE_SPACE
    b_cut_y = b_pad_top - draw.POLY_PAD // 2
    b_loop = (b_pad_top - draw.GATE_LENGTH, b_pad_top)
    for (first, last), (low, high) in ((A_GATES, a_loop), (B_GATES, b_loop)):
        c.box("GatPoly", nmos.gates[first][0], low, nmos.gates[last][1], high)
        for index in (first, last):
            c.box("GatPoly", nmos.gates[index][0], low, nmos.gates[index][1], nmos.gates[index][2])

    # INPUT PINS, strips on adjacent Metal2 tracks reaching two grid rows below B's contact
    a_x = nmos.centre(Y_GATE) // t.PIN_X_PITCH * t.PIN_X_PITCH
    b_x = a_x + t.PIN_X_PITCH
    pin_low = (b_cut_y // t.PIN_Y_PITCH - 2) * t.PIN_Y_PITCH - PIN // 2
    for net, x, cut_y in (("A", a_x, a_cut_y), ("B", b_x, b_cut_y)):
        cut = c.poly_contact(x, cut_y)
        c.pin("Metal1", net, x - PIN // 2, pin_low, x + PIN // 2, cut[3] + draw.METAL1_OVER_CONT)

    # RAILS
    half = t.RAIL_WIDTH // 2
    c.pin("Metal1", "VSS", 0, -half, width, half)
    c.pin("Metal1", "VDD", 0, height - half, width, height + half)
    for index in RAILS:
        cx0, _, cx1, cy1 = nmos.columns[index]
        c.box("Metal1", cx0, 0, cx1, cy1)
        cx0, cy0, cx1, _ = pmos.columns[index]
        c.box("Metal1", cx0, cy0, cx1, height)

    # SP2 AND SN2 STRAPS
    for row, (low, high) in ((pmos, n_high), (nmos, n_low)):
        left, right = (row.columns[index] for index in SIDE_NODE)
        c.box("Metal1", left[0], low, right[2], high)
        for column in (left, right):
            c.box("Metal1", column[0], min(low, column[1]), column[2], max(high, column[3]))

    # NODE N: each diffusion reaches the n gate column on its own track, so the Y track can pass
    # between them; the poly column joins the two.
    n_x = pmos.centre(N_GATE)
    n_reach = n_x + draw.CONT // 2 + draw.METAL1_OVER_CONT
    for row, (low, high) in ((pmos, n_high), (nmos, n_low)):
        c.poly_contact(n_x, (low + high) // 2)
        column = row.columns[NODE_N]
        c.box("Metal1", column[0], low, n_reach, high)
        c.box("Metal1", column[0], min(low, column[1]), column[2], max(high, column[3]))

    # OUTPUT Y: the two Y diffusions are joined by a strap kept M1.b clear of the n landings,
    # and the pin track runs to the Y gate column
    strap_x0 = n_reach + space
    strap = (strap_x0, strap_x0 + LINE)
    p_column, n_column = pmos.columns[OUTPUT], nmos.columns[OUTPUT]
    c.box("Metal1", p_column[0], p_column[1], strap[1], p_column[1] + LINE)
    c.box("Metal1", n_column[0], n_column[3] - LINE, strap[1], n_column[3])
    c.box("Metal1", strap[0], n_column[3] - LINE, strap[1], p_column[1] + LINE)
    cut = c.poly_contact(pmos.centre(Y_GATE), y_row)
    c.pin("Metal1", "Y", cut[0] - draw.METAL1_OVER_CONT, y_line[0], strap[1], y_line[1])

    # WELL AND IMPLANT
    c.box("NWell", 0, t.Y_NW, width, height)
    c.box("pSD", 0, t.PSD_BAND[0], width, t.PSD_BAND[1])
    c.boundary(width, height)
    return c


if __name__ == "__main__":
    out = sys.argv[1]
    layout = db.Layout()
    layout.dbu = t.DBU_UM
    draw_cell(layout)
    layout.write(out)
