import math
import os
import shutil
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import dacmeas  # noqa: E402
import run_model  # noqa: E402
import superpose  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_params_ideal.txt")
ERRORS = os.path.join(CASES, "model_params_errors.txt")
LSB = 1.0 / 1024
UNIT = 15561.0
SWITCH = 7400.0
A0 = 1e4
TOS_STEP = 0.341796875e-3
TMSB_STEP = 0.18310546875e-3


def require_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, the model cannot run")


def edited(source, path, changes):
    """Copy of a parameter file with values replaced, or lines dropped where the value is None."""
    lines = []
    with open(source) as handle:
        for line in handle:
            fields = line.split()
            name = fields[0] if fields and not fields[0].startswith("#") else None
            if name in changes:
                if changes[name] is not None:
                    lines.append(f"{name} {changes[name]}\n")
            else:
                lines.append(line)
    with open(path, "w") as handle:
        handle.writelines(lines)
    return str(path)


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    require_icarus()
    folder = str(tmp_path_factory.mktemp("ideal"))
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "run_model.py"), IDEAL, "--out", folder],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return folder, figures(result.stdout)


def closed_form(code):
    """Settled OUT - VCM of the ideal file at the middle trims."""
    gain = 1 + UNIT * superpose.ladder_conductance(code, UNIT, SWITCH)
    return -code * LSB / (1 + gain / A0)


# IDEAL FILE

def test_ideal_tone_sfdr_above_80_dbc(ideal_run):
    _, values = ideal_run
    # an ideal 10-bit quantiser reads 82.1 dBc over this record
    assert values["sfdr_dbc"] > 80
    assert values["sfdr_carrier_mhz"] == pytest.approx(409 / 4096 * 10, rel=1e-6)


def test_ideal_file_inl_is_the_finite_gain_error(ideal_run):
    # a0 of 1e4 with a noise gain of 1 at code 0 and 2.13 at full scale bows the transfer
    _, values = ideal_run
    expected = [closed_form(code) for code in range(1024)]
    inl_value, inl_code = dacmeas.worst(dacmeas.inl(expected))
    dnl_value, _ = dacmeas.worst(dacmeas.dnl(expected))
    assert 0.04 < abs(inl_value) < 0.05
    assert values["inl_model_lsb"] == pytest.approx(abs(inl_value), abs=1e-4)
    assert values["inl_model_at_code"] == inl_code
    assert values["dnl_model_lsb"] == pytest.approx(abs(dnl_value), abs=1e-4)


def test_ideal_ladder_with_ideal_amplifier_is_linear(tmp_path):
    require_icarus()
    params = edited(IDEAL, tmp_path / "params.txt", {"a0": "1e12"})
    volts = run_model.run_static(params, str(tmp_path / "run"))
    assert max(abs(value) for value in dacmeas.inl(volts)) < 0.01
    assert max(abs(value) for value in dacmeas.dnl(volts)) < 0.01
    assert volts[0] - volts[1023] == pytest.approx(1023 * LSB, rel=1e-9)


# WEIGHT ERROR

@pytest.mark.parametrize("error", [0.5, 1.0])
def test_weight_8_error_gives_hand_inl(tmp_path, error):
    # bit 8 is on in codes 256 to 511 and 768 to 1023, and the endpoint line takes
    # error/1023 a code, so code 256 reads 767 error/(1023 + error) high and 767 as much low
    require_icarus()
    params = edited(IDEAL, tmp_path / "params.txt", {"a0": "1e12", "weight_8": repr(0.25 + error * LSB)})
    volts = run_model.run_static(params, str(tmp_path / "run"))
    inl = dacmeas.inl(volts)
    peak = 767 * error / (1023 + error)
    assert inl[256] == pytest.approx(peak, abs=0.01)
    assert inl[767] == pytest.approx(-peak, abs=0.01)
    assert abs(dacmeas.worst(inl)[0]) == pytest.approx(peak, abs=0.01)
    dnl_value, step = dacmeas.worst(dacmeas.dnl(volts))
    assert step + 1 == 512
    assert dnl_value == pytest.approx(-1024 * error / (1023 + error), abs=0.01)


# LADDER CONDUCTANCE

def read_conductance(folder):
    rows = dacmeas.read_columns(os.path.join(folder, "model_conductance.txt"), 2)
    assert [round(row[0]) for row in rows] == list(range(1024))
    return [row[1] for row in rows]


