"""One-page datasheets of the library's cells from the Liberty of each corner, the layout, the schematic and the run record."""

import argparse
import csv
import dataclasses
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from ubex import characterise, clamp_study, libread, netlist, tracking, views
from ubex.liberty import LIBRARY
from ubex.libread import text

ROOT = characterise.ROOT

# STATED POINTS
SLEW_NS = 0.08
LOADS_PF = (0.006, 0.02)
ENERGY_LOAD_PF = 0.006

# KIT CELLS SET BESIDE OURS
KIT_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LIBRARY = "sg13g2_stdcell"
NEIGHBOURS = {"C2": (("sg13g2_inv_1", "A", "Y"), ("sg13g2_inv_2", "A", "Y"), ("sg13g2_a21o_1", "A1", "X")),
              "INV_X2": (("sg13g2_inv_2", "A", "Y"),), "DLYM4": (("sg13g2_dlygate4sd3_1", "A", "X"),)}

# DELAY CELLS, compared by area per ps at one load
DELAY_CELLS = {"DLYM4"}
DELAY_LOAD_PF = 0.005

TITLES = {"C2": "Muller C-element", "MUTEX2": "mutual exclusion element", "TAP": "well and substrate tie",
          "LSUP_TSCC": "up-shifter, two-stage cross-coupled", "LSDN": "down-shifter",
          "LSUP_TSCC_CL": "up-shifter, two-stage cross-coupled, with a power-up clamp",
          "C2R": "Muller C-element with an active-low reset", "C2P1": "asymmetric C-element",
          "INV_X2": "inverter, double drive", "DLYM4": "matched-delay tile, four stages", "FILL": "filler"}
TIES = {"TAP": "TAP ties the NWell of the VDD band to VDD and the substrate to VSS.",
        "FILL": "FILL carries the rails, the LV NWell and the pSD band across one site, and holds no device."}

# KIT GATES THAT BUILD THE SAME FUNCTION
# Each build lists its instances as (instance, kit cell, {pin: net}), the net named as our output being the output,
# and for each arc and output edge of ours the (instance, input pin) of every gate on the path, first to last.
KIT_BUILDS = {
    "C2P1": {
        "cells": (("u1", "sg13g2_o21ai_1", {"A1": "A", "A2": "Y", "B1": "B", "Y": "n"}),
                  ("u2", "sg13g2_inv_1", {"A": "n", "Y": "Y"})),
        "paths": {("A", "Y", "rise"): (("u1", "A1"), ("u2", "A")),
                  ("B", "Y", "rise"): (("u1", "B1"), ("u2", "A")),
                  ("B", "Y", "fall"): (("u1", "B1"), ("u2", "A"))},
        "words": "an sg13g2_o21ai_1 whose A1 is A, A2 the output fed back and B1 is B, followed by an sg13g2_inv_1",
    },
    "C2R": {
        "cells": (("u1", "sg13g2_or2_1", {"A": "A", "B": "B", "X": "either"}),
                  ("u2", "sg13g2_a22oi_1", {"A1": "A", "A2": "B", "B1": "Y", "B2": "either", "Y": "n"}),
                  ("u3", "sg13g2_nor2b_1", {"A": "n", "B_N": "RESET_B", "Y": "Y"})),
        "paths": {("A", "Y", "rise"): (("u2", "A1"), ("u3", "A")),
                  ("A", "Y", "fall"): (("u1", "A"), ("u2", "B2"), ("u3", "A")),
                  ("B", "Y", "rise"): (("u2", "A2"), ("u3", "A")),
                  ("B", "Y", "fall"): (("u1", "B"), ("u2", "B2"), ("u3", "A")),
                  ("RESET_B", "Y", "rise"): (("u3", "B_N"),),
                  ("RESET_B", "Y", "fall"): (("u3", "B_N"),)},
        "words": "an sg13g2_or2_1 of A and B, an sg13g2_a22oi_1 that forms the inverted majority of A, B and the output "
                 "fed back (A1 and A2 on A and B, B1 on the output, B2 on the OR), and an sg13g2_nor2b_1 with that on A and "
                 "RESET_B on B_N",
    },
}

# POWER-UP OF THE CLAMPED SHIFTER
# The power-up bench prints these rows; the sheet gives the release point at each point and the highest REQH.
POWER_UP = {"LSUP_TSCC_CL": {"release": "powerup_release", "quiet": "powerup_reqh"}}
POWER_UP_WORDS = (
    "The clamp is three sg13_hv devices on VDDH. MND, with its gate on VDD, and the long, weak MPD form a detector whose "
    "output DET stays at VDDH while VDD is too low to turn MND on. DET holds MNC on, which pulls N1 to VSS, so the "
    "latch sits in its low-output state (N1 low, N2 high) and Y is low whatever state the latch powered up in. Once VDD "
    "passes the detector's trip point, MND pulls DET to VSS and MNC turns off, and the latch follows A. The latch "
    "already holds the state that a low A gives, so while reset holds the request low the release makes no edge on Y.")
POWER_UP_STATIC = ("While VDD is up, MPD conducts from VDDH through MND, so LSUP_TSCC_CL draws a static current from "
                   "VDDH that LSUP_TSCC does not. The leakage in the Power table includes it.")
POWER_UP_ORDERS = (
    ("VDDH first, then VDD", "Once VDDH is inside its box, Y is held low by the clamp until VDD reaches the release point, "
                             "and then follows A. While VDDH itself rises from 0 V, Y can follow it before the clamp "
                             "takes hold."),
    ("VDD first, then VDDH", "MND keeps DET low, so the clamp is off. A is valid as VDDH rises, and with A low the input "
                             "stage holds N1 low, so Y stays low."),
)
POWER_UP_RULE = ("RST_N must be low while VDD and VDDH ramp up, and stay low until both are inside their box. The "
                 "clamp only keeps a power-up state of the latch from reaching REQH. The request itself is held low by "
                 "reset, and an output stage that is not yet running can pulse ACKH.")

# CELLS WHOSE STATETABLE NEEDS WORDS
FUNCTIONS = {"MUTEX2": "G1 rises when R1 rises while G2 is low, and falls when R1 falls. G2 follows R2 in the same way. "
                       "A request that rises while the other is granted waits, and is granted when the other request falls. "
                       "G1 and G2 are never high together.",
             "C2R": "Y goes high when A and B are both high, goes low when A and B are both low, and holds its value while "
                    "A and B differ. RESET_B low holds Y low whatever A and B do, and Y follows A and B again once RESET_B "
                    "is high.",
             "C2P1": "A is the plus input and B the main input. Y goes high when A and B are both high, goes low when B is "
                     "low whatever A does, and holds its value when A is low and B is high."}
UNKNOWN_ROWS = {"MUTEX2": "When R1 and R2 rise together from idle, the latch is held metastable, and exactly one grant rises "
                          "after a resolution time that has no bound. The metastability filter keeps both grants low until "
                          "then. Liberty cannot state this, so the statetable gives X for both grants in that row and no "
                          "timing arc covers it. The Verilog model drives both grants to x until one request falls, and then "
                          "grants the other request."}

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


class DatasheetError(RuntimeError):
    pass


liberty_faults = libread.raised_as(DatasheetError)


def shown(path):
    """A path as the datasheet prints it: from the project's root, or from $PDK_ROOT."""
    path = Path(path).resolve()
    bases = [(ROOT, "")] + ([(Path(os.environ["PDK_ROOT"]).resolve(), "$PDK_ROOT/")] if os.environ.get("PDK_ROOT") else [])
    for base, label in bases:
        if path.is_relative_to(base):
            return label + str(path.relative_to(base))
    return str(path)


