import math
import os
import random
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dacmeas  # noqa: E402
import gen_vectors  # noqa: E402
import superpose  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = 15561.0          # rppd unit at tt
SWITCH = 7359.0         # one switch unit at 0.5 uA, tt
VCM = 1.65
VREF = 2.65
LSB = 1.0 / 1024
CARRIES = gen_vectors.carry_codes()


# TRANSISTOR-FREE LADDER
# A ladder with its own resistor values, switches that differ between the IOUT and
# DUMP sides, an amplifier of finite gain and offset, and route resistors to the
# VREF and VCMF pins. It is solved here by its own nodal analysis.

class Ladder:
    def __init__(self, mismatch=0.0, switch_spread=0.0, unit_switch=SWITCH, offset=0.0,
                 inverse_gain=0.0, dump_route=0.0, vref_route=0.0, feedback_shape=(0.0, 0.0),
                 feedback_switch_stretch=0.0, seed=1):
        draw = random.Random(seed)

        def unit():
            return UNIT * (1 + mismatch * draw.gauss(0, 1))

        def switch(nominal):
            return nominal * (1 + switch_spread * draw.gauss(0, 1))

        self.series = [unit() for _ in range(9)]              # XRS1..XRS9
        self.legs = [unit() + unit() for _ in range(10)]
        self.termination = unit() + unit()
        self.feedback = superpose.Feedback(unit(), *feedback_shape)
        self.feedback_switch = unit_switch / 128
        self.feedback_switch_stretch = feedback_switch_stretch       # per volt of its own drop
        self.on = [switch(superpose.switch_ohm(bit, unit_switch)) for bit in range(10)]
        self.off = [switch(superpose.switch_ohm(bit, unit_switch)) for bit in range(10)]
        self.termination_switch = switch(8 * unit_switch)
        self.offset = offset
        self.inverse_gain = inverse_gain
        self.dump_route = dump_route
        self.vref_route = vref_route

    def currents(self, code, vref, iout, dump):
        """Node voltages N0..N8 and the current of every leg and of the termination."""
        size = 9
        matrix = [[0.0] * size for _ in range(size)]
        rhs = [0.0] * size

        def connect(node, other, ohm, volts=None):
            matrix[node][node] += 1 / ohm
            if other is None:
                rhs[node] += volts / ohm
            else:
                matrix[node][other] -= 1 / ohm

        for node in range(1, size):
            connect(node, node - 1, self.series[node - 1])
            connect(node - 1, node, self.series[node - 1])
        connect(8, None, self.series[8], vref)
        for bit in range(9):
            on = code >> bit & 1
            ohm = self.legs[bit] + (self.on[bit] if on else self.off[bit])
            connect(bit, None, ohm, iout if on else dump)
        connect(0, None, self.termination + self.termination_switch, dump)

        # Gaussian elimination
        for column in range(size):
            for row in range(column + 1, size):
                factor = matrix[row][column] / matrix[column][column]
                for k in range(column, size):
                    matrix[row][k] -= factor * matrix[column][k]
                rhs[row] -= factor * rhs[column]
        volts = [0.0] * size
        for row in range(size - 1, -1, -1):
            volts[row] = (rhs[row] - sum(matrix[row][k] * volts[k] for k in range(row + 1, size))) \
                / matrix[row][row]

        tops = volts + [vref]
        legs = []
        for bit in range(10):
            on = code >> bit & 1
            ohm = self.legs[bit] + (self.on[bit] if on else self.off[bit])
            legs.append((tops[bit] - (iout if on else dump)) / ohm)
        termination = (volts[0] - dump) / (self.termination + self.termination_switch)
        return volts, legs, termination

    def point(self, code):
        """The operating point of one code and the voltages at the switch ends of its legs."""
        iout, dump, vref, out, sense = VCM, VCM, VREF, VCM, VCM
        for _ in range(40):
            volts, legs, termination = self.currents(code, vref, iout, dump)
            into_iout = sum(legs[bit] for bit in range(10) if code >> bit & 1)
            into_dump = sum(legs[bit] for bit in range(10) if not code >> bit & 1) + termination
            switch_drop = self.feedback_switch * into_iout
            sense = iout - switch_drop * (1 + self.feedback_switch_stretch * switch_drop)
            out = sense - self.feedback(sense - out) * into_iout
            iout = VCM + self.offset - self.inverse_gain * (out - VCM)
            dump = VCM + self.dump_route * into_dump
            vref = VREF - self.vref_route * (into_iout + into_dump)
        ends = []
        for bit in range(10):
            on = code >> bit & 1
            ends.append((iout if on else dump) + legs[bit] * (self.on[bit] if on else self.off[bit]))
        ends.append(dump + termination * self.termination_switch)
        return superpose.Point(code, out, iout, dump, vref, sense), ends

    def feedback_readback(self):
        """Drop and current of a lone unit shaped like Rf, as the bench reads it."""
        drops = [k / 16 for k in range(1, 17)]
        return drops, [drop / (UNIT * self.feedback(drop) / self.feedback.ohm) for drop in drops]

    def measure(self, codes):
        points, probes = [], {}
        for code in codes:
            point, ends = self.point(code)
            points.append(point)
            probes[code] = ends
        return points, probes


