"""Minimum energy-delay sizing of LSUP_TSCC and LSDN over a grid of widths."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import itertools
import json
import math
import os
import sys
import time
from pathlib import Path

from ubex import characterise, shifters

ROOT = Path(__file__).resolve().parent.parent
SWING_MIN_PCT = 90.0
TABLE_CHECKED = 10               # admission is run for at least this many of the best points
MOST_CHECKED = 60                # and never for more than this many
EDP_DIGITS = 3                   # significant figures at which two EDPs tie
WORKERS = min(4, len(os.sched_getaffinity(0)))

# GRIDS, each entry a group of devices sized alike and its (w, l, ng) choices in um, or one (w, l, ng) a device.
# Fingers keep to what the layout can contact inside the template's bands (doc/template.rst, Two-supply cells).
HV_FINGER = 0.60
ISLAND_FINGER = 0.50
GRIDS = {
    "LSUP_TSCC": [
        (("MN0", "MP0"), [((0.42, 0.13, 1), (0.64, 0.13, 1)), ((0.62, 0.13, 1), (1.12, 0.13, 1))]),
        (("MN1", "MN2"), [(round(HV_FINGER * fingers, 2), 0.45, fingers) for fingers in (2, 4, 6, 8)]),
        (("MP1", "MP2"), [(width, length, 1) for width in (0.30, 0.50) for length in (0.40, 0.60, 0.80)]),
        (("MN3", "MN4"), [(0.30, 0.45, 1), (0.45, 0.45, 1), (0.60, 0.45, 1)]),
        (("MP3", "MP4"), [(0.30, 0.40, 1), (0.50, 0.40, 1)]),
    ],
    # The output inverter keeps the library's single drive (C2's output stage); the sweep sizes the hv stage.
    "LSDN": [
        (("MN1",), [(0.30, 0.45, 1), (0.45, 0.45, 1), (0.60, 0.45, 1)]),
        (("MP1",), [(0.83, 0.40, 1), (1.66, 0.40, 2)]),
        (("MN2",), [(0.74, 0.13, 1)]),
        (("MP2",), [(1.12, 0.13, 1)]),
    ],
}
FINGER_LIMITS = {"sg13_hv_nmos": HV_FINGER, "sg13_lv_pmos": 1.90}
LV_NMOS_LIMITS = {"LSUP_TSCC": 0.62, "LSDN": 0.80}
HV_PMOS_LIMITS = {"LSUP_TSCC": ISLAND_FINGER, "LSDN": 0.83}


class SweepError(RuntimeError):
    pass


# GRID

def grid(cell):
    """Every point of the cell's grid as {device: (w, l, ng)}, in grid order."""
    try:
        groups = GRIDS[cell]
    except KeyError:
        raise SweepError(f"no grid for cell {cell}") from None
    points = []
    for choice in itertools.product(*(options for _, options in groups)):
        point = {}
        for (devices, _), size in zip(groups, choice):
            each = size if isinstance(size[0], tuple) else (size,) * len(devices)
            point |= dict(zip(devices, each))
        points.append(point)
    return points


def check_fingers(cell, sizes, models):
    """Every finger inside the cell template's limit for its device."""
    for device, (width, _, fingers) in sizes.items():
        model = models[device]
        if model == "sg13_hv_pmos":
            limit = HV_PMOS_LIMITS[cell]
        elif model == "sg13_lv_nmos":
            limit = LV_NMOS_LIMITS[cell]
        else:
            limit = FINGER_LIMITS[model]
        if width / fingers > limit + 1e-9:
            raise SweepError(f"{cell} {device}: {width / fingers:.3g} um a finger is over the template's {limit} um")


def models(cdl_text, cell):
    _, body = shifters.netlist.subcircuit(cdl_text, cell, "the schematic")
    return {words[0]: words[5] for _, words in shifters.netlist.element_lines(body)}


def total_width(sizes):
    return sum(width for width, _, _ in sizes.values())


# SELECTION

def edp(record):
    return record["delay"] * record["energy"]


def rounded(value):
    if not math.isfinite(value) or value <= 0:
        raise SweepError(f"energy-delay product {value!r} is not a positive number")
    return round(value, EDP_DIGITS - 1 - math.floor(math.log10(value)))


