import bisect
import math

BITS = 10
CODES = 1 << BITS
FEEDBACK_SWITCH_UNITS = 128
TERMINATION_SWITCH_UNITS = 8    # in series


class RebuildError(Exception):
    pass


# LADDER NETWORK

def switch_ohm(bit, unit_switch_ohm):
    """On resistance of one leg's switch: units in parallel from bit 3 up, in series below."""
    if bit >= 3:
        return unit_switch_ohm / (1 << (bit - 3))
    return unit_switch_ohm * (1 << (3 - bit))


def feedback_ohm(unit_ohm, unit_switch_ohm):
    """Rf with its always-on switch."""
    return unit_ohm + unit_switch_ohm / FEEDBACK_SWITCH_UNITS


class Feedback:
    """Rf as a function of the voltage x across it, ohm (1 + linear x + square x^2)."""

    def __init__(self, ohm, linear=0.0, square=0.0):
        if ohm <= 0:
            raise RebuildError("feedback resistance must be positive")
        self.ohm = ohm
        self.linear = linear
        self.square = square

    def __call__(self, volts):
        return self.ohm * (1 + self.linear * volts + self.square * volts * volts)


def fit_feedback(ohm, drops, currents):
    """Feedback of resistance ohm at zero volts, shaped like a unit read at several drops.

    A least-squares parabola R(x) = r0 + r1 x + r2 x^2 through the readback."""
    if len(drops) != len(currents) or len(drops) < 4:
        raise RebuildError("need four or more readback points of the feedback unit")
    rows = []
    for drop, current in zip(drops, currents):
        if drop <= 0 or current <= 0:
            raise RebuildError(f"feedback readback {drop:.6g} V, {current:.6g} A is not a positive drop")
        rows.append((1.0, drop, drop * drop, drop / current))
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * row[3] for row in rows) for i in range(3)]
    r0, r1, r2 = solve(normal, right)
    return Feedback(ohm, r1 / r0, r2 / r0)


