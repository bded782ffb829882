import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gen_vectors  # noqa: E402
import model_bench  # noqa: E402
from dacmeas import MeasureError  # noqa: E402

PERIOD = gen_vectors.PERIOD
LSB = 1.0 / 1024
RU, RS, A0 = 15561.0, 7400.0, 1.4e4
TAU1 = 0.5e-9 * 1.15 ** 14       # both on the fit's grid
TAU2 = 0.5e-9 * 1.15 ** 22
DELAY, SLEW = 3e-9, 60e6
# delay of a small step as the fit reads it: the 1 % point of a full-scale step
LAG = DELAY + 0.01 * 1023 / 1024 / SLEW + 0.7 * TAU1 + 0.3 * TAU2


def known_parameters(weight_errors=None, impulses=True):
    weight_errors = weight_errors or {}
    weights = [(1 << bit) * LSB * (1 + weight_errors.get(bit, 0.0)) for bit in range(10)]
    make = [1e-12 * (1 + 0.1 * bit) for bit in range(10)]
    brk = [-0.5e-12 * (1 + 0.2 * bit) for bit in range(10)]
    if not impulses:
        make, brk = [0.0] * 10, [0.0] * 10
    return {"weights": weights,
            "offset_v": 0.4e-3,
            "tos_step": -0.3e-3,       # per code of the offset trim
            "tmsb_step": 0.2 * LSB,    # per code of the MSB trim
            "make": make, "break": brk,
            "lag_down": 9e-9, "lag_up_per_v": 0.8e-9, "lag_down_per_v": 1.6e-9}


def settled(known, code, tos, tmsb, k):
    weights = list(known["weights"])
    weights[9] += known["tmsb_step"] * tmsb
    total = sum(weights[bit] for bit in range(10) if code >> bit & 1)
    v_r = known["offset_v"] + known["tos_step"] * tos
    return (-total + v_r * k[code]) / (1 + k[code] / A0)


def step_shape(start, final, t):
    """Falling full-scale step: delay, slew ramp down to a fifth of the step, two poles."""
    step = final - start
    ramp = 0.8 * abs(step) / SLEW
    if t < DELAY:
        return start
    if t < DELAY + ramp:
        return start + math.copysign(SLEW, step) * (t - DELAY)
    rest = -0.2 * step
    u = t - DELAY - ramp
    return final + rest * (0.7 * math.exp(-u / TAU1) + 0.3 * math.exp(-u / TAU2))


def full_scale(known):
    k = model_bench.gain_terms(RU, RS)
    return settled(known, 1023, 32, 8, k) - settled(known, 0, 32, 8, k)


def shape_lag(known):
    """Lag of a rising step of no size: the area of the full-scale step's shape over
    its step, less the growth with the step that rising steps take."""
    step = full_scale(known)
    area = sum(step_shape(0.0, step, (n + 0.5) * 1e-12) - step for n in range(190000)) * 1e-12
    return -area / step - known["lag_up_per_v"] * abs(step)


def synthetic_wave(known, shifts=None):
    """Every code step lags by its direction's lag and adds its make and break
    impulses as a triangle; trim steps are instant. shifts moves the level of
    some periods, by index."""
    k = model_bench.gain_terms(RU, RS)
    steps = gen_vectors.model_steps()
    levels = [settled(known, *step, k) for step in steps]
    for index, shift in (shifts or {}).items():
        levels[index] += shift
    lag_up = shape_lag(known)
    times, volts = [0.0], [levels[0]]
    for index in range(1, len(steps)):
        t_edge = PERIOD * (index + 1)
        old, new = steps[index - 1][0], steps[index][0]
        if steps[index] == steps[index - 1]:
            continue
        if old == new:
            times += [t_edge, t_edge + 1e-12]
            volts += [levels[index - 1], levels[index]]
            continue
        area = sum(known["make"][bit] for bit in range(10) if new >> bit & 1 and not old >> bit & 1)
        area += sum(known["break"][bit] for bit in range(10) if old >> bit & 1 and not new >> bit & 1)
        triangle = [t_edge + 30e-9, t_edge + 32e-9, t_edge + 34e-9]
        if old == 0 and new == 1023:
            for n in range(1, 1900):
                t = n * 0.1e-9
                times.append(t_edge + t)
                volts.append(step_shape(levels[index - 1], levels[index], t)
                             + area / 2e-9 * max(0.0, 1 - abs(t - 32e-9) / 2e-9))
            continue
        size = abs(levels[index] - levels[index - 1])
        lag = lag_up + known["lag_up_per_v"] * size if new > old else known["lag_down"] + known["lag_down_per_v"] * size
        times += [t_edge + lag, t_edge + lag + 1e-12] + triangle
        volts += [levels[index - 1], levels[index], levels[index], levels[index] + area / 2e-9, levels[index]]
    times.append(PERIOD * (len(steps) + 2))
    volts.append(levels[-1])
    return times, volts


