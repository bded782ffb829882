#!/usr/bin/env python3
"""DAC measurements on ngspice output: linearity, conversion error, settling, loop gain, noise."""

import argparse
import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_vectors  # noqa: E402
import superpose  # noqa: E402

LSB_NOMINAL = 1.0 / 1024     # volts, VREF - VCM = 1.0 V over 1024 codes
CODES = 1024


class MeasureError(Exception):
    pass


# FILE READING

def read_columns(path, count):
    """Rows of numbers from an ngspice wrdata file, each exactly count columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != count:
                raise MeasureError(f"{path}:{number}: expected {count} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text[:60]}")
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def read_wrdata(path, pairs=1):
    """Columns of an ngspice wrdata file: x, y1, x, y2, ... with one x kept."""
    return [[values[0]] + values[1::2] for values in read_columns(path, 2 * pairs)]


def read_code_sweep(path, codes=CODES):
    """Output voltage for every code 0..codes-1 from a DC sweep over a code source."""
    rows = read_wrdata(path)
    volts = {}
    for code, volt in rows:
        index = round(code)
        if abs(code - index) > 1e-6:
            raise MeasureError(f"{path}: sweep point {code} is not a whole code")
        volts[index] = volt
    missing = [code for code in range(codes) if code not in volts]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return [volts[code] for code in range(codes)]


def read_operating_points(path, count):
    """Rows appended by wrdata after each operating point, without the scale column."""
    return [values[1:] for values in read_columns(path, count + 1)]


def read_complex(path):
    """Frequency and complex value of one ngspice wrdata vector (x, real, imag)."""
    rows = read_columns(path, 3)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


# STATIC LINEARITY

def endpoint_lsb(volts):
    if len(volts) < 2:
        raise MeasureError("fewer than two codes")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb == 0:
        raise MeasureError("first and last codes give the same output")
    return lsb


def dnl(volts):
    """DNL of each step k-1 -> k in endpoint LSBs; the sign of the slope is taken out."""
    lsb = endpoint_lsb(volts)
    return [(volts[k] - volts[k - 1]) / lsb - 1 for k in range(1, len(volts))]


def inl(volts):
    """INL of each code against the line through the first and last codes, in endpoint LSBs."""
    lsb = endpoint_lsb(volts)
    return [(volts[k] - volts[0]) / lsb - k for k in range(len(volts))]


def worst(values):
    """Largest magnitude, with its index, sign kept."""
    if not values:
        raise MeasureError("no values")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return values[index], index


def zero_scale_lsb(volt_code0, vcm, lsb=LSB_NOMINAL):
    return abs(volt_code0 - vcm) / lsb


def largest_step_lsb(volts, lsb=LSB_NOMINAL):
    """Largest step between neighbours of a sweep, such as the offset trim codes at code 0."""
    if len(volts) < 2:
        raise MeasureError("fewer than two points")
    return max(abs(volts[k] - volts[k - 1]) for k in range(1, len(volts))) / lsb


# CONVERSION

def sample(times, volts, at):
    """Linear interpolation of a waveform at time at."""
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"sample time {at} outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return volts[low]
    share = (at - times[low]) / (times[high] - times[low])
    return volts[low] + share * (volts[high] - volts[low])


def conversion_error(codes, levels):
    """Largest |error| in LSBs of settled levels against the line through the lowest and highest code."""
    if len(codes) != len(levels) or len(codes) < 3:
        raise MeasureError("need at least three codes with one level each")
    low = min(range(len(codes)), key=lambda k: codes[k])
    high = max(range(len(codes)), key=lambda k: codes[k])
    if codes[low] == codes[high]:
        raise MeasureError("all codes equal")
    lsb = (levels[high] - levels[low]) / (codes[high] - codes[low])
    if lsb == 0:
        raise MeasureError("flat transfer")
    errors = [(levels[k] - levels[low]) / lsb - (codes[k] - codes[low]) for k in range(len(codes))]
    return worst(errors), lsb


# CARRY GLITCH

GLITCH_WINDOW = 60e-9


def net_area(times, volts, start, stop, level):
    """Trapezoidal integral of volts - level from start to stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"area window {start} to {stop} outside the waveform")
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, sample(times, volts, start))]
    points += list(zip(times[first:last], volts[first:last]))
    points.append((stop, sample(times, volts, stop)))
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1 - 2 * level) * (t1 - t0)
    return area