def solve(matrix, rhs):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(rhs)
    rows = [list(row) + [value] for row, value in zip(matrix, rhs)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise RebuildError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


class Legs:
    """Every leg as two rppd units plus its switch, which differs between the IOUT
    side (on) and the DUMP side (off)."""

    def __init__(self, unit_ohm, on_switch, off_switch, termination_switch):
        if unit_ohm <= 0:
            raise RebuildError("unit resistance must be positive")
        if len(on_switch) != BITS or len(off_switch) != BITS:
            raise RebuildError(f"need {BITS} switch resistances for each side")
        if min(list(on_switch) + list(off_switch) + [termination_switch]) < 0:
            raise RebuildError("negative switch resistance")
        self.unit = unit_ohm
        self.on = [2 * unit_ohm + value for value in on_switch]
        self.off = [2 * unit_ohm + value for value in off_switch]
        self.termination = 2 * unit_ohm + termination_switch


def uniform_legs(unit_ohm, unit_switch_ohm=0.0):
    """Legs whose switches are made of identical units, the same on either side."""
    switches = [switch_ohm(bit, unit_switch_ohm) for bit in range(BITS)]
    return Legs(unit_ohm, switches, switches, TERMINATION_SWITCH_UNITS * unit_switch_ohm)


def series_nodes(unit_ohm, leg_ohms, termination_ohm, vref, bottoms, termination_bottom):
    """Voltages of the series nodes N0..N8, with legs 0..8 and the termination
    ending at the given voltages.

    The nodes form a chain, solved as a tridiagonal system. N8 hangs from VREF
    by one unit.
    """
    nodes = BITS - 1
    series = 1.0 / unit_ohm
    diagonal = [2 * series + 1.0 / leg_ohms[node] for node in range(nodes)]
    diagonal[0] += 1.0 / termination_ohm - series
    rhs = [bottoms[node] / leg_ohms[node] for node in range(nodes)]
    rhs[0] += termination_bottom / termination_ohm
    rhs[nodes - 1] += series * vref

    # every off-diagonal entry is -series
    upper = [0.0] * nodes
    for node in range(nodes):
        pivot = diagonal[node] + (series * upper[node - 1] if node else 0.0)
        upper[node] = -series / pivot
        if node:
            rhs[node] += series * rhs[node - 1]
        rhs[node] /= pivot
    for node in range(nodes - 2, -1, -1):
        rhs[node] -= upper[node] * rhs[node + 1]
    return rhs


def leg_currents(code, legs, vref, iout, dump):
    """Current of every leg toward its switch, and of the termination. Leg 9 sits on VREF."""
    if not 0 <= code < CODES:
        raise RebuildError(f"code {code} outside 0..{CODES - 1}")
    ohms = [legs.on[bit] if code >> bit & 1 else legs.off[bit] for bit in range(BITS)]
    bottoms = [iout if code >> bit & 1 else dump for bit in range(BITS)]
    tops = series_nodes(legs.unit, ohms, legs.termination, vref, bottoms, dump) + [vref]
    currents = [(tops[bit] - bottoms[bit]) / ohms[bit] for bit in range(BITS)]
    return currents, (tops[0] - dump) / legs.termination


def ladder_response(code, legs):
    """Current into IOUT from the on legs of a code, per volt of VREF - DUMP and per
    volt of IOUT - DUMP."""
    def into_iout(vref, iout):
        currents, _ = leg_currents(code, legs, vref, iout, 0.0)
        return sum(currents[bit] for bit in range(BITS) if code >> bit & 1)
    return into_iout(1.0, 0.0), into_iout(0.0, 1.0)


def ladder_conductance(code, unit_ohm, unit_switch_ohm=0.0):
    """Conductance from IOUT into the on legs, with VREF and DUMP at AC ground."""
    return -ladder_response(code, uniform_legs(unit_ohm, unit_switch_ohm))[1]


def measured_legs(unit_ohm, points, probes):
    """Switch resistance of every leg on each side, from the probed switch ends of
    the legs and of the termination.

    With every leg end probed, the rppd units alone give the series nodes and so
    the current of every leg, and each switch is its drop over that current.
    """
    found = {"on": [[] for _ in range(BITS)], "off": [[] for _ in range(BITS)], "termination": []}
    units = [2 * unit_ohm] * BITS
    for point in points:
        if point.code not in probes:
            raise RebuildError(f"code {point.code} has no leg probes")
        ends = probes[point.code]
        if len(ends) != BITS + 1:
            raise RebuildError(f"code {point.code}: {len(ends)} leg probes, not {BITS + 1}")
        tops = series_nodes(unit_ohm, units, 2 * unit_ohm, point.vref, ends, ends[BITS]) + [point.vref]
        for bit in range(BITS):
            current = (tops[bit] - ends[bit]) / (2 * unit_ohm)
            if point.code >> bit & 1:
                found["on"][bit].append((ends[bit] - point.iout) / current)
            else:
                found["off"][bit].append((ends[bit] - point.dump) / current)
        found["termination"].append((ends[BITS] - point.dump) * 2 * unit_ohm / (tops[0] - ends[BITS]))
    for side in ("on", "off"):
        for bit in range(BITS):
            if not found[side][bit]:
                raise RebuildError(f"leg {bit} never measured {side}")

    def mean(values):
        return sum(values) / len(values)

    return Legs(unit_ohm, [mean(values) for values in found["on"]],
                [mean(values) for values in found["off"]], mean(found["termination"]))


# MEASURED POINTS

class Point:
    """One operating point: code, OUT, V(IOUT), V(DUMP), V(VREF) at the ladder terminals,
    and the voltage at the top of the feedback resistor (IOUT unless its switch is probed)."""

    def __init__(self, code, out, iout, dump, vref, sense=None):
        self.code = code
        self.out = out
        self.iout = iout
        self.dump = dump
        self.vref = vref
        self.sense = iout if sense is None else sense
        for name in ("out", "iout", "dump", "vref", "sense"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
                raise RebuildError(f"code {code}: {name} is not a number")
        if self.vref - self.dump <= 0:
            raise RebuildError(f"code {code}: VREF at or below DUMP")


def index_points(points):
    by_code = {}
    for point in points:
        if point.code in by_code:
            raise RebuildError(f"code {point.code} measured twice")
        by_code[point.code] = point
    return by_code


class Interpolation:
    """Piecewise linear y(x) through measured points, extended along the end segments."""

    def __init__(self, xs, ys):
        pairs = sorted(zip(xs, ys))
        if len(pairs) < 2:
            raise RebuildError("need two points to interpolate")
        self.xs = [x for x, _ in pairs]
        self.ys = [y for _, y in pairs]
        if any(b <= a for a, b in zip(self.xs, self.xs[1:])):
            raise RebuildError("two measured codes give the same output")

    def __call__(self, x):
        xs, ys = self.xs, self.ys
        low = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
        share = (x - xs[low]) / (xs[low + 1] - xs[low])
        return ys[low] + share * (ys[low + 1] - ys[low])


class Rebuild:
    """Every code from its measured one-bit codes.

    The ladder model gives the current of each code from the terminal voltages,
    and each bit adds what the model misses at its one-bit code (resistor
    mismatch), scaled with VREF - DUMP. In a ladder whose switches are alike on
    both sides this is OUT - VCM = (V(IOUT) - VCM) - S(code) (VREF - V(DUMP))
    + Rf G(code) (V(IOUT) - V(DUMP)) with S the sum of the bit weights.
    """

    def __init__(self, points, legs, feedback):
        self.points = index_points(points)
        if not isinstance(feedback, Feedback):
            feedback = Feedback(feedback)
        self.feedback = feedback
        self.responses = [ladder_response(code, legs) for code in range(CODES)]
        if 0 not in self.points:
            raise RebuildError("code 0 not measured")
        self.residuals = []
        self.weights = []
        for bit in range(BITS):
            code = 1 << bit
            if code not in self.points:
                raise RebuildError(f"one-bit code {code} not measured")
            point = self.points[code]
            per_vref, per_iout = self.responses[code]
            span = point.vref - point.dump
            measured = (point.sense - point.out) / feedback(point.sense - point.out)
            model = per_vref * span + per_iout * (point.iout - point.dump)
            self.residuals.append((measured - model) / span)
            self.weights.append(feedback.ohm * (per_vref + self.residuals[-1]))
        for bit, weight in enumerate(self.weights):
            nominal = (1 << bit) / CODES
            if not 0.9 * nominal < weight < 1.1 * nominal:
                raise RebuildError(f"bit {bit} weight {weight:.6g} is not near {nominal:.6g}")

        outs = [point.out for point in points]
        self.iout_of = Interpolation(outs, [point.iout for point in points])
        self.dump_of = Interpolation(outs, [point.dump for point in points])
        self.vref_of = Interpolation(outs, [point.vref for point in points])
        self.sense_of = Interpolation(outs, [point.sense for point in points])

    def output(self, code, iterations=6):
        """OUT of one code. The terminal voltages and Rf follow their measured
        dependence on OUT, solved by fixed-point iteration."""
        per_vref, per_iout = self.responses[code]
        per_vref += sum(self.residuals[bit] for bit in range(BITS) if code >> bit & 1)
        zero = self.points[0]
        iout, dump, vref, sense, drop = zero.iout, zero.dump, zero.vref, zero.sense, 0.0
        for _ in range(iterations + 1):
            drop = self.feedback(drop) * (per_vref * (vref - dump) + per_iout * (iout - dump))
            out = sense - drop
            iout, dump, vref, sense = self.iout_of(out), self.dump_of(out), self.vref_of(out), self.sense_of(out)
        return out

    def codes(self):
        return [self.output(code) for code in range(CODES)]


def rebuild(points, legs, feedback):
    return Rebuild(points, legs, feedback).codes()


def superposition_error(points, rebuilt):
    """Largest |measured - rebuilt| over the measured codes, in endpoint LSBs, and its code."""
    by_code = index_points(points)
    if 0 not in by_code or CODES - 1 not in by_code:
        raise RebuildError("endpoints not measured")
    lsb = (by_code[CODES - 1].out - by_code[0].out) / (CODES - 1)
    if lsb == 0:
        raise RebuildError("first and last codes give the same output")
    worst_code = max(by_code, key=lambda code: abs(by_code[code].out - rebuilt[code]))
    return abs(by_code[worst_code].out - rebuilt[worst_code]) / abs(lsb), worst_code


def merged(points, rebuilt):
    """Measured OUT where measured, rebuilt elsewhere."""
    volts = list(rebuilt)
    for code, point in index_points(points).items():
        volts[code] = point.out
    return volts


# BINARY TRIMS

def binary_levels(measured, bits):
    """Level of every code of a binary-weighted source, from code 0 and its one-bit codes."""
    missing = [code for code in [0] + [1 << bit for bit in range(bits)] if code not in measured]
    if missing:
        raise RebuildError(f"codes {missing} not measured")
    base = measured[0]
    steps = [measured[1 << bit] - base for bit in range(bits)]
    return [base + sum(steps[bit] for bit in range(bits) if code >> bit & 1)
            for code in range(1 << bits)]
