from ubex import characterise

# Cell characterisation budget of the plan: about 1,500 short transients for the library at two corners
PLAN_TRANSIENTS = 1500

# Input pins of every planned cell with logic
PLANNED_INPUTS = {"C2": 2, "C2R": 3, "C2P1": 2, "MUTEX2": 2, "DLYM4": 1, "INV_X2": 1,
                  "LSUP_TSCC": 1, "LSUP_TSCC_CL": 1, "LSUP_WCM": 1, "LSUP_SWCM": 1, "LSDN": 1}


def per_input():
    corners = characterise.corners()
    _, transients = characterise.count(["C2"], corners)
    return transients / (PLANNED_INPUTS["C2"] * len(corners))


def test_library_now_within_its_share():
    corners = characterise.corners()
    runs, transients = characterise.count(["TAP", "C2"], corners)
    share = PLAN_TRANSIENTS * PLANNED_INPUTS["C2"] / sum(PLANNED_INPUTS.values())
    assert transients <= share
    assert runs <= transients


def test_planned_library_within_budget():
    projected = per_input() * sum(PLANNED_INPUTS.values()) * len(characterise.corners())
    assert projected <= PLAN_TRANSIENTS


def test_physical_cell_costs_nothing():
    assert characterise.count(["TAP"], characterise.corners()) == (0, 0)
