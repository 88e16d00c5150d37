import json
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ubex import characterise, liberty

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = characterise.Corner("typ", "tt", 1.2, 25.0, params=(("vddh", 3.3),))
AREAS = {"C2": 67.5, "TAP": 4.5}


def figures():
    return json.loads((CASES / "C2.json").read_text())


def write(tmp_path, found, names=("TAP", "C2")):
    folder = tmp_path / "char" / "typ"
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(found, str):
        (folder / "C2.json").write_text(found)
    elif found is not None:
        (folder / "C2.json").write_text(json.dumps(found))
    out = tmp_path / "lib" / "ubex_typ.lib"
    liberty.write(CORNER, list(names), tmp_path / "char", out, area=AREAS.__getitem__)
    return out


@pytest.fixture
def library(tmp_path):
    return parse_liberty(write(tmp_path, figures()).read_text())


def values(group, name):
    return np.array(group.get_group(name).get_array("values"), float)


def related(groups, pin):
    return next(group for group in groups if group["related_pin"] == pin)


# HEADER

def test_units_and_voltage_map(library):
    assert library.args == ["ubex_typ"]
    assert library["time_unit"] == "1ns"
    assert library["voltage_unit"] == "1V"
    assert library["leakage_power_unit"] == "1pW"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library.get_attributes("voltage_map") == [["VDD", 1.2], ["VSS", 0]]
    assert library["nom_voltage"] == 1.2
    assert library["nom_temperature"] == 25


def test_templates_follow_the_grid(library):
    template = library.get_group("lu_table_template", "delay_5x5")
    assert list(template.get_array("index_1")[0]) == pytest.approx(characterise.SLEWS_NS)
    assert list(template.get_array("index_2")[0]) == pytest.approx(characterise.LOADS_PF)


# CELLS AND PINS

