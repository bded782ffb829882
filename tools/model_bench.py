#!/usr/bin/env python3
"""Model bench: block simulations at the corner give the parameters of model/divladder.sv,
which then runs in Icarus for its INL and its spectrum."""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy  # noqa: E402

import dacmeas  # noqa: E402
import gen_vectors  # noqa: E402
import superpose  # noqa: E402
from dacmeas import MeasureError, figure  # noqa: E402

LSB_NOMINAL = dacmeas.LSB_NOMINAL
BITS = gen_vectors.BITS
TOS_BITS = 6
TMSB_BITS = 4
READ_BEFORE_EDGE = 1e-9     # a held level is read this long before the next change


# DECKS

def spice_deck(source, root, header, netlist, replace=()):
    """A bench deck with the corner's header and the cells put in after its title."""
    with open(source) as handle:
        text = handle.read().replace("$ROOT", root)
    for old, new in replace:
        if old not in text:
            raise MeasureError(f"{source}: no '{old}' to replace")
        text = text.replace(old, new)
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise MeasureError(f"{source}: no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


# the second deck of the model sequence is the first with its vectors and output renamed
DECKS = {"model_gain": ("model_gain", ()), "linearity": ("linearity", ()), "model_steps": ("model_steps", ()),
         "model_tail": ("model_steps", (("vectors_model.sp", "vectors_model_tail.sp"),
                                        ("model_wave.txt", "model_tail_wave.txt")))}


def run_ngspice(name, folder, root, header, netlist, timeout):
    deck = os.path.join(folder, f"{name}.cir")
    log = os.path.join(folder, f"{name}.log")
    source, replace = DECKS[name]
    with open(deck, "w") as handle:
        handle.write(spice_deck(os.path.join(root, "tb", f"{source}.sp"), root, header, netlist, replace))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice passed its {timeout} s")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failed = [line for line in text.splitlines()
              if line.startswith("guard:") or line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(failed[:3])}")
    return text


