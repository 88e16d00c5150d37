"""C2 from its schematic through lclayout, then fitted to the template's NWell and pSD bands.

Usage: .venv/bin/python layout/c2_lclayout.py build/gds/C2.gds
"""

import argparse
import ctypes
import logging
import os
import sys

# REPEATABLE RUN
# lclayout's router iterates sets of graph nodes, and the nodes hold strings and None.
# Both hashes change from run to run (the string hash seed, and None's address under
# ASLR on Python 3.11), and so does the routing. The script restarts itself once with
# a fixed hash seed and without address randomization.
ADDR_NO_RANDOMIZE = 0x0040000


def _repeatable():
    libc = ctypes.CDLL(None, use_errno=True)
    persona = libc.personality(0xFFFFFFFF)
    if persona == -1:
        raise OSError(ctypes.get_errno(), "personality() failed, the run would not be repeatable")
    if os.environ.get("PYTHONHASHSEED") == "0" and persona & ADDR_NO_RANDOMIZE:
        return
    if libc.personality(persona | ADDR_NO_RANDOMIZE) == -1:
        raise OSError(ctypes.get_errno(), "cannot turn off address randomization")
    os.environ["PYTHONHASHSEED"] = "0"
    os.execv(sys.executable, [sys.executable] + sys.argv)


if __name__ == "__main__":
    _repeatable()

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402
from lclayout import tech_util  # noqa: E402
from lclayout.graphrouter.hv_router import HVGraphRouter  # noqa: E402
from lclayout.graphrouter.pathfinder import PathFinderGraphRouter  # noqa: E402
from lclayout.graphrouter.signal_router import DijkstraRouter  # noqa: E402
from lclayout.layout.layers import l_metal1, l_ndiff_contact  # noqa: E402
from lclayout.layout.notch_removal import fill_notches  # noqa: E402
from lclayout.lvs import lvs  # noqa: E402
from lclayout.place.euler_placer import EulerPlacer  # noqa: E402
from lclayout.standalone import LcLayout  # noqa: E402
from lclayout.writer.writer import remap_layers  # noqa: E402

from tech import template as t  # noqa: E402
from ubex.draw import LAYERS  # noqa: E402

TECH_FILE = os.path.join(ROOT, "tech", "sg13g2_lclayout.py")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# SEARCH LIMITS
PLACEMENTS = 20
ROUTE_ITERATIONS = 200

# GDS LAYERS AFTER REMAPPING
NWELL = LAYERS["NWell"]
PSD = LAYERS["pSD"]
BOUNDARY = LAYERS["prBoundary"]
METAL1 = LAYERS["Metal1"]
METAL1_PIN = LAYERS["Metal1.pin"]
METAL1_LABEL = LAYERS["Metal1.text"]
LABEL_LAYERS = {LAYERS["Metal1.text"], LAYERS["Metal2.text"]}
SUPPLIES = {"VDD", "VSS"}


class NetlistError(ValueError):
    pass


def lclayout_netlist(cdl_text, cell):
    """The schematic as lclayout reads it: model names starting with n or p, one device per line."""
    lines = []
    inside = False
    for raw in cdl_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = words[1] == cell
            if inside:
                lines.append(line)
            continue
        if head == ".ENDS":
            if inside:
                lines.append(".ENDS")
            inside = False
            continue
        if not inside:
            continue
        if head[0] != "M" or len(words) < 6:
            raise NetlistError(f"{cell}: only MOS devices are placed by lclayout, not {line!r}")
        model = words[5]
        if model not in MODELS:
            raise NetlistError(f"{cell}: model {model} has no lclayout device class")
        params = {}
        for word in words[6:]:
            name, _, value = word.partition("=")
            params[name.lower()] = value
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise NetlistError(f"{cell}: {words[0]} has m or ng other than 1")
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{cell}: {words[0]} lacks w or l")
        lines.append(" ".join(words[:5] + [MODELS[model], "W=" + params["w"], "L=" + params["l"]]))
    if not lines or not lines[0].upper().startswith(".SUBCKT") or lines[-1] != ".ENDS":
        raise NetlistError(f"no complete subcircuit {cell} in the schematic")
    return "\n".join(lines) + "\n"


class TaplessLayout(LcLayout):
    """lclayout without its well taps: TAP cells tie the wells and the substrate."""

    def _08_2_insert_well_taps(self, vdd_net, gnd_net):
        pass

    def _08_03_connect_well_taps(self, gnd_net, vdd_net):
        pass

    def _09_post_process(self):
        # lclayout's notch filler adds Region.each() items to a Region with +=, which
        # KLayout 0.30 rejects for PolygonWithProperties. The same fill is done here with
        # insert(), and lclayout's post-processing then runs without a notch table.
        for _ in range(2):
            self._fill_notches()
        notch = self.tech.minimum_notch
        self.tech.minimum_notch = {}
        try:
            super()._09_post_process()
        finally:
            self.tech.minimum_notch = notch

    def _fill_notches(self):
        for layer, shapes in self.shapes.items():
            if layer not in self.tech.minimum_notch:
                continue
            notch = self.tech.minimum_notch[layer]
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            merged = db.Region(shapes).merged()
            if layer in self.tech.connectable_layers:
                filled = fill_notches(merged, notch)
            else:
                filled = db.Region()
                for polygon in merged.each():
                    single = db.Region()
                    single.insert(polygon)
                    filled.insert(fill_notches(single, notch))
            shapes.clear()
            shapes.insert(filled.merged())
            for text in texts:
                shapes.insert(text)