@pytest.mark.parametrize("name", ["TAP", "C2"])
def test_pg_pins(library, name):
    cell = library.get_group("cell", name)
    pg_pins = {group.args[0]: (group["voltage_name"], group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert pg_pins == {"VDD": ("VDD", "primary_power"), "VSS": ("VSS", "primary_ground")}
    assert cell["area"] == AREAS[name]


def test_every_signal_pin_has_its_rails(library):
    pins = library.get_group("cell", "C2").get_groups("pin")
    assert sorted(pin.args[0] for pin in pins) == ["A", "B", "Y"]
    for pin in pins:
        assert pin["related_power_pin"] == "VDD"
        assert pin["related_ground_pin"] == "VSS"


def test_statetable(library):
    cell = library.get_group("cell", "C2")
    table = cell.get_group("statetable")
    assert table.args == ["A B", "IQ"]
    rows = [row.strip() for row in table["table"].value.replace("\\\n", "").split(",")]
    assert rows == ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
    assert cell.get_group("pin", "Y")["state_function"] == "IQ"


# SCALED FIGURES

def test_delay_and_slew_tables_in_ns(library):
    expected = figures()["tables"]
    timings = library.get_group("cell", "C2").get_group("pin", "Y").get_groups("timing")
    assert sorted(str(timing["related_pin"].value) for timing in timings) == ["A", "B"]
    for pin in ("A", "B"):
        timing = related(timings, pin)
        assert timing["timing_sense"] == "positive_unate"
        for name, key, kind in [("cell_rise", "1", "delay"), ("rise_transition", "1", "slew"),
                                ("cell_fall", "0", "delay"), ("fall_transition", "0", "slew")]:
            seconds = np.array(expected[f"{pin}>Y:{key}"][kind])
            assert values(timing, name) == pytest.approx(seconds * 1e9, rel=1e-5)
    timing = related(timings, "A")
    assert values(timing, "cell_rise")[0, 0] == pytest.approx(0.103)
    assert values(timing, "cell_fall")[4, 4] == pytest.approx(0.869)
    assert values(timing, "rise_transition")[2, 1] == pytest.approx(0.0538)


def test_internal_energy_in_pj(library):
    expected = figures()
    cell = library.get_group("cell", "C2")
    powers = cell.get_group("pin", "Y").get_groups("internal_power")
    for pin in ("A", "B"):
        power = related(powers, pin)
        assert power["related_pg_pin"] == "VDD"
        assert values(power, "rise_power") == pytest.approx(np.array(expected["tables"][f"{pin}>Y:1"]["energy:VDD"]) * 1e12, rel=1e-5)
        assert values(power, "fall_power") == pytest.approx(np.array(expected["tables"][f"{pin}>Y:0"]["energy:VDD"]) * 1e12, rel=1e-5)
    assert values(related(powers, "A"), "rise_power")[0, 0] == pytest.approx(0.00874)

    quiet = cell.get_group("pin", "A").get_group("internal_power")
    assert quiet["related_pg_pin"] == "VDD"
    assert values(quiet, "rise_power")[0] == pytest.approx([-0.00374, -0.00374, -0.00374, -0.00375, -0.00365])
    assert values(quiet, "fall_power")[0] == pytest.approx([0.00412, 0.00413, 0.00415, 0.00421, 0.0044])


def test_capacitance_in_pf(library):
    cell = library.get_group("cell", "C2")
    pin = cell.get_group("pin", "A")
    assert pin["rise_capacitance"] == pytest.approx(0.00573)
    assert pin["fall_capacitance"] == pytest.approx(0.00578)
    assert pin["capacitance"] == pytest.approx(0.005755)
    assert cell.get_group("pin", "B")["capacitance"] == pytest.approx(0.00458)


def test_leakage_in_pw(library):
    cell = library.get_group("cell", "C2")
    found = {group["when"].value: (group["value"], group["related_pg_pin"]) for group in cell.get_groups("leakage_power")}
    assert found == {"!A&!B&!Y": (152, "VDD"), "A&!B&!Y": (153, "VDD"), "!A&B&!Y": (179, "VDD"),
                     "A&B&Y": (147, "VDD"), "!A&B&Y": (173, "VDD"), "A&!B&Y": (200, "VDD")}
    assert cell["cell_leakage_power"] == pytest.approx((152 + 153 + 179 + 147 + 173 + 200) / 6, rel=1e-5)


# BAD FIGURES

def without(path):
    found = figures()
    *parents, last = path
    target = found
    for key in parents:
        target = target[key]
    del target[last]
    return found


def replaced(path, value):
    found = figures()
    *parents, last = path
    target = found
    for key in parents:
        target = target[key]
    target[last] = value
    return found


@pytest.mark.parametrize("found, message", [
    (without(["leakage"]), "has no leakage"),
    (without(["capacitance", "B"]), "no capacitance was measured on B"),
    (without(["capacitance", "A", "0"]), "the capacitance of A lacks an edge"),
    (without(["tables"]), "has no tables"),
    (without(["quiet"]), "has no quiet"),
    (without(["arcs"]), "has no arcs"),
    (replaced(["slews_ns"], [0.02, 0.08, 0.25, 0.6, 1.2]), "made on another grid"),
    (replaced(["loads_pf"], [0.001, 0.006, 0.02, 0.06]), "made on another grid"),
    (without(["slews_ns"]), "made on another grid"),
], ids=["no_leakage", "no_capacitance_on_B", "one_capacitance_edge", "no_tables", "no_quiet", "no_arcs",
        "other_slews", "other_loads", "no_grid"])
def test_bad_figures_fail(tmp_path, found, message):
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, found)


def test_arc_without_tables_fails(tmp_path):
    found = figures()
    del found["tables"]["A>Y:1"], found["tables"]["A>Y:0"]
    with pytest.raises(liberty.LibertyError):
        write(tmp_path, found)


def test_arc_without_its_rise_table_fails(tmp_path):
    found = figures()
    del found["tables"]["A>Y:1"]
    with pytest.raises(liberty.LibertyError):
        write(tmp_path, found)


def test_empty_leakage_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        write(tmp_path, replaced(["leakage"], {}))


def test_table_without_its_slew_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        write(tmp_path, without(["tables", "B>Y:0", "slew"]))


def test_garbled_figures_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="is garbled"):
        write(tmp_path, (CASES / "garbled.json").read_text())


def test_missing_figures_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no characterisation"):
        write(tmp_path, None)


# OPENSTA

def test_opensta_reads_the_library(tmp_path):
    path = write(tmp_path, figures())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells ubex_typ/*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output