def run_decks(names, folder, root, header, netlist, timeout):
    """Log of every deck, the decks run side by side, since none reads another's output."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        runs = {name: pool.submit(run_ngspice, name, folder, root, header, netlist, timeout)
                for name in names}
        return {name: run.result() for name, run in runs.items()}


def echoed(text, name):
    """Value of a 'name = number' line of an ngspice log."""
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                raise MeasureError(f"{name}: not a number: {fields[1].strip()}")
    raise MeasureError(f"{name}: not in the log")


# THE TWO HALVES OF THE SEQUENCE

CUT_BEFORE_EDGE = 0.5e-9    # the halves join this long before the first edge of the second
JOIN_TOLERANCE = 0.1 * LSB_NOMINAL     # a wrong split is off by an LSB or more


def stitched(head, tail):
    """One waveform on the time axis of the whole model sequence, from the first deck
    up to the join and from the second deck, shifted by its lead-in, after it.

    Both decks hold the same state there, so they must agree at the join."""
    shift = gen_vectors.PERIOD * (gen_vectors.MODEL_SPLIT - gen_vectors.MODEL_LEAD_IN)
    join = gen_vectors.PERIOD * (gen_vectors.MODEL_SPLIT + 1) - CUT_BEFORE_EDGE
    (head_times, head_volts), (tail_times, tail_volts) = head, tail
    if not head_times or head_times[-1] < join:
        raise MeasureError("model wave: the first deck ends before the join")
    if not tail_times or tail_times[0] + shift > join or tail_times[-1] + shift <= join:
        raise MeasureError("model wave: the second deck does not span the join")

    step = dacmeas.sample(tail_times, tail_volts, join - shift) - dacmeas.sample(head_times, head_volts, join)
    if abs(step) > JOIN_TOLERANCE:
        raise MeasureError(f"model wave: the decks differ by {step * 1e6:.1f} uV at the join")
    keep = [i for i, t in enumerate(head_times) if t < join]
    later = [i for i, t in enumerate(tail_times) if t + shift >= join]
    return ([head_times[i] for i in keep] + [tail_times[i] + shift for i in later],
            [head_volts[i] for i in keep] + [tail_volts[i] for i in later])


# THE MODEL'S EQUATION
# OUT - VCM = (-S + v_r * k) / (1 + k / a0), with k = 1 + R_u * G(code), S the sum of
# the code's bit weights and v_r the input error less the part that the gain sets.

def gain_terms(ru_ohm, rs_ohm):
    return {code: 1 + ru_ohm * superpose.ladder_conductance(code, ru_ohm, rs_ohm) for code in range(1 << BITS)}


def input_error(out, k, a0):
    return out * (1 + k / a0) / k


def bit_sum(out, v_r, k, a0):
    return v_r * k - out * (1 + k / a0)


def fit_weights(levels, k, a0):
    """Bit weights and one input error, least squares over the held codes, with the
    largest miss of a held code in LSB.

    The input error is fitted over every code rather than taken from code 0 alone,
    because code 0 reads some microvolts off the rest, and the noise gain of every
    one-bit code multiplies that into its weight."""
    codes = sorted(levels)
    missing = [code for code in [0] + [1 << bit for bit in range(BITS)] if code not in levels]
    if missing:
        raise MeasureError(f"model wave: codes {missing} not held")
    matrix = numpy.array([[-(code >> bit & 1) for bit in range(BITS)] + [k[code]] for code in codes], dtype=float)
    sums = numpy.array([levels[code] * (1 + k[code] / a0) for code in codes])
    solution = numpy.linalg.lstsq(matrix, sums, rcond=None)[0]
    miss = float(numpy.max(numpy.abs(matrix @ solution - sums))) / LSB_NOMINAL
    return [float(value) for value in solution[:BITS]], float(solution[BITS]), miss


# WAVEFORM

def held_levels(times, volts, steps):
    """(code, tos, tmsb) and the level at the end of each run of equal periods."""
    levels = []
    start = 0
    for index in range(1, len(steps) + 1):
        if index == len(steps) or steps[index] != steps[start]:
            t_end = gen_vectors.PERIOD * (index + 1) - READ_BEFORE_EDGE
            levels.append((steps[start], dacmeas.sample(times, volts, t_end), start, index - start))
            start = index
    return levels


def steepest(times, volts, t_edge, t_end):
    """Step and largest slope over 1 ns of the step taken at t_edge, final value at t_end."""
    start = dacmeas.sample(times, volts, t_edge)
    step = dacmeas.sample(times, volts, t_end) - start
    slope = 0.0
    for t, v in zip(times, volts):
        if t_edge <= t <= t_end - 1e-9:
            slope = max(slope, abs(dacmeas.sample(times, volts, t + 1e-9) - v) / 1e-9)
    return step, slope


def settling(times, volts, t_edge, t_end, small_edge, small_end):
    """Delay, slew rate and two time constants of a full-scale step, the time constants
    fitted to the error once it is below a fifth of the step.

    A smaller step in the same direction tells slewing from a linear response: when
    the full-scale step is as steep for its size (within 10 %), the output did not
    slew, and the slew limit is put just above the fastest rate the fitted response
    itself takes for a full-scale step, so that the model does not slew either."""
    start = dacmeas.sample(times, volts, t_edge)
    final = dacmeas.sample(times, volts, t_end)
    step, slope = steepest(times, volts, t_edge, t_end)
    if abs(step) < 0.5:
        raise MeasureError(f"settling step is {step:.3g} V, not a full-scale step")
    small_step, small_slope = steepest(times, volts, small_edge, small_end)
    if small_step * step <= 0 or abs(small_step) > 0.5 * abs(step) or small_slope == 0:
        raise MeasureError("the smaller step must go the same way at under half the size")
    inside = [(t, v) for t, v in zip(times, volts) if t_edge <= t <= t_end]
    moved = next((t for t, v in inside if abs(v - start) > 0.01 * abs(step)), None)
    if moved is None:
        raise MeasureError("the output never leaves its old level")
    knee = next((t for t, v in inside if abs(v - final) < 0.2 * abs(step)), None)
    if knee is None:
        raise MeasureError("the output never comes within a fifth of its step")
    fit_times = [t for t, _ in inside if t >= knee]
    errors = [v - final for t, v in inside if t >= knee]
    tau1, tau2, share1 = fit_two_poles([t - knee for t in fit_times], errors)

    linear = (slope / abs(step)) / (small_slope / abs(small_step)) > 0.9
    if linear:
        fitted = abs(step) * abs(share1 / tau1 + (1 - share1) / tau2)
        slew = 1.01 * max(slope, fitted)
    else:
        slew = slope
    return {"delay_s": moved - t_edge, "slew_v_per_s": slew, "tau1_s": tau1, "tau2_s": tau2,
            "share1": share1, "slewing": 0.0 if linear else 1.0}


def fit_two_poles(times, errors):
    """Least-squares e(t) = a1 exp(-t/tau1) + a2 exp(-t/tau2) over a grid of tau1 < tau2.

    The parts may have opposite signs (share1 above 1), which is how two real poles
    stand in for the overshoot of the falling step."""
    if len(times) < 10:
        raise MeasureError("too few points to fit the settling")
    grid = [0.5e-9 * 1.15 ** n for n in range(40)]
    curves = {tau: [math.exp(-t / tau) for t in times] for tau in grid}
    norms = {tau: sum(x * x for x in curve) for tau, curve in curves.items()}
    projections = {tau: sum(x * e for x, e in zip(curve, errors)) for tau, curve in curves.items()}
    best = None
    for i, tau1 in enumerate(grid):
        for tau2 in grid[i + 1:]:
            first, second = curves[tau1], curves[tau2]
            s11, s22 = norms[tau1], norms[tau2]
            s12 = sum(x * y for x, y in zip(first, second))
            b1, b2 = projections[tau1], projections[tau2]
            det = s11 * s22 - s12 * s12
            if abs(det) < 1e-12 * s11 * s22:
                continue
            a1 = (b1 * s22 - b2 * s12) / det
            a2 = (s11 * b2 - s12 * b1) / det
            if a1 + a2 == 0:
                continue
            residual = sum((a1 * x + a2 * y - e) ** 2 for x, y, e in zip(first, second, errors))
            if best is None or residual < best[0]:
                best = (residual, tau1, tau2, a1, a2)
    if best is None:
        raise MeasureError("settling fit found no solution")
    _, tau1, tau2, a1, a2 = best
    return tau1, tau2, a1 / (a1 + a2)


# PARAMETERS

def model_parameters(times, volts, ru_ohm, rs_ohm, a0, vcm):
    steps = gen_vectors.model_steps()
    k = gain_terms(ru_ohm, rs_ohm)
    tos_middle, tmsb_middle = gen_vectors.MIDDLE_TRIMS
    levels = held_levels(times, volts, steps)
    trim_start = gen_vectors.model_trim_start()

    carry = {}
    offset_levels = {}
    msb_levels = {}
    for (code, tos, tmsb), level, start, _ in levels:
        if tos == tos_middle and tmsb == tmsb_middle and start < trim_start:
            carry[code] = level
        if code == 0 and tmsb == tmsb_middle and start >= trim_start:
            offset_levels[tos] = level
        if code == 512 and tos == tos_middle and start >= trim_start:
            msb_levels[tmsb] = level
    needed = [0, 1023] + [1 << bit for bit in range(BITS)]
    missing = [code for code in needed if code not in carry]
    if missing:
        raise MeasureError(f"model wave: codes {missing} not held")

    weights, v_middle, check = fit_weights(carry, k, a0)

    try:
        offsets = superpose.binary_levels({tos: input_error(level, k[0], a0)
                                           for tos, level in offset_levels.items()}, TOS_BITS)
        msb = superpose.binary_levels({tmsb: bit_sum(level, v_middle, k[512], a0)
                                       for tmsb, level in msb_levels.items()}, TMSB_BITS)
    except superpose.RebuildError as error:
        raise MeasureError(f"trim levels: {error}")
    # the middle offset code sits on the table too; the carry section and the trim
    # section must agree on it
    drift = abs(offsets[tos_middle] - input_error(carry[0], k[0], a0)) * k[0] / LSB_NOMINAL
    msb_drift = abs(msb[tmsb_middle] - weights[9]) / LSB_NOMINAL

    # the table moves the input error, which is fitted over every held code at the middle code
    params = {"vcm": vcm, "a0": a0, "ru_ohm": ru_ohm, "rs_ohm": rs_ohm,
              "offset_v": offsets[0] + v_middle - offsets[tos_middle]}
    params.update({f"tos_v_{code}": offsets[code] - offsets[0] for code in range(1 << TOS_BITS)})
    params.update({f"weight_{bit}": weights[bit] for bit in range(BITS - 1)})
    params["weight_9"] = msb[0]
    params.update({f"tmsb_v_{code}": msb[code] - msb[0] for code in range(1 << TMSB_BITS)})

    codes = [step[0] for step in steps]
    edge_times = [gen_vectors.PERIOD * (index + 1) for index in range(len(steps))]
    final_times = []
    for _, _, start, held in levels:
        final_times += [gen_vectors.PERIOD * (start + held + 1) - READ_BEFORE_EDGE] * held

    def edge_index(old, new):
        return next(index for index in range(1, len(codes)) if codes[index - 1] == old and codes[index] == new)

    def step_window(old, new):
        t_edge = edge_times[edge_index(old, new)]
        return t_edge, t_edge + 2 * gen_vectors.PERIOD - READ_BEFORE_EDGE

    params.update(settling(times, volts, *step_window(0, 1023), *step_window(255, 511)))
    slewing = params.pop("slewing")

    transitions = step_areas(times, volts, codes[:trim_start + 1], edge_times, final_times)
    impulses, lags, residual = fit_impulses(transitions)
    params.update(impulses)
    params.update(lags)
    checks = {"weight_check_lsb": check, "tos_middle_check_lsb": drift, "tmsb_middle_check_lsb": msb_drift,
              "slewing": slewing, "impulse_fit_rms_pvs": residual * 1e12}
    return params, checks


# STEP AREAS
# The area a code step dv leaves about its new level is -(lag + lag_per_v |dv|) dv,
# with lags of their own for rising and falling codes, plus a make impulse for
# every bit that turns on and a break impulse for every bit that turns off. The
# term in |dv| dv is odd in the step, so it makes odd harmonics of a tone.

def step_areas(times, volts, codes, edge_times, final_times):
    """(old code, new code, step, area) of every code change, the area taken from the
    edge to the end of the new code's hold about its level there."""
    result = []
    for index in range(1, len(codes)):
        old, new = codes[index - 1], codes[index]
        if old == new:
            continue
        final = dacmeas.sample(times, volts, final_times[index])
        before = dacmeas.sample(times, volts, final_times[index - 1])
        area = dacmeas.net_area(times, volts, edge_times[index], final_times[index], final)
        result.append((old, new, final - before, area))
    return result