# LIBERTY

@dataclasses.dataclass
class Library(libread.Library):
    power: float                     # watts per leakage power unit
    voltage: float                   # volts per voltage unit

    @property
    def energy(self):
        return self.voltage * self.capacitance


@liberty_faults
def read_library(path):
    found = libread.read_library(path, shown(path))
    return Library(**vars(found), power=found.unit("leakage_power_unit", "W"), voltage=found.unit("voltage_unit", "V"))


@liberty_faults
def check_corner(library, corner):
    voltage = float(library.attribute("nom_voltage")) * library.voltage
    temperature = float(library.attribute("nom_temperature"))
    if abs(voltage - corner.vdd) > 1e-6 or abs(temperature - corner.temp) > 1e-6:
        raise DatasheetError(f"{shown(library.path)} is made at {voltage:g} V and {temperature:g} C, "
                             f"but corner {corner.name} is {corner.vdd:g} V and {corner.temp:g} C")


def unit_name(scale, base):
    prefixes = [prefix for prefix, value in libread.PREFIXES.items() if np.isclose(value, scale, rtol=1e-9, atol=0)]
    return f"{prefixes[0]}{base}" if prefixes else f"units of {scale:g} {base}"


@liberty_faults
def differences(ours, theirs):
    """Sentences naming where the kit's library measures or counts differently from ours."""
    found = []
    name = text(theirs.group.args[0]) if theirs.group.args else shown(theirs.path)
    for key in THRESHOLDS:
        mine, other = float(ours.attribute(key)), float(theirs.attribute(key))
        if mine != other:
            found.append(f"{name} sets {key} to {other:g} % where ours sets {mine:g} %.")
    for key, base, word in (("time", "s", "time"), ("capacitance", "F", "capacitance"), ("power", "W", "leakage"),
                            ("voltage", "V", "voltage")):
        if not np.isclose(getattr(ours, key), getattr(theirs, key), rtol=1e-9, atol=0):
            found.append(f"{name} gives {word} in {unit_name(getattr(theirs, key), base)} where ours uses "
                         f"{unit_name(getattr(ours, key), base)}, and its figures were converted.")
    return found


def pin(cell_group, name, library, cell_name):
    found = cell_group.get_groups("pin", name)
    if len(found) != 1:
        raise DatasheetError(f"{cell_name} in {shown(library.path)} has {len(found) or 'no'} pin {name}")
    return found[0]


def pins_of(cell_group, direction):
    return [text(group.args[0]) for group in cell_group.get_groups("pin") if text(group.get("direction", "")) == direction]


# TABLES

def one_table(library, parent, kind, where):
    found = parent.get_groups(kind)
    if len(found) != 1:
        raise DatasheetError(f"{where} in {shown(library.path)} has {len(found) or 'no'} {kind} table")
    return libread.table(library, found[0], f"{where} {kind}")


def timing(library, cell_group, cell_name, related, output):
    """The unconditional timing group of the arc; a kit cell may add conditional copies."""
    found = timings(library, cell_group, cell_name, related, output)
    if len(found) != 1:
        raise DatasheetError(f"{cell_name} in {shown(library.path)} has {len(found)} timing groups from {related} to {output}")
    return found[0]


def timings(library, cell_group, cell_name, related, output):
    """The unconditional timing groups of the arc: one, or a clear and its release."""
    found = [group for group in pin(cell_group, output, library, cell_name).get_groups("timing")
             if text(group.get("related_pin", "")) == related and group.get("when") is None]
    if not found:
        raise DatasheetError(f"{cell_name} in {shown(library.path)} has no timing group from {related} to {output}")
    return found


def timing_type(group):
    return text(group.get("timing_type", "combinational"))


def edges(library, group, where):
    """The output edges that a timing group has tables for; an arc may only ever raise or only ever lower its output."""
    found = [edge for edge in ("rise", "fall") if group.get_groups(f"cell_{edge}") or group.get_groups(f"{edge}_transition")]
    if not found:
        raise DatasheetError(f"{where} in {shown(library.path)} has no delay table")
    return found


@liberty_faults
def arc_figures(library, cell_group, cell_name, related, output, slew_ns, load_pf):
    """Delay and transition in ps of each edge of the output that the arc makes."""
    where = f"{cell_name} {related} to {output}"
    scale = library.time / 1e-12
    figures = {}
    for group in timings(library, cell_group, cell_name, related, output):
        for edge in edges(library, group, where):
            if edge in figures:
                raise DatasheetError(f"{where} in {shown(library.path)} has more than one timing group without a "
                                     f"condition for the {edge}")
            delay = one_table(library, group, f"cell_{edge}", where).at(slew_ns, load_pf) * scale
            transition = one_table(library, group, f"{edge}_transition", where).at(slew_ns, load_pf) * scale
            figures[edge] = (delay, transition)
    return {edge: figures[edge] for edge in ("rise", "fall") if edge in figures}


def conditional_arcs(cell_group):
    """(related, output) of the arcs that also have timing groups under a when condition."""
    found = []
    for output_group in cell_group.get_groups("pin"):
        for group in output_group.get_groups("timing"):
            arc = (text(group.get("related_pin", "")), text(output_group.args[0]))
            if group.get("when") is not None and arc not in found:
                found.append(arc)
    return found


@liberty_faults
def energy_fj(library, cell_group, cell_name, related, output, edge, slew_ns, load_pf):
    groups = [group for group in pin(cell_group, output, library, cell_name).get_groups("internal_power")
              if text(group.get("related_pin", "")) == related and group.get("when") is None]
    if not groups:
        raise DatasheetError(f"{cell_name} in {shown(library.path)} has no internal_power group from {related} to {output}")
    where = f"{cell_name} {related} to {output}"
    return sum(one_table(library, group, f"{edge}_power", where).at(slew_ns, load_pf) for group in groups) * library.energy / 1e-15


def leakage(library, cell_group, cell_name):
    """Mean, least and greatest leakage in pW over the states, each extreme with its state."""
    groups = cell_group.get_groups("leakage_power")
    if not groups:
        raise DatasheetError(f"{cell_name} in {shown(library.path)} has no leakage_power group")
    states = {}
    for group in groups:
        value = group.get("value")
        if value is None:
            raise DatasheetError(f"a leakage_power group of {cell_name} in {shown(library.path)} has no value")
        when = text(group.get("when", "")) or "any state"
        states[when] = states.get(when, 0.0) + float(value) * library.power / 1e-12
    least = min(states.items(), key=lambda item: item[1])
    greatest = max(states.items(), key=lambda item: item[1])
    return sum(states.values()) / len(states), least, greatest


def capacitance_ff(library, cell_group, cell_name, name):
    value = pin(cell_group, name, library, cell_name).get("capacitance")
    if value is None:
        raise DatasheetError(f"input {name} of {cell_name} in {shown(library.path)} has no capacitance")
    return float(value) * library.capacitance / 1e-15


def area_um2(library, cell_group, cell_name):
    value = cell_group.get("area")
    if value is None:
        raise DatasheetError(f"{cell_name} in {shown(library.path)} has no area")
    return float(value)