def rebuilt_from(points, probes, feedback=UNIT):
    legs = superpose.measured_legs(UNIT, points, probes)
    return superpose.rebuild(points, legs, feedback)


def without_sense(points):
    return [superpose.Point(point.code, point.out, point.iout, point.dump, point.vref) for point in points]


REALISTIC = dict(mismatch=0.0007, switch_spread=0.03, offset=0.2e-3, inverse_gain=1e-4,
                 dump_route=1.2, vref_route=10.5)


# LADDER NETWORK

def test_ideal_ladder_known_answers():
    def ru_g(code):
        return UNIT * superpose.ladder_conductance(code, UNIT)
    assert ru_g(1) == pytest.approx(0.3333, abs=1e-4)
    assert ru_g(512) == pytest.approx(0.5, abs=1e-9)
    assert ru_g(511) == pytest.approx(0.8314, abs=1e-4)
    assert ru_g(1023) == pytest.approx(1.3314, abs=1e-4)
    assert ru_g(0) == 0
    assert sum(ru_g(1 << bit) for bit in range(9)) == pytest.approx(3.0556, abs=1e-4)


def test_ideal_ladder_weights():
    legs = superpose.uniform_legs(UNIT)
    for bit in range(10):
        per_vref, _ = superpose.ladder_response(1 << bit, legs)
        assert UNIT * per_vref == pytest.approx((1 << bit) / 1024, rel=1e-9)


def test_switch_units_follow_the_ladder():
    assert superpose.switch_ohm(0, SWITCH) == 8 * SWITCH
    assert superpose.switch_ohm(1, SWITCH) == 4 * SWITCH
    assert superpose.switch_ohm(2, SWITCH) == 2 * SWITCH
    assert superpose.switch_ohm(3, SWITCH) == SWITCH
    assert superpose.switch_ohm(9, SWITCH) == SWITCH / 64
    legs = superpose.uniform_legs(UNIT, SWITCH)
    assert legs.termination == 2 * UNIT + 8 * SWITCH
    assert superpose.feedback_ohm(UNIT, SWITCH) == UNIT + SWITCH / 128


def one_bit_conductance(bit, unit, switch):
    """Series-parallel reduction of the ladder seen by one on leg."""
    legs = [2 * unit + superpose.switch_ohm(k, switch) for k in range(10)]
    termination = 2 * unit + 8 * switch

    def parallel(a, b):
        return a * b / (a + b)

    if bit == 9:
        return 1 / legs[9]
    up = unit                                   # N8 to VREF
    for k in range(8, bit, -1):
        up = unit + parallel(legs[k], up)
    down = termination
    for k in range(0, bit):
        down = unit + parallel(legs[k], down)
    return 1 / (legs[bit] + parallel(up, down))


@pytest.mark.parametrize("bit", range(10))
def test_one_bit_codes_with_switch_resistance(bit):
    expected = one_bit_conductance(bit, UNIT, SWITCH)
    assert superpose.ladder_conductance(1 << bit, UNIT, SWITCH) == pytest.approx(expected, rel=1e-9)


def test_bit0_eight_series_units():
    # 2 R_u + 8 r_s = 90.0 kohm in the leg, and the ladder seen from N0 is 26.5 kohm
    assert UNIT * superpose.ladder_conductance(1, UNIT, SWITCH) == pytest.approx(0.1335, abs=1e-4)
    assert UNIT * superpose.ladder_conductance(1, UNIT, 0.0) == pytest.approx(0.3333, abs=1e-4)


def test_ladder_model_against_own_solver():
    ladder = Ladder(switch_spread=0.05, seed=3)
    legs = superpose.Legs(UNIT, ladder.on, ladder.off, ladder.termination_switch)
    for code in (1, 8, 511, 512, 700, 1023):
        per_vref, per_iout = superpose.ladder_response(code, legs)
        _, currents, _ = ladder.currents(code, 1.0 + 0.3, 0.3 + 2e-3, 0.3)
        expected = sum(currents[bit] for bit in range(10) if code >> bit & 1)
        assert per_vref + 2e-3 * per_iout == pytest.approx(expected, rel=1e-9)