def step_area(params, old, new, step):
    """Area the model's parameters give a code step from old to new of the given size."""
    way = "up" if new > old else "down"
    area = -step * (params[f"lag_{way}_s"] + params[f"lag_{way}_s_per_v"] * abs(step))
    for bit in range(BITS):
        if new >> bit & 1 and not old >> bit & 1:
            area += params[f"glitch_make_{bit}"]
        if old >> bit & 1 and not new >> bit & 1:
            area += params[f"glitch_break_{bit}"]
    return area


RIDGE = 1e-3     # weight of the impulses' own size, which only settles the gauge


def fit_impulses(transitions):
    """Make and break impulse of every bit and the lag of each direction, least squares.

    A lag is nearly the same as impulses in proportion to the bit weights, made
    and broken with opposite signs; only the part of a step that does not add up
    bit by bit parts the two. A small weight on the size of the impulses puts that
    share into the lags. The sum of a bit's make and break and the area of any
    step are not touched by it."""
    names = ([f"glitch_make_{bit}" for bit in range(BITS)] + [f"glitch_break_{bit}" for bit in range(BITS)]
             + ["lag_up_s", "lag_down_s", "lag_up_s_per_v", "lag_down_s_per_v"])
    rows, areas = [], []
    for old, new, step, area in transitions:
        row = [0.0] * len(names)
        for bit in range(BITS):
            if new >> bit & 1 and not old >> bit & 1:
                row[bit] = 1.0
            if old >> bit & 1 and not new >> bit & 1:
                row[BITS + bit] = 1.0
        # impulses in pV s, lags in ns and ns/V
        row[2 * BITS if new > old else 2 * BITS + 1] = -step * 1e3
        row[2 * BITS + 2 if new > old else 2 * BITS + 3] = -step * abs(step) * 1e3
        rows.append(row)
        areas.append(area * 1e12)
    covered = [names[column] for column in range(len(names)) if not any(row[column] for row in rows)]
    if covered:
        raise MeasureError(f"no code step moves {covered}")
    matrix = numpy.array(rows)
    ridge = numpy.zeros((2 * BITS, len(names)))
    ridge[:, :2 * BITS] = RIDGE * numpy.eye(2 * BITS)
    solution = numpy.linalg.lstsq(numpy.vstack([matrix, ridge]),
                                  numpy.concatenate([areas, numpy.zeros(2 * BITS)]), rcond=None)[0]
    residual = math.sqrt(numpy.mean((matrix @ solution - numpy.array(areas)) ** 2)) * 1e-12
    impulses = {name: float(value) * 1e-12 for name, value in zip(names[:2 * BITS], solution)}
    lags = {name: float(value) * 1e-9 for name, value in zip(names[2 * BITS:], solution[2 * BITS:])}
    return impulses, lags, residual