def statetable(cell_group, cell_name, library):
    found = cell_group.get_groups("statetable")
    if not found:
        return None
    group = found[0]
    if len(group.args) != 2 or group.get("table") is None:
        raise DatasheetError(f"the statetable of {cell_name} in {shown(library.path)} is incomplete")
    inputs, nodes = (text(argument).split() for argument in group.args)
    rows = []
    for line in text(group.get("table")).replace("\\\n", " ").split(","):
        parts = [part.split() for part in line.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(nodes), len(nodes)]:
            raise DatasheetError(f"cannot read the statetable row {line.strip()!r} of {cell_name} in {shown(library.path)}")
        rows.append(parts)
    return inputs, nodes, rows


def expected_arcs(library, cell_group, cell_name):
    """(input, output) of every arc that the output's function implies."""
    inputs = pins_of(cell_group, "input")
    table_found = statetable(cell_group, cell_name, library)
    arcs = []
    for output in pins_of(cell_group, "output"):
        entry = pin(cell_group, output, library, cell_name)
        function = entry.get("function") or entry.get("state_function")
        if function is None:
            raise DatasheetError(f"output {output} of {cell_name} in {shown(library.path)} has no function")
        names = set(re.findall(r"[A-Za-z_]\w*", text(function)))
        if table_found and names & set(table_found[1]):
            names |= set(table_found[0])
        arcs += [(name, output) for name in inputs if name in names]
    if not arcs:
        raise DatasheetError(f"{cell_name} in {shown(library.path)} has no arc from an input to an output")
    return arcs


# LAYOUT AND SCHEMATIC

def site_width_um(path):
    try:
        source = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no site LEF {shown(path)}") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", source, re.M)
    if not match:
        raise DatasheetError(f"{shown(path)} gives no SITE SIZE")
    return float(match.group(1))


def cell_size_um(path, name):
    if not Path(path).exists():
        raise DatasheetError(f"no layout {shown(path)}; run make cells first")
    try:
        return views.cell_size_um(str(path), name)
    except views.ViewError as error:
        raise DatasheetError(str(error)) from None


@dataclasses.dataclass
class Device:
    drain: str
    gate: str
    source: str
    model: str
    count: int
    width_um: float                  # w times m


def devices(path, name):
    """The transistors of NAME's .SUBCKT in a CDL file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no schematic {shown(path)}") from None
    try:
        _, body = netlist.subcircuit(text, name, shown(path))
    except netlist.NetlistError as error:
        raise DatasheetError(str(error)) from None
    found = []
    for line, words in netlist.element_lines(body):
        if words[0][0] not in "Mm":
            continue
        if len(words) < 6:
            raise DatasheetError(f"{shown(path)}: cannot read the device line {line.strip()!r}")
        where = f"{shown(path)} {words[0]}"
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in parameters:
            raise DatasheetError(f"{where} has no width")
        try:
            count, width = int(netlist.number(parameters.get("m", "1"))), netlist.number(parameters["w"])
        except netlist.NetlistError as error:
            raise DatasheetError(f"{where}: {error}") from None
        found.append(Device(words[1], words[2], words[3], words[5], count, count * width / 1e-6))
    return found


def output_stage_um(found, output):
    """NMOS and PMOS width of the devices that drive the output."""
    drivers = [device for device in found if output in (device.drain, device.source) and device.gate != output]
    widths = [sum(device.width_um for device in drivers if kind in device.model.lower()) for kind in ("nmos", "pmos")]
    if not all(widths):
        raise DatasheetError(f"no NMOS and PMOS pair drives {output}")
    return widths


# RUN RECORD, BENCHES AND OPEN ITEMS

RUN_KEYS = ("commit", "date", "runs", "transients", "core_seconds")


def read_run(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no run record {shown(path)}; characterise the cells first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"the run record {shown(path)} is garbled ({error})") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"the run record {shown(path)} is not a JSON object")
    missing = [key for key in RUN_KEYS if key not in record]
    if missing:
        raise DatasheetError(f"the run record {shown(path)} has no {', '.join(missing)}")
    return record


def read_spec_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"no specification values {shown(path)}; run signoff first") from None
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise DatasheetError(f"{shown(path)} does not start with the header {','.join(header)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise DatasheetError(f"{shown(path)} line {number} has {len(line)} fields where {len(header)} were expected")
    return [dict(zip(header, line)) for line in lines[1:]]


def read_config(path):
    """[[spec]], [[bench]] and [[cell]] entries of the sign-off configuration and of the files it includes."""
    entries = {"spec": [], "bench": [], "cell": []}
    queue, seen = [Path(path)], set()
    while queue:
        current = queue.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise DatasheetError(f"no sign-off configuration {shown(current)}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(current)} is not readable TOML ({error})") from None
        for key in entries:
            entries[key] += data.get(key, [])
        included = data.get("include", [])
        queue += [ROOT / entry for entry in ([included] if isinstance(included, str) else included)]
    return entries


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"no open item list {shown(path)}") from None
    items = {}
    for line in lines:
        words = line.split(None, 1)
        if words and not words[0].startswith("#"):
            items[words[0]] = words[1].strip() if len(words) > 1 else ""
    return items


# RESTRUCTUREDTEXT

def heading(title, mark):
    return [title, mark * len(title), ""]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for at, entry in enumerate(row):
            lines.append(f"   {'* -' if at == 0 else '  -'} {entry}".rstrip())
    return lines + [""]


def fixed(value, places=1):
    return f"{value:.{places}f}"


def joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def condition(inputs, given):
    levels = [(name, "high" if word == "H" else "low") for name, word in zip(inputs, given) if word != "-"]
    if not levels:
        return "in any state"
    if len(levels) > 1 and len({level for _, level in levels}) == 1:
        return f"{joined(name for name, _ in levels)} are {'both' if len(levels) == 2 else 'all'} {levels[0][1]}"
    return joined(f"{name} is {level}" for name, level in levels)


def function_sentence(output, inputs, rows):
    outcomes = {"H": [], "L": [], "N": []}
    for given, _, after in rows:
        outcomes.setdefault(after[0], []).append(condition(inputs, given))
    parts = [f"{verb} when {' or '.join(outcomes[word])}" for word, verb in
             (("H", "goes high"), ("L", "goes low"), ("N", "holds its value")) if outcomes[word]]
    return f"{output} {joined(parts)}."


# DATASHEETS

@dataclasses.dataclass
class Inputs:
    corners: list
    libraries: dict                  # corner name: Library
    run: dict
    run_path: Path
    spec_rows: list
    spec_path: Path
    pending: dict
    pending_path: Path
    config: dict
    config_path: Path
    limits_path: Path
    site_um: float
    site_path: Path
    gds_dir: Path
    cells_dir: Path
    kit: dict = None                 # corner name: Library
    kit_cdl: Path = None
    tracking: tuple = None           # (path, title, rows) of DLYM4's tracking table
    clamp: tuple = None              # (path, title, rows) of LSUP_TSCC_CL's release study


def first_line(name, inputs, neighbours):
    files = [library.path for library in inputs.libraries.values()]
    files += [inputs.gds_dir / f"{name}.gds", inputs.site_path, inputs.cells_dir / name / f"{name}.cdl",
              inputs.run_path, inputs.spec_path, inputs.pending_path, inputs.config_path, inputs.limits_path]
    if neighbours:
        files += [library.path for library in inputs.kit.values()] + [inputs.kit_cdl]
    if name == "DLYM4":
        files.append(inputs.tracking[0])
    if name in POWER_UP:
        files.append(inputs.clamp[0])
    return f".. Generated by ubex/datasheet.py from {', '.join(shown(path) for path in files)}; do not edit."


def corner_sentence(inputs):
    described = []
    for corner in inputs.corners:
        supplies = [f"VDD {corner.vdd:g} V"] + [f"{name.upper()} {value:g} V" for name, value in corner.params]
        described.append(f"{corner.name} ({corner.process}, {', '.join(supplies)}, {corner.temp:g} C)")
    return f"Figures are given at the corners {joined(described)} of the specification."


def size_section(name, inputs, cell_groups):
    width, height = cell_size_um(inputs.gds_dir / f"{name}.gds", name)
    area = width * height
    for corner, cell_group in cell_groups.items():
        library = inputs.libraries[corner]
        if abs(area_um2(library, cell_group, name) - area) > 1e-3 * area:
            raise DatasheetError(f"{name} in {shown(library.path)} has area {area_um2(library, cell_group, name):g} um2, "
                                 f"but its layout measures {area:g} um2; write the Liberty again")
    sites = width / inputs.site_um
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{name} is {width:g} um wide, which is not a whole number of {inputs.site_um:g} um sites")
    found = devices(inputs.cells_dir / name / f"{name}.cdl", name)
    counts = [sum(device.count for device in found if kind in device.model.lower()) for kind in ("nmos", "pmos")]
    total = sum(device.count for device in found)
    transistors = f"{total} ({counts[0]} NMOS, {counts[1]} PMOS)" if total else "none"
    lines = heading("Size", "-")
    lines += list_table(["Width (um)", "Height (um)", "Area (um2)", "Sites", "Transistors"],
                        [[fixed(width, 2), fixed(height, 2), fixed(area, 2), f"{round(sites)} of {inputs.site_um:g} um", transistors]])
    return lines, area, found


def run_section(name, inputs):
    run = inputs.run
    lines = heading("Run", "-")
    lines += [f"The timing, capacitance, leakage and energy figures come from the characterisation run at commit "
              f"{run['commit']} on {run['date']}, which made {run['runs']} ngspice runs with {run['transients']} transients "
              f"in {run['core_seconds']} core-seconds. It simulated the netlist that ``signoff extract`` writes from the "
              f"layout, and ubex/liberty.py wrote its figures into the Liberty files read here.", ""]
    return lines


def limit(spec):
    if spec.get("stretch"):
        return "none (stretch)"
    bounds = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return " and ".join(bound for bound in bounds if bound) or "none"


def deck_cells(path):
    """Names of the subcircuits that a bench deck instantiates."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"the bench deck {path} is missing") from None
    found = set()
    for _, words in netlist.element_lines(netlist.logical_lines(text)[1:]):
        names = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX" and names:
            found.add(names[-1])
    return found


