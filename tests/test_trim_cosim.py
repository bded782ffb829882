import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = [os.path.join(ROOT, "model", name)
           for name in ("trim_procedure.sv", "sar_tester_adc.sv", "trim_cosim.sv", "trim_cosim_tb.sv")]
LSB = 1.0 / 1024
STEP = 10e-6                     # bench DAC of tb/trim_transistors.sp
TOS_STEP, TMSB_STEP = -0.34e-3, -0.19e-3


def output_v(code, tos, tmsb, offset, msb):
    """The behavioural macro of model/trim_cosim_tb.sv."""
    v = offset + TOS_STEP * tos - code * LSB
    if code >= 512:
        v -= msb + TMSB_STEP * tmsb
    return v


def reading(v):
    return round(v / STEP)


def expected_trims(offset, msb):
    """Exhaustive best of both searches on the readings a 10 uV ADC gives."""
    tos = min(range(64), key=lambda code: (abs(reading(output_v(0, code, 8, offset, msb))), code))

    def figure(tmsb):
        zero = reading(output_v(0, tos, tmsb, offset, msb))
        full = zero - reading(output_v(1023, tos, tmsb, offset, msb))
        carry = reading(output_v(511, tos, tmsb, offset, msb)) - reading(output_v(512, tos, tmsb, offset, msb))
        return abs(carry * 1023 - full) / full

    return tos, min(range(16), key=lambda code: (figure(code), code))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("cosim")
    program = str(folder / "trim_cosim_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "trim_cosim_tb", "-o", program] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return program


def run(program, offset, msb):
    result = subprocess.run(["vvp", "-n", program, f"+offset={offset}", f"+msb={msb}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "never finished" not in result.stdout, result.stdout[-500:]
    return [line.split() for line in result.stdout.splitlines()]


CASES = [(1.23456e-3, 0.9137e-3), (8.9011e-3, -0.6513e-3)]


@pytest.mark.parametrize("offset, msb", CASES)
def test_sar_readings_are_the_nearest_step(compiled, offset, msb):
    readings = [line for line in run(compiled, offset, msb) if line[0] == "reading"]
    assert len(readings) > 10
    for _, code, volts, value in readings:
        assert int(value) == reading(float(volts)), (code, volts)


def test_sar_reads_both_signs_and_full_scale(compiled):
    readings = [(int(line[1]), int(line[3])) for line in run(compiled, *CASES[0]) if line[0] == "reading"]
    assert readings[0] == (0, 123)
    assert min(value for code, value in readings if code == 1023) < -99000


@pytest.mark.parametrize("offset, msb", CASES)
def test_macro_clock_rises_once_for_every_move(compiled, offset, msb):
    lines = run(compiled, offset, msb)
    moves = [line for line in lines if line[0] == "move"]
    strobes = [line for line in lines if line[0] == "strobe"]
    # the first edge loads the code that reset put on D
    assert len(strobes) == len(moves) + 1
    for line in strobes[1:]:
        assert float(line[1]) == pytest.approx(5.0)
    releases = [line for line in lines if line[0] == "release"][-len(moves):]
    assert all(float(line[1]) == pytest.approx(8.0) for line in releases)
    order = [line[0] for line in lines if line[0] in ("move", "strobe")]
    assert all(first == "move" and second == "strobe" for first, second in zip(order[1::2], order[2::2]))


@pytest.mark.parametrize("offset, msb", CASES)
def test_trims_are_the_exhaustive_best(compiled, offset, msb):
    final = [line for line in run(compiled, offset, msb) if line[0] == "trims"]
    assert [(int(final[0][1]), int(final[0][2]))] == [expected_trims(offset, msb)]
