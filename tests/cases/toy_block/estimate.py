"""A test estimator whose figures follow the sizes without ngspice. IBIAS above 5 nA raises, as a fault of the tool
would, and a threshold step below 0.09 V leaves the threshold unmeasured."""

import copy


class ToyError(Exception):
    pass


def apply(table, values):
    chosen = copy.deepcopy(table)
    for key, value in values.items():
        entry = chosen
        *path, last = key.split(".")
        for part in path:
            entry = entry[part]
        entry[last] = value
    return chosen


def seed(table, limits):
    chosen = copy.deepcopy(table)
    chosen["device"]["M1"]["w"] = 0.5
    return chosen


def measure(table, folder, points, workers=1, limits=None):
    bias, devices = table["bias"], table["device"]
    if bias["ibias_na"] > 5.0:
        raise ToyError(f"IBIAS {bias['ibias_na']:g} nA: a planted fault of the tool")
    found = {}
    for point in points:
        shift = 1.0 if point == "tt" else 1.1
        figures = {"current_na": 4.0 * bias["ibias_na"] * shift, "gain_mv_per_e": 1.2 / shift}
        if bias["vth_step_v"] >= 0.09:
            figures["threshold_e"] = 1300.0 * bias["vth_step_v"] * shift
        if point == "tt":
            figures["enc_e"] = 10.0 + 2.0 / devices["M1"]["w"]
            figures["dispersion_e"] = 4.0 + 60.0 / devices["M5"]["l"]
            figures["area_um2"] = 300.0 + 60.0 * devices["M1"]["w"]
        found[point] = figures
    return found, {point: [] for point in points}
