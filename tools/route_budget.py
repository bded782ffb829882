import argparse
import math
import sys

import numpy as np

# SHEET AND VIA RESISTANCE
# Typical values of the IHP SG13G2 interconnect technology file shipped with the
# kit (conductor RPSQ and via RPV tables).
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}
VIA_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0}

# Cut arrays as the kit's Magic GDS rules place them (VIA1 to VIA4): 0.19 um cuts,
# 5 nm border, 0.22 um apart, 0.29 um apart once the area reaches 1.43 um both ways.
CUT_UM = 0.19
BORDER_UM = 0.005
SPACE_UM = 0.22
SPACE_LARGE_UM = 0.29
LARGE_UM = 1.43

# LADDER
UNIT_OHM = 15600.0
CODES = 1024
DNL_SHARE_LSB = 0.05
BUS_BUDGET_OHM = 1.0
MSB_LEG_BUDGET_OHM = 4.0
FLOOR_OHM = 1e-3  # stands in for a zero route so the sense nodes stay solvable

KINDS = ("series", "leg", "iout", "dump", "rf")


class RouteError(Exception):
    pass


def via_count(width_um, height_um):
    large = width_um >= LARGE_UM and height_um >= LARGE_UM
    space = SPACE_LARGE_UM if large else SPACE_UM

    def side(length_um):
        fitting = math.floor((length_um - 2 * BORDER_UM - CUT_UM) / (CUT_UM + space) + 1e-9) + 1
        return max(1, fitting - 1) if fitting > 1 else max(fitting, 0)

    return side(width_um) * side(height_um)


def sheet(layers):
    conductance = 0.0
    for layer in layers.split("|"):
        if layer not in SHEET_OHM:
            raise RouteError(f"unknown metal {layer}")
        conductance += 1.0 / SHEET_OHM[layer]
    return 1.0 / conductance


def element_ohm(element, layer, width_um, length_um, count):
    if element == "wire":
        return sheet(layer) * length_um / width_um / count
    if element == "via":
        if layer not in VIA_OHM:
            raise RouteError(f"unknown via {layer}")
        cuts = via_count(width_um, length_um)
        if cuts < 1:
            raise RouteError(f"{layer} area {width_um} x {length_um} um holds no cut")
        return VIA_OHM[layer] / cuts / count
    raise RouteError(f"unknown element {element}")


