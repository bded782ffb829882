import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spectrum  # noqa: E402

RATE = 80e6              # eight samples a clock period at 10 MS/s
SAMPLES = 8192           # 9.765625 kHz bins, 5 MHz is bin 512
RESOLUTION = RATE / SAMPLES
CARRIER = 103            # 1.006 MHz


def tone(spurs=(), samples=SAMPLES, amplitude=0.5, offset=1.15):
    """Coherent carrier with spurs given as (bin, dBc), each at its own phase."""
    volts = []
    for n in range(samples):
        value = offset + amplitude * math.sin(2 * math.pi * CARRIER * n / samples)
        for number, (index, dbc) in enumerate(spurs):
            level = amplitude * 10 ** (-dbc / 20)
            value += level * math.cos(2 * math.pi * index * n / samples + 0.3 * number)
        volts.append(value)
    return volts


def write_tone(path, volts, rate=RATE, start=3.25e-6):
    with open(path, "w") as out:
        for n, volt in enumerate(volts):
            out.write(f"{start + n / rate:.12e} {volt:.12e}\n")
    return str(path)


# KNOWN SPUR

def test_third_harmonic_at_minus_70():
    value, carrier, spur = spectrum.sfdr(tone([(3 * CARRIER, 70.0)]), RATE)
    assert value == pytest.approx(70.0, abs=0.1)
    assert carrier == pytest.approx(CARRIER * RESOLUTION)
    assert spur == pytest.approx(3 * CARRIER * RESOLUTION)


def test_carrier_amplitude_cancels():
    value, _, _ = spectrum.sfdr(tone([(3 * CARRIER, 70.0)], amplitude=0.05), RATE)
    assert value == pytest.approx(70.0, abs=0.1)


def test_dc_is_not_a_spur():
    value, _, _ = spectrum.sfdr(tone([(5, 80.0)], offset=2.0), RATE)
    assert value == pytest.approx(80.0, abs=0.1)