def test_conductance_matches_superpose(ideal_run):
    folder, _ = ideal_run
    model = read_conductance(folder)
    assert model[0] == 0
    for code in range(1, 1024):
        assert model[code] == pytest.approx(superpose.ladder_conductance(code, UNIT, SWITCH), rel=1e-9), code


def test_conductance_of_ideal_legs(tmp_path):
    require_icarus()
    params = edited(IDEAL, tmp_path / "params.txt", {"rs_ohm": "0"})
    run_model.run_static(params, str(tmp_path / "run"))
    model = read_conductance(str(tmp_path / "run"))
    assert model[0] == 0
    assert model[512] * UNIT == pytest.approx(0.5, rel=1e-12)
    assert model[1023] * UNIT == pytest.approx(1.3314, abs=1e-4)
    assert model[1023] == pytest.approx(superpose.ladder_conductance(1023, UNIT), rel=1e-9)


# TRIMS

def test_trim_steps(tmp_path):
    require_icarus()
    middle = run_model.run_static(IDEAL, str(tmp_path / "middle"))
    offset = run_model.run_static(IDEAL, str(tmp_path / "offset"), tos=40)
    msb = run_model.run_static(IDEAL, str(tmp_path / "msb"), tmsb=9)
    gain = 1 + UNIT * superpose.ladder_conductance(1023, UNIT, SWITCH)
    # the offset trim moves the amplifier input, so the noise gain scales it
    assert offset[0] - middle[0] == pytest.approx(8 * TOS_STEP / (1 + 1 / A0), rel=1e-9)
    assert offset[1023] - middle[1023] == pytest.approx(8 * TOS_STEP * gain / (1 + gain / A0), rel=1e-9)
    assert msb[511] == middle[511]
    gain = 1 + UNIT * superpose.ladder_conductance(512, UNIT, SWITCH)
    assert msb[512] - middle[512] == pytest.approx(-TMSB_STEP / (1 + gain / A0), rel=1e-9)


# PINS AGAINST SETTLED()

def read_holds(folder):
    rows = dacmeas.read_columns(os.path.join(folder, "model_hold.txt"), 3)
    assert len(rows) >= 8
    return rows


def test_pin_hold_agrees_with_settled(ideal_run):
    folder, _ = ideal_run
    static = dacmeas.read_columns(os.path.join(folder, "model_static.txt"), 2)
    for code, out, settled in read_holds(folder):
        assert abs(out - settled) < 1e-6, code
        assert settled == static[round(code)][1]


def test_pin_hold_agrees_with_settled_with_glitches_and_slew(tmp_path):
    require_icarus()
    run_model.run_static(ERRORS, str(tmp_path / "run"), tos=20, tmsb=3)
    for code, out, settled in read_holds(str(tmp_path / "run")):
        assert abs(out - settled) < 1e-6, code


# DYNAMICS
# The step bench holds 0, 511, 512, 511, 0 and 1023 for ten periods each, every
# code taken at the rising edge 50 ns into its hold.

PERIOD = 100e-9
DELAY = 2e-9
LAG = DELAY + 0.9 * 3e-9 + 0.1 * 10e-9       # area of a unit step's own settling, s


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    require_icarus()
    folder = tmp_path_factory.mktemp("step")
    params = edited(IDEAL, folder / "params.txt", {"glitch_make_9": "5e-12", "glitch_break_9": "-3e-12",
                                                    "lag_down_s": "8e-9", "lag_down_s_per_v": "2e-9"})
    return run_model.run_step(params, str(folder / "run"))


def edge(index):
    return index * 10 * PERIOD + PERIOD / 2


def test_carry_glitch_areas(steps):
    times, volts = steps
    areas = []
    for index in (2, 3):
        final = dacmeas.sample(times, volts, edge(index) + 9 * PERIOD)
        areas.append(dacmeas.net_area(times, volts, edge(index), edge(index) + 9 * PERIOD, final))
    step = dacmeas.sample(times, volts, edge(2) + 9 * PERIOD) - dacmeas.sample(times, volts, edge(2) - 1e-9)
    assert step == pytest.approx(-LSB, rel=0.01)
    # the rising code step settles with LAG and the falling one with 8 ns; OUT lags
    # by another 0.1 to 0.2 ns both ways as the mean of its last 0.2 ns step
    assert areas[0] + areas[1] == pytest.approx(5e-12 - 3e-12 + step * (8e-9 - LAG), abs=2e-14)
    assert areas[0] - areas[1] == pytest.approx(8e-12 - step * (LAG + 8e-9), abs=5e-13)