def specs_for(name, config, root=ROOT):
    """{row: spec} of the rows that bear on a cell: those that name it, and those without a cell whose bench's deck
    instantiates it."""
    decks = {bench.get("name"): bench.get("deck") for bench in config.get("bench", [])}
    found = {}
    for spec in config.get("spec", []):
        if "name" not in spec:
            continue
        if "cell" in spec:
            if spec["cell"] == name:
                found[spec["name"]] = spec
            continue
        deck = decks.get(str(spec.get("figure", "")).split(".")[0])
        if deck and name in deck_cells(Path(root) / deck):
            found[spec["name"]] = spec
    return found


def power_up_values(inputs, row):
    """[(where, value)] of one row in the specification values, in the order the run wrote them."""
    found = []
    for entry in inputs.spec_rows:
        if entry["row"] != row:
            continue
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{shown(inputs.spec_path)} gives {row} at {entry['where']} as "
                                 f"'{entry['value']}', which is not a number") from None
        found.append((entry["where"], value))
    return found


def clamp_study_table(inputs):
    path, title, rows = inputs.clamp
    worst = clamp_study.latest(rows)
    lines = [f"The schematic study of the clamp (benches/study/clamp_release.sp) ramps VDD from 0 to the corner's value in "
             f"20 us with A driven high and VDDH at a box point from the start, and takes the release as the VDD at which Y "
             f"first crosses half of VDDH. The latest release is {float(worst['release_pct']):.1f} % of VDD "
             f"({float(worst['release_v']):.3f} V) at {worst['corner']}, {worst['hscale']} of VDDH and {worst['temp_c']} C. "
             f"The table was read from {shown(path)}, whose first line names its run: {title}.", ""]
    body = [[entry["corner"], entry["hscale"], entry["temp_c"], fixed(float(entry["detector_v"]), 3),
             fixed(float(entry["release_v"]), 3), fixed(float(entry["release_pct"]))] for entry in rows]
    return lines + list_table(["Corner", "VDDH scale", "Temperature (C)", "Detector trip (V)", "Release (V)",
                               "Release (% of VDD)"], body)


def power_up_section(name, inputs):
    rows = POWER_UP[name]
    lines = heading("Power-up", "-")
    lines += [POWER_UP_WORDS, "", POWER_UP_STATIC, ""]
    lines += list_table(["Supply order", "Y"], [list(order) for order in POWER_UP_ORDERS])
    lines += [POWER_UP_RULE, ""]
    lines += clamp_study_table(inputs)
    volts = {corner.name: corner.vdd for corner in inputs.corners}
    release = power_up_values(inputs, rows["release"])
    quiet = power_up_values(inputs, rows["quiet"])
    if release:
        body = []
        for where, value in release:
            corner = where.split()[0]
            if corner not in volts:
                raise DatasheetError(f"{shown(inputs.spec_path)} gives {rows['release']} at {where}, "
                                     f"whose corner is not one of {joined(volts)}")
            body.append([where, fixed(value), f"{value / 100 * volts[corner]:.3f}"])
        lines += [f"The release point is the VDD, rising slowly, at which a request first reaches Y, as the sign-off run "
                  f"measured it in row {rows['release']} (read from {shown(inputs.spec_path)}).", ""]
        lines += list_table(["Where", "Release (% of the corner's VDD)", "Release (V)"], body)
    if quiet:
        body = []
        for corner in volts:
            points = [(value, where) for where, value in quiet if where.split()[0] == corner]
            if points:
                value, where = max(points)
                body.append([corner, fixed(value), where])
        lines += [f"The highest Y through power-up, over both supply orders and both preset states of the latch, is "
                  f"given below from row {rows['quiet']} of the same run.", ""]
        lines += list_table(["Corner", "Highest Y (% of VDDH)", "Where"], body)
    missing = [row for row, values in ((rows["release"], release), (rows["quiet"], quiet)) if not values]
    for row in missing:
        reasons = [reason for key, reason in inputs.pending.items() if key.endswith(f":spec:{row}")]
        if not reasons:
            raise DatasheetError(f"{shown(inputs.spec_path)} holds no value of {row}, and {shown(inputs.pending_path)} "
                                 f"has no open item for it")
        lines += [f"The sign-off run gave no value of {row}. It is an open item of the sign-off, whose reason reads: "
                  f"{reasons[0]}.", ""]
    return lines


