"""Level-shifter testbench in ngspice: delay, energy per transition, leakage and output swing."""

import dataclasses
import os
import re
from pathlib import Path

import numpy as np

from ubex import characterise, netlist

ROOT = Path(__file__).resolve().parent.parent
KIT_IO = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_io"

# STIMULUS
LOAD_FF = 5.0
EDGE_PS = 50.0
HALF_NS = 10.0
WARM_NS = 1.0                    # a first rise sets the latches before the measured fall and rise
SWING_AFTER_NS = 5.0
QUIET_NS = 1.0                   # leakage is the mean power over the last ns of a half period
MOST_STEP_PS = 20

# DRIVER: an inverter on the supply of the shifter's input, with its own source
DRIVERS = {
    "VDD": ("sg13_lv_nmos w=0.74u l=0.13u ng=1", "sg13_lv_pmos w=1.12u l=0.13u ng=1"),
    "VDDH": ("sg13_hv_nmos w=0.80u l=0.45u ng=1", "sg13_hv_pmos w=1.60u l=0.40u ng=2"),
}

BOX = ((0.95, 0.95), (0.95, 1.05), (1.05, 0.95), (1.05, 1.05))
BOX_TEMPS = (-40.0, 25.0, 125.0)


class ShifterError(RuntimeError):
    pass


# SHIFTERS

@dataclasses.dataclass(frozen=True)
class Shifter:
    cell: str
    text: str                        # ngspice text holding .subckt cell
    pins: tuple                      # subcircuit ports in order, each as A, Y, VDD, VDDH or VSS
    input_supply: str
    output_supply: str
    source: str = ""                 # which netlist, for the tables

    @property
    def supplies(self):
        return [pin for pin in ("VDD", "VDDH") if pin in self.pins]