@pytest.mark.parametrize("index, lag, per_volt", [(1, LAG, 0.0), (4, 8e-9, 2e-9)])
def test_step_area_follows_its_direction_and_size(steps, index, lag, per_volt):
    # 0 to 511 raises the code and 511 to 0 lowers it, both too small to slew
    times, volts = steps
    final = dacmeas.sample(times, volts, edge(index) + 9 * PERIOD)
    step = final - dacmeas.sample(times, volts, edge(index) - 1e-9)
    area = dacmeas.net_area(times, volts, edge(index), edge(index) + 9 * PERIOD, final)
    assert abs(step) == pytest.approx(511 * LSB, rel=0.01)
    lag += per_volt * abs(step)
    # OUT as the mean of its last 0.2 ns step lags by another 0.1 to 0.2 ns
    assert area == pytest.approx(-step * (lag + 0.15e-9), abs=abs(step) * 0.06e-9)


def test_delay_and_slew(steps):
    times, volts = steps
    start = edge(5)
    before = dacmeas.sample(times, volts, start - 1e-9)
    assert dacmeas.sample(times, volts, start + DELAY - 0.3e-9) == before
    assert dacmeas.sample(times, volts, start + DELAY + 0.5e-9) < before - 0.01
    rate = max(abs(dacmeas.sample(times, volts, start + k * 1e-10 + 1e-9) - dacmeas.sample(times, volts, start + k * 1e-10))
               / 1e-9 for k in range(300))
    assert rate == pytest.approx(2e8, rel=0.01)


def test_slow_time_constant(steps):
    times, volts = steps
    start = edge(5)
    final = dacmeas.sample(times, volts, start + 9 * PERIOD)
    ratio = (dacmeas.sample(times, volts, start + 60e-9) - final) / (dacmeas.sample(times, volts, start + 40e-9) - final)
    assert ratio == pytest.approx(math.exp(-2), rel=0.01)


# BAD PARAMETER FILES

@pytest.mark.parametrize("changes", [
    {"tau2_s": None},
    {"weight_3": "0.0078125x"},
    {"share1": "nan"},
    {"glitch_make_9": "0 0"},
    {"lag_down_s": "9e-9ns"},
    {"lag_up_s_per_v": None},
    {"glitch_break_0": None},
])
def test_bad_parameter_file_fails(tmp_path, changes):
    require_icarus()
    params = edited(IDEAL, tmp_path / "params.txt", changes)
    assert run_model.main([params, "--out", str(tmp_path / "run")]) != 0


def test_unknown_parameter_fails(tmp_path):
    require_icarus()
    params = edited(IDEAL, tmp_path / "params.txt", {})
    with open(params, "a") as handle:
        handle.write("tau3_s 1e-9\n")
    assert run_model.main([params, "--out", str(tmp_path / "run")]) != 0


def test_repeated_parameter_fails(tmp_path):
    require_icarus()
    params = edited(IDEAL, tmp_path / "params.txt", {})
    with open(params, "a") as handle:
        handle.write("vcm 1.6\n")
    with pytest.raises(run_model.ModelError):
        run_model.run_static(params, str(tmp_path / "run"))


def test_missing_parameter_file_fails(tmp_path):
    assert run_model.main([str(tmp_path / "absent.txt"), "--out", str(tmp_path / "run")]) != 0


def test_model_fails_without_its_parameter_file(tmp_path):
    require_icarus()
    folder = tmp_path / "run"
    run_model.run_static(IDEAL, str(folder))
    os.remove(folder / "model_params.txt")
    with pytest.raises(run_model.ModelError):
        run_model.run("vvp -n static.vvp".split(), str(folder), "static.log")


# PLANTED GLITCH IN THE TONE
# Over a period the model's mean output is its settled level, less lag/T times the
# step (a linear filter, which makes no spur), plus A/T for every impulse A that
# falls into the period. A fixed impulse A on every transition of one bit is the
# sequence g[n] = (A/T) p[n], with p[n] = 1 where the bit turns on (or off) in
# period n. Its DFT G[k] = A f_s P[k] against the carrier bin C = (N/2) a H of a
# sine of amplitude a gives a spur of 20 log10(A f_s |P[k]| / |C|) at bin k, where
# H = 1 - (lag/T)(1 - exp(-j 2 pi c / N)) is the lag's filter at the carrier bin c.

