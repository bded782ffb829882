import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dacmeas  # noqa: E402
import gen_vectors  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = -0.977e-3
PERIOD = gen_vectors.PERIOD


def convert_wave(delay=0.0, glitches=None):
    """Breakpoints of a convert waveform: each code steps delay after its clock edge,
    and glitches maps (old, new) to a triangle area in V*s, 4 ns wide, from 3 ns."""
    glitches = glitches or {}
    sequence = gen_vectors.SEQUENCES["convert"]()
    times, volts = [0.0], [0.0]
    for index in range(1, len(sequence)):
        old, new = sequence[index - 1], sequence[index]
        t_edge = PERIOD * (index + 1)
        times += [t_edge + delay, t_edge + delay + 1e-12]
        volts += [old * LSB, new * LSB]
        area = glitches.get((old, new))
        if area is not None:
            times += [t_edge + 3e-9, t_edge + 5e-9, t_edge + 7e-9]
            volts += [new * LSB, new * LSB + area / 2e-9, new * LSB]
    times.append(PERIOD * (len(sequence) + 2))
    volts.append(sequence[-1] * LSB)
    return times, volts


def run_post(tmp_path, times, volts, capsys):
    with open(tmp_path / "convert_wave.txt", "w") as out:
        for t, v in zip(times, volts):
            out.write(f" {t:.12e}  {v:.12e}\n")
    assert dacmeas.main(["convert", "--dir", str(tmp_path)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# AREA

def test_rectangle_area():
    times = [0.0, 10e-9, 10e-9 + 1e-15, 15e-9, 15e-9 + 1e-15, 40e-9]
    volts = [0.2, 0.2, 0.21, 0.21, 0.2, 0.2]
    assert dacmeas.net_area(times, volts, 0.0, 30e-9, 0.2) == pytest.approx(50e-12, rel=1e-4)


def test_triangle_area_and_sign():
    times = [0.0, 2e-9, 4e-9, 6e-9, 20e-9]
    up = [0.0, 0.0, 0.02, 0.0, 0.0]
    down = [-v for v in up]
    assert dacmeas.net_area(times, up, 0.0, 20e-9, 0.0) == pytest.approx(40e-12, rel=1e-6)
    assert dacmeas.net_area(times, down, 0.0, 20e-9, 0.0) == pytest.approx(-40e-12, rel=1e-6)


def test_area_window_cuts_between_points():
    times = [0.0, 10e-9]
    volts = [0.0, 0.01]
    # ramp from 2 ns to 6 ns: mean 4 mV over 4 ns
    assert dacmeas.net_area(times, volts, 2e-9, 6e-9, 0.0) == pytest.approx(16e-12, rel=1e-6)


def test_area_window_outside_wave_fails():
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.net_area([0.0, 10e-9], [0.0, 0.0], 5e-9, 20e-9, 0.0)


# CARRY GLITCH IN THE CONVERT POST

def test_sequence_takes_every_carry_both_ways():
    sequence = gen_vectors.SEQUENCES["convert"]()
    pairs = {(old, new) for old, new in zip(sequence, sequence[1:])}
    for below in (1, 3, 7, 15, 31, 63, 127, 255, 511, 1021, 767, 191):
        assert (below, below + 1) in pairs and (below + 1, below) in pairs
    assert sequence[2:5] == [0, 1023, 1]


def test_carry_needs_more_than_one_bit():
    assert gen_vectors.is_carry(511, 512)
    assert gen_vectors.is_carry(512, 511)
    assert not gen_vectors.is_carry(512, 513)
    assert not gen_vectors.is_carry(0, 1023)
    assert not gen_vectors.is_carry(510, 512)


def test_settled_steps_have_no_glitch(tmp_path, capsys):
    printed = run_post(tmp_path, *convert_wave(), capsys)
    assert printed["glitch_pvs"] == pytest.approx(0.0, abs=1e-3)
    assert printed["err_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_late_step_counts_one_lsb_per_delay(tmp_path, capsys):
    printed = run_post(tmp_path, *convert_wave(delay=2e-9), capsys)
    # 0.977 mV held 2 ns too long at every carry
    assert printed["glitch_pvs"] == pytest.approx(1.954, rel=1e-3)
    carry_up = printed["glitch_from_code"] < printed["glitch_at_code"]
    # code up moves OUT down, so a late step leaves OUT above its final level
    assert (printed["glitch_signed_pvs"] > 0) == carry_up


def test_glitch_toward_vcm_is_positive(tmp_path, capsys):
    printed = run_post(tmp_path, *convert_wave(glitches={(511, 512): 640e-12}), capsys)
    assert printed["glitch_pvs"] == pytest.approx(640.0, rel=1e-3)
    assert printed["glitch_signed_pvs"] == pytest.approx(640.0, rel=1e-3)
    assert (printed["glitch_from_code"], printed["glitch_at_code"]) == (511, 512)


def test_negative_glitch_keeps_its_sign(tmp_path, capsys):
    printed = run_post(tmp_path, *convert_wave(glitches={(128, 127): -90e-12}), capsys)
    assert printed["glitch_pvs"] == pytest.approx(90.0, rel=1e-3)
    assert printed["glitch_signed_pvs"] == pytest.approx(-90.0, rel=1e-3)
    assert (printed["glitch_from_code"], printed["glitch_at_code"]) == (128, 127)


@pytest.mark.parametrize("first, second", [(60e-12, -30e-12), (30e-12, -60e-12)])
def test_worst_of_two_glitches_in_both_orders(tmp_path, capsys, first, second):
    glitches = {(511, 512): first, (512, 511): second}
    printed = run_post(tmp_path, *convert_wave(glitches=glitches), capsys)
    expected = (511, 512) if abs(first) > abs(second) else (512, 511)
    assert printed["glitch_pvs"] == pytest.approx(60.0, rel=1e-3)
    assert (printed["glitch_from_code"], printed["glitch_at_code"]) == expected


def test_glitch_after_a_plain_step_is_not_a_carry(tmp_path, capsys):
    glitches = {(0, 1023): 500e-12, (255, 256): 20e-12}
    printed = run_post(tmp_path, *convert_wave(glitches=glitches), capsys)
    assert printed["glitch_pvs"] == pytest.approx(20.0, rel=1e-3)
    assert printed["glitch_at_code"] == 256


def test_no_carry_in_the_codes_fails():
    times = [0.0, 1e-6]
    volts = [0.0, 0.0]
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.carry_glitches(times, volts, [0, 1023, 0], [0.0, 1e-7, 2e-7], [9.9e-8, 1.99e-7, 2.99e-7])


def test_missing_and_garbled_wave_fail(tmp_path):
    assert dacmeas.main(["convert", "--dir", str(tmp_path)]) == 1
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    with open(os.path.join(CASES, "glitch_garbled_wave.txt")) as source:
        (garbled / "convert_wave.txt").write_text(source.read())
    assert dacmeas.main(["convert", "--dir", str(garbled)]) == 1


def test_wave_that_stops_early_fails(tmp_path):
    times, volts = convert_wave()
    stop = PERIOD * 40
    kept = [(t, v) for t, v in zip(times, volts) if t < stop]
    with open(tmp_path / "convert_wave.txt", "w") as out:
        for t, v in kept:
            out.write(f" {t:.12e}  {v:.12e}\n")
    assert dacmeas.main(["convert", "--dir", str(tmp_path)]) == 1