def test_parameters_come_back_from_their_waveform():
    known = known_parameters({3: 0.02, 9: -0.004})
    times, volts = synthetic_wave(known)
    params, checks = model_bench.model_parameters(times, volts, RU, RS, A0, 1.65)
    for bit in range(9):
        assert params[f"weight_{bit}"] == pytest.approx(known["weights"][bit], abs=1e-6 * LSB)
    assert params["weight_9"] == pytest.approx(known["weights"][9], abs=1e-6 * LSB)
    assert params["offset_v"] == pytest.approx(known["offset_v"], abs=1e-9)
    assert params["tos_v_63"] == pytest.approx(63 * known["tos_step"], rel=1e-6)
    assert params["tmsb_v_15"] == pytest.approx(15 * known["tmsb_step"], rel=1e-6)
    assert params["lag_up_s"] == pytest.approx(shape_lag(known), abs=0.05e-9)
    assert params["lag_down_s"] == pytest.approx(9e-9, abs=0.05e-9)
    assert params["lag_up_s_per_v"] == pytest.approx(0.8e-9, abs=0.05e-9)
    assert params["lag_down_s_per_v"] == pytest.approx(1.6e-9, abs=0.05e-9)
    assert checks["impulse_fit_rms_pvs"] < 0.05
    assert checks["weight_check_lsb"] < 1e-5
    assert checks["tos_middle_check_lsb"] < 1e-5
    assert checks["tmsb_middle_check_lsb"] < 1e-5


# A lag and impulses that grow with the bit weight differ only where a step does
# not add up bit by bit, so the fit is judged on what it cannot trade: the sum of
# each bit's make and break, and the area of steps it never saw.

def planted(known):
    return {**{f"glitch_make_{bit}": known["make"][bit] for bit in range(10)},
            **{f"glitch_break_{bit}": known["break"][bit] for bit in range(10)},
            "lag_up_s": shape_lag(known), "lag_down_s": known["lag_down"],
            "lag_up_s_per_v": known["lag_up_per_v"], "lag_down_s_per_v": known["lag_down_per_v"]}


def test_even_part_of_every_bit_comes_back():
    known = known_parameters({3: 0.02})
    params, _ = model_bench.model_parameters(*synthetic_wave(known), RU, RS, A0, 1.65)
    for bit in range(10):
        assert params[f"glitch_make_{bit}"] + params[f"glitch_break_{bit}"] == pytest.approx(
            known["make"][bit] + known["break"][bit], abs=0.1e-12), bit


TONE_STEPS = [(512, 812), (812, 996), (996, 1023), (1023, 962), (962, 511), (511, 60), (60, 3), (3, 37), (37, 227)]


def test_areas_of_unseen_steps_come_back():
    known = known_parameters({3: 0.02})
    params, _ = model_bench.model_parameters(*synthetic_wave(known), RU, RS, A0, 1.65)
    truth = planted(known)
    k = model_bench.gain_terms(RU, RS)
    for old, new in TONE_STEPS:
        step = settled(known, new, 32, 8, k) - settled(known, old, 32, 8, k)
        expected = model_bench.step_area(truth, old, new, step)
        assert model_bench.step_area(params, old, new, step) == pytest.approx(expected, abs=0.5e-12), (old, new)


def test_make_and_break_swapped_are_seen():
    known = known_parameters()
    swapped = dict(known, make=known["break"], **{"break": known["make"]})
    params, _ = model_bench.model_parameters(*synthetic_wave(swapped), RU, RS, A0, 1.65)
    k = model_bench.gain_terms(RU, RS)
    step = settled(known, 0, 32, 8, k) - settled(known, 1023, 32, 8, k)
    right = model_bench.step_area(planted(known), 1023, 0, step)
    read = model_bench.step_area(params, 1023, 0, step)
    assert read == pytest.approx(model_bench.step_area(planted(swapped), 1023, 0, step), abs=1e-12)
    assert abs(read - right) > 10e-12


