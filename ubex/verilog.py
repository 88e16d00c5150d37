"""Verilog views of the cells: the hand-written model with path delays from a Liberty library."""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

ROOT = Path(__file__).resolve().parent.parent

# REFERENCE POINT
REFERENCE_SLEW_NS = 0.08
REFERENCE_LOAD_PF = 0.006
TOLERANCE = 1e-9

TIME_UNITS_NS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS_PF = {"pf": 1.0, "ff": 0.001}
VARIABLES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}
PORT_WORDS = {"input", "output", "inout", "wire", "reg", "logic", "signed", "tri", "supply0", "supply1"}


class VerilogError(RuntimeError):
    pass


def text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


def numbers(value, where):
    try:
        return [float(item) for item in text(value).split(",")]
    except ValueError:
        raise VerilogError(f"{where}: unreadable numbers {text(value)!r}") from None


def listed(value):
    return value if isinstance(value, list) else [value]


# LIBRARY
def read_library(path):
    try:
        data = Path(path).read_text()
    except OSError as error:
        raise VerilogError(f"cannot read the Liberty {path}: {error.strerror}") from None
    try:
        return parse_liberty(data)
    except Exception as error:
        raise VerilogError(f"cannot parse the Liberty {path}: {error}") from None


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: {len(values)} {key} attributes")
    return values[0] if values else None


def units(library):
    time_unit = single(library, "time_unit", "library")
    if time_unit is None:
        raise VerilogError("library: no time_unit")
    if text(time_unit) not in TIME_UNITS_NS:
        raise VerilogError(f"library: unsupported time_unit {text(time_unit)!r}")
    load_unit = single(library, "capacitive_load_unit", "library")
    if load_unit is None:
        raise VerilogError("library: no capacitive_load_unit")
    try:
        scale, unit = load_unit
        scale = float(scale)
    except (TypeError, ValueError):
        raise VerilogError(f"library: unreadable capacitive_load_unit {load_unit!r}") from None
    if text(unit).lower() not in LOAD_UNITS_PF:
        raise VerilogError(f"library: unsupported capacitive_load_unit {load_unit!r}")
    return TIME_UNITS_NS[text(time_unit)], scale * LOAD_UNITS_PF[text(unit).lower()]


def find_cell(library, name):
    cells = library.get_groups("cell", name)
    if not cells:
        raise VerilogError(f"{name}: no such cell in the Liberty")
    if len(cells) > 1:
        raise VerilogError(f"{name}: {len(cells)} cells of this name in the Liberty")
    return cells[0]


# TABLE LOOKUP
def bracket(index, point, where):
    """Lower grid position and fraction towards the next one; never extrapolates."""
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise VerilogError(f"{where}: index {index} does not increase")
    low, high = index[0], index[-1]
    span = max(abs(low), abs(high), 1.0) * TOLERANCE
    if point < low - span or point > high + span:
        raise VerilogError(f"{where}: reference point {point:g} outside the index {low:g} to {high:g}")
    if len(index) == 1:
        return 0, 0.0
    for position in range(len(index) - 1):
        if abs(point - index[position]) <= span:
            return position, 0.0
        if point < index[position + 1] - span:
            return position, (point - index[position]) / (index[position + 1] - index[position])
    return len(index) - 1, 0.0


def interpolate(values, axes, where):
    if not axes:
        return values
    (variable, index, point), rest = axes[0], axes[1:]
    position, fraction = bracket(index, point, f"{where} {variable}")
    low = interpolate(values[position], rest, where)
    if fraction == 0.0:
        return low
    high = interpolate(values[position + 1], rest, where)
    return low + fraction * (high - low)


def table_value(library, table, reference, where):
    values = table.get_attributes("values")
    if len(values) != 1:
        raise VerilogError(f"{where}: {'no' if not values else len(values)} values attributes")
    rows = [numbers(row, where) for row in listed(values[0])]
    template_name = text(table.args[0]) if table.args else ""
    if template_name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise VerilogError(f"{where}: a scalar table holds {sum(len(row) for row in rows)} values")
        return rows[0][0]

    templates = library.get_groups("lu_table_template", template_name)
    if len(templates) != 1:
        raise VerilogError(f"{where}: {'no' if not templates else len(templates)} lu_table_template {template_name!r}")
    template = templates[0]
    axes = []
    for number in (1, 2, 3):
        variable = single(template, f"variable_{number}", f"template {template_name}")
        if variable is None:
            break
        variable = text(variable)
        if variable not in VARIABLES:
            raise VerilogError(f"{where}: unsupported table variable {variable}")
        index = single(table, f"index_{number}", where) or single(template, f"index_{number}", f"template {template_name}")
        if index is None:
            raise VerilogError(f"{where}: no index_{number} for {variable}")
        index = [value for part in listed(index) for value in numbers(part, f"{where} index_{number}")]
        axes.append((variable, index, reference[VARIABLES[variable]]))
    if not axes:
        raise VerilogError(f"{where}: template {template_name} has no variable_1")

    # shape against the index
    if len(axes) == 1:
        if len(rows) != 1:
            raise VerilogError(f"{where}: {len(rows)} rows in a table of one variable")
        grid = rows[0]
    elif len(axes) == 2:
        grid = rows
    else:
        raise VerilogError(f"{where}: tables of three variables are not supported")
    first_variable, first_index, _ = axes[0]
    if len(grid) != len(first_index):
        raise VerilogError(f"{where}: {len(grid)} entries along {first_variable} for an index of {len(first_index)}")
    if len(axes) == 2:
        second_variable, second_index, _ = axes[1]
        for row in grid:
            if len(row) != len(second_index):
                raise VerilogError(f"{where}: a row of {len(row)} values along {second_variable} for an index of {len(second_index)}")
    return interpolate(grid, axes, where)