PARAMETER_ORDER = (["vcm", "a0", "ru_ohm", "rs_ohm", "offset_v"]
                   + [f"tos_v_{code}" for code in range(1 << TOS_BITS)]
                   + [f"weight_{bit}" for bit in range(BITS)]
                   + [f"tmsb_v_{code}" for code in range(1 << TMSB_BITS)]
                   + ["delay_s", "slew_v_per_s", "tau1_s", "tau2_s", "share1", "lag_up_s", "lag_down_s",
                      "lag_up_s_per_v", "lag_down_s_per_v"]
                   + [f"glitch_make_{bit}" for bit in range(BITS)]
                   + [f"glitch_break_{bit}" for bit in range(BITS)])


def write_parameters(path, params, corner, seed):
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing:
        raise MeasureError(f"parameters {missing} not measured")
    with open(path, "w") as handle:
        handle.write(f"# generated by tools/model_bench.py at corner {corner}, seed {seed or 'nominal'}\n")
        for name in PARAMETER_ORDER:
            handle.write(f"{name} {params[name]:.9g}\n")


# MODEL RUN

def run_model(root, params_path, folder, tos, tmsb, timeout):
    command = [sys.executable, os.path.join(root, "tools", "run_model.py"), params_path,
               "--out", folder, "--tos", str(tos), "--tmsb", str(tmsb)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"model run passed its {timeout} s")
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"model run failed ({result.returncode}): {result.stderr.strip()[-300:]}")
    return result.stdout