def schematic(cdl_text, cell, sizes=None, source=""):
    """Shifter from a CDL subcircuit, each device as an X instance, with w, l and ng of sizes put in."""
    sizes = sizes or {}
    try:
        ports, body = netlist.subcircuit(cdl_text, cell, "the schematic")
    except netlist.NetlistError as error:
        raise ShifterError(str(error)) from None
    lines, seen = [f".subckt {cell} {' '.join(ports)}"], set()
    for line, words in netlist.element_lines(body):
        if words[0][0].upper() != "M":
            raise ShifterError(f"{cell}: schematic line {line!r} is not a device")
        name = words[0]
        words = ["X" + name] + words[1:]
        if name in sizes:
            seen.add(name)
            width, length, fingers = sizes[name]
            values = {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": str(int(fingers))}
            words = [word for word in words if word.split("=")[0].lower() not in values]
            words += [f"{key}={value}" for key, value in values.items()]
        lines.append(" ".join(words))
    unknown = set(sizes) - seen
    if unknown:
        raise ShifterError(f"{cell}: the schematic has no device {', '.join(sorted(unknown))}")
    lines.append(".ends")
    return _shifter(cell, "\n".join(lines) + "\n", ports, source or f"cells/{cell}/{cell}.cdl")


def extracted(path, cell, source=""):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ShifterError(f"no netlist {path}") from None
    try:
        ports, _ = netlist.subcircuit(text, cell, str(path))
    except netlist.NetlistError as error:
        raise ShifterError(str(error)) from None
    return _shifter(cell, text, ports, source or str(path))


def level_up(path=KIT_IO / "spice/sg13g2_io.spi"):
    """The kit's sg13g2_LevelUp, with its ports vdd iovdd vss i o read as VDD VDDH VSS A Y."""
    try:
        text = Path(path).read_text()
        ports, body = netlist.subcircuit(text, "sg13g2_LevelUp", str(path))
    except FileNotFoundError:
        raise ShifterError(f"no kit netlist {path}") from None
    except netlist.NetlistError as error:
        raise ShifterError(str(error)) from None
    roles = {"vdd": "VDD", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "Y"}
    if sorted(port.lower() for port in ports) != sorted(roles):
        raise ShifterError(f"sg13g2_LevelUp has ports {ports}, expected {sorted(roles)}")
    subckt = "\n".join([f".subckt sg13g2_LevelUp {' '.join(ports)}", *body, ".ends"]) + "\n"
    return Shifter("sg13g2_LevelUp", subckt, tuple(roles[port.lower()] for port in ports), "VDD", "VDDH",
                   "the kit's IO library SPICE")


def _shifter(cell, text, ports, source):
    roles = tuple(port.upper() for port in ports)
    if sorted(roles) not in (sorted(["A", "Y", "VDD", "VDDH", "VSS"]), sorted(["A", "Y", "VDD", "VSS"])):
        raise ShifterError(f"{cell} has ports {list(ports)}, expected A Y VDD VSS and, for an up-shifter, VDDH")
    if "VDDH" in roles:
        return Shifter(cell, text, roles, "VDD", "VDDH", source)
    return Shifter(cell, text, roles, "VDDH", "VDD", source)


# DECK

def edges_ns():
    """Times of the shifter input's edges: warm-up rise, measured fall, measured rise, end."""
    return WARM_NS, WARM_NS + HALF_NS, WARM_NS + 2 * HALF_NS, WARM_NS + 3 * HALF_NS


def columns(shifter, copies):
    found = []
    for copy in range(copies):
        found += [f"v(a{copy})", f"v(y{copy})"] + [f"i(v{supply.lower()}{copy})" for supply in shifter.supplies]
    return found


def volts(corner, vscale, hscale):
    return {"VDD": corner.vdd * vscale, "VDDH": corner.supply("vddh") * hscale}


def deck(shifter, corner, conditions, temps):
    """ngspice deck of one copy of the shifter a supply condition (vscale, hscale), run once a temperature."""
    if "VDDH" in shifter.pins and shifter.input_supply != "VDD":
        raise ShifterError(f"{shifter.cell} is an up-shifter, so its input must come from a driver on VDD, "
                           f"not on {shifter.input_supply}")
    if shifter.input_supply not in DRIVERS or shifter.output_supply not in DRIVERS:
        raise ShifterError(f"{shifter.cell}: no supply {shifter.input_supply} or {shifter.output_supply}")
    rise, fall, again, end = edges_ns()
    ramp = EDGE_PS / 1000
    lines = [f"* {shifter.cell} shifter bench, corner {corner.name}", *characterise.model_lines(corner),
             shifter.text.rstrip(), ".subckt shifter_driver y a vdrv vss",
             f"xdn y a vss vss {DRIVERS[shifter.input_supply][0]}",
             f"xdp y a vdrv vdrv {DRIVERS[shifter.input_supply][1]}", ".ends"]
    for copy, (vscale, hscale) in enumerate(conditions):
        supply = volts(corner, vscale, hscale)
        high = supply[shifter.input_supply]

        # driver input is the inverse of A
        points = [(0.0, high)]
        for at, level in ((rise, 0.0), (fall, high), (again, 0.0)):
            points += [(at - ramp / 2, high - level), (at + ramp / 2, level)]
        pairs = " ".join(f"{at:.6g}n {value:.6g}" for at, value in points)
        nodes = {"A": f"a{copy}", "Y": f"y{copy}", "VDD": f"vdd{copy}", "VDDH": f"vddh{copy}", "VSS": "0"}
        lines += [f"vin{copy} in{copy} 0 pwl({pairs})", f"vdrv{copy} drv{copy} 0 {high:.6g}",
                  f"xdrv{copy} a{copy} in{copy} drv{copy} 0 shifter_driver",
                  f"xdut{copy} {' '.join(nodes[pin] for pin in shifter.pins)} {shifter.cell}",
                  f"cload{copy} y{copy} 0 {LOAD_FF:g}f"]
        lines += [f"v{pin.lower()}{copy} {nodes[pin]} 0 {supply[pin]:.6g}" for pin in shifter.supplies]
    lines += [f".option {characterise.OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for at, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", f"tran 1p {end:g}n 0 {MOST_STEP_PS}p",
                  f"wrdata temp{at}.txt {' '.join(columns(shifter, len(conditions)))}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def read_waves(path, names):
    try:
        return characterise.read_table(Path(path), names)
    except characterise.CharacteriseError as error:
        raise ShifterError(str(error)) from None


def crossing(times, values, level, edge, begin, end, what):
    """Time of the single crossing of level inside [begin, end)."""
    inside = (times >= begin) & (times < end)
    try:
        found = characterise.crossings(times[inside], values[inside], level, edge)
    except characterise.CharacteriseError as error:
        raise ShifterError(f"{what}: {error}") from None
    if len(found) != 1:
        raise ShifterError(f"{what} crosses {level:.4g} V {len(found)} times between {begin * 1e9:.4g} and "
                           f"{end * 1e9:.4g} ns, where one {'rising' if edge else 'falling'} edge was expected")
    return float(found[0])


def single_edge(times, values, level, edge, begin, end):
    """Time from begin to the one crossing of level in [begin, end), or None when there is not exactly one."""
    inside = (times >= begin) & (times < end)
    found = characterise.crossings(times[inside], values[inside], level, edge)
    return float(found[0] - begin) if len(found) == 1 else None


def value_at(times, values, at, what):
    if not times[0] <= at <= times[-1]:
        raise ShifterError(f"{what} has no value at {at * 1e9:.4g} ns")
    return float(np.interp(at, times, values))


def mean_power(times, waves, supply_volts, begin, end):
    """Mean power from the supplies over [begin, end]; an ngspice source current is negative when it delivers."""
    inside = (times >= begin) & (times <= end)
    if inside.sum() < 2:
        raise ShifterError(f"no time points between {begin * 1e9:.4g} and {end * 1e9:.4g} ns")
    return sum(-volts * float(np.trapezoid(waves[name][inside], times[inside])) for name, volts in supply_volts.items()) \
        / (times[inside][-1] - times[inside][0])


def energy(times, waves, supply_volts, begin, end):
    inside = (times >= begin) & (times <= end)
    if inside.sum() < 2:
        raise ShifterError(f"no time points between {begin * 1e9:.4g} and {end * 1e9:.4g} ns")
    return sum(-volts * float(np.trapezoid(waves[name][inside], times[inside])) for name, volts in supply_volts.items())


def measure(shifter, waves, supply, copy=0, timing=True):
    """Swing of one copy from its waveforms and, with timing, its delays, energy per transition and leakage."""
    times = waves["time"]
    rise, fall, again, end = (at * 1e-9 for at in edges_ns())
    half = HALF_NS * 1e-9
    input_mid = supply[shifter.input_supply] / 2
    output_high = supply[shifter.output_supply]
    a_wave, y_wave = waves[f"v(a{copy})"], waves[f"v(y{copy})"]
    powered = {f"i(v{pin.lower()}{copy})": supply[pin] for pin in shifter.supplies}
    for name in ["time", f"v(a{copy})", f"v(y{copy})", *powered]:
        if not np.isfinite(waves[name]).all():
            raise ShifterError(f"{shifter.cell}: {name} holds a value that is not a number")

    # input edges at the shifter's own pin
    fall_at = crossing(times, a_wave, input_mid, 0, fall - half / 2, fall + half / 2, f"{shifter.cell} input A")
    rise_at = crossing(times, a_wave, input_mid, 1, again - half / 2, again + half / 2, f"{shifter.cell} input A")

    # swing 5 ns after each edge
    low = value_at(times, y_wave, fall_at + SWING_AFTER_NS * 1e-9, "output Y")
    high = value_at(times, y_wave, rise_at + SWING_AFTER_NS * 1e-9, "output Y")
    swing = 100 * min(high, output_high - low) / output_high
    found = {"swing_pct": swing, "y_high": high, "y_low": low}
    if not timing:
        edges = [single_edge(times, y_wave, output_high / 2, edge, begin, begin + half)
                 for edge, begin in ((0, fall_at), (1, rise_at))]
        return found | {"slowest_edge": None if None in edges else max(edges)}
    if swing < 50:
        return found | {"switched": False}

    # delays 50 % to 50 %
    out_fall = crossing(times, y_wave, output_high / 2, 0, fall_at, rise_at, f"{shifter.cell} output Y")
    out_rise = crossing(times, y_wave, output_high / 2, 1, rise_at, end, f"{shifter.cell} output Y")

    # energy less leakage
    quiet = QUIET_NS * 1e-9
    leak_low = mean_power(times, waves, powered, again - quiet - EDGE_PS * 1e-12, again - EDGE_PS * 1e-12)
    leak_high = mean_power(times, waves, powered, end - quiet, end)
    leakage = (leak_low + leak_high) / 2
    start = EDGE_PS * 1e-12
    span = again - fall
    both = energy(times, waves, powered, fall - start, again - start) + energy(times, waves, powered, again - start, end - start)
    per_transition = both / 2 - leakage * span
    found |= {"switched": True, "delay_fall": out_fall - fall_at, "delay_rise": out_rise - rise_at,
              "energy": float(per_transition), "leakage": float(leakage), "leakage_low": float(leak_low),
              "leakage_high": float(leak_high)}
    found["delay"] = (found["delay_fall"] + found["delay_rise"]) / 2
    return found


# RUNS

def run(shifter, corner, conditions, temps, folder, timing=True):
    """Figures of every condition at every temperature from one single-threaded ngspice run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("temp*.txt"):
        old.unlink()
    try:
        _, seconds = characterise.run_ngspice(folder, deck(shifter, corner, conditions, temps))
    except characterise.CharacteriseError as error:
        raise ShifterError(str(error)) from None
    names = columns(shifter, len(conditions))
    results = []
    for at, temp in enumerate(temps):
        waves = read_waves(folder / f"temp{at}.txt", names)
        for copy, (vscale, hscale) in enumerate(conditions):
            figures = measure(shifter, waves, volts(corner, vscale, hscale), copy, timing)
            results.append({"corner": corner.name, "process": corner.process, "vscale": vscale, "hscale": hscale,
                            "temp": temp} | figures)
    return results, seconds


def typical(shifter, corner, folder):
    (figures,), seconds = run(shifter, corner, [(1.0, 1.0)], [corner.temp], folder)
    return figures, seconds


def box(shifter, corner, folder):
    """Swing at the four supply box points and three temperatures of one corner."""
    return run(shifter, corner, list(BOX), list(BOX_TEMPS), folder, timing=False)


def corner_named(name):
    try:
        return next(corner for corner in characterise.corners() if corner.name == name)
    except StopIteration:
        raise ShifterError(f"the limits file has no corner {name}") from None
    except characterise.CharacteriseError as error:
        raise ShifterError(str(error)) from None


# AREA

def lef_area(path, macro):
    """Area in um2 from SIZE of macro in a LEF file, or None when the file or macro is absent."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None
    block = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text)
    if not block:
        return None
    size = re.search(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1))
    if not size:
        raise ShifterError(f"{path}: macro {macro} has no SIZE line")
    return float(size.group(1)) * float(size.group(2))
