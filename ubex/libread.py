"""Liberty libraries as the views read them: units, cells and tables of input slew and output load."""

import dataclasses
import functools
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
AXES = {"input_net_transition": "slew", "input_transition_time": "slew", "total_output_net_capacitance": "load"}
TEMPLATES = ("lu_table_template", "power_lut_template")


class LibertyError(RuntimeError):
    pass


def raised_as(error_class):
    """Decorator that hands the function's LibertyError to its caller as error_class, with the same message."""
    def decorate(function):
        @functools.wraps(function)
        def wrapped(*args, **kwargs):
            try:
                return function(*args, **kwargs)
            except LibertyError as error:
                raise error_class(str(error)) from None
        return wrapped
    return decorate


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {len(values)} {key} attributes")
    return values[0] if values else None


def numbers(value, where):
    parts = value if isinstance(value, list) else [value]
    try:
        return [float(item) for part in parts for item in text(part).replace("\\\n", " ").split(",")]
    except ValueError:
        raise LibertyError(f"{where}: unreadable numbers {', '.join(text(part) for part in parts)!r}") from None


# LIBRARY

@dataclasses.dataclass
class Library:
    path: Path
    label: str                       # the file as messages name it
    group: object
    time: float                      # seconds per time unit
    capacitance: float               # farads per capacitance unit

    def attribute(self, key):
        value = single(self.group, key, self.label)
        if value is None:
            raise LibertyError(f"{self.label} has no {key}")
        return value

    def unit(self, key, base):
        """Size in SI units of the unit that the attribute names, such as 1e-9 for time_unit "1ns"."""
        value = text(self.attribute(key))
        match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]*)" + base.lower() + r"\s*", value.lower())
        if not match or match.group(2) not in PREFIXES:
            raise LibertyError(f"{self.label}: cannot read {key} {value!r}")
        return float(match.group(1)) * PREFIXES[match.group(2)]

    def cell(self, name):
        found = self.group.get_groups("cell", name)
        if not found:
            raise LibertyError(f"{name}: no such cell in the Liberty {self.label}")
        if len(found) > 1:
            raise LibertyError(f"{name}: {len(found)} cells of this name in the Liberty {self.label}")
        return found[0]


def read_library(path, label=None):
    path = Path(path)
    label = label or str(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the Liberty {label}: {error.strerror}") from None
    try:
        group = parse_liberty(source)
    except (ParserError, ValueError, AssertionError) as error:
        raise LibertyError(f"cannot parse the Liberty {label}: {error}") from None
    if group.group_name != "library":
        raise LibertyError(f"{label} does not hold a library group")

    library = Library(path, label, group, 0.0, 0.0)
    library.time = library.unit("time_unit", "s")
    load_unit = library.attribute("capacitive_load_unit")
    try:
        scale, unit = load_unit
        scale = float(scale)
    except (TypeError, ValueError):
        raise LibertyError(f"{label}: cannot read capacitive_load_unit {load_unit!r}") from None
    match = re.fullmatch(r"\s*([a-z]*)f\s*", text(unit).lower())
    if not match or match.group(1) not in PREFIXES:
        raise LibertyError(f"{label}: cannot read capacitive_load_unit {load_unit!r}")
    library.capacitance = scale * PREFIXES[match.group(1)]
    return library


# TABLES

def segment(points, at, what, unit, where):
    """Lower end of the index step that holds the point; a point past either end fails."""
    if len(points) < 2 or np.any(np.diff(points) <= 0):
        shown = [float(point) for point in points]
        raise LibertyError(f"{where}: the {what} index {shown} does not rise through two or more points")
    tolerance = 1e-9 * (points[-1] - points[0])
    if at < points[0] - tolerance or at > points[-1] + tolerance:
        raise LibertyError(f"{where}: {what} {at:g} {unit} lies outside the index {points[0]:g} to {points[-1]:g} {unit}")
    return int(min(max(np.searchsorted(points, at, side="right") - 1, 0), len(points) - 2))


@dataclasses.dataclass
class Table:
    slews_ns: np.ndarray
    loads_pf: np.ndarray
    values: np.ndarray               # in the library's units, rows along slews_ns
    where: str = "table"

    def steps(self, slew_ns, load_pf):
        return segment(self.slews_ns, slew_ns, "slew", "ns", self.where), segment(self.loads_pf, load_pf, "load", "pF", self.where)

    def brackets(self, slew_ns, load_pf):
        row, column = self.steps(slew_ns, load_pf)
        return self.slews_ns[row:row + 2], self.loads_pf[column:column + 2]

    def at(self, slew_ns, load_pf):
        """Bilinear value at the point, in the library's units."""
        row, column = self.steps(slew_ns, load_pf)
        slews, loads = self.slews_ns, self.loads_pf
        across = (slew_ns - slews[row]) / (slews[row + 1] - slews[row])
        along = (load_pf - loads[column]) / (loads[column + 1] - loads[column])
        corners = self.values[row:row + 2, column:column + 2]
        return float((1 - across) * (1 - along) * corners[0, 0] + across * (1 - along) * corners[1, 0]
                     + (1 - across) * along * corners[0, 1] + across * along * corners[1, 1])


def table(library, group, where):
    name = text(group.args[0]) if group.args else ""
    templates = [template for kind in TEMPLATES for template in library.group.get_groups(kind, name)]
    if len(templates) != 1:
        raise LibertyError(f"{where} uses template {name!r}, which {library.label} does not define once")
    template = templates[0]
    variables = [single(template, f"variable_{number}", f"template {name}") for number in (1, 2, 3)]
    axes = [AXES.get(text(variable)) for variable in variables[:2]]
    if sorted(axes, key=str) != ["load", "slew"] or variables[2] is not None:
        raise LibertyError(f"template {name} in {library.label} is not a table of input slew and output load")

    # index and values
    indices = []
    for number in (1, 2):
        key = f"index_{number}"
        index = single(group, key, where)
        if index is None:
            index = single(template, key, f"template {name}")
        if index is None:
            raise LibertyError(f"{where}: no {key} for {text(variables[number - 1])}")
        indices.append(np.array(numbers(index, f"{where} {key}")))
    values = single(group, "values", where)
    if values is None:
        raise LibertyError(f"{where}: no values")
    rows = [numbers(row, f"{where} values") for row in (values if isinstance(values, list) else [values])]
    if len(rows) != len(indices[0]):
        raise LibertyError(f"{where}: {len(rows)} entries along {text(variables[0])} for an index of {len(indices[0])}")
    for row in rows:
        if len(row) != len(indices[1]):
            raise LibertyError(f"{where}: a row of {len(row)} values along {text(variables[1])} for an index of {len(indices[1])}")

    values = np.array(rows)
    if axes[0] == "load":
        indices, values = indices[::-1], values.T
    return Table(indices[0] * library.time / 1e-9, indices[1] * library.capacitance / 1e-12, values, where)