def bench_section(name, inputs, physical):
    specs = {row: spec for row, spec in specs_for(name, inputs.config).items()
             if row not in POWER_UP.get(name, {}).values()}
    if not specs and not physical:
        return []
    lines = heading("Bench figures", "-")
    benches = sorted({str(spec.get("figure", "")).split(".")[0] for spec in specs.values()} - {""})
    decks = {bench.get("name"): bench.get("deck") or bench.get("command") for bench in inputs.config["bench"]}
    described = joined([f"{bench} ({decks[bench]})" if decks.get(bench) else bench for bench in benches] or ["not named"])
    rows = [row for row in inputs.spec_rows if row["row"] in specs]
    if rows:
        netlists = sorted({row["netlist"] for row in rows})
        lines += [f"These are the rows of the specification that bear on {name}, as the sign-off run on the build of commit "
                  f"{inputs.run['commit']} measured them "
                  f"with the bench {described} on its {joined(netlists)} netlist. They were read from {shown(inputs.spec_path)}.", ""]
        lines += list_table(["Row", "Where", "Value", "Limit", "Unit"],
                            [[row["row"], row["where"], row["value"], limit(specs[row["row"]]), row["unit"]] for row in rows])
        missing = sorted(set(specs) - {row["row"] for row in rows})
        if missing:
            lines += [f"The same run gave no value for {joined(missing)}, so "
                      f"{'it is' if len(missing) == 1 else 'they are'} not in the table. The notes of the spec check in "
                      "that run's log give the reason.", ""]
        return lines
    if specs:
        lines += [f"The figures of {name} come from the bench {described}, in the rows {joined(sorted(specs))} of the "
                  f"specification. The specification values of the last sign-off run ({shown(inputs.spec_path)}) hold none "
                  f"of them yet, so none are printed here.", ""]
        return lines
    reason = inputs.pending.get(f"bench:{name}")
    found = (f"No row of the specification names {name}, and the specification values of the last sign-off run "
             f"({shown(inputs.spec_path)}) hold none for it, so this sheet gives no electrical figures.")
    if reason is not None:
        found += f" Its own bench is an open item of the sign-off (bench:{name}), whose reason reads: {reason}."
    return lines + [found, ""]


def physical_sheet(name, inputs, cell_groups):
    lines = heading(f"{name} {TITLES.get(name, 'cell')}", "=")
    typical = inputs.corners[0].name
    cell_group = cell_groups[typical]
    library = inputs.libraries[typical]
    tie = TIES.get(name, f"{name} is a physical cell.")
    flags = [flag for flag in ("dont_use", "dont_touch") if text(cell_group.get(flag, "false")) == "true"]
    marked = f" The Liberty marks it {joined(flags)}." if flags else ""
    lines += [f"{tie} It has no logic and no signal pins.{marked}", ""]
    size, _, _ = size_section(name, inputs, cell_groups)
    lines += size
    supplies = []
    for group in cell_group.get_groups("pg_pin"):
        supply = text(group.args[0])
        volts = []
        for corner in inputs.corners:
            maps = [entry for entry in inputs.libraries[corner.name].group.get_attributes("voltage_map")
                    if isinstance(entry, list) and text(entry[0]) == supply]
            if len(maps) != 1:
                raise DatasheetError(f"{shown(inputs.libraries[corner.name].path)} has no voltage_map for {supply}")
            volts.append(f"{float(maps[0][1]) * inputs.libraries[corner.name].voltage:g}")
        supplies.append([supply, text(group.get("pg_type", "")).replace("primary_", ""), *volts])
    if not supplies:
        raise DatasheetError(f"{name} in {shown(library.path)} has no pg_pin")
    lines += heading("Supplies", "-")
    lines += list_table(["Pin", "Kind", *(f"{corner.name} (V)" for corner in inputs.corners)], supplies)
    lines += bench_section(name, inputs, True)
    return lines


