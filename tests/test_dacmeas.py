import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dacmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_sweep(path, volts):
    with open(path, "w") as out:
        for code, volt in enumerate(volts):
            out.write(f" {code:.6e}  {volt:.9e}\n")


def falling_ramp(lsb=1e-3, codes=1024):
    return [-code * lsb for code in range(codes)]


# DNL AND INL

def test_ideal_ramp_has_no_error():
    volts = falling_ramp()
    assert max(abs(x) for x in dacmeas.dnl(volts)) < 1e-9
    assert max(abs(x) for x in dacmeas.inl(volts)) < 1e-9


def test_midscale_step_short_by_half_lsb():
    volts = falling_ramp()
    volts = [v + (0.5e-3 if code >= 512 else 0.0) for code, v in enumerate(volts)]
    value, step = dacmeas.worst(dacmeas.dnl(volts))
    # endpoint LSB shrinks by 0.5/1023, so the short step reads close to -0.5
    assert step == 511
    assert value == pytest.approx(-0.5, abs=0.002)
    inl_value, code = dacmeas.worst(dacmeas.inl(volts))
    assert abs(inl_value) == pytest.approx(0.25, abs=0.01)


def test_sign_of_slope_does_not_matter():
    volts = falling_ramp()
    volts[300] += 0.4e-3
    rising = [-v for v in volts]
    assert dacmeas.worst(dacmeas.dnl(volts))[0] == pytest.approx(dacmeas.worst(dacmeas.dnl(rising))[0])
    assert dacmeas.worst(dacmeas.inl(volts))[0] == pytest.approx(dacmeas.worst(dacmeas.inl(rising))[0])
    # a bump toward larger code value is a positive INL either way
    assert dacmeas.inl(volts)[300] == pytest.approx(-0.4, abs=0.01)


def test_worst_takes_largest_magnitude_in_both_orders():
    assert dacmeas.worst([0.1, -0.7, 0.3]) == (-0.7, 1)
    assert dacmeas.worst([0.3, 0.7, -0.1]) == (0.7, 1)
    assert dacmeas.worst([0.9, -0.2]) == (0.9, 0)
    assert dacmeas.worst([-0.2, 0.9]) == (0.9, 1)


def test_flat_transfer_fails():
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.dnl([0.0] * 10)


# ZERO SCALE AND TRIM STEP

def test_zero_scale_in_lsb():
    assert dacmeas.zero_scale_lsb(1.65 + 0.977e-3, 1.65) == pytest.approx(1.0, rel=2e-3)
    assert dacmeas.zero_scale_lsb(1.65 - 2 * 0.977e-3, 1.65) == pytest.approx(2.0, rel=2e-3)


def test_largest_step_in_both_orders():
    lsb = dacmeas.LSB_NOMINAL
    assert dacmeas.largest_step_lsb([0, 0.3 * lsb, 0.5 * lsb, 1.4 * lsb]) == pytest.approx(0.9)
    assert dacmeas.largest_step_lsb([1.4 * lsb, 0.5 * lsb, 0.3 * lsb, 0]) == pytest.approx(0.9)


# FILES

def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    volts = falling_ramp()
    write_sweep(path, volts)
    assert dacmeas.read_code_sweep(str(path)) == pytest.approx(volts)


def test_sweep_with_missing_code_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    volts = falling_ramp()
    write_sweep(path, volts)
    lines = open(path).read().splitlines()
    del lines[700]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacmeas.MeasureError, match="missing"):
        dacmeas.read_code_sweep(str(path))


def test_garbled_and_missing_files_fail():
    with pytest.raises(dacmeas.MeasureError, match="not a number"):
        dacmeas.read_wrdata(os.path.join(CASES, "garbled_sweep.txt"))
    with pytest.raises(dacmeas.MeasureError, match="columns"):
        dacmeas.read_wrdata(os.path.join(CASES, "wrong_columns.txt"))
    with pytest.raises(dacmeas.MeasureError, match="no such file"):
        dacmeas.read_wrdata(os.path.join(CASES, "absent.txt"))