def read_routes(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise RouteError(f"cannot read {path}: {error}")
    routes = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 8:
            raise RouteError(f"{path}:{number}: expected 8 fields, got {len(fields)}")
        name, kind, index, element, layer, width, length, count = fields
        if kind not in KINDS:
            raise RouteError(f"{path}:{number}: unknown kind {kind}")
        try:
            index = int(index)
            width = float(width)
            length = float(length)
            count = int(count)
        except ValueError:
            raise RouteError(f"{path}:{number}: unreadable number in {text!r}")
        if not (width > 0 and length >= 0 and count >= 1) or not all(map(math.isfinite, (width, length))):
            raise RouteError(f"{path}:{number}: bad size in {text!r}")
        ohm = element_ohm(element, layer, width, length, count)
        route = routes.setdefault(name, {"kind": kind, "index": index, "ohm": 0.0})
        if (route["kind"], route["index"]) != (kind, index):
            raise RouteError(f"{path}:{number}: route {name} changes kind or index")
        route["ohm"] += ohm
    if not routes:
        raise RouteError(f"{path}: no routes")
    present = {(route["kind"], route["index"]) for route in routes.values()}
    needed = [("series", j) for j in range(1, 10)] + [("leg", k) for k in range(-1, 10)]
    needed += [("iout", 0), ("dump", 0)]
    missing = [f"{kind} {index}" for kind, index in needed if (kind, index) not in present]
    if missing:
        raise RouteError(f"{path}: no route for " + ", ".join(missing))
    return routes


# NODAL MODEL
# Ideal R-2R ladder with the route resistances in place: VREF at 1 V, both sense
# points at 0 V. Nodes N8..N0 are 0..8, the IOUT tap 9, the DUMP tap 10.
def ladder_outputs(extra):
    codes = np.arange(CODES)
    size = 11
    matrix = np.zeros((CODES, size, size))
    source = np.zeros((CODES, size))
    everyone = np.ones(CODES, dtype=bool)

    def node(k):
        return None if k == 9 else 8 - k

    def connect(a, b, conductance, where=everyone):
        g = np.where(where, conductance, 0.0)
        for p, q in ((a, b), (b, a)):
            if p is None or p == "ground":
                continue
            matrix[:, p, p] += g
            if q is None:
                source[:, p] += g  # the other end is VREF
            elif q != "ground":
                matrix[:, p, q] -= g

    for j in range(9, 0, -1):
        connect(node(j), node(j - 1), 1.0 / (UNIT_OHM + extra.get(("series", j), 0.0)))
    for k in range(10):
        on = ((codes >> k) & 1).astype(bool)
        leg = 1.0 / (2 * UNIT_OHM + extra.get(("leg", k), 0.0))
        connect(node(k), 9, leg, on)
        connect(node(k), 10, leg, ~on)
    connect(node(0), 10, 1.0 / (2 * UNIT_OHM + extra.get(("leg", -1), 0.0)))
    iout = max(extra.get(("iout", 0), 0.0), FLOOR_OHM)
    dump = max(extra.get(("dump", 0), 0.0), FLOOR_OHM)
    connect(9, "ground", 1.0 / iout)
    connect(10, "ground", 1.0 / dump)
    voltages = np.linalg.solve(matrix, source[..., None])[..., 0]
    return voltages[:, 9] / iout


def dnl(outputs):
    lsb = (outputs[-1] - outputs[0]) / (CODES - 1)
    return np.diff(outputs) / lsb - 1.0


def dnl_share(kind, index, ohm, baseline=None):
    """Largest DNL change, in LSB, that one route of this resistance causes."""
    if baseline is None:
        baseline = dnl(ladder_outputs({}))
    return float(np.max(np.abs(dnl(ladder_outputs({(kind, index): ohm})) - baseline)))


def budget(kind, index):
    if kind == "series":
        return DNL_SHARE_LSB / dnl_share(kind, index, 1.0)
    if kind == "leg":
        units = 2.0 ** ((index if index >= 0 else 0) - 3)  # the termination switch equals bit 0
        return MSB_LEG_BUDGET_OHM * 64 / units
    if kind in ("iout", "dump"):
        return BUS_BUDGET_OHM
    return None


def judge(routes):
    baseline = dnl(ladder_outputs({}))
    rows = []
    for name, route in sorted(routes.items(), key=lambda item: (item[1]["kind"], -item[1]["index"])):
        kind, index, ohm = route["kind"], route["index"], route["ohm"]
        limit = budget(kind, index)
        share = None if kind == "rf" else dnl_share(kind, index, ohm, baseline)
        over = limit is not None and ohm > limit
        rows.append({"name": name, "kind": kind, "index": index, "ohm": ohm,
                     "budget": limit, "share": share, "over": over})
    # A bus may list one path to each side of its sense point; the worse one counts.
    total = sum(row["share"] for row in rows if row["kind"] == "series")
    for kind in ("iout", "dump"):
        total += max(row["share"] for row in rows if row["kind"] == kind)
    # Every route in place at once, the legs included, the worse path of each bus.
    together = {}
    for row in rows:
        if row["kind"] == "rf":
            continue
        key = (row["kind"], row["index"])
        if row["kind"] in ("iout", "dump"):
            together[key] = max(together.get(key, 0.0), row["ohm"])
        else:
            together[key] = together.get(key, 0.0) + row["ohm"]
    drawn = float(np.max(np.abs(dnl(ladder_outputs(together)) - baseline)))
    return rows, total, drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="resistance of every drawn ladder route against its budget")
    parser.add_argument("routes")
    args = parser.parse_args(argv)
    try:
        rows, total, drawn = judge(read_routes(args.routes))
    except RouteError as error:
        print(f"route_budget: {error}", file=sys.stderr)
        return 2

    print(f"{'route':<12} {'kind':<7} {'index':>5} {'ohm':>9} {'budget':>9} {'dnl_lsb':>9}")
    failed = False
    for row in rows:
        limit = "-" if row["budget"] is None else f"{row['budget']:.3f}"
        share = "gain" if row["share"] is None else f"{row['share']:.4f}"
        flag = "  OVER" if row["over"] else ""
        failed |= row["over"]
        print(f"{row['name']:<12} {row['kind']:<7} {row['index']:>5} {row['ohm']:>9.3f} {limit:>9} {share:>9}{flag}")
    print(f"dnl_sum_lsb = {total:.4f} (series links, IOUT bus and DUMP route, limit {DNL_SHARE_LSB})")
    print(f"dnl_drawn_lsb = {drawn:.4f} (every route at once, legs included, limit {DNL_SHARE_LSB})")
    for name, value in (("sum", total), ("with every route drawn", drawn)):
        if value > DNL_SHARE_LSB:
            print(f"route_budget: DNL {name} {value:.4f} LSB over {DNL_SHARE_LSB} LSB", file=sys.stderr)
            failed = True
    if failed:
        print("route_budget: FAIL", file=sys.stderr)
        return 1
    print("route_budget: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