def logic_sheet(name, inputs, cell_groups):
    corners = inputs.corners
    typical = corners[0].name
    library, cell_group = inputs.libraries[typical], cell_groups[typical]
    arcs = expected_arcs(library, cell_group, name)
    for corner in corners[1:]:
        other = expected_arcs(inputs.libraries[corner.name], cell_groups[corner.name], name)
        if other != arcs:
            raise DatasheetError(f"{name} has arcs {arcs} at {typical} but {other} at {corner.name}")

    # FUNCTION
    lines = heading(f"{name} {TITLES.get(name, 'cell')}", "=")
    found_table = statetable(cell_group, name, library)
    outputs = pins_of(cell_group, "output")
    if found_table:
        table_inputs, nodes, rows = found_table
        node_pins = {text(pin(cell_group, output, library, name).get("state_function", "")): output for output in outputs}
        shown_outputs = [node_pins.get(node, node) for node in nodes]
        if name in FUNCTIONS:
            sentence = FUNCTIONS[name]
        elif len(nodes) == 1:
            sentence = function_sentence(shown_outputs[0], table_inputs, rows)
        else:
            raise DatasheetError(f"{name} has a statetable of {len(nodes)} nodes, and ubex/datasheet.py has no words for its function")
        title = TITLES.get(name, "cell")
        lines += [f"{name} is {'an' if title[0] in 'aeiou' else 'a'} {title}. {sentence}", ""]
        with_state = any(word != "-" for _, now, _ in rows for word in now)
        header = [*table_inputs, *([f"{output} before" for output in shown_outputs] if with_state else []), *shown_outputs]
        level = {"H": "1", "L": "0", "N": "holds", "X": "x", "-": "any"}
        body = [[*(level[word] for word in given), *([level[word] for word in now] if with_state else []),
                 *(level[word] for word in after)] for given, now, after in rows]
        lines += list_table(header, body)
        if any("X" in after for _, _, after in rows):
            if name not in UNKNOWN_ROWS:
                raise DatasheetError(f"the statetable of {name} has an X row, and ubex/datasheet.py does not say what it stands for")
            lines += [UNKNOWN_ROWS[name], ""]
    else:
        for output in outputs:
            function = text(pin(cell_group, output, library, name).get("function"))
            lines += [f"{output} = {function}", ""]
    lines += [corner_sentence(inputs), ""]

    # PINS
    lines += heading("Pins", "-")
    rows = []
    for group in cell_group.get_groups("pin"):
        pin_name = text(group.args[0])
        direction = text(group.get("direction", ""))
        related = [text(group.get(key, "")) for key in ("related_power_pin", "related_ground_pin")]
        capacitances = [fixed(capacitance_ff(inputs.libraries[corner.name], cell_groups[corner.name], name, pin_name), 2)
                        if direction == "input" else "" for corner in corners]
        rows.append([pin_name, direction, ", ".join(word for word in related if word), *capacitances])
    for group in cell_group.get_groups("pg_pin"):
        rows.append([text(group.args[0]), text(group.get("pg_type", "")).replace("primary_", ""), "", *("" for _ in corners)])
    lines += list_table(["Pin", "Direction", "Supply", *(f"Capacitance {corner.name} (fF)" for corner in corners)], rows)

    # SIZE
    size, area, schematic = size_section(name, inputs, cell_groups)
    lines += size

    # TIMING
    first_group = timings(library, cell_group, name, *arcs[0])[0]
    grid = one_table(library, first_group, f"cell_{edges(library, first_group, name)[0]}", name)
    thresholds = {key: float(library.attribute(key)) for key in THRESHOLDS}
    for first, second in zip(THRESHOLDS[::2], THRESHOLDS[1::2]):
        if thresholds[first] != thresholds[second]:
            raise DatasheetError(f"{shown(library.path)} sets {first} and {second} apart, which this datasheet cannot state once")
    lines += heading("Timing", "-")
    paragraph = (f"Delay runs from {thresholds['input_threshold_pct_rise']:g} % of the input swing to "
                 f"{thresholds['output_threshold_pct_rise']:g} % of the output swing, and transition from "
                 f"{thresholds['slew_lower_threshold_pct_rise']:g} to {thresholds['slew_upper_threshold_pct_rise']:g} %. "
                 f"The figures below are at an input slew of {SLEW_NS * 1e3:g} ps. The Liberty tables span slews of "
                 f"{grid.slews_ns[0] * 1e3:g} to {grid.slews_ns[-1] * 1e3:g} ps and loads of {grid.loads_pf[0] * 1e3:g} to "
                 f"{grid.loads_pf[-1] * 1e3:g} fF.")
    conditional = conditional_arcs(cell_group)
    if conditional:
        named = joined(f"{related} to {output}" for related, output in conditional)
        delays = f"The delays of {named} depend" if len(conditional) > 1 else f"The delay of {named} depends"
        paragraph += (f" {delays} on the other inputs. The Liberty gives each side state a timing group under its own when "
                      f"condition, and the figures here are those of the group without a condition, which holds the slowest.")
    for related, output in arcs:
        kinds = {timing_type(group): edges(library, group, f"{name} {related} to {output}")
                 for group in timings(library, cell_group, name, related, output)}
        if "clear" in kinds:
            paragraph += (f" {related} is a clear. The Liberty gives the {output} {joined(kinds['clear'])} that it makes as "
                          f"timing_type clear")
            released = [edge for kind, found in kinds.items() if kind != "clear" for edge in found]
            paragraph += (f", and the {output} {joined(released)} on its release, where the other inputs set {output}, as "
                          f"combinational." if released else ".")
    lines += [paragraph, ""]
    made = {}
    for related, output in arcs:
        for corner in corners:
            found = list(arc_figures(inputs.libraries[corner.name], cell_groups[corner.name], name, related, output, SLEW_NS,
                                     LOADS_PF[0]))
            if made.setdefault((related, output), found) != found:
                raise DatasheetError(f"{name} {related} to {output} makes the edges {made[related, output]} at {typical} "
                                     f"but {found} at {corner.name}")
    rows = []
    for related, output in arcs:
        for edge in made[related, output]:
            for load in LOADS_PF:
                entry = [f"{related} to {output}", f"{output} {edge}", fixed(load * 1e3, 0)]
                for corner in corners:
                    figures = arc_figures(inputs.libraries[corner.name], cell_groups[corner.name], name, related, output, SLEW_NS, load)
                    entry += [fixed(value) for value in figures[edge]]
                rows.append(entry)
    header = ["Arc", "Edge", "Load (fF)"]
    for corner in corners:
        header += [f"Delay {corner.name} (ps)", f"Transition {corner.name} (ps)"]
    lines += list_table(header, rows)

    # POWER
    lines += heading("Power", "-")
    lines += ["Leakage is taken over the states that the Liberty lists.", ""]
    rows = []
    for corner in corners:
        mean, least, greatest = leakage(inputs.libraries[corner.name], cell_groups[corner.name], name)
        rows.append([corner.name, fixed(mean), fixed(least[1]), f"``{least[0]}``", fixed(greatest[1]), f"``{greatest[0]}``"])
    lines += list_table(["Corner", "Mean (pW)", "Least (pW)", "In state", "Greatest (pW)", "In state"], rows)
    lines += [f"Internal energy per output transition is given at an input slew of {SLEW_NS * 1e3:g} ps and a load of "
              f"{ENERGY_LOAD_PF * 1e3:g} fF.", ""]
    rows = []
    for related, output in arcs:
        entry = [f"{related} to {output}"]
        for corner in corners:
            for edge in ("rise", "fall"):
                if edge not in made[related, output]:
                    entry.append("none")
                    continue
                entry.append(fixed(energy_fj(inputs.libraries[corner.name], cell_groups[corner.name], name, related, output,
                                             edge, SLEW_NS, ENERGY_LOAD_PF), 2))
        rows.append(entry)
    header = ["Arc"] + [f"{output_edge} {corner.name} (fJ)" for corner in corners for output_edge in ("Rise", "Fall")]
    lines += list_table(header, rows)

    # BESIDE THE KIT
    if name in NEIGHBOURS:
        lines += kit_section(name, inputs, cell_groups, arcs, area, schematic)
    if name in KIT_BUILDS:
        lines += build_section(name, inputs, cell_groups, arcs, area, schematic)
    if name in DELAY_CELLS:
        lines += delay_per_area(name, inputs, cell_groups, area)
    if name == "DLYM4":
        lines += tracking_section(inputs)
    if name in POWER_UP:
        lines += power_up_section(name, inputs)
    lines += bench_section(name, inputs, False)
    lines += run_section(name, inputs)
    return lines


def kit_section(name, inputs, cell_groups, arcs, area, schematic):
    corners = inputs.corners
    neighbours = NEIGHBOURS[name]
    lines = heading("Beside the kit", "-")
    kit_groups = {corner.name: {cell: inputs.kit[corner.name].cell(cell) for cell, _, _ in neighbours} for corner in corners}

    # WHAT IS COMPARED
    spans = {}
    for cell, related_pin, output_pin in neighbours:
        slews, loads = [], []
        for corner in corners:
            kit = inputs.kit[corner.name]
            group = timing(kit, kit_groups[corner.name][cell], cell, related_pin, output_pin)
            for load in LOADS_PF:
                around = one_table(kit, group, "cell_rise", cell).brackets(SLEW_NS, load)
                slews += list(around[0] * 1e3)
                loads += list(around[1] * 1e3)
        spans[cell] = (f"{min(slews):.3g} to {max(slews):.3g} ps", f"{min(loads):.3g} to {max(loads):.3g} fF")
    steps = []
    for axis, word in enumerate(("slew", "load")):
        found = [span[axis] for span in spans.values()]
        usual = max(set(found), key=found.count)
        others = [f"{span[axis]} for {cell}" for cell, span in spans.items() if span[axis] != usual]
        steps.append(f"from {usual} in {word}" + (f" ({', '.join(others)})" if others else ""))
    cells = joined([f"{cell} ({related_pin} to {output_pin})" for cell, related_pin, output_pin in neighbours])
    lines += [f"{name} is set beside the kit's {cells}, at the same slew and loads as above. The kit's figures are "
              f"interpolated bilinearly in its own tables, from the groups that carry no condition. Around our points "
              f"these tables step {joined(steps)}."]
    notes = []
    for corner in corners:
        notes += differences(inputs.libraries[corner.name], inputs.kit[corner.name])
    if notes:
        lines[-1] += " " + " ".join(dict.fromkeys(notes))
    else:
        lines[-1] += " The kit's libraries use the same units and the same delay and transition thresholds as ours."
    lines.append("")

    # DELAYS
    for corner in corners:
        ours, kit = inputs.libraries[corner.name], inputs.kit[corner.name]
        rows = []
        entries = [(name, related_pin, output_pin, ours, cell_groups[corner.name]) for related_pin, output_pin in arcs]
        entries += [(cell, related_pin, output_pin, kit, kit_groups[corner.name][cell]) for cell, related_pin, output_pin in neighbours]
        for cell, related_pin, output_pin, library, group in entries:
            figures = [arc_figures(library, group, cell, related_pin, output_pin, SLEW_NS, load) for load in LOADS_PF]
            rows.append([cell, f"{related_pin} to {output_pin}",
                         *(fixed(figure[edge][0]) for edge in ("rise", "fall") for figure in figures)])
        header = ["Cell", "Arc", *(f"{edge} delay at {load * 1e3:g} fF (ps)" for edge in ("Rise", "Fall") for load in LOADS_PF)]
        lines += [f"Delay at {corner.name}:", ""]
        lines += list_table(header, rows)

    # INPUT CAPACITANCE, AREA AND OUTPUT STAGE
    kit_cells = {cell: devices(inputs.kit_cdl, cell) for cell, _, _ in neighbours}
    rows = []
    entries = [(name, sorted({related_pin for related_pin, _ in arcs}), arcs[0][1], inputs.libraries, cell_groups, schematic)]
    entries += [(cell, [related_pin], output_pin, inputs.kit, {corner.name: kit_groups[corner.name][cell] for corner in corners},
                 kit_cells[cell]) for cell, related_pin, output_pin in neighbours]
    for cell, pin_names, output_pin, libraries, groups, found in entries:
        capacitances = [", ".join(fixed(capacitance_ff(libraries[corner.name], groups[corner.name], cell, pin_name), 2)
                                  for pin_name in pin_names) for corner in corners]
        cell_area = area if cell == name else area_um2(libraries[corners[0].name], groups[corners[0].name], cell)
        widths = output_stage_um(found, output_pin)
        rows.append([cell, ", ".join(pin_names), *capacitances, fixed(cell_area, 2), f"{widths[0]:g}, {widths[1]:g}"])
    header = ["Cell", "Inputs", *(f"Capacitance {corner.name} (fF)" for corner in corners), "Area (um2)",
              "Output NMOS, PMOS width (um)"]
    lines += ["Input capacitance, area and the widths of the transistors that drive the output, the last read from the "
              "schematics:", ""]
    lines += list_table(header, rows)
    return lines