def rank(records):
    """Switching points by EDP at three figures, then smaller total gate width, then grid order."""
    for record in records:
        for key in ("index", "delay", "energy", "width"):
            if key not in record:
                raise SweepError(f"sweep point {record.get('index', '?')} has no {key}")
            if not isinstance(record[key], (int, float)) or not math.isfinite(record[key]):
                raise SweepError(f"sweep point {record['index']} has {key} {record[key]!r}")
        if record["delay"] <= 0 or record["energy"] <= 0:
            raise SweepError(f"sweep point {record['index']} has delay {record['delay']!r} and energy {record['energy']!r}")
    return sorted(records, key=lambda record: (rounded(edp(record)), record["width"], record["index"]))


def worst_swing(swings):
    """The least swing and where it occurs; a swing that is not a number fails."""
    if not swings:
        raise SweepError("no swing figures")
    for entry in swings:
        value = entry.get("swing_pct")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"swing at {where(entry)} is {value!r}")
    return min(swings, key=lambda entry: (entry["swing_pct"], where(entry)))


def slowest_edge(swings):
    """The box point with the latest output edge after its input edge; None when an edge is missing anywhere."""
    if any(entry.get("slowest_edge") is None for entry in swings):
        return None
    return max(swings, key=lambda entry: (entry["slowest_edge"], where(entry)))


def where(entry):
    return (f"{entry.get('corner', '?')} VDD x{entry.get('vscale', '?')} VDDH x{entry.get('hscale', '?')} "
            f"{entry.get('temp', '?')} C")


def admitted(swings):
    return worst_swing(swings)["swing_pct"] >= SWING_MIN_PCT


def choose(ranked, admit, least=TABLE_CHECKED, most=MOST_CHECKED, batch=1):
    """First admitted point in rank order; admission is evaluated lazily, a batch at a time, for at least least points."""
    checked = {}
    at = 0
    while at < min(len(ranked), most):
        todo = ranked[at:min(at + max(batch, least - at), len(ranked), most)]
        checked |= admit(todo)
        at += len(todo)
        chosen = next((record for record in ranked[:at] if checked[record["index"]]), None)
        if chosen is not None and at >= min(least, len(ranked)):
            return chosen, checked
    raise SweepError(f"none of the best {at} points by EDP reaches {SWING_MIN_PCT:g} % swing at every box point")


# RUNS

@dataclasses.dataclass
class Tally:
    runs: int = 0
    seconds: float = 0.0