def carry_glitches(times, volts, codes, edge_times, final_times):
    """Net area about the final level after every carry edge, as (area, old code, new code)."""
    glitches = []
    for index in range(1, len(codes)):
        old, new = codes[index - 1], codes[index]
        if not gen_vectors.is_carry(old, new):
            continue
        t_edge = edge_times[index]
        if final_times[index] < t_edge + GLITCH_WINDOW:
            raise MeasureError(f"code {new} is held less than the glitch window")
        final = sample(times, volts, final_times[index])
        glitches.append((net_area(times, volts, t_edge, t_edge + GLITCH_WINDOW, final), old, new))
    if not glitches:
        raise MeasureError("no carry in the code sequence")
    return glitches


# SETTLING

def settle_time(times, volts, t_edge, t_end, band, t_final=None):
    """Time from t_edge until the waveform stays within band of its final value up to t_end.

    The final value is read at t_final, by default t_end. A waveform still outside
    the band at t_end has not settled in the window, which is an error.
    """
    if band <= 0:
        raise MeasureError("band must be positive")
    if t_final is None:
        t_final = t_end
    if not times[0] <= t_edge < t_end <= times[-1] or not t_edge < t_final <= times[-1]:
        raise MeasureError("edge, end and final time must lie inside the waveform")
    final = sample(times, volts, t_final)
    if abs(sample(times, volts, t_end) - final) > band:
        raise MeasureError(f"not settled within {(t_end - t_edge) * 1e9:.4g} ns of the edge")
    last_out = None
    for index, (time, volt) in enumerate(zip(times, volts)):
        if t_edge <= time <= t_end and abs(volt - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    # cross-over between the last point outside and the next one, which lies inside
    t0, e0 = times[last_out], abs(volts[last_out] - final)
    t1 = min(times[last_out + 1], t_end)
    e1 = abs(sample(times, volts, t1) - final)
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t0
    return crossing - t_edge


# NOISE

def noise_rms(freqs, density, f_low, f_high):
    """Integrated rms of a noise density (V/rtHz) from f_low to f_high, log-log interpolation."""
    if len(freqs) != len(density) or len(freqs) < 2:
        raise MeasureError("need a spectrum of at least two points")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("frequencies must rise")
    if f_low < freqs[0] * (1 - 1e-9) or f_high > freqs[-1] * (1 + 1e-9) or f_high <= f_low:
        raise MeasureError("spectrum does not cover the band")
    if any(value < 0 for value in density):
        raise MeasureError("negative noise density")

    def power_at(f):
        for k in range(len(freqs) - 1):
            if freqs[k] <= f <= freqs[k + 1]:
                p0, p1 = density[k] ** 2, density[k + 1] ** 2
                if p0 > 0 and p1 > 0:
                    slope = math.log(p1 / p0) / math.log(freqs[k + 1] / freqs[k])
                    return p0 * (f / freqs[k]) ** slope
                return p0 + (p1 - p0) * (f - freqs[k]) / (freqs[k + 1] - freqs[k])
        return density[-1] ** 2

    points = [f_low] + [f for f in freqs if f_low < f < f_high] + [f_high]
    total = 0.0
    for f0, f1 in zip(points, points[1:]):
        p0, p1 = power_at(f0), power_at(f1)
        if p0 > 0 and p1 > 0 and p0 != p1:
            slope = math.log(p1 / p0) / math.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += p0 * f0 * math.log(f1 / f0)
            else:
                total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
        else:
            total += 0.5 * (p0 + p1) * (f1 - f0)
    return math.sqrt(total)


# LOOP GAIN

def phase_margin(freqs, loop):
    """Phase margin and crossover of a return ratio T (negative feedback: T > 0 at low frequency).

    Phase is unwrapped from the first point. The crossover is the first fall of |T|
    through 1, interpolated on log frequency and log magnitude."""
    if len(freqs) != len(loop) or len(freqs) < 2:
        raise MeasureError("loop gain needs two or more points")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("frequencies are not increasing")
    if abs(loop[0]) <= 1:
        raise MeasureError(f"|T| = {abs(loop[0]):.3g} at the first point, no loop gain to cross")
    phases = [math.degrees(math.atan2(value.imag, value.real)) for value in loop]
    if abs(phases[0]) > 45:
        raise MeasureError(f"T starts at {phases[0]:.1f} deg, not a negative-feedback return ratio")
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        step -= 360 * round(step / 360)
        unwrapped.append(unwrapped[-1] + step)
    for k in range(len(loop) - 1):
        m0, m1 = abs(loop[k]), abs(loop[k + 1])
        if m0 >= 1 > m1:
            share = math.log(m0) / (math.log(m0) - math.log(m1)) if m0 > 0 and m1 > 0 else 0.0
            crossover = freqs[k] * (freqs[k + 1] / freqs[k]) ** share
            phase = unwrapped[k] + share * (unwrapped[k + 1] - unwrapped[k])
            return 180.0 + phase, crossover
    raise MeasureError("|T| never falls through 1 in the swept range")


# BENCH POST-PROCESSING

def figure(name, value):
    print(f"{name} = {value:.6g}")


def transfer_figures(volts):
    """Worst DNL and INL of a transfer of all codes, with where they occur."""
    dnl_value, dnl_step = worst(dnl(volts))
    inl_value, inl_code = worst(inl(volts))
    figure("dnl_lsb", abs(dnl_value))
    figure("dnl_at_code", dnl_step + 1)
    figure("inl_lsb", abs(inl_value))
    figure("inl_at_code", inl_code)


def read_ladder_points(path):
    """Operating points of the linearity bench: code, OUT, VCM source, VCM pin, the
    ladder terminals IOUT, DUMP and VREF, and RFS between the Rf switch and Rf."""
    points = {}
    for code, out, vcm_source, vcm_pin, iout, dump, vref, rfs in read_operating_points(path, 8):
        index = round(code)
        if abs(code - index) > 1e-6:
            raise MeasureError(f"{path}: {code} is not a whole code")
        if index in points:
            raise MeasureError(f"{path}: code {index} appears twice")
        if abs(vcm_pin - vcm_source) > 1e-3:
            raise MeasureError(f"{path}: VCM pin {vcm_pin:.6g} V at code {index}, off its source")
        points[index] = {"out": out, "vcm": vcm_source, "iout": iout, "dump": dump, "vref": vref,
                         "rfs": rfs}
    return points


def read_leg_probes(path, legs=11):
    """Voltages at the switch ends of legs 0..9 and of the termination, by code."""
    probes = {}
    for row in read_operating_points(path, legs + 1):
        index = round(row[0])
        if abs(row[0] - index) > 1e-6:
            raise MeasureError(f"{path}: {row[0]} is not a whole code")
        if index in probes:
            raise MeasureError(f"{path}: code {index} appears twice")
        probes[index] = row[1:]
    return probes


def offset_trim_levels(path, bits=6):
    """Output at code 0 for every offset trim code, from code 0 and the one-bit codes.

    Returns the levels and the difference between the rebuilt and the measured
    top code, in LSBs."""
    measured = {}
    for code, out, vcm_source in read_operating_points(path, 3):
        index = round(code)
        if abs(code - index) > 1e-6 or not 0 <= index < 1 << bits:
            raise MeasureError(f"{path}: {code} is not an offset trim code")
        measured[index] = out - vcm_source
    needed = [0, (1 << bits) - 1] + [1 << bit for bit in range(bits)]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise MeasureError(f"{path}: offset trim codes {missing} missing")
    levels = superpose.binary_levels(measured, bits)
    top = (1 << bits) - 1
    return levels, abs(levels[top] - measured[top]) / LSB_NOMINAL


def linearity_transfer(folder):
    """Every code of the linearity bench after trim, the measured codes as they are and
    the rest rebuilt, with what the figures need beside it."""
    def path(name):
        return os.path.join(folder, name)

    points = read_ladder_points(path("lin_points.txt"))
    missing = [code for code in gen_vectors.carry_codes() if code not in points]
    if missing:
        raise MeasureError(f"lin_points.txt: codes {missing} missing")
    units = read_operating_points(path("lin_units.txt"), 2)
    trims = read_operating_points(path("lin_trims.txt"), 2)
    if len(units) != 1 or len(trims) != 1:
        raise MeasureError("lin_units.txt and lin_trims.txt hold one row each")
    unit_ohm, switch_ohm = units[0]

    probes = read_leg_probes(path("lin_legs.txt"))
    replica = read_operating_points(path("lin_feedback.txt"), 2)
    try:
        feedback = superpose.fit_feedback(unit_ohm, [row[0] for row in replica], [row[1] for row in replica])
        ladder = [superpose.Point(code, point["out"], point["iout"], point["dump"], point["vref"], point["rfs"])
                  for code, point in sorted(points.items())]
        legs = superpose.measured_legs(unit_ohm, ladder, probes)
        rebuilt = superpose.rebuild(ladder, legs, feedback)
        superposition, superposition_code = superpose.superposition_error(ladder, rebuilt)
    except superpose.RebuildError as error:
        raise MeasureError(f"rebuild: {error}")
    return {"volts": superpose.merged(ladder, rebuilt), "points": points,
            "superposition": (superposition, superposition_code), "trims": trims[0],
            "unit_ohm": unit_ohm, "switch_ohm": switch_ohm, "feedback": feedback}


def post_linearity(folder):
    transfer = linearity_transfer(folder)
    points = transfer["points"]
    pretrim = read_ladder_points(os.path.join(folder, "lin_pretrim.txt"))
    if list(pretrim) != [0]:
        raise MeasureError("lin_pretrim.txt: expected code 0 alone")
    tos_levels, tos_check = offset_trim_levels(os.path.join(folder, "lin_tos_points.txt"))
    feedback = transfer["feedback"]

    transfer_figures(transfer["volts"])
    figure("zs_lsb", zero_scale_lsb(points[0]["out"], points[0]["vcm"]))
    figure("zs_pretrim_lsb", zero_scale_lsb(pretrim[0]["out"], pretrim[0]["vcm"]))
    figure("tos_step_lsb", largest_step_lsb(tos_levels))
    figure("tos_sum_check_lsb", tos_check)
    figure("fs_v", points[CODES - 1]["vcm"] - points[CODES - 1]["out"])
    figure("superposition_lsb", transfer["superposition"][0])
    figure("superposition_at_code", transfer["superposition"][1])
    figure("tos_code", transfer["trims"][0])
    figure("tmsb_code", transfer["trims"][1])
    figure("ru_ohm", transfer["unit_ohm"])
    figure("rs_ohm", transfer["switch_ohm"])
    figure("rf_ppm_at_1v", (feedback(1.0) / feedback.ohm - 1) * 1e6)


def post_linearity_long(folder):
    """Every code from the full sweep of tb/linearity_long.sp."""
    volts = read_code_sweep(os.path.join(folder, "lin_sweep.txt"))
    pretrim = read_wrdata(os.path.join(folder, "lin_pretrim.txt"))
    tos = read_wrdata(os.path.join(folder, "lin_tos.txt"))
    if len(tos) != 64:
        raise MeasureError(f"offset trim sweep has {len(tos)} points, not 64")
    transfer_figures(volts)
    figure("zs_lsb", zero_scale_lsb(volts[0], 0.0))
    figure("zs_pretrim_lsb", zero_scale_lsb(pretrim[0][1], 0.0))
    figure("tos_step_lsb", largest_step_lsb([row[1] for row in tos]))
    figure("fs_v", -volts[-1])


def post_convert(folder, warm_up=2):
    """Settled level of each code, read 1 ns before the edge that takes the next one,
    and the largest carry glitch about that level."""
    rows = read_wrdata(os.path.join(folder, "convert_wave.txt"))
    times = [row[0] for row in rows]
    volts = [row[1] for row in rows]
    sequence = gen_vectors.SEQUENCES["convert"]()
    codes = sequence[warm_up:]
    edge_times = [gen_vectors.PERIOD * (index + warm_up + 1) for index in range(len(codes))]
    final_times = [t_edge + gen_vectors.PERIOD - 1e-9 for t_edge in edge_times]
    levels = [sample(times, volts, t_final) for t_final in final_times]
    (error, index), lsb = conversion_error(codes, levels)
    figure("err_lsb", abs(error))
    figure("err_at_code", codes[index])
    figure("lsb_mv", abs(lsb) * 1e3)

    glitches = carry_glitches(times, volts, codes, edge_times, final_times)
    area, index = worst([glitch[0] for glitch in glitches])
    figure("glitch_pvs", abs(area) * 1e12)
    figure("glitch_signed_pvs", area * 1e12)
    figure("glitch_from_code", glitches[index][1])
    figure("glitch_at_code", glitches[index][2])


def post_settle(folder):
    """Both full-scale steps, each held until 5 ns before the next code change, where
    its final value is read. The clock edges inside the hold count too."""
    rows = read_wrdata(os.path.join(folder, "settle_wave.txt"))
    times = [row[0] for row in rows]
    volts = [row[1] for row in rows]
    windows = [(t_edge, t_edge + gen_vectors.PERIOD * held - 5e-9)
               for _, t_edge, held in gen_vectors.edges("settle")]
    if len(windows) < 2:
        raise MeasureError("settle needs a rising and a falling step")
    steps = [sample(times, volts, t_end) - sample(times, volts, t_edge) for t_edge, t_end in windows]
    span = max(abs(step) for step in steps)
    if span < 0.5:
        raise MeasureError(f"largest step is {span:.3g} V, not a full-scale step")
    band = 0.0005 * span
    worst_time = max(settle_time(times, volts, t_edge, t_end, band) for t_edge, t_end in windows)
    figure("t_ns", worst_time * 1e9)
    figure("step_v", span)


def post_loop(folder, codes=(0, 512, 1023)):
    """Worst phase margin of the three codes; GBW is the crossover at code 0, where beta is 1."""
    margins = {}
    crossovers = {}
    for code in codes:
        freqs, loop = read_complex(os.path.join(folder, f"loop_code{code}.txt"))
        margins[code], crossovers[code] = phase_margin(freqs, loop)
    worst_code = min(margins, key=lambda code: margins[code])
    figure("pm_deg", margins[worst_code])
    figure("pm_at_code", worst_code)
    for code in codes:
        figure(f"pm{code}_deg", margins[code])
        figure(f"fc{code}_mhz", crossovers[code] * 1e-6)
    figure("gbw_mhz", crossovers[codes[0]] * 1e-6)


def post_servo(folder):
    """Phase margin and crossover of the offset and MSB trim reference servos."""
    for loop, name in (("tos", "offset"), ("tmsb", "msb")):
        freqs, gain = read_complex(os.path.join(folder, f"servo_{loop}.txt"))
        margin, crossover = phase_margin(freqs, gain)
        figure(f"pm_{name}_deg", margin)
        figure(f"fc_{name}_khz", crossover * 1e-3)


def post_noise(folder):
    rows = read_wrdata(os.path.join(folder, "noise_spectrum.txt"))
    freqs = [row[0] for row in rows]
    density = [row[1] for row in rows]
    figure("vrms_uv", noise_rms(freqs, density, 10e3, 5e6) * 1e6)


POSTS = {
    "linearity": post_linearity,
    "linearity_long": post_linearity_long,
    "convert": post_convert,
    "settle": post_settle,
    "loop": post_loop,
    "noise": post_noise,
    "servo": post_servo,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("error: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    try:
        POSTS[args.bench](args.dir)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