def generate(tech, netlist_path, cell):
    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=ROUTE_ITERATIONS),
                           orientation_change_penalty=tech.orientation_change_penalty)
    layout = db.Layout()
    layouter = TaplessLayout(tech=tech, layout=layout, placer=EulerPlacer(), router=router)
    layouter._place_max_candidates = PLACEMENTS
    top, _, _ = layouter.create_cell_layout(cell, netlist_path, None)

    reference = lvs.read_netlist_mos4_to_mos3(netlist_path)
    for circuit in [c for c in reference.each_circuit() if c.name != cell]:
        reference.remove(circuit)
    extracted = lvs.extract_netlist(layout, top)
    if not lvs.compare_netlist(extracted, reference):
        raise RuntimeError(f"{cell}: lclayout's own LVS does not match the schematic")
    return layout, top


def _covers_grid_point(pin):
    x = -(-pin.left // t.PIN_X_PITCH) * t.PIN_X_PITCH
    y = -(-pin.bottom // t.PIN_Y_PITCH) * t.PIN_Y_PITCH
    return x <= pin.right and y <= pin.top


def fit_to_template(layout, cell, pad):
    """NWell and pSD on the template's band, texts only on label layers."""
    box = cell.bbox_per_layer(layout.layer(*BOUNDARY))
    if box.empty() or box.left != 0 or box.bottom != 0 or box.top != t.HEIGHT:
        raise RuntimeError(f"unexpected outline {box}")
    for spec, (low, high) in ((NWELL, (t.Y_NW, t.HEIGHT)), (PSD, t.PSD_BAND)):
        shapes = cell.shapes(layout.layer(*spec))
        shapes.clear()
        shapes.insert(db.Box(0, low, box.right, high))

    # SIGNAL PINS
    # Magic takes a port only from a pin rectangle under the label, and its LEF has that
    # rectangle alone as the pin, with the OBS held off it by a spacing. The pin is therefore
    # the contact pad at the label where there is one, so that only wires of minimum
    # width leave it, and otherwise the largest piece of the wire under the label.
    metal = db.Region(cell.shapes(layout.layer(*METAL1))).merged()
    pin_shapes = cell.shapes(layout.layer(*METAL1_PIN))
    rails = [shape.bbox() for shape in pin_shapes.each() if shape.bbox().width() == box.width()]
    pin_shapes.clear()
    for rail in rails:
        pin_shapes.insert(rail)
    half = pad // 2
    for shape in cell.shapes(layout.layer(*METAL1_LABEL)).each():
        if not shape.is_text() or shape.text.string in SUPPLIES:
            continue
        x, y = shape.text.x, shape.text.y
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        square = db.Region(db.Box(x - half, y - half, x + half, y + half))
        if (square - metal).is_empty():
            pin = square.bbox()
        else:
            pieces = metal.interacting(spot).decompose_trapezoids_to_region()
            pieces.merged_semantics = False
            pieces = pieces.interacting(spot)
            if pieces.is_empty():
                raise RuntimeError(f"pin label {shape.text.string} is on no Metal1")
            pin = max((piece.bbox() for piece in pieces.each()), key=lambda b: b.area())
        if not _covers_grid_point(pin):
            raise RuntimeError(f"pin {shape.text.string} at {pin} covers no point of the pin grid")
        pin_shapes.insert(pin)

    for info in layout.layer_infos():
        if (info.layer, info.datatype) in LABEL_LAYERS:
            continue
        shapes = cell.shapes(layout.layer(info))
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            shapes.erase(shape)
    return box.right


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="GDS to write")
    parser.add_argument("--cell", default="C2")
    parser.add_argument("-v", "--verbose", action="store_true")
    args = parser.parse_args()
    logging.basicConfig(level=logging.DEBUG if args.verbose else logging.WARNING,
                        format="%(module)s %(levelname)s: %(message)s")

    cdl = os.path.join(ROOT, "cells", args.cell, args.cell + ".cdl")
    with open(cdl) as handle:
        text = lclayout_netlist(handle.read(), args.cell)
    work = os.path.join(ROOT, "build", "lclayout")
    os.makedirs(work, exist_ok=True)
    netlist_path = os.path.join(work, args.cell + ".sp")
    with open(netlist_path, "w") as handle:
        handle.write(f"* Generated by layout/c2_lclayout.py from cells/{args.cell}/{args.cell}.cdl\n")
        handle.write(text)

    tech = tech_util.load_tech_file(TECH_FILE)
    layout, top = generate(tech, netlist_path, args.cell)
    output = remap_layers(layout, tech.output_map)
    output.dbu = t.DBU_UM
    cell = output.cell(args.cell)
    pad = tech.via_size[l_ndiff_contact] + 2 * tech.minimum_enclosure[(l_metal1, l_ndiff_contact)]
    width = fit_to_template(output, cell, pad)
    if width % t.SITE_WIDTH:
        raise RuntimeError(f"width {width} nm is not whole sites")
    output.write(args.out)
    print(f"{args.cell}: {t.um(width)} um wide, written to {args.out}")


if __name__ == "__main__":
    main()