def read_static(path):
    rows = dacmeas.read_columns(path, 2)
    volts = {}
    for code, volt in rows:
        index = round(code)
        if abs(code - index) > 1e-6 or index in volts:
            raise MeasureError(f"{path}: bad or repeated code {code}")
        volts[index] = volt
    if sorted(volts) != list(range(1 << BITS)):
        raise MeasureError(f"{path}: not every code")
    return [volts[code] for code in range(1 << BITS)]


def inl_difference(transistor_volts, model_volts, codes=None):
    """Largest |INL difference| over all codes or the given ones, each INL against
    its own endpoints, with its code."""
    if len(transistor_volts) != len(model_volts):
        raise MeasureError("the two transfers have different lengths")
    difference = [a - b for a, b in zip(dacmeas.inl(transistor_volts), dacmeas.inl(model_volts))]
    if codes is None:
        return dacmeas.worst(difference)
    codes = sorted(codes)
    if not codes or codes[0] < 0 or codes[-1] >= len(difference):
        raise MeasureError("measured codes outside the transfer")
    value, position = dacmeas.worst([difference[code] for code in codes])
    return value, codes[position]


# The bench's own checks compare the same quantity read two ways; a miss above
# this means the parameters do not describe the transient they came from.
CHECK_LIMIT_LSB = 0.05
CHECKS_IN_LSB = ("weight_check_lsb", "tos_middle_check_lsb", "tmsb_middle_check_lsb")