def arcs(library, name):
    """Rise and fall delays in ns of every combinational arc of the cell, as (related, pin, rise, fall)."""
    time_ns, load_pf = units(library)
    reference = {"slew": REFERENCE_SLEW_NS / time_ns, "load": REFERENCE_LOAD_PF / load_pf}
    cell = find_cell(library, name)
    found = []
    for pin_group in cell.get_groups("pin"):
        for pin in (text(arg) for arg in pin_group.args):
            for timing in pin_group.get_groups("timing"):
                related = single(timing, "related_pin", f"{name} {pin} timing")
                if related is None:
                    raise VerilogError(f"{name} {pin}: a timing group has no related_pin")
                timing_type = text(single(timing, "timing_type", f"{name} {pin} timing") or "combinational")
                for source in text(related).split():
                    where = f"{name} {source} to {pin}"
                    if timing_type != "combinational":
                        raise VerilogError(f"{where}: timing_type {timing_type} is not supported")
                    tables = {kind: timing.get_groups(kind) for kind in ("cell_rise", "cell_fall")}
                    for kind, groups in tables.items():
                        if len(groups) > 1:
                            raise VerilogError(f"{where}: {len(groups)} {kind} tables")
                    if not tables["cell_rise"] or not tables["cell_fall"]:
                        missing = [kind for kind, groups in tables.items() if not groups]
                        raise VerilogError(f"{where}: no {' and no '.join(missing)} table")
                    if any((source, pin) == (arc[0], arc[1]) for arc in found):
                        raise VerilogError(f"{where}: more than one timing group for this arc")
                    rise, fall = (time_ns * table_value(library, tables[kind][0], reference, f"{where} {kind}")
                                  for kind in ("cell_rise", "cell_fall"))
                    if rise < 0 or fall < 0:
                        raise VerilogError(f"{where}: negative delay at the reference point")
                    found.append((source, pin, rise, fall))
    return found


# MODEL
def blank_comments(source):
    """The source with comments turned to spaces, so offsets still match."""
    return re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), source, flags=re.S)


def module_span(source, name, where):
    code = blank_comments(source)
    starts = [match for match in re.finditer(rf"\bmodule\s+{re.escape(name)}\b", code)]
    if not starts:
        raise VerilogError(f"{where}: no module {name}")
    if len(starts) > 1:
        raise VerilogError(f"{where}: {len(starts)} modules named {name}")
    end = re.compile(r"\bendmodule\b").search(code, starts[0].end())
    if end is None:
        raise VerilogError(f"{where}: module {name} has no endmodule")
    return code, starts[0].end(), end.start()


def ports(code, start, where):
    header = re.match(r"\s*(#\s*\(.*?\)\s*)?(\((.*?)\))?\s*;", code[start:], flags=re.S)
    if header is None:
        raise VerilogError(f"{where}: unreadable module header")
    names = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[.*?\]", " ", header.group(3) or ""))
    return {word for word in names if word not in PORT_WORDS}


def specify_block(delays):
    lines = ["", "    specify", f"        // delays at {REFERENCE_SLEW_NS:g} ns input slew and {REFERENCE_LOAD_PF:g} pF load"]
    lines += [f"        ({related} => {pin}) = ({rise:.4f}, {fall:.4f});" for related, pin, rise, fall in delays]
    lines.append("    endspecify")
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def view(name, model_path, library, library_path):
    try:
        source = Path(model_path).read_text()
    except OSError as error:
        raise VerilogError(f"cannot read the model {model_path}: {error.strerror}") from None
    where = shown(model_path)
    code, start, end = module_span(source, name, where)
    if re.search(r"\bspecify\b", code[start:end]):
        raise VerilogError(f"{where}: module {name} already has a specify block")
    delays = arcs(library, name)
    known = ports(code, start, where)
    for related, pin, _, _ in delays:
        for port in (related, pin):
            if port not in known:
                raise VerilogError(f"{where}: the Liberty arc {related} to {pin} names {port}, which is not a port of {name}")

    if delays:
        line_start = source.rfind("\n", 0, end) + 1
        if source[line_start:end].strip():
            line_start = end
        source = source[:line_start] + specify_block(delays) + source[line_start:]
    library_name = text(library.args[0]) if library.args else "unnamed"
    first = f"// Generated by ubex/verilog.py from {where} and the Liberty {library_name} ({shown(library_path)}); do not edit.\n"
    return first + source


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Verilog view of each cell with path delays from a Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", required=True, help="Liberty file, normally the typical corner")
    parser.add_argument("--out", required=True, help="folder for NAME.v")
    parser.add_argument("--models", default=str(ROOT / "cells"), help="folder holding NAME/NAME.v")
    arguments = parser.parse_args(argv)
    try:
        library = read_library(arguments.lib)
        texts = {name: view(name, Path(arguments.models) / name / f"{name}.v", library, arguments.lib) for name in arguments.cells}
    except VerilogError as error:
        print(f"ubex.verilog: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, content in texts.items():
        (out / f"{name}.v").write_text(content)
        print(f"wrote {out / name}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
