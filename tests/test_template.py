import pytest

from tech import template
from ubex import template_check as check


def values(**changes):
    found = check.load(template)
    found.update(changes)
    return found


def test_shipped_template_keeps_every_rule():
    assert check.problems(template) == {}


def moved(key, part, sign, step):
    value = getattr(template, key)
    if part is None:
        return {key: value + sign * step}
    edges = list(value)
    edges[part] += sign * step
    return {key: tuple(edges)}


@pytest.mark.parametrize("name, key, part, sign", [
    ("island to LV NWell (NW.b1)", "Y_NW", None, -1),
    ("island PMOS TGO to NMOS TGO (TGO.e)", "ISLAND_PMOS", 0, -1),
    ("island PMOS TGO to lower guard (TGO.b)", "GUARD_LOW", 1, +1),
    ("guard ring to NMOS TGO (TGO.b)", "HV_NMOS_ACTIV", 1, +1),
    ("nmosHV TGO inside the keep-out", "HV_NMOS_ACTIV", 0, -1),
    ("island to hv NMOS (NW.d1)", "ISLAND", 0, -1),
    ("island tie to PMOS TGO (TGO.b)", "ISLAND_TIE", 0, -1),
    ("island tie enclosure (NW.e)", "ISLAND_TIE", 1, +1),
    ("upper guard to LV NWell (NW.f)", "GUARD_HIGH", 1, +1),
    ("lv PMOS enclosure (NW.c)", "LV_PMOS_LOW", None, -1),
    ("lv NMOS to LV NWell (NW.d)", "LV_NMOS_HIGH", None, +1),
    ("LSDN hv PMOS TGO inside the cell", "HV_PMOS_LV_BAND", 1, +1),
    ("island to side edge (NW.b1)", "ISLAND_SIDE", None, -1),
    ("VDDH pin below the centre line", "VDDH_PIN_Y", 0, +1),
    ("VDDH pin above the centre line", "VDDH_PIN_Y", 1, -1),
    ("TGO edge keep-out (TGO.e)", "TGO_EDGE", None, -1),
    ("tap distance (LU.b)", "TAP_DISTANCE", None, +1),
])
def test_one_grid_step_past_a_limit_is_reported(name, key, part, sign):
    margin = check.margins(values())[name]
    assert margin >= 0
    at_limit = check.margins(values(**moved(key, part, sign, margin)))
    assert at_limit[name] == 0
    found = check.problems(values(**moved(key, part, sign, margin + 5)))
    assert name in found and -10 <= found[name] < 0


def test_off_grid_edge_is_reported():
    found = check.problems(values(Y_NW=template.Y_NW + 3))
    assert "Y_NW on the 5 nm grid" in found


def test_height_must_be_whole_tracks():
    found = check.problems(values(HEIGHT=template.HEIGHT + 5, CENTRE_Y=(template.HEIGHT + 5) // 2))
    assert "height is whole tracks" in found


def test_worst_picks_the_least_margin_in_either_order():
    assert check.worst({"a": 40, "b": -10}) == ("b", -10)
    assert check.worst({"b": -10, "a": 40}) == ("b", -10)
    assert check.worst({"a": 5, "b": 5}) == ("a", 5)


def test_worst_of_nothing_fails():
    with pytest.raises(check.TemplateError):
        check.worst({})


def test_missing_value_fails():
    broken = values()
    del broken["Y_NW"]
    with pytest.raises(check.TemplateError, match="Y_NW"):
        check.margins(broken)


@pytest.mark.parametrize("name, value", [
    ("Y_NW", 7.58),
    ("Y_NW", "7580"),
    ("ISLAND", (5780, 3080)),
    ("ISLAND", (3080,)),
    ("RULES", {"NW.b1": 1.8}),
])
def test_garbled_value_fails(name, value):
    with pytest.raises(check.TemplateError):
        check.margins(values(**{name: value}))


def test_missing_rule_fails():
    rules = dict(template.RULES)
    del rules["NW.b1"]
    with pytest.raises(check.TemplateError, match="NW.b1"):
        check.margins(values(RULES=rules))