def test_tone_file_through_main(tmp_path, capsys):
    path = write_tone(tmp_path / "tone.txt", tone([(2 * CARRIER, 66.0)]))
    assert spectrum.main([path]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_dbc"]) == pytest.approx(66.0, abs=0.1)
    assert float(printed["spur_mhz"]) == pytest.approx(2 * CARRIER * RESOLUTION * 1e-6)


# BAND EDGES

def test_spur_at_band_edge_is_found():
    assert 512 * RESOLUTION == pytest.approx(5e6)
    value, _, spur = spectrum.sfdr(tone([(512, 60.0), (200, 90.0)]), RATE)
    assert value == pytest.approx(60.0, abs=0.1)
    assert spur == pytest.approx(5e6)


def test_spur_just_inside_band_is_found():
    value, _, spur = spectrum.sfdr(tone([(511, 60.0), (200, 90.0)]), RATE)
    assert value == pytest.approx(60.0, abs=0.1)
    assert spur == pytest.approx(511 * RESOLUTION)


def test_spur_just_above_band_is_not_found():
    value, _, spur = spectrum.sfdr(tone([(513, 60.0), (200, 90.0)]), RATE)
    assert value == pytest.approx(90.0, abs=0.1)
    assert spur == pytest.approx(200 * RESOLUTION)


def test_spur_in_lowest_bin_is_found():
    value, _, spur = spectrum.sfdr(tone([(1, 65.0), (200, 90.0)]), RATE)
    assert value == pytest.approx(65.0, abs=0.1)
    assert spur == pytest.approx(RESOLUTION)


# LARGEST SPUR

def test_larger_spur_wins_when_it_comes_first():
    value, _, spur = spectrum.sfdr(tone([(150, 72.0), (300, 75.0)]), RATE)
    assert value == pytest.approx(72.0, abs=0.1)
    assert spur == pytest.approx(150 * RESOLUTION)


def test_larger_spur_wins_when_it_comes_last():
    value, _, spur = spectrum.sfdr(tone([(150, 75.0), (300, 72.0)]), RATE)
    assert value == pytest.approx(72.0, abs=0.1)
    assert spur == pytest.approx(300 * RESOLUTION)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_sfdr(str(tmp_path / "absent.txt"))
    assert spectrum.main([str(tmp_path / "absent.txt")]) != 0


def test_garbled_file_fails(tmp_path):
    path = write_tone(tmp_path / "tone.txt", tone())
    with open(path) as handle:
        lines = handle.readlines()
    lines[100] = "3.26e-06 0.81x\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_sfdr(path)
    assert spectrum.main([path]) != 0


def test_missing_column_fails(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("".join(f"{n * 1.25e-8:.9e}\n" for n in range(SAMPLES)))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_sfdr(str(path))


def test_too_few_samples_fail(tmp_path):
    path = write_tone(tmp_path / "tone.txt", tone(samples=32))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_sfdr(path)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr(tone(samples=32), RATE)


def test_gap_in_record_fails(tmp_path):
    path = write_tone(tmp_path / "tone.txt", tone())
    with open(path) as handle:
        lines = handle.readlines()
    del lines[4000]
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_sfdr(path)


def test_flat_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr([1.0] * SAMPLES, RATE)


# PERIOD MEANS

def test_period_means_of_a_ramp_are_its_midpoints():
    times = [n * 1e-9 for n in range(1001)]
    volts = [2.0 * t / 1e-6 for t in times]
    means = spectrum.period_means(times, volts, 0.05e-6, 0.1e-6, 9)
    assert means == pytest.approx([2.0 * (0.1 * n + 0.1) for n in range(9)], rel=1e-12)


def test_glitch_area_lands_in_its_own_period():
    # a triangle of 50 pV s off a level of 0.3 V, its peak between two points of
    # the grid, and a window edge inside its flank
    area, period = 50e-12, 100e-9
    times = [0.0, 130e-9, 132.3e-9, 134e-9, 400e-9]
    volts = [0.3, 0.3, 0.3 + area / 2e-9, 0.3, 0.3]
    means = spectrum.period_means(times, volts, 21e-9, period, 3)
    assert means[0] == pytest.approx(0.3, abs=1e-15)
    assert means[1] == pytest.approx(0.3 + area / period, rel=1e-9)
    assert means[2] == pytest.approx(0.3, abs=1e-15)
    split = spectrum.period_means(times, volts, 32.3e-9, period, 2)
    assert split[0] - 0.3 == pytest.approx(2.3 / 4 * area / period, rel=1e-9)
    assert split[1] - 0.3 == pytest.approx(1.7 / 4 * area / period, rel=1e-9)


@pytest.mark.parametrize("times, start, count", [
    ([0.0, 1e-7, 2e-7], -1e-9, 1),
    ([0.0, 1e-7, 2e-7], 0.0, 3),
    ([0.0, 2e-7, 1e-7], 0.0, 1),
])
def test_period_means_refuse_a_bad_window(times, start, count):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.period_means(times, [0.0] * len(times), start, 1e-7, count)


# TRANSISTOR TONE FILE

def test_transistor_tone_missing_and_garbled_fail(tmp_path, capsys):
    assert spectrum.main(["--transistor-tone", "--dir", str(tmp_path)]) == 1
    (tmp_path / "tone_wave.txt").write_text("0 0.1\n1e-9 abc\n")
    assert spectrum.main(["--transistor-tone", "--dir", str(tmp_path)]) == 1
    (tmp_path / "tone_wave.txt").write_text("0 0.1\n1e-6 0.1\n")
    assert spectrum.main(["--transistor-tone", "--dir", str(tmp_path)]) == 1
    assert "outside the waveform" in capsys.readouterr().err


def test_transistor_tone_means_follow_the_codes(tmp_path, capsys):
    import gen_vectors
    sequence = gen_vectors.SEQUENCES["tone"]()
    period = gen_vectors.PERIOD
    lines = []
    for index, code in enumerate(sequence + [sequence[-1]]):
        start = period * (index + 1)
        volts = -code / 1024
        lines += [f"{start + 1e-12:.12e} {volts:.9e}", f"{start + period:.12e} {volts:.9e}"]
    (tmp_path / "tone_wave.txt").write_text("0 0\n" + "\n".join(lines) + "\n")
    assert spectrum.main(["--transistor-tone", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "carrier_bin = 51" in printed
    times, means, codes = spectrum.read_record(str(tmp_path / "tone_means.txt"))
    assert codes == sequence[gen_vectors.TONE_WARM_UP:]
    assert means == pytest.approx([-code / 1024 for code in codes], abs=2e-5)
    assert times[0] == pytest.approx(period * (gen_vectors.TONE_WARM_UP + 1))


def test_spur_list_in_both_orders():
    for spurs in ([(150, 72.0), (300, 75.0)], [(300, 75.0), (150, 72.0)]):
        carrier, largest = spectrum.spurs(tone(spurs), count=2, rate=RATE)
        assert carrier == CARRIER
        assert [index for index, _ in largest] == [150, 300]
        assert largest[0][1] == pytest.approx(-72.0, abs=0.05)
        assert largest[1][1] == pytest.approx(-75.0, abs=0.05)