def test_settling_shape_comes_back():
    known = known_parameters(impulses=False)
    times, volts = synthetic_wave(known)
    params, _ = model_bench.model_parameters(times, volts, RU, RS, A0, 1.65)
    step = 1023 * LSB
    assert params["delay_s"] == pytest.approx(DELAY + 0.01 * step / SLEW, abs=0.15e-9)
    assert params["slew_v_per_s"] == pytest.approx(SLEW, rel=0.01)
    assert params["tau1_s"] == pytest.approx(TAU1, rel=1e-6)
    assert params["tau2_s"] == pytest.approx(TAU2, rel=1e-6)
    assert params["share1"] == pytest.approx(0.7, abs=0.01)


def linear_steps(steps, tau1=0.5e-9 * 1.15 ** 16, tau2=0.5e-9 * 1.15 ** 26, share1=1.2):
    """A waveform of steps (edge, old, new), each the same linear response after 2 ns."""
    times, volts = [], []
    for t_edge, old, new in steps:
        for n in range(2000):
            t = n * 0.1e-9
            u = max(0.0, t - 2e-9)
            times.append(t_edge + t)
            volts.append(new + (old - new) * (share1 * math.exp(-u / tau1) + (1 - share1) * math.exp(-u / tau2)))
    return times, volts


def test_linear_steps_do_not_slew():
    times, volts = linear_steps([(0.0, 0.0, -1.0), (200e-9, -1.0, -1.25)])
    result = model_bench.settling(times, volts, 0.0, 199e-9, 200e-9, 399e-9)
    tau1, tau2, share1 = 0.5e-9 * 1.15 ** 16, 0.5e-9 * 1.15 ** 26, 1.2
    # the fit starts at the knee, where the error has fallen to a fifth of the step
    knee = next(n * 0.1e-9 - 2e-9 for n in range(20, 2000)
                if share1 * math.exp(-(n * 0.1e-9 - 2e-9) / tau1)
                + (1 - share1) * math.exp(-(n * 0.1e-9 - 2e-9) / tau2) < 0.2)
    fast, slow = share1 * math.exp(-knee / tau1), (1 - share1) * math.exp(-knee / tau2)
    share_at_knee = fast / (fast + slow)
    assert (result["tau1_s"], result["tau2_s"]) == pytest.approx((tau1, tau2), rel=1e-6)
    assert result["share1"] == pytest.approx(share_at_knee, rel=0.01)
    fitted = abs(share_at_knee / tau1 + (1 - share_at_knee) / tau2)
    assert result["slewing"] == 0
    assert result["slew_v_per_s"] == pytest.approx(1.01 * fitted, rel=0.02)


def test_slewing_step_keeps_its_slope():
    times, volts = linear_steps([(200e-9, -1.0, -1.25)])
    ramp = [(n * 0.1e-9, -min(60e6 * n * 0.1e-9, 1.0)) for n in range(2000)]
    times = [t for t, _ in ramp] + times
    volts = [v for _, v in ramp] + volts
    result = model_bench.settling(times, volts, 0.0, 199e-9, 200e-9, 399e-9)
    assert result["slewing"] == 1
    assert result["slew_v_per_s"] == pytest.approx(60e6, rel=0.01)


def test_small_step_the_other_way_fails():
    times, volts = linear_steps([(0.0, 0.0, -1.0), (200e-9, -1.0, -0.75)])
    with pytest.raises(MeasureError):
        model_bench.settling(times, volts, 0.0, 199e-9, 200e-9, 399e-9)


def test_doubled_weight_error_reads_double():
    single = model_bench.model_parameters(*synthetic_wave(known_parameters({5: 0.01})), RU, RS, A0, 1.65)[0]
    double = model_bench.model_parameters(*synthetic_wave(known_parameters({5: 0.02})), RU, RS, A0, 1.65)[0]
    error_single = single["weight_5"] / (32 * LSB) - 1
    error_double = double["weight_5"] / (32 * LSB) - 1
    assert error_single == pytest.approx(0.01, rel=1e-4)
    assert error_double == pytest.approx(0.02, rel=1e-4)