def failed_checks(checks):
    return [f"{name} {checks[name]:.3g} LSB" for name in CHECKS_IN_LSB if checks[name] > CHECK_LIMIT_LSB]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--timeout", type=int, default=1500, help="seconds for each ngspice run")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vcm = float(os.environ["SIGNOFF_VCM"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete: {error}", file=sys.stderr)
        return 2
    if not args.dir:
        print("error: no run folder", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED", "")

    try:
        logs = run_decks(list(DECKS), args.dir, root, header, netlist, args.timeout)
        gain = logs["model_gain"]

        transfer = dacmeas.linearity_transfer(args.dir)
        tos, tmsb = (round(value) for value in transfer["trims"])
        halves = []
        for name in ("model_wave.txt", "model_tail_wave.txt"):
            rows = dacmeas.read_wrdata(os.path.join(args.dir, name))
            halves.append(([row[0] for row in rows], [row[1] for row in rows]))
        times, volts = stitched(*halves)
        params, checks = model_parameters(times, volts, echoed(gain, "ru_ohm"), echoed(gain, "rs_ohm"),
                                          echoed(gain, "a0"), vcm)
        params_path = os.path.join(args.dir, "model_params.txt")
        write_parameters(params_path, params, corner, seed)

        printed = run_model(root, params_path, args.dir, tos, tmsb, args.timeout)
        model_volts = read_static(os.path.join(args.dir, "model_static.txt"))
        difference, code = inl_difference(transfer["volts"], model_volts)
        measured, measured_code = inl_difference(transfer["volts"], model_volts, transfer["points"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(printed)
    figure("inl_diff_lsb", abs(difference))
    figure("inl_diff_at_code", code)
    figure("inl_diff_measured_lsb", abs(measured))
    figure("inl_diff_measured_at_code", measured_code)
    figure("tos_code", tos)
    figure("tmsb_code", tmsb)
    figure("a0_db", 20 * math.log10(params["a0"]))
    figure("weight_9_lsb", params["weight_9"] / LSB_NOMINAL)
    for name, value in checks.items():
        figure(name, value)
    figure("glitch_model_pvs", max(abs(params[f"glitch_{way}_{bit}"]) for bit in range(BITS)
                                   for way in ("make", "break")) * 1e12)
    figure("slew_v_per_us", params["slew_v_per_s"] * 1e-6)
    figure("tau1_ns", params["tau1_s"] * 1e9)
    figure("tau2_ns", params["tau2_s"] * 1e9)
    figure("lag_up_ns", params["lag_up_s"] * 1e9)
    figure("lag_down_ns", params["lag_down_s"] * 1e9)
    figure("lag_up_ns_per_v", params["lag_up_s_per_v"] * 1e9)
    figure("lag_down_ns_per_v", params["lag_down_s_per_v"] * 1e9)
    failed = failed_checks(checks)
    if failed:
        print(f"error: the parameters disagree with their own transient by more than {CHECK_LIMIT_LSB} LSB: "
              + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