def build_pins(library, build, where):
    """{instance: (kit cell, Liberty group, {input pin: net}, output net)} of a kit build."""
    found = {}
    for instance, cell, pins in build["cells"]:
        group = library.cell(cell)
        outputs = pins_of(group, "output")
        if len(outputs) != 1 or outputs[0] not in pins:
            raise DatasheetError(f"{where}: {instance} ({cell}) must have its one output connected")
        inputs = pins_of(group, "input")
        if sorted(set(pins) - {outputs[0]}) != sorted(inputs):
            raise DatasheetError(f"{where}: {instance} ({cell}) connects {sorted(pins)}, not every pin of {inputs + outputs}")
        found[instance] = (cell, group, {pin_name: pins[pin_name] for pin_name in inputs}, pins[outputs[0]])
    return found


@liberty_faults
def build_figures(library, build, where, output, path, edge, slew_ns, load_pf):
    """Delay in ps along a path through a kit build, each gate looked up at the transition of the one before and
    the input capacitance that its output drives, the last also at load_pf."""
    gates = build_pins(library, build, where)
    loads = {}
    for cell, group, pins, _ in gates.values():
        for pin_name, net in pins.items():
            loads[net] = loads.get(net, 0.0) + capacitance_ff(library, group, cell, pin_name) * 1e-3
    senses = []
    for instance, pin_name in path:
        if instance not in gates or pin_name not in gates[instance][2]:
            raise DatasheetError(f"{where}: the path goes through {instance}/{pin_name}, which is no input of the build")
        cell, group = gates[instance][:2]
        sense = text(timing(library, group, cell, pin_name, pins_of(group, "output")[0]).get("timing_sense", ""))
        if sense not in ("positive_unate", "negative_unate"):
            raise DatasheetError(f"{where}: {cell} {pin_name} has timing_sense {sense or 'none'}, so the path has no one edge")
        senses.append(sense)
    if gates[path[-1][0]][3] != output:
        raise DatasheetError(f"{where}: the path ends at {gates[path[-1][0]][3]}, not at {output}")
    flips = ["rise", "fall"]
    ends = [edge]
    for sense in reversed(senses[1:]):
        ends.insert(0, ends[0] if sense == "positive_unate" else flips[1 - flips.index(ends[0])])
    delay, slew = 0.0, slew_ns
    for (instance, pin_name), end in zip(path, ends):
        cell, group, _, net = gates[instance]
        load = loads.get(net, 0.0) + (load_pf if net == output else 0.0)
        figures = arc_figures(library, group, cell, pin_name, pins_of(group, "output")[0], slew, load)
        if end not in figures:
            raise DatasheetError(f"{where}: {cell} {pin_name} has no {end} table")
        delay += figures[end][0]
        slew = figures[end][1] * 1e-3
    return delay


def build_section(name, inputs, cell_groups, arcs, area, schematic):
    corners = inputs.corners
    build = KIT_BUILDS[name]
    where = f"the kit build of {name}"
    lines = heading("Built from kit gates", "-")
    kit_cells = [cell for _, cell, _ in build["cells"]]
    lines += [f"The same function can be built from the kit's gates as {build['words']}. Its delays below are summed "
              f"along each path from the kit's tables, groups without a condition, with each gate looked up at the "
              f"transition of the gate before it and at the input capacitance that its output drives, the feedback "
              f"included. The first gate sees an input slew of {SLEW_NS * 1e3:g} ps, and the last drives the stated load "
              f"as well. The sum leaves out the wiring between the gates and the effect of the side inputs on each edge.", ""]
    notes = []
    for corner in corners:
        notes += differences(inputs.libraries[corner.name], inputs.kit[corner.name])
    if notes:
        lines[-2] += " " + " ".join(dict.fromkeys(notes))
    for corner in corners:
        ours, kit = inputs.libraries[corner.name], inputs.kit[corner.name]
        rows = []
        for related, output in arcs:
            figures = {load: arc_figures(ours, cell_groups[corner.name], name, related, output, SLEW_NS, load) for load in LOADS_PF}
            for edge in ("rise", "fall"):
                path = build["paths"].get((related, output, edge))
                if edge not in figures[LOADS_PF[0]]:
                    if path:
                        raise DatasheetError(f"{where}: a path is given for {related} to {output} {edge}, which {name} never makes")
                    continue
                if path is None:
                    raise DatasheetError(f"{where}: no path for {related} to {output} {edge}")
                row = [f"{related} to {output}", f"{output} {edge}"]
                for load in LOADS_PF:
                    row += [fixed(figures[load][edge][0]),
                            fixed(build_figures(kit, build, where, output, path, edge, SLEW_NS, load))]
                rows.append(row)
        header = ["Arc", "Edge"]
        for load in LOADS_PF:
            header += [f"{name} at {load * 1e3:g} fF (ps)", f"Kit build at {load * 1e3:g} fF (ps)"]
        lines += [f"Delay at {corner.name}:", ""]
        lines += list_table(header, rows)
    typical = inputs.kit[corners[0].name]
    kit_area = sum(area_um2(typical, typical.cell(cell), cell) for cell in kit_cells)
    kit_devices = sum(device.count for cell in kit_cells for device in devices(inputs.kit_cdl, cell))
    lines += [f"Area and transistors, the kit build's summed over {joined(kit_cells)}:", ""]
    lines += list_table(["Design", "Area (um2)", "Transistors"],
                        [[name, fixed(area, 2), str(sum(device.count for device in schematic))],
                         ["Kit build", fixed(kit_area, 2), str(kit_devices)]])
    return lines