def test_overshoot_comes_back_as_a_share_above_one():
    tau1, tau2 = 0.5e-9 * 1.15 ** 15, 0.5e-9 * 1.15 ** 30
    times = [n * 0.2e-9 for n in range(600)]
    errors = [0.2 * (1.3 * math.exp(-t / tau1) - 0.3 * math.exp(-t / tau2)) for t in times]
    assert min(errors) < 0
    assert model_bench.fit_two_poles(times, errors) == pytest.approx((tau1, tau2, 1.3), rel=1e-6)


def halves(times, volts, tail_offset=0.0):
    """The two decks' waveforms of a whole-sequence waveform, as the decks would write them."""
    shift = PERIOD * (gen_vectors.MODEL_SPLIT - gen_vectors.MODEL_LEAD_IN)
    join = PERIOD * (gen_vectors.MODEL_SPLIT + 1) - model_bench.CUT_BEFORE_EDGE
    held = [v for t, v in zip(times, volts) if t < join][-1]
    head = ([t for t in times if t < join] + [PERIOD * (gen_vectors.MODEL_SPLIT + 2)],
            [v for t, v in zip(times, volts) if t < join] + [held])
    tail = ([0.0, join - shift - 10e-9] + [t - shift for t in times if t >= join],
            [held + tail_offset] * 2 + [v + tail_offset for t, v in zip(times, volts) if t >= join])
    return head, tail


def test_stitched_halves_give_the_same_parameters():
    times, volts = synthetic_wave(known_parameters({4: 0.01}))
    whole = model_bench.model_parameters(times, volts, RU, RS, A0, 1.65)[0]
    joined = model_bench.model_parameters(*model_bench.stitched(*halves(times, volts)), RU, RS, A0, 1.65)[0]
    assert joined == whole


def test_halves_apart_at_the_join_fail():
    times, volts = synthetic_wave(known_parameters())
    with pytest.raises(MeasureError):
        model_bench.stitched(*halves(times, volts, tail_offset=LSB))
    with pytest.raises(MeasureError):
        model_bench.stitched(*halves(times, volts, tail_offset=-LSB))


def test_short_first_half_fails():
    times, volts = synthetic_wave(known_parameters())
    head, tail = halves(times, volts)
    cut = [i for i, t in enumerate(head[0]) if t < 30 * PERIOD]
    with pytest.raises(MeasureError):
        model_bench.stitched(([head[0][i] for i in cut], [head[1][i] for i in cut]), tail)