TONE_RECORD, TONE_CYCLES = 512, 51


def tone_codes():
    return [math.floor(511.5 + 511.5 * math.sin(2 * math.pi * TONE_CYCLES * n / TONE_RECORD) + 0.5)
            for n in range(TONE_RECORD)]


def planted_spurs(codes, make, brk, bit, lag=LAG):
    import numpy
    n = len(codes)
    on = numpy.array([(code >> bit & 1) and not (codes[i - 1] >> bit & 1) for i, code in enumerate(codes)], float)
    off = numpy.array([not (code >> bit & 1) and (codes[i - 1] >> bit & 1) for i, code in enumerate(codes)], float)
    pattern = numpy.fft.rfft(make * on + brk * off) / PERIOD
    lag_filter = 1 - lag / PERIOD * (1 - numpy.exp(-2j * math.pi * TONE_CYCLES / n))
    carrier = n / 2 * 511.5 * LSB / (1 + 1.5 / A0) * abs(lag_filter)
    return 20 * numpy.log10(numpy.maximum(numpy.abs(pattern), 1e-30) / carrier)


@pytest.mark.parametrize("bit, make, brk", [(9, 2e-9, 0.0), (8, 1.5e-9, -1.5e-9), (6, 0.0, 1e-9)])
def test_planted_glitch_spur_at_closed_form(tmp_path, bit, make, brk):
    import numpy
    require_icarus()
    params = edited(IDEAL, tmp_path / "params.txt", {f"glitch_make_{bit}": str(make), f"glitch_break_{bit}": str(brk)})
    means, played = run_model.tone_record(params, str(tmp_path / "run"), codes=tone_codes())
    assert played == tone_codes()
    expected = planted_spurs(played, make, brk, bit)
    power = numpy.abs(numpy.fft.rfft(means)) ** 2
    measured = 10 * numpy.log10(power / power[TONE_CYCLES])
    largest = [k for k in numpy.argsort(expected)[::-1] if k not in (0, TONE_CYCLES)][:3]
    assert expected[largest[0]] > -50
    for k in largest:
        assert measured[k] == pytest.approx(expected[k], abs=0.5), k


# RESULT FILES

@pytest.mark.parametrize("text", [None, "", "0 1.65\n1 abc\n", "0 1.65 0\n", "0.5 1.65\n"])
def test_transfer_file_failures(tmp_path, text):
    path = tmp_path / "model_static.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(run_model.ModelError):
        run_model.read_transfer(str(path))


def test_transfer_needs_every_code_in_order(tmp_path):
    path = tmp_path / "model_static.txt"
    codes = list(range(1024))
    codes[10], codes[11] = 11, 10
    path.write_text("".join(f"{code} {1.65 - code / 1024}\n" for code in codes))
    with pytest.raises(run_model.ModelError):
        run_model.read_transfer(str(path))
    path.write_text("".join(f"{code} {1.65 - code / 1024}\n" for code in range(1023)))
    with pytest.raises(run_model.ModelError):
        run_model.read_transfer(str(path))
    path.write_text("".join(f"{code} {1.65 - code / 1024}\n" for code in range(1024)))
    assert run_model.read_transfer(str(path))[1023] == pytest.approx(1.65 - 1023 / 1024)


@pytest.mark.parametrize("text", [None, "", "0 1.65 1.65\n1 1.64 x\n", "0 1.65\n", "0.3 1.65 1.65\n"])
def test_hold_file_failures(tmp_path, text):
    path = tmp_path / "model_hold.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(run_model.ModelError):
        run_model.hold_error(str(path))


def test_hold_error_takes_the_largest_in_both_orders(tmp_path):
    path = tmp_path / "model_hold.txt"
    path.write_text("0 1.65 1.65\n5 1.6 1.6000031\n9 1.5 1.4999988\n")
    assert run_model.hold_error(str(path)) == pytest.approx(3.1e-6, rel=1e-6)
    path.write_text("9 1.5 1.4999988\n5 1.6 1.6000031\n0 1.65 1.65\n")
    assert run_model.hold_error(str(path)) == pytest.approx(3.1e-6, rel=1e-6)


@pytest.mark.parametrize("codes", [[5] * 10, [0, 1024] * 40])
def test_tone_bench_refuses_bad_codes(tmp_path, codes):
    require_icarus()
    with pytest.raises(run_model.ModelError):
        run_model.tone_record(IDEAL, str(tmp_path / "run"), codes=codes)