def test_code_outside_range_fails():
    legs = superpose.uniform_legs(UNIT)
    with pytest.raises(superpose.RebuildError):
        superpose.ladder_response(1024, legs)
    with pytest.raises(superpose.RebuildError):
        superpose.ladder_response(-1, legs)


def test_measured_legs_read_back_the_switches():
    ladder = Ladder(switch_spread=0.03, seed=5)
    points, probes = ladder.measure(CARRIES)
    legs = superpose.measured_legs(UNIT, points, probes)
    for bit in range(10):
        assert legs.on[bit] - 2 * UNIT == pytest.approx(ladder.on[bit], rel=2e-3)
        assert legs.off[bit] - 2 * UNIT == pytest.approx(ladder.off[bit], rel=2e-3)
    assert legs.termination - 2 * UNIT == pytest.approx(ladder.termination_switch, rel=2e-3)


# REBUILD

def test_plain_sum_misses_by_0456_lsb_and_rebuild_does_not():
    ladder = Ladder(unit_switch=0.0, offset=0.2e-3)
    points, probes = ladder.measure(CARRIES)
    by_code = {point.code: point for point in points}
    plain = by_code[0].out + sum(by_code[1 << bit].out - by_code[0].out for bit in range(9))
    true = by_code[511].out
    assert abs(plain - true) / LSB == pytest.approx(0.456, abs=0.002)
    rebuilt = superpose.rebuild(points, superpose.uniform_legs(UNIT), UNIT)
    assert abs(rebuilt[511] - true) / LSB < 1e-4


def test_rebuild_gives_every_code():
    ladder = Ladder(**REALISTIC)
    points, probes = ladder.measure(CARRIES)
    rebuilt = rebuilt_from(points, probes)
    truth = [ladder.point(code)[0].out for code in range(0, 1024, 7)]
    worst = max(abs(rebuilt[code] - value) for code, value in zip(range(0, 1024, 7), truth))
    assert worst / LSB < 0.002
    error, _ = superpose.superposition_error(points, rebuilt)
    assert error < 0.002


def test_switches_unlike_on_both_sides_need_the_probes():
    ladder = Ladder(**REALISTIC)
    points, _ = ladder.measure(CARRIES)
    uniform = superpose.rebuild(points, superpose.uniform_legs(UNIT, SWITCH), UNIT)
    error, _ = superpose.superposition_error(points, uniform)
    assert error > 0.01


def test_feedback_fit_recovers_its_shape():
    ladder = Ladder(feedback_shape=(30e-6, -12e-6))
    drops, currents = ladder.feedback_readback()
    feedback = superpose.fit_feedback(1e4, drops, currents)
    assert feedback.ohm == 1e4
    assert feedback.linear == pytest.approx(30e-6, abs=1e-9)
    assert feedback.square == pytest.approx(-12e-6, abs=1e-9)
    assert feedback(1.0) == pytest.approx(1e4 * (1 + 18e-6), rel=1e-9)


def test_feedback_fit_refuses_a_bad_readback():
    drops = [k / 16 for k in range(1, 17)]
    with pytest.raises(superpose.RebuildError, match="positive"):
        superpose.fit_feedback(1e4, drops, [-drop / UNIT for drop in drops])
    with pytest.raises(superpose.RebuildError, match="four"):
        superpose.fit_feedback(1e4, drops[:3], [drop / UNIT for drop in drops[:3]])


def test_feedback_that_moves_with_its_voltage_is_rebuilt():
    ladder = Ladder(feedback_shape=(20e-6, 10e-6), **REALISTIC)
    points, probes = ladder.measure(CARRIES)
    drops, currents = ladder.feedback_readback()
    feedback = superpose.fit_feedback(UNIT, drops, currents)
    rebuilt = rebuilt_from(points, probes, feedback=feedback)
    error, _ = superpose.superposition_error(points, rebuilt)
    assert error < 0.002
    constant = rebuilt_from(points, probes)
    error, code = superpose.superposition_error(points, constant)
    assert error > 0.02
    assert code > 900


def test_feedback_switch_drop_is_probed():
    ladder = Ladder(feedback_switch_stretch=1.0, **REALISTIC)
    points, probes = ladder.measure(CARRIES)
    error, _ = superpose.superposition_error(points, rebuilt_from(points, probes))
    assert error < 0.002
    blind = without_sense(points)
    rebuilt = rebuilt_from(blind, probes, feedback=superpose.feedback_ohm(UNIT, SWITCH))
    error, code = superpose.superposition_error(blind, rebuilt)
    assert error > 0.005
    assert code > 900