def sweep(cell, out, workers=WORKERS, most=MOST_CHECKED):
    cdl = (ROOT / f"cells/{cell}/{cell}.cdl").read_text()
    found_models = models(cdl, cell)
    points = grid(cell)
    for sizes in points:
        check_fingers(cell, sizes, found_models)
    typ, slow = shifters.corner_named("typ"), shifters.corner_named("slow")
    tally = Tally()
    started = time.monotonic()

    def typical(index):
        shifter = shifters.schematic(cdl, cell, points[index])
        return shifters.typical(shifter, typ, out / cell / "typ" / f"p{index:03d}")

    def boxed(index, corner):
        shifter = shifters.schematic(cdl, cell, points[index])
        return shifters.box(shifter, corner, out / cell / "box" / f"p{index:03d}_{corner.name}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        records, quiet = [], []
        for index, (figures, seconds) in enumerate(pool.map(typical, range(len(points)))):
            tally.runs += 1
            tally.seconds += seconds
            record = {"index": index, "sizes": points[index], "width": total_width(points[index])} | figures
            (records if figures["switched"] else quiet).append(record)
        ranked = rank(records)
        swings = {}

        def admit(todo):
            jobs = {(record["index"], corner.name): pool.submit(boxed, record["index"], corner)
                    for record in todo for corner in (typ, slow)}
            verdicts = {}
            for record in todo:
                found = []
                for corner in (typ, slow):
                    results, seconds = jobs[(record["index"], corner.name)].result()
                    tally.runs += 1
                    tally.seconds += seconds
                    found += results
                swings[record["index"]] = found
                verdicts[record["index"]] = admitted(found)
            return verdicts

        chosen, checked = choose(ranked, admit, most=most, batch=workers // 2 or 1)

    for record in ranked:
        if record["index"] in checked:
            worst = worst_swing(swings[record["index"]])
            slowest = slowest_edge(swings[record["index"]])
            record |= {"admitted": checked[record["index"]], "worst_swing_pct": worst["swing_pct"],
                       "worst_at": where(worst), "slowest_edge_ps": slowest and slowest["slowest_edge"] * 1e12,
                       "slowest_at": slowest and where(slowest)}
    return {"cell": cell, "chosen": chosen["index"], "ranked": ranked, "quiet": quiet,
            "swings": {str(index): found for index, found in swings.items()}, "grid": len(points),
            "runs": tally.runs, "core_seconds": round(tally.seconds, 1),
            "wall_seconds": round(time.monotonic() - started, 1), "workers": workers,
            "date": datetime.date.today().isoformat(), "commit": characterise.commit()}


# TABLES

def size_text(size):
    width, length, fingers = size
    return f"w={width:.4g}u l={length:.4g}u ng={fingers}"


def group_text(sizes, devices):
    shown = {tuple(sizes[device]) for device in devices}
    if len(shown) == 1:
        return size_text(sizes[devices[0]])
    return " ".join(f"{device} {size_text(sizes[device])}" for device in devices)


def table(result, command):
    """CSV of every switching point in rank order, with the command line that made it in its first line."""
    cell = result["cell"]
    groups = [devices for devices, _ in GRIDS[cell]]
    lines = [f"# Written by ubex.shifter_sweep ({command}) on {result['date']}, commit {result['commit']}, "
             f"{result['runs']} ngspice runs, {result['core_seconds']} core-seconds",
             ",".join(["rank", "point", *("/".join(devices) for devices in groups), "delay_rise_ps", "delay_fall_ps",
                       "delay_ps", "energy_fj", "leakage_pw", "edp_fj_ns", "width_um", "admission",
                       "worst_swing_pct", "worst_at", "slowest_edge_ps", "slowest_at", "chosen"])]
    for place, record in enumerate(result["ranked"], 1):
        status = {True: "admitted", False: "rejected"}.get(record.get("admitted"), "not run")
        lines.append(",".join([str(place), str(record["index"]),
                               *(group_text(record["sizes"], devices) for devices in groups),
                               f"{record['delay_rise'] * 1e12:.1f}", f"{record['delay_fall'] * 1e12:.1f}",
                               f"{record['delay'] * 1e12:.1f}", f"{record['energy'] * 1e15:.2f}",
                               f"{record['leakage'] * 1e12:.1f}", f"{edp(record) * 1e24:.2f}",
                               f"{record['width']:.2f}", status,
                               f"{record['worst_swing_pct']:.3f}" if "worst_swing_pct" in record else "",
                               record.get("worst_at", ""),
                               f"{record['slowest_edge_ps']:.0f}" if record.get("slowest_edge_ps") else "",
                               record.get("slowest_at") or "", "yes" if record["index"] == result["chosen"] else ""]))
    for record in result["quiet"]:
        lines.append(",".join(["", str(record["index"]), *(group_text(record["sizes"], devices) for devices in groups),
                               "", "", "", "", "", "", f"{record['width']:.2f}",
                               f"no edge at typ ({record['swing_pct']:.1f} %)", "", "", "", "", ""]))
    return "\n".join(lines) + "\n"


# KIT COMPARISON

def gds_area(path, cell):
    """Area in um2 of the cell's bounding box in a GDS file."""
    import klayout.db
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(cell):
        raise SweepError(f"{path} has no cell {cell}")
    box = layout.cell(cell).dbbox()
    return box.width() * box.height()


def chosen_sizes(path):
    try:
        result = json.loads(Path(path).read_text())
        chosen = next(record for record in result["ranked"] if record["index"] == result["chosen"])
    except FileNotFoundError:
        raise SweepError(f"no sweep result {path}; run the LSUP_TSCC sweep first") from None
    except (ValueError, KeyError, StopIteration):
        raise SweepError(f"{path} is garbled") from None
    return result["chosen"], {device: tuple(size) for device, size in chosen["sizes"].items()}


def comparison(out, workers=WORKERS):
    """LSUP_TSCC at its drawn or chosen sizes beside the kit's sg13g2_LevelUp, on the same bench at typ."""
    typ = shifters.corner_named("typ")
    point, sizes = chosen_sizes(out / "LSUP_TSCC/sweep.json")
    chosen = shifters.schematic((ROOT / "cells/LSUP_TSCC/LSUP_TSCC.cdl").read_text(), "LSUP_TSCC", sizes,
                                f"schematic at sweep point {point}")
    netlist = ROOT / "build/extracted/LSUP_TSCC.spice"
    drawn = netlist.exists() and shifters.extracted(netlist, "LSUP_TSCC", "extracted (build/extracted/LSUP_TSCC.spice)")
    lef = shifters.lef_area(ROOT / "build/lef/LSUP_TSCC.lef", "LSUP_TSCC")
    lef_area = (lef, "build/lef/LSUP_TSCC.lef SIZE") if lef else (None, "not drawn yet")
    kit = shifters.level_up()
    cases = [(chosen, (None, "layout is on the extracted row") if drawn else lef_area)]
    cases += [(drawn, lef_area)] if drawn else []
    cases += [(kit, (gds_area(shifters.KIT_IO / "gds/sg13g2_io.gds", "sg13g2_LevelUp"), "bounding box in the kit's IO GDS"))]
    tally = Tally()
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [(shifter, area, pool.submit(shifters.typical, shifter, typ, out / "compare" / f"{shifter.cell}_{at}"))
                for at, (shifter, area) in enumerate(cases)]
        for shifter, area, job in jobs:
            figures, seconds = job.result()
            tally.runs += 1
            tally.seconds += seconds
            if not figures["switched"]:
                raise SweepError(f"{shifter.cell} does not switch at typ: swing {figures['swing_pct']:.1f} %")
            rows.append({"cell": shifter.cell, "netlist": shifter.source, "area": area} | figures)
    return {"rows": rows, "runs": tally.runs, "core_seconds": round(tally.seconds, 1),
            "date": datetime.date.today().isoformat(), "commit": characterise.commit()}


def comparison_table(result, command):
    lines = [f"# Written by ubex.shifter_sweep ({command}) on {result['date']}, commit {result['commit']}, "
             f"{result['runs']} ngspice runs, {result['core_seconds']} core-seconds",
             "cell,netlist,delay_rise_ps,delay_fall_ps,delay_ps,energy_fj,leakage_pw,edp_fj_ns,area_um2,area_from"]
    for row in result["rows"]:
        area, source = row["area"]
        lines.append(",".join([row["cell"], row["netlist"], f"{row['delay_rise'] * 1e12:.1f}",
                               f"{row['delay_fall'] * 1e12:.1f}", f"{row['delay'] * 1e12:.1f}",
                               f"{row['energy'] * 1e15:.2f}", f"{row['leakage'] * 1e12:.1f}",
                               f"{edp(row) * 1e24:.2f}", f"{area:.2f}" if area else "", source]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="minimum energy-delay sizing of the level shifters")
    parser.add_argument("cells", nargs="*", help=f"any of {', '.join(sorted(GRIDS))}")
    parser.add_argument("--compare", action="store_true", help="also run LSUP_TSCC beside the kit's sg13g2_LevelUp")
    parser.add_argument("--out", default=ROOT / "build/study", type=Path)
    parser.add_argument("--table-dir", type=Path, help="also write shifter_sweep_CELL.csv here")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--most-checked", type=int, default=MOST_CHECKED)
    args = parser.parse_args(argv)
    command = "python -m ubex.shifter_sweep " + " ".join(argv if argv is not None else sys.argv[1:])
    workers = max(1, min(args.jobs, WORKERS))
    if not args.cells and not args.compare:
        parser.error("name a cell or give --compare")
    for cell in args.cells:
        if cell not in GRIDS:
            parser.error(f"no grid for cell {cell}; the grids are for {', '.join(sorted(GRIDS))}")
    if args.table_dir:
        args.table_dir.mkdir(parents=True, exist_ok=True)
    try:
        for cell in args.cells:
            result = sweep(cell, args.out.resolve(), workers, args.most_checked)
            (args.out / cell).mkdir(parents=True, exist_ok=True)
            (args.out / cell / "sweep.json").write_text(json.dumps(result, indent=1))
            if args.table_dir:
                (args.table_dir / f"shifter_sweep_{cell}.csv").write_text(table(result, command))
            chosen = next(record for record in result["ranked"] if record["index"] == result["chosen"])
            print(f"{cell}: point {chosen['index']} of {result['grid']}, delay {chosen['delay'] * 1e12:.1f} ps, "
                  f"energy {chosen['energy'] * 1e15:.2f} fJ, worst swing {chosen['worst_swing_pct']:.3f} % at "
                  f"{chosen['worst_at']}, slowest box edge {chosen['slowest_edge_ps']:.0f} ps at {chosen['slowest_at']}")
            for device, size in sorted(chosen["sizes"].items()):
                print(f"  {device} {size_text(size)}")
            print(f"{cell}: {result['runs']} ngspice runs, {result['core_seconds']} core-seconds, "
                  f"{result['wall_seconds']} s on {result['workers']} workers")
        if args.compare:
            result = comparison(args.out.resolve(), workers)
            text = comparison_table(result, command)
            if args.table_dir:
                (args.table_dir / "shifter_sweep_comparison.csv").write_text(text)
            print(text, end="")
    except (SweepError, shifters.ShifterError) as error:
        print(f"shifter_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
