"""Consistency of the cell template against the SG13G2 rules it is built on."""

from types import ModuleType

REQUIRED = [
    "GRID", "TRACK", "TRACKS", "HEIGHT", "SITE_WIDTH", "RAIL_WIDTH", "TGO_EDGE",
    "HV_NMOS_ACTIV", "GUARD_LOW", "ISLAND", "ISLAND_PMOS", "ISLAND_TIE", "GUARD_HIGH",
    "ISLAND_SIDE", "VDDH_PIN_Y", "CENTRE_Y", "Y_NW", "LV_PMOS_LOW", "LV_NMOS_HIGH",
    "HV_PMOS_LV_BAND", "TAP_DISTANCE", "RULES", "PCELL_TGO_OVER_W", "PCELL_HV_PMOS_RING",
]
PAIRS = ["HV_NMOS_ACTIV", "GUARD_LOW", "ISLAND", "ISLAND_PMOS", "ISLAND_TIE", "GUARD_HIGH",
         "VDDH_PIN_Y", "HV_PMOS_LV_BAND"]
COUNTS = ("GRID", "TRACKS")
HV_PMOS_MIN_W = 300
METAL1_MIN_W = 160


class TemplateError(ValueError):
    pass


def load(source):
    """Template values from a module or a mapping, checked for presence and type."""
    if isinstance(source, ModuleType):
        source = {name: getattr(source, name) for name in dir(source) if name.isupper()}
    missing = [name for name in REQUIRED if name not in source]
    if missing:
        raise TemplateError("template lacks " + ", ".join(missing))
    values = dict(source)
    for name in REQUIRED:
        value = values[name]
        if name == "RULES":
            if not isinstance(value, dict) or not all(isinstance(v, int) for v in value.values()):
                raise TemplateError("RULES must map rule names to integers in nm")
        elif name in PAIRS:
            if not (isinstance(value, tuple) and len(value) == 2 and all(type(v) is int for v in value)):
                raise TemplateError(f"{name} must be a (low, high) pair of integers in nm, not {value!r}")
            if value[0] >= value[1]:
                raise TemplateError(f"{name} is empty or reversed: {value!r}")
        elif type(value) is not int:
            raise TemplateError(f"{name} must be an integer in nm, not {value!r}")
    return values


def margins(source):
    """Margin of every rule the template must keep, in nm; negative is a violation."""
    t = load(source)
    rule = t["RULES"]
    for name in ("NW.b1", "NW.c", "NW.c1", "NW.d", "NW.d1", "NW.e", "NW.f", "TGO.b", "TGO.e", "LU.b"):
        if name not in rule:
            raise TemplateError(f"RULES lacks {name}")
    height = t["HEIGHT"]
    nmos_tgo_top = t["HV_NMOS_ACTIV"][1] + t["PCELL_TGO_OVER_W"]
    island_pmos_tgo_top = t["ISLAND_PMOS"][1] + t["PCELL_HV_PMOS_RING"]
    found = {
        "height is whole tracks": 0 if height == t["TRACK"] * t["TRACKS"] else -abs(height - t["TRACK"] * t["TRACKS"]),
        "rail width (M1.a)": t["RAIL_WIDTH"] - METAL1_MIN_W,
        "TGO edge keep-out (TGO.e)": 2 * t["TGO_EDGE"] - rule["TGO.e"],
        "nmosHV TGO inside the keep-out": t["HV_NMOS_ACTIV"][0] - t["PCELL_TGO_OVER_W"] - t["TGO_EDGE"],
        "guard ring to NMOS TGO (TGO.b)": t["GUARD_LOW"][0] - nmos_tgo_top - rule["TGO.b"],
        "island PMOS TGO to NMOS TGO (TGO.e)": t["ISLAND_PMOS"][0] - t["PCELL_HV_PMOS_RING"] - nmos_tgo_top - rule["TGO.e"],
        "island PMOS TGO to lower guard (TGO.b)": t["ISLAND_PMOS"][0] - t["PCELL_HV_PMOS_RING"] - t["GUARD_LOW"][1] - rule["TGO.b"],
        "island to hv NMOS (NW.d1)": t["ISLAND"][0] - t["HV_NMOS_ACTIV"][1] - rule["NW.d1"],
        "island to lower guard (NW.f)": t["ISLAND"][0] - t["GUARD_LOW"][1] - rule["NW.f"],
        "island PMOS enclosure (NW.c1)": t["ISLAND_PMOS"][0] - t["ISLAND"][0] - rule["NW.c1"],
        "island tie to PMOS TGO (TGO.b)": t["ISLAND_TIE"][0] - island_pmos_tgo_top - rule["TGO.b"],
        "island tie enclosure (NW.e)": t["ISLAND"][1] - t["ISLAND_TIE"][1] - rule["NW.e"],
        "upper guard to island (NW.f)": t["GUARD_HIGH"][0] - t["ISLAND"][1] - rule["NW.f"],
        "upper guard to LV NWell (NW.f)": t["Y_NW"] - t["GUARD_HIGH"][1] - rule["NW.f"],
        "island to LV NWell (NW.b1)": t["Y_NW"] - t["ISLAND"][1] - rule["NW.b1"],
        "island to side edge (NW.b1)": 2 * t["ISLAND_SIDE"] - rule["NW.b1"],
        "VDDH pin below the centre line": t["CENTRE_Y"] - t["VDDH_PIN_Y"][0],
        "VDDH pin above the centre line": t["VDDH_PIN_Y"][1] - t["CENTRE_Y"],
        "VDDH pin on the island tie": min(t["VDDH_PIN_Y"][1], t["ISLAND_TIE"][1]) - max(t["VDDH_PIN_Y"][0], t["ISLAND_TIE"][0]),
        "lv PMOS enclosure (NW.c)": t["LV_PMOS_LOW"] - t["Y_NW"] - rule["NW.c"],
        "lv NMOS to LV NWell (NW.d)": t["Y_NW"] - t["LV_NMOS_HIGH"] - rule["NW.d"],
        "LSDN hv PMOS enclosure (NW.c1)": t["HV_PMOS_LV_BAND"][0] - t["Y_NW"] - rule["NW.c1"],
        "LSDN hv PMOS TGO inside the cell": height - t["TGO_EDGE"] - t["PCELL_HV_PMOS_RING"] - t["HV_PMOS_LV_BAND"][1],
        "LSDN hv PMOS width": t["HV_PMOS_LV_BAND"][1] - t["HV_PMOS_LV_BAND"][0] - HV_PMOS_MIN_W,
        "tap distance (LU.b)": rule["LU.b"] - t["TAP_DISTANCE"],
    }
    if t["CENTRE_Y"] * 2 != height:
        found["centre line"] = -abs(t["CENTRE_Y"] * 2 - height)
    for name in REQUIRED:
        if name in COUNTS:
            continue
        value = t[name]
        for part in (value if name in PAIRS else (value,) if isinstance(value, int) else ()):
            if part % t["GRID"]:
                found[f"{name} on the {t['GRID']} nm grid"] = -(part % t["GRID"])
    return found


def worst(found):
    """The rule with the least margin; ties go to the name that sorts first."""
    if not found:
        raise TemplateError("no margins to judge")
    return min(sorted(found.items()), key=lambda item: item[1])


def problems(source):
    return {name: margin for name, margin in margins(source).items() if margin < 0}