def test_rebuild_without_switch_resistance_is_caught():
    ladder = Ladder(mismatch=0.0007, offset=0.3e-3)
    points, _ = ladder.measure(CARRIES)
    rebuilt = superpose.rebuild(points, superpose.uniform_legs(UNIT), UNIT)
    error, _ = superpose.superposition_error(points, rebuilt)
    assert error > 0.05


def test_swapped_iout_and_dump_is_caught():
    ladder = Ladder(**REALISTIC)
    points, probes = ladder.measure(CARRIES)
    swapped = [superpose.Point(point.code, point.out, point.dump, point.iout, point.vref)
               for point in points]
    with pytest.raises(superpose.RebuildError, match="weight"):
        rebuilt_from(swapped, probes)


def test_output_with_wrong_sign_fails():
    points, probes = Ladder().measure(CARRIES)
    flipped = [superpose.Point(point.code, 2 * VCM - point.out, point.iout, point.dump, point.vref)
               for point in points]
    with pytest.raises(superpose.RebuildError, match="weight"):
        rebuilt_from(flipped, probes)


@pytest.mark.parametrize("first,second", [(0.3, -0.5), (-0.5, 0.3)])
def test_superposition_takes_the_worst_code(first, second):
    points, probes = Ladder(**REALISTIC).measure(CARRIES)
    rebuilt = rebuilt_from(points, probes)
    moved = []
    for point in points:
        shift = {511: first, 767: second}.get(point.code, 0.0) * LSB
        moved.append(superpose.Point(point.code, point.out + shift, point.iout, point.dump, point.vref))
    error, code = superpose.superposition_error(moved, rebuilt)
    assert error == pytest.approx(0.5, abs=0.01)
    assert code == (767 if second == -0.5 else 511)


def test_missing_one_bit_code_fails():
    codes = [code for code in CARRIES if code != 64]
    points, _ = Ladder().measure(codes)
    with pytest.raises(superpose.RebuildError, match="64"):
        superpose.rebuild(points, superpose.uniform_legs(UNIT, SWITCH), UNIT)


def test_missing_leg_probe_fails():
    points, probes = Ladder().measure(CARRIES)
    del probes[767]
    with pytest.raises(superpose.RebuildError, match="767"):
        superpose.measured_legs(UNIT, points, probes)


def test_duplicate_code_fails():
    points, _ = Ladder().measure(CARRIES + [511])
    with pytest.raises(superpose.RebuildError, match="twice"):
        superpose.rebuild(points, superpose.uniform_legs(UNIT, SWITCH), UNIT)


def test_nan_point_fails():
    with pytest.raises(superpose.RebuildError, match="number"):
        superpose.Point(3, math.nan, VCM, VCM, VREF)


def test_binary_levels():
    measured = {0: 0.0, 1: 1.0, 2: 2.0, 4: 4.0, 8: 8.0, 16: 16.0, 32: 40.0}
    levels = superpose.binary_levels(measured, 6)
    assert levels[31] == 31.0
    assert levels[32] == 40.0
    assert levels[63] == 71.0
    del measured[8]
    with pytest.raises(superpose.RebuildError, match="8"):
        superpose.binary_levels(measured, 6)


# LINEARITY POST

def write_rows(path, rows):
    with open(path, "w") as out:
        for row in rows:
            out.write(" 3.3000000000e+00 " + " ".join(f"{value:.10e}" for value in row) + "\n")


def point_row(point, vcm_pin=VCM):
    return [point.code, point.out, VCM, vcm_pin, point.iout, point.dump, point.vref, point.sense]


TOS_STEPS = [0.35e-3 * (1 << bit) for bit in range(6)]


def write_run(folder, ladder, tos_steps=TOS_STEPS, codes=CARRIES):
    points, probes = ladder.measure(codes)
    write_rows(folder / "lin_points.txt", [point_row(point) for point in points])
    write_rows(folder / "lin_legs.txt", [[point.code] + probes[point.code] for point in points])
    pretrim = superpose.Point(0, VCM + 3e-3, VCM + 3e-3, VCM, VREF)
    write_rows(folder / "lin_pretrim.txt", [point_row(pretrim)])
    write_rows(folder / "lin_units.txt", [[UNIT, SWITCH]])
    write_rows(folder / "lin_trims.txt", [[31, 9]])
    drops, currents = ladder.feedback_readback()
    write_rows(folder / "lin_feedback.txt", list(zip(drops, currents)))
    level = {0: -11e-3}
    for bit, step in enumerate(tos_steps):
        level[1 << bit] = level[0] + step
    level[63] = level[0] + sum(tos_steps)
    write_rows(folder / "lin_tos_points.txt", [[code, VCM + value, VCM] for code, value in level.items()])
    return points