def test_linearity_post_needs_every_file(tmp_path, capsys):
    write_sweep(tmp_path / "lin_sweep.txt", falling_ramp(lsb=0.977e-3))
    assert dacmeas.main(["linearity_long", "--dir", str(tmp_path)]) == 1
    (tmp_path / "lin_pretrim.txt").write_text(" 0 2.0e-3\n")
    tos = [0.35e-3 * (k - 32) for k in range(64)]
    write_sweep(tmp_path / "lin_tos.txt", tos)
    assert dacmeas.main(["linearity_long", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) < 1e-6
    assert float(printed["zs_pretrim_lsb"]) == pytest.approx(2.0e-3 / dacmeas.LSB_NOMINAL)
    assert float(printed["tos_step_lsb"]) == pytest.approx(0.35e-3 / dacmeas.LSB_NOMINAL)
    assert float(printed["fs_v"]) == pytest.approx(1023 * 0.977e-3, rel=1e-5)


# CONVERSION

def test_conversion_error_of_one_code():
    codes = [0, 1023, 511, 512, 100]
    levels = [-c * 1e-3 for c in codes]
    levels[3] += 0.6e-3
    (error, index), lsb = dacmeas.conversion_error(codes, levels)
    assert index == 3
    assert error == pytest.approx(-0.6)
    assert lsb == pytest.approx(-1e-3)


def test_conversion_error_needs_codes():
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.conversion_error([5, 5, 5], [0.0, 0.0, 0.0])
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.conversion_error([0, 1], [0.0])


def test_sample_interpolates_and_refuses_outside():
    assert dacmeas.sample([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.sample([0, 1, 2], [0, 10, 30], 2.5)


# SETTLING

def exponential_step(t_edge, tau, start, end, delay=0.0, points=4000, stop=200e-9):
    times = [stop * k / points for k in range(points + 1)]
    volts = []
    for t in times:
        if t < t_edge + delay:
            volts.append(start)
        else:
            volts.append(end + (start - end) * math.exp(-(t - t_edge - delay) / tau))
    return times, volts


@pytest.mark.parametrize("start,end", [(0.0, -1.0), (-1.0, 0.0)])
def test_settle_time_of_single_pole(start, end):
    tau = 5e-9
    times, volts = exponential_step(20e-9, tau, start, end)
    result = dacmeas.settle_time(times, volts, 20e-9, 190e-9, 0.0005)
    assert result == pytest.approx(tau * math.log(1 / 0.0005), rel=0.01)


def test_settle_time_counts_from_the_given_edge():
    times, volts = exponential_step(20e-9, 5e-9, 0.0, -1.0, delay=10e-9)
    early = dacmeas.settle_time(times, volts, 20e-9, 190e-9, 0.0005)
    late = dacmeas.settle_time(times, volts, 30e-9, 190e-9, 0.0005)
    assert early - late == pytest.approx(10e-9, rel=0.01)


def test_settle_time_fails_when_still_out_at_window_end():
    times, volts = exponential_step(20e-9, 5e-9, 0.0, -1.0)
    # a slow 0.6 mV hump that is still outside the band when the window ends
    volts = [v - 0.0006 * math.exp(-((t - 100e-9) / 30e-9) ** 2) for t, v in zip(times, volts)]
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.settle_time(times, volts, 20e-9, 110e-9, 0.0005, t_final=199e-9)
    late = dacmeas.settle_time(times, volts, 20e-9, 199e-9, 0.0005)
    assert late == pytest.approx(80e-9 + 30e-9 * math.sqrt(math.log(0.0006 / 0.0005)), abs=0.3e-9)


def test_settle_time_refuses_bad_window():
    times, volts = exponential_step(20e-9, 5e-9, 0.0, -1.0)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.settle_time(times, volts, 150e-9, 100e-9, 0.0005)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.settle_time(times, volts, 20e-9, 190e-9, 0.0)


# NOISE

def log_grid(f_start, f_stop, per_decade=20):
    decades = math.log10(f_stop / f_start)
    count = int(round(decades * per_decade))
    return [f_start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_white_noise_integral():
    freqs = log_grid(1e3, 1e7)
    density = [10e-9] * len(freqs)
    expected = 10e-9 * math.sqrt(5e6 - 10e3)
    assert dacmeas.noise_rms(freqs, density, 10e3, 5e6) == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_integral():
    freqs = log_grid(1e3, 1e7)
    density = [math.sqrt(1e-12 / f) for f in freqs]
    expected = math.sqrt(1e-12 * math.log(5e6 / 10e3))
    assert dacmeas.noise_rms(freqs, density, 10e3, 5e6) == pytest.approx(expected, rel=1e-6)


def test_noise_band_outside_spectrum_fails():
    freqs = log_grid(20e3, 1e7)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.noise_rms(freqs, [1e-9] * len(freqs), 10e3, 5e6)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.noise_rms([1e3, 1e3, 1e4], [1e-9] * 3, 1e3, 1e4)


def test_settle_final_value_read_apart_from_window():
    times, volts = exponential_step(20e-9, 5e-9, 0.0, -1.0)
    # a late disturbance after the window must not count
    volts = [v + (0.01 if t > 150e-9 and t < 160e-9 else 0.0) for t, v in zip(times, volts)]
    result = dacmeas.settle_time(times, volts, 20e-9, 119e-9, 0.0005, t_final=190e-9)
    assert result == pytest.approx(5e-9 * math.log(1 / 0.0005), rel=0.01)


def run_settle_post(folder, times, volts, capsys):
    with open(folder / "settle_wave.txt", "w") as out:
        for t, v in zip(times, volts):
            out.write(f"{t:.9e} {v:.9e}\n")
    assert dacmeas.main(["settle", "--dir", str(folder)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_settle_post_reports_slowest_edge(tmp_path, capsys):
    # steps at the settle sequence's edges, 600 ns (tau 4 ns) and 1100 ns (tau 6 ns)
    times = [k * 0.1e-9 for k in range(17000)]
    volts = []
    for t in times:
        if t < 600e-9:
            volts.append(0.0)
        elif t < 1100e-9:
            volts.append(-1.0 + math.exp(-(t - 600e-9) / 4e-9))
        else:
            volts.append(-math.exp(-(t - 1100e-9) / 6e-9))
    printed = run_settle_post(tmp_path, times, volts, capsys)
    assert float(printed["t_ns"]) == pytest.approx(6 * math.log(1 / 0.0005), rel=0.01)


def test_settle_post_sees_a_late_hump(tmp_path, capsys):
    # the first step settles in 30 ns, then a 1 mV hump peaks 150 ns after its edge
    times = [k * 0.1e-9 for k in range(17000)]
    volts = []
    for t in times:
        if t < 600e-9:
            volts.append(0.0)
        elif t < 1100e-9:
            volts.append(-1.0 + math.exp(-(t - 600e-9) / 4e-9) - 0.001 * math.exp(-((t - 750e-9) / 20e-9) ** 2))
        else:
            volts.append(-math.exp(-(t - 1100e-9) / 4e-9))
    printed = run_settle_post(tmp_path, times, volts, capsys)
    # the hump leaves the 0.5 mV band where its Gaussian falls below half its peak
    expected = 150 + 20 * math.sqrt(math.log(1 / 0.4996))
    assert float(printed["t_ns"]) == pytest.approx(expected, abs=0.3)


def test_settle_post_refuses_a_small_step(tmp_path):
    with open(tmp_path / "settle_wave.txt", "w") as out:
        for k in range(17000):
            out.write(f"{k * 0.1e-9:.9e} {0.001 * (k > 6000):.9e}\n")
    assert dacmeas.main(["settle", "--dir", str(tmp_path)]) == 1


def test_convert_post_samples_each_code(tmp_path, capsys):
    import gen_vectors
    sequence = gen_vectors.SEQUENCES["convert"]()
    lsb = -0.977e-3
    times, volts = [0.0], [0.0]
    for index, code in enumerate(sequence):
        level = code * lsb + (0.7 * lsb if code == 512 else 0.0)
        t_edge = gen_vectors.PERIOD * (index + 1)
        times += [t_edge + 2e-9, t_edge + gen_vectors.PERIOD]
        volts += [level, level]
    with open(tmp_path / "convert_wave.txt", "w") as out:
        for t, v in zip(times, volts):
            out.write(f"{t:.9e} {v:.9e}\n")
    assert dacmeas.main(["convert", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["err_lsb"]) == pytest.approx(0.7, abs=0.01)
    assert float(printed["err_at_code"]) == 512


# LOOP GAIN

def two_pole(gain, p1, p2, freqs):
    return [gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]


def log_sweep(start, stop, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * (stop / start) ** (k / count) for k in range(count + 1)]


def exact_margin(gain, p1, p2):
    # |T| = 1 solved for f, then the phase of both poles
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.sqrt((1 + (middle / p1) ** 2) * (1 + (middle / p2) ** 2)) > 1:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)), fc


def test_phase_margin_single_pole_is_90_degrees():
    freqs = log_sweep(1e3, 1e10)
    pm, fc = dacmeas.phase_margin(freqs, two_pole(1e4, 1e4, 1e15, freqs))
    assert pm == pytest.approx(90.0, abs=0.5)
    assert fc == pytest.approx(1e8, rel=0.02)


@pytest.mark.parametrize("p2", [50e6, 100e6, 300e6])
def test_phase_margin_two_poles(p2):
    freqs = log_sweep(1e3, 1e10)
    pm, fc = dacmeas.phase_margin(freqs, two_pole(1e4, 1e4, p2, freqs))
    pm_exact, fc_exact = exact_margin(1e4, 1e4, p2)
    assert pm == pytest.approx(pm_exact, abs=0.5)
    assert fc == pytest.approx(fc_exact, rel=0.02)


def test_phase_margin_below_zero_is_reported():
    freqs = log_sweep(1e3, 1e10)
    loop = [value / (1 + 1j * f / 20e6) for value, f in zip(two_pole(1e4, 1e4, 20e6, freqs), freqs)]
    pm, _ = dacmeas.phase_margin(freqs, loop)
    assert pm < 0


def test_phase_margin_refuses_positive_feedback():
    freqs = log_sweep(1e3, 1e10)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.phase_margin(freqs, [-value for value in two_pole(1e4, 1e4, 1e8, freqs)])


def test_phase_margin_refuses_a_loop_that_never_crosses():
    freqs = log_sweep(1e3, 1e6)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.phase_margin(freqs, two_pole(1e4, 1e4, 1e8, freqs))


def write_loop(path, freqs, loop):
    with open(path, "w") as out:
        for f, value in zip(freqs, loop):
            out.write(f" {f:.9e} {value.real:.9e} {value.imag:.9e}\n")


@pytest.mark.parametrize("order", [(30e6, 200e6, 200e6), (200e6, 200e6, 30e6)])
def test_loop_post_takes_the_worst_code(tmp_path, capsys, order):
    freqs = log_sweep(1e3, 1e10)
    for code, p2 in zip((0, 512, 1023), order):
        write_loop(tmp_path / f"loop_code{code}.txt", freqs, two_pole(1e4, 1e4, p2, freqs))
    assert dacmeas.main(["loop", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst_code = 0 if order[0] == 30e6 else 1023
    assert float(printed["pm_at_code"]) == worst_code
    assert float(printed["pm_deg"]) == pytest.approx(exact_margin(1e4, 1e4, 30e6)[0], abs=0.5)
    assert float(printed["gbw_mhz"]) == pytest.approx(exact_margin(1e4, 1e4, order[0])[1] * 1e-6, rel=0.02)


def test_loop_post_fails_on_a_missing_code(tmp_path):
    freqs = log_sweep(1e3, 1e10)
    for code in (0, 512):
        write_loop(tmp_path / f"loop_code{code}.txt", freqs, two_pole(1e4, 1e4, 1e8, freqs))
    assert dacmeas.main(["loop", "--dir", str(tmp_path)]) == 1


def test_loop_post_fails_on_a_real_column_file(tmp_path):
    for code in (0, 512, 1023):
        shutil.copy(os.path.join(CASES, "loop_real_only.txt"), tmp_path / f"loop_code{code}.txt")
    assert dacmeas.main(["loop", "--dir", str(tmp_path)]) == 1


# NOISE POST

def write_noise(folder, freqs, density):
    path = os.path.join(str(folder), "noise_spectrum.txt")
    with open(path, "w") as handle:
        for f, value in zip(freqs, density):
            handle.write(f" {f:.12e}  {value:.12e}\n")
    return path


def printed_uv(capsys):
    values = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in values}["vrms_uv"]


def test_noise_post_integrates_inside_the_band_alone(tmp_path, capsys):
    # ten times the density just outside either band edge must not count
    freqs = [1e3, 9.99e3, 10e3, 100e3, 1e6, 5e6, 5.01e6, 1e8]
    density = [100e-9, 100e-9, 10e-9, 10e-9, 10e-9, 10e-9, 100e-9, 100e-9]
    write_noise(tmp_path, freqs, density)
    dacmeas.post_noise(str(tmp_path))
    assert printed_uv(capsys) == pytest.approx(10e-9 * math.sqrt(5e6 - 10e3) * 1e6, rel=1e-6)


@pytest.mark.parametrize("factor", [3.0, 0.25])
def test_noise_post_scales_with_the_density(tmp_path, capsys, factor):
    freqs = log_grid(1e3, 1e8)
    density = [math.sqrt(1e-12 / f + 4e-17) for f in freqs]
    os.makedirs(tmp_path / "one")
    write_noise(tmp_path / "one", freqs, density)
    dacmeas.post_noise(str(tmp_path / "one"))
    single = printed_uv(capsys)
    os.makedirs(tmp_path / "scaled")
    write_noise(tmp_path / "scaled", freqs, [factor * value for value in density])
    dacmeas.post_noise(str(tmp_path / "scaled"))
    assert printed_uv(capsys) == pytest.approx(factor * single, rel=2e-5)
    assert single == pytest.approx(math.sqrt(1e-12 * math.log(500) + 4e-17 * (5e6 - 10e3)) * 1e6, rel=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "1e3 1e-8\n1e4 abc\n",
    "1e3 1e-8 2e-8\n1e4 1e-8 2e-8\n",
    "1e3 1e-8\n1e4 nan\n",
])
def test_noise_post_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "noise_spectrum.txt").write_text(text)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.post_noise(str(tmp_path))
    assert dacmeas.main(["noise", "--dir", str(tmp_path)]) == 1


def test_noise_post_refuses_a_missing_file(tmp_path):
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.post_noise(str(tmp_path))


def test_noise_post_refuses_a_spectrum_short_of_the_band(tmp_path):
    write_noise(tmp_path, log_grid(1e3, 4e6), [10e-9] * len(log_grid(1e3, 4e6)))
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.post_noise(str(tmp_path))