def delay_per_area(name, inputs, cell_groups, area):
    """Delay at one load at each corner, and the area that each ps of it costs, beside the kit's delay cells."""
    corners = inputs.corners
    entries = [(name, "A", "Y", inputs.libraries, cell_groups, area)]
    for cell, related_pin, output_pin in NEIGHBOURS.get(name, ()):
        groups = {corner.name: inputs.kit[corner.name].cell(cell) for corner in corners}
        kit_area = area_um2(inputs.kit[corners[0].name], groups[corners[0].name], cell)
        entries.append((cell, related_pin, output_pin, inputs.kit, groups, kit_area))
    rows = []
    for cell, related_pin, output_pin, libraries, groups, cell_area in entries:
        for corner in corners:
            figures = arc_figures(libraries[corner.name], groups[corner.name], cell, related_pin, output_pin, SLEW_NS,
                                  DELAY_LOAD_PF)
            if set(figures) != {"rise", "fall"}:
                raise DatasheetError(f"{cell} {related_pin} to {output_pin} lacks a rise or a fall delay")
            mean = (figures["rise"][0] + figures["fall"][0]) / 2
            rows.append([cell, corner.name, fixed(figures["rise"][0]), fixed(figures["fall"][0]), fixed(mean),
                         fixed(cell_area, 2), fixed(cell_area / mean, 4)])
    lines = [f"Delay at {DELAY_LOAD_PF * 1e3:g} fF and an input slew of {SLEW_NS * 1e3:g} ps, from the Liberty of each "
             f"corner, and the area that each ps of the mean delay costs:", ""]
    lines += list_table(["Cell", "Corner", "Rise delay (ps)", "Fall delay (ps)", "Mean delay (ps)", "Area (um2)",
                         "Area per ps (um2)"], rows)
    return lines


def tracking_section(inputs):
    path, title, rows = inputs.tracking
    lines = heading("Tracking of the up-shifter", "-")
    lines += ["The request path chains k DLYM4 before its up-shifter, so DLYM4 must follow LSUP_TSCC's slower output "
              "edge over the supply box and temperature. The tracking bench (benches/dlym4_tracking.sp, run by "
              "ubex/tracking.py) drives the extracted DLYM4 and the extracted LSUP_TSCC from one source through two "
              "inverters on VDD, with 5 fF on each output. The ratio is DLYM4's rising delay, the edge that the request "
              "carries, over the later of LSUP_TSCC's two edges at the same point.", ""]
    body = [[entry["corner"], entry["vdd_v"], entry["vddh_v"], entry["temp_c"], entry["dlym4_rise_ps"], entry["dlym4_fall_ps"],
             entry["lsup_rise_ps"], entry["lsup_fall_ps"], entry["lsup_slower_edge"], entry["ratio"]] for entry in rows]
    lines += list_table(["Corner", "VDD (V)", "VDDH (V)", "Temperature (C)", "DLYM4 rise (ps)", "DLYM4 fall (ps)",
                         "LSUP_TSCC rise (ps)", "LSUP_TSCC fall (ps)", "Slower edge", "Ratio"], body)
    spans = []
    for corner in dict.fromkeys(entry["corner"] for entry in rows):
        least, greatest = tracking.spread([entry for entry in rows if entry["corner"] == corner])
        spans.append(f"{least:.3f} to {greatest:.3f} at {corner}")
    least, greatest = tracking.spread(rows)
    lines += [f"Over the box points (the rows at 1.0 of both supplies are the nominal points, shown for reference) the "
              f"ratio runs from {joined(spans)}, and from {least:.3f} to {greatest:.3f} over both, so it moves by "
              f"{100 * (greatest / least - 1):.0f} %. The table was read from {shown(path)}, whose first line names its "
              f"run: {title}.", ""]
    return lines


@liberty_faults
def datasheet(name, inputs):
    cell_groups = {corner.name: inputs.libraries[corner.name].cell(name) for corner in inputs.corners}
    physical = not cell_groups[inputs.corners[0].name].get_groups("pin")
    neighbours = (name in NEIGHBOURS or name in KIT_BUILDS) and not physical
    body = physical_sheet(name, inputs, cell_groups) if physical else logic_sheet(name, inputs, cell_groups)
    while body and body[-1] == "":
        body.pop()
    return "\n".join([first_line(name, inputs, neighbours), "", *body, ""])


def index(names):
    lines = [".. Generated by ubex/datasheet.py from the list of cells it was given; do not edit.", "",
             *heading("Datasheets", "="), "The cells below each have a datasheet of one page.", ""]
    lines += list_table(["Cell", "Kind"], [[f"`{name} <{name}.rst>`_", TITLES.get(name, "cell")] for name in names])
    return "\n".join(lines)


def kit_path(kit_dir, corner):
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temp:g}".replace("-", "m")
    return Path(kit_dir) / "lib" / f"{KIT_LIBRARY}_{corner.name}_{volts}V_{temperature}C.lib"


def gather(names, lib_dir, char, gds_dir, cells_dir, site_lef, spec_values, pending, config, limits, kit_dir,
           tracking_table=tracking.TABLE, clamp_table=clamp_study.TABLE):
    corners = characterise.corners(Path(limits))
    libraries = {}
    for corner in corners:
        libraries[corner.name] = read_library(Path(lib_dir) / f"{LIBRARY}_{corner.name}.lib")
        check_corner(libraries[corner.name], corner)
    inputs = Inputs(corners, libraries, read_run(Path(char) / "run.json"), Path(char) / "run.json",
                    read_spec_values(spec_values), Path(spec_values), read_pending(pending), Path(pending),
                    read_config(config), Path(config), Path(limits),
                    site_width_um(site_lef), Path(site_lef), Path(gds_dir), Path(cells_dir))
    if any(name in NEIGHBOURS or name in KIT_BUILDS for name in names):
        if kit_dir is None:
            raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
        inputs.kit = {}
        for corner in corners:
            inputs.kit[corner.name] = read_library(kit_path(kit_dir, corner))
            check_corner(inputs.kit[corner.name], corner)
        inputs.kit_cdl = Path(kit_dir) / "cdl" / f"{KIT_LIBRARY}.cdl"
    if "DLYM4" in names:
        try:
            inputs.tracking = (Path(tracking_table), *tracking.read_table(tracking_table))
        except tracking.TrackingError as error:
            raise DatasheetError(str(error)) from None
    if any(name in POWER_UP for name in names):
        try:
            inputs.clamp = (Path(clamp_table), *clamp_study.read_table(clamp_table))
        except clamp_study.ClampStudyError as error:
            raise DatasheetError(str(error)) from None
    return inputs


def write(names, inputs, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pages = {name: datasheet(name, inputs) for name in names}
    for name, page in pages.items():
        (out / f"{name}.rst").write_text(page)
    (out / "index.rst").write_text(index(names))


def main(argv=None):
    pdk = os.environ.get("PDK_ROOT")
    parser = argparse.ArgumentParser(description="write a one-page datasheet for each cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib-dir", default="build/lib")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--site-lef", default="build/lef/UbexSite.lef")
    parser.add_argument("--spec-values", default="build/signoff/ubex/spec/values.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/ubex.toml")
    parser.add_argument("--limits", default="signoff/ubex.limits.toml")
    parser.add_argument("--kit-dir", default=str(Path(pdk) / KIT_FOLDER) if pdk else None)
    parser.add_argument("--tracking", default=str(tracking.TABLE), help="DLYM4's tracking table")
    parser.add_argument("--clamp-table", default=str(clamp_study.TABLE), help="LSUP_TSCC_CL's release study")
    args = parser.parse_args(argv)
    try:
        inputs = gather(args.cells, args.lib_dir, args.char, args.gds_dir, args.cells_dir, args.site_lef, args.spec_values,
                        args.pending, args.config, args.limits, args.kit_dir, args.tracking, args.clamp_table)
        write(args.cells, inputs, args.out)
    except (DatasheetError, characterise.CharacteriseError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {', '.join(f'{name}.rst' for name in args.cells)} and index.rst in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
