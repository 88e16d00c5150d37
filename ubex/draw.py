"""Drawing helpers for SG13G2 cells, usable in KLayout's own Python (pya) and in klayout.db."""

try:
    import pya as db
except ImportError:
    import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 0),
}

CONT = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
METAL1_OVER_CONT = 50     # M1.c1 endcap
VIA1 = 190
VIA1_SPACE = 220
METAL_OVER_VIA = 50       # M1 and M2 endcap (V1.c1, M2.c1)

# GATES AND DIFFUSION
GATE_LENGTH = 130
GATE_EXTENSION = 180      # Gat.c
GATE_SPACE = 180          # Gat.b
GATE_TO_ACTIV = 70        # Gat.d
SD_EXTENSION = 230        # Act.c
CONT_TO_GATE = 110        # Cnt.f
POLY_OVER_CONT = 70       # Cnt.d
POLY_PAD = CONT + 2 * POLY_OVER_CONT
METAL1_SPACE = 180        # M1.b

# lengths of diffusion along a chain, by (contacted, at an end)
DIFFUSION = {
    (True, False): 2 * CONT_TO_GATE + CONT,
    (True, True): CONT_IN_ACTIV + CONT + CONT_TO_GATE,
    (False, False): GATE_SPACE,
    (False, True): SD_EXTENSION,
}


class Chain:
    """A drawn chain: each gate's channel and the Metal1 column over each contacted diffusion."""

    def __init__(self, gates, columns):
        self.gates = gates        # (x0, x1, y0, y1) of each gate's channel
        self.columns = columns    # (x0, y0, x1, y1) or None, one per diffusion

    def centre(self, index):
        return (self.gates[index][0] + self.gates[index][1]) // 2


class Canvas:
    """One cell of a layout, with boxes in nm on named layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".text"]).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, layer, net, x0, y0, x1, y1):
        """A port: drawn metal, pin shape and label, the way the kit's cells carry them."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.label(layer, net, (x0 + x1) // 2, (y0 + y1) // 2)

    def contacts(self, x0, y0, x1, y1, layer="Cont", size=CONT, space=CONT_SPACE):
        """As many cuts as fit, centred in the box."""
        count_x = max(1, (x1 - x0 + space) // (size + space))
        count_y = max(1, (y1 - y0 + space) // (size + space))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        start_x = x0 + (x1 - x0 - span_x) // 2
        start_y = y0 + (y1 - y0 - span_y) // 2
        start_x -= start_x % 5
        start_y -= start_y % 5
        cuts = []
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
                cuts.append((x, y, x + size, y + size))
        return cuts

    def chain(self, x, y, widths, contacted, length=GATE_LENGTH, align="bottom"):
        """Series gates on one Activ from x, sharing diffusion, with bottoms (or tops) of the channels on y.

        contacted has one flag per diffusion, len(widths) + 1 of them. A diffusion between gates of
        different width is drawn at the lesser width, and the wider gate's Activ reaches Act.c into it.
        Gates get poly to Gat.c beyond Activ; contacts get a Metal1 column with M1.c1 endcaps.
        """
        if len(contacted) != len(widths) + 1:
            raise ValueError("a chain needs one diffusion flag more than it has gates")

        def span(width):
            return (y, y + width) if align == "bottom" else (y - width, y)

        lengths = [DIFFUSION[(flag, i in (0, len(widths)))] for i, flag in enumerate(contacted)]
        gates, position = [], x + lengths[0]
        for i, width in enumerate(widths):
            gates.append((position, position + length) + span(width))
            position += length + lengths[i + 1]
        right = position

        columns = []
        for i, flag in enumerate(contacted):
            x0 = gates[i - 1][1] if i else x
            x1 = gates[i][0] if i < len(widths) else right
            neighbours = widths[max(i - 1, 0):i + 1]
            low, high = span(min(neighbours))
            self.box("Activ", x0, low, x1, high)
            if not flag:
                columns.append(None)
                continue
            cut_x = x0 + CONT_IN_ACTIV if i == 0 else x1 - CONT_IN_ACTIV - CONT if i == len(widths) else (x0 + x1 - CONT) // 2
            cuts = self.contacts(cut_x, low + CONT_IN_ACTIV, cut_x + CONT, high - CONT_IN_ACTIV)
            bottom = min(cut[1] for cut in cuts) - METAL1_OVER_CONT
            top = max(cut[3] for cut in cuts) + METAL1_OVER_CONT
            columns.append((cut_x, bottom, cut_x + CONT, top))
            self.box("Metal1", *columns[-1])

        for i, (x0, x1, low, high) in enumerate(gates):
            reach = []
            for neighbour, diffusion in ((i - 1, lengths[i]), (i + 1, lengths[i + 1])):
                if 0 <= neighbour < len(widths) and widths[neighbour] < widths[i]:
                    if diffusion < SD_EXTENSION + GATE_TO_ACTIV:
                        raise ValueError(f"gate {i} is wider than gate {neighbour} across too short a diffusion")
                    reach.append(SD_EXTENSION)
                else:
                    reach.append(diffusion)
            self.box("Activ", x0 - reach[0], low, x1 + reach[1], high)
            self.box("GatPoly", x0, low - GATE_EXTENSION, x1, high + GATE_EXTENSION)
        return Chain(gates, columns)

    def poly_contact(self, x, y):
        """A contact on GatPoly centred on (x, y), with its Cnt.d pad; Metal1 is left to the caller."""
        half = CONT // 2
        self.box("GatPoly", x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2)
        self.box("Cont", x - half, y - half, x + half, y + half)
        return (x - half, y - half, x + half, y + half)

    def boundary(self, width, height):
        self.box("prBoundary", 0, 0, width, height)

    def place(self, child, x=0, y=0, mirror_x=False):
        trans = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, x, y)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