def test_deck_replacement_must_find_its_text(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\n.include vectors_model.sp\n")
    text = model_bench.spice_deck(str(source), "/root", "h.spice", "n.spice",
                                  (("vectors_model.sp", "vectors_model_tail.sp"),))
    assert "vectors_model_tail.sp" in text
    with pytest.raises(MeasureError):
        model_bench.spice_deck(str(source), "/root", "h.spice", "n.spice", (("model_wave.txt", "x.txt"),))


def test_short_waveform_fails():
    times, volts = synthetic_wave(known_parameters())
    cut = [index for index, t in enumerate(times) if t < 40 * PERIOD]
    with pytest.raises(MeasureError):
        model_bench.model_parameters([times[i] for i in cut], [volts[i] for i in cut], RU, RS, A0, 1.65)


def test_flat_waveform_fails():
    times = [n * 1e-9 for n in range(int(80 * PERIOD / 1e-9))]
    with pytest.raises(MeasureError):
        model_bench.model_parameters(times, [0.0] * len(times), RU, RS, A0, 1.65)


def test_inl_difference_both_orders():
    straight = [-code * LSB for code in range(1024)]
    bent = list(straight)
    bent[300] -= 0.3 * LSB
    bent[700] += 0.1 * LSB
    value, code = model_bench.inl_difference(straight, bent)
    assert abs(value) == pytest.approx(0.3, rel=1e-3) and code == 300
    value_back, code_back = model_bench.inl_difference(bent, straight)
    assert value_back == pytest.approx(-value) and code_back == 300
    assert model_bench.inl_difference(straight, straight)[0] == 0


# THE BENCH'S OWN CHECKS

TRIM_START = gen_vectors.model_trim_start()


def periods_of(step):
    return [index for index, held in enumerate(gen_vectors.model_steps()) if held == step]


@pytest.mark.parametrize("planted, name", [
    ({index: 0.3 * LSB for index in periods_of((0, 32, 8)) if index >= TRIM_START}, "tos_middle_check_lsb"),
    ({index: -0.3 * LSB for index in periods_of((512, 32, 8)) if index >= TRIM_START}, "tmsb_middle_check_lsb"),
])
def test_planted_inconsistency_reads_back_and_fails(planted, name):
    known = known_parameters()
    _, checks = model_bench.model_parameters(*synthetic_wave(known, planted), RU, RS, A0, 1.65)
    assert checks[name] == pytest.approx(0.3, abs=0.005)
    assert [text.split()[0] for text in model_bench.failed_checks(checks)] == [name]


def held_miss(code, shift):
    """What the weight fit leaves of a shift of one held code: (1 - leverage) of it."""
    k = model_bench.gain_terms(RU, RS)
    codes = sorted({step[0] for step in gen_vectors.model_steps()[:TRIM_START]})
    matrix = numpy.array([[-(c >> bit & 1) for bit in range(10)] + [k[c]] for c in codes])
    hat = matrix @ numpy.linalg.pinv(matrix)
    row = codes.index(code)
    return abs(shift) * (1 + k[code] / A0) * (1 - hat[row, row])


@pytest.mark.parametrize("shift, fails", [(0.3, True), (0.1, True), (0.08, False)])
def test_planted_miss_of_a_held_code(shift, fails):
    known = known_parameters()
    planted = {index: -shift * LSB for index in periods_of((127, 32, 8))}
    _, checks = model_bench.model_parameters(*synthetic_wave(known, planted), RU, RS, A0, 1.65)
    assert checks["weight_check_lsb"] == pytest.approx(held_miss(127, shift), rel=0.01)
    assert bool(model_bench.failed_checks(checks)) == fails


def test_inl_difference_at_measured_codes_alone():
    straight = [-code * LSB for code in range(1024)]
    bent = list(straight)
    bent[300] -= 0.3 * LSB           # a rebuilt code
    bent[511] += 0.1 * LSB           # a measured one
    value, code = model_bench.inl_difference(straight, bent, [0, 1, 511, 512, 1023])
    assert value == pytest.approx(0.1, rel=1e-3) and code == 511
    value, code = model_bench.inl_difference(bent, straight, {1023: 0, 512: 0, 511: 0, 0: 0})
    assert value == pytest.approx(-0.1, rel=1e-3) and code == 511
    with pytest.raises(MeasureError):
        model_bench.inl_difference(straight, bent, [0, 1024])
    with pytest.raises(MeasureError):
        model_bench.inl_difference(straight, bent, [])


def test_inl_difference_lengths_must_match():
    with pytest.raises(MeasureError):
        model_bench.inl_difference([0.0, -1.0], [0.0, -0.5, -1.0])


def test_static_file_needs_every_code(tmp_path):
    path = tmp_path / "model_static.txt"
    path.write_text("".join(f"{code} {-code * LSB}\n" for code in range(1023)))
    with pytest.raises(MeasureError):
        model_bench.read_static(str(path))
    path.write_text("0 0.0\n1 abc\n")
    with pytest.raises(MeasureError):
        model_bench.read_static(str(path))
    with pytest.raises(MeasureError):
        model_bench.read_static(str(tmp_path / "missing.txt"))


def test_deck_gets_header_after_title(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("bench title\n.include $ROOT/tb/sources.sp\n.end\n")
    text = model_bench.spice_deck(str(source), "/project", "/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[:4] == ["bench title", ".include /run/header.spice",
                                     ".include /run/cells.spice", ".include /project/tb/sources.sp"]
    source.write_text(".include x\n")
    with pytest.raises(MeasureError):
        model_bench.spice_deck(str(source), "/project", "h", "n")


def test_echoed_value_must_be_there():
    log = "ru_ohm = 15561\nrs_ohm = abc\n"
    assert model_bench.echoed(log, "ru_ohm") == 15561
    with pytest.raises(MeasureError):
        model_bench.echoed(log, "rs_ohm")
    with pytest.raises(MeasureError):
        model_bench.echoed(log, "a0")