def run_post(folder, capsys):
    status = dacmeas.main(["linearity", "--dir", str(folder)])
    printed = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in printed.splitlines())


def test_linearity_post_figures(tmp_path, capsys):
    ladder = Ladder(offset=0.2e-3, inverse_gain=1e-4, dump_route=1.2, feedback_shape=(20e-6, 10e-6))
    ladder.legs[9] *= 1 - 0.6e-3             # MSB leg short, midscale step near 1.3 LSB
    write_run(tmp_path, ladder)
    status, printed = run_post(tmp_path, capsys)
    assert status == 0
    truth = [ladder.point(code)[0].out for code in range(1024)]
    steps = dacmeas.dnl(truth)
    assert float(printed["dnl_lsb"]) == pytest.approx(max(abs(step) for step in steps), abs=0.002)
    assert float(printed["dnl_lsb"]) == pytest.approx(0.3, abs=0.06)
    assert float(printed["dnl_at_code"]) == 512
    levels = dacmeas.inl(truth)
    assert float(printed["inl_lsb"]) == pytest.approx(max(abs(level) for level in levels), abs=0.002)
    assert float(printed["zs_lsb"]) == pytest.approx(abs(truth[0] - VCM) / LSB, rel=1e-5)
    assert float(printed["zs_pretrim_lsb"]) == pytest.approx(3e-3 / LSB, rel=1e-6)
    assert float(printed["tos_step_lsb"]) == pytest.approx(0.35e-3 / LSB, rel=1e-6)
    assert float(printed["fs_v"]) == pytest.approx(VCM - truth[1023], rel=1e-6)
    assert 0.99 < float(printed["fs_v"]) < 1.01
    assert float(printed["superposition_lsb"]) < 0.002
    assert float(printed["tos_code"]) == 31
    assert float(printed["tmsb_code"]) == 9
    assert float(printed["ru_ohm"]) == UNIT
    assert float(printed["rf_ppm_at_1v"]) == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("low,high", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_offset_trim_takes_the_largest_step(tmp_path, capsys, low, high):
    # bit 4 and bit 5 move the carries 15 -> 16 and 31 -> 32 by unequal amounts
    steps = list(TOS_STEPS)
    steps[4] += low
    steps[5] += low + high
    write_run(tmp_path, Ladder(), steps)
    status, printed = run_post(tmp_path, capsys)
    assert status == 0
    expected = 0.35e-3 + max(low, high)
    assert float(printed["tos_step_lsb"]) == pytest.approx(expected / LSB, rel=1e-6)


def test_linearity_post_needs_every_file(tmp_path, capsys):
    write_run(tmp_path, Ladder())
    for name in ("lin_points.txt", "lin_legs.txt", "lin_pretrim.txt", "lin_units.txt",
                 "lin_trims.txt", "lin_tos_points.txt", "lin_feedback.txt"):
        moved = tmp_path / (name + ".away")
        os.rename(tmp_path / name, moved)
        status, _ = run_post(tmp_path, capsys)
        assert status == 1, name
        os.rename(moved, tmp_path / name)
    assert run_post(tmp_path, capsys)[0] == 0


def test_linearity_post_needs_every_carry_code(tmp_path, capsys):
    write_run(tmp_path, Ladder(), codes=[code for code in CARRIES if code != 768])
    status = dacmeas.main(["linearity", "--dir", str(tmp_path)])
    assert status == 1
    assert "768" in capsys.readouterr().err


def test_linearity_post_refuses_garbled_points(tmp_path, capsys):
    write_run(tmp_path, Ladder())
    shutil.copy(os.path.join(CASES, "lin_points_garbled.txt"), tmp_path / "lin_points.txt")
    assert dacmeas.main(["linearity", "--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
    shutil.copy(os.path.join(CASES, "lin_points_nan.txt"), tmp_path / "lin_points.txt")
    assert dacmeas.main(["linearity", "--dir", str(tmp_path)]) == 1
    assert "nan" in capsys.readouterr().err


def test_linearity_post_refuses_a_vcm_pin_off_its_source(tmp_path, capsys):
    points = write_run(tmp_path, Ladder())
    rows = [point_row(point, vcm_pin=VCM - (2e-3 if point.code == 255 else 0.0)) for point in points]
    write_rows(tmp_path / "lin_points.txt", rows)
    assert run_post(tmp_path, capsys)[0] == 1
