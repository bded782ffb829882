import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trim_bench  # noqa: E402

VCM = 1.65
LSB = 1.0 / 1024
ADC_LSB = 10e-6


# SYNTHETIC MODEL
# OUT(0) - VCM moves by 0.35 LSB per TOS code and is nulled at TOS 20. The
# carry DNL moves by 0.19 LSB per TMSB code and is nulled at TMSB 5.

def settled(tos, tmsb):
    zero = VCM + (tos - 20) * 0.35 * LSB
    dnl = (tmsb - 5) * 0.19
    below = zero - 511 * LSB
    return [zero, below, below - (1 + dnl) * LSB, zero - 1023 * LSB]


def make_result(tos, tmsb, grid=None, finished=1, unknown=0):
    return {
        "finished": finished, "unknown_cycles": unknown, "vcm": VCM, "adc_lsb_v": ADC_LSB,
        "tos": tos, "tmsb": tmsb,
        "grid": grid or {(t, m): settled(t, m) for t in range(64) for m in range(16)},
    }


def write_result(path, result, drop=None, extra=None):
    lines = ["# test file"]
    for key in ("finished", "unknown_cycles", "adc_lsb_v", "vcm", "tos", "tmsb"):
        if key != drop:
            lines.append(f"{key} {result[key]}")
    for (t, m), volts in sorted(result["grid"].items()):
        lines.append(f"point {t} {m} " + " ".join(f"{v:.15e}" for v in volts))
    if extra:
        lines.append(extra)
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_figures_of_the_synthetic_model():
    assert trim_bench.zero_error(settled(20, 5), VCM) == pytest.approx(0, abs=1e-12)
    assert trim_bench.zero_error(settled(22, 5), VCM) == pytest.approx(0.7 * LSB, rel=1e-9)
    # a carry step 0.38 LSB short of nominal (the sign would be wrong if swapped)
    assert trim_bench.carry_dnl(settled(20, 3)) == pytest.approx(-0.38, abs=1e-3)
    assert trim_bench.carry_dnl(settled(20, 7)) == pytest.approx(0.38, abs=1e-3)


def test_tolerances_follow_the_adc_lsb():
    zero, carry = trim_bench.tolerances(ADC_LSB, settled(20, 5))
    assert zero == pytest.approx(ADC_LSB)
    assert carry == pytest.approx(2 * ADC_LSB / LSB, rel=1e-6)
    zero, carry = trim_bench.tolerances(2 * ADC_LSB, settled(20, 5))
    assert carry == pytest.approx(4 * ADC_LSB / LSB, rel=1e-6)


def test_best_codes_pass():
    reasons, figures = trim_bench.evaluate(make_result(20, 5))
    assert reasons == []
    assert (figures["best_tos"], figures["best_tmsb"]) == (20, 5)


@pytest.mark.parametrize("tos", [19, 21])
def test_offset_one_code_off_fails(tos):
    reasons, _ = trim_bench.evaluate(make_result(tos, 5))
    assert len(reasons) == 1 and "zero error" in reasons[0]


@pytest.mark.parametrize("tmsb", [4, 6])
def test_msb_one_code_off_fails(tmsb):
    reasons, _ = trim_bench.evaluate(make_result(20, tmsb))
    assert len(reasons) == 1 and "carry DNL" in reasons[0]


def test_equal_figure_tie_passes():
    # nulled halfway between TOS 20 and 21, so both are equally good
    grid = {(t, m): [v + (0.175 * LSB if k == 0 else 0) for k, v in enumerate(settled(t, m))]
            for t in range(64) for m in range(16)}
    grid = {key: [volts[0] - 0.35 * LSB] + volts[1:] for key, volts in grid.items()}
    for tos in (20, 21):
        reasons, figures = trim_bench.evaluate(make_result(tos, 5, grid=grid))
        assert reasons == [], tos
        assert figures["zero_uv"] == pytest.approx(0.175 * LSB * 1e6, rel=1e-6)


def test_within_tolerance_passes_and_beyond_fails():
    # best TOS 20 off by 0.5 ADC LSB, TOS 21 worse by 0.9 and by 1.1 ADC LSB
    for excess, fails in ((0.9, False), (1.1, True)):
        grid = {}
        for t in range(64):
            for m in range(16):
                volts = settled(20, m)
                offset = {20: 0.5 * ADC_LSB, 21: -(0.5 + excess) * ADC_LSB}.get(t, 0.2)
                grid[(t, m)] = [volts[0] + offset] + volts[1:]
        reasons, _ = trim_bench.evaluate(make_result(21, 5, grid=grid))
        assert bool(reasons) == fails, excess


def test_unknown_and_unfinished_runs_fail():
    assert trim_bench.evaluate(make_result(20, 5, unknown=3))[0]
    assert trim_bench.evaluate(make_result(20, 5, finished=0))[0]
    assert trim_bench.evaluate(make_result(None, 5))[0]


# RESULT FILES

def test_result_file_round_trip(tmp_path):
    path = tmp_path / "trim_result.txt"
    write_result(path, make_result(20, 5))
    result = trim_bench.read_result(str(path))
    assert (result["tos"], result["tmsb"]) == (20, 5)
    assert trim_bench.evaluate(result)[0] == []


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(trim_bench.ResultError):
        trim_bench.read_result(str(tmp_path / "none.txt"))


def test_unknown_codes_read_as_failures(tmp_path):
    path = tmp_path / "trim_result.txt"
    write_result(path, dict(make_result(20, 5), tos="x", tmsb="x"))
    assert trim_bench.evaluate(trim_bench.read_result(str(path)))[0]


@pytest.mark.parametrize("damage", ["drop_key", "short_grid", "no_end", "garbled", "nan"])
def test_garbled_result_file_fails(tmp_path, damage):
    path = tmp_path / "trim_result.txt"
    result = make_result(20, 5)
    if damage == "drop_key":
        write_result(path, result, drop="tmsb")
    elif damage == "short_grid":
        del result["grid"][(63, 15)]
        write_result(path, result)
    elif damage == "garbled":
        write_result(path, result, extra="point 3 4 1.6 1.1 zz 0.6")
    elif damage == "nan":
        write_result(path, result, extra="point 3 4 nan 1.1 1.0 0.6")
    else:
        write_result(path, result)
        path.write_text(path.read_text().replace("end\n", ""))
    with pytest.raises(trim_bench.ResultError):
        trim_bench.read_result(str(path))


def test_reset_result(tmp_path):
    path = tmp_path / "trim_reset_result.txt"
    path.write_text("tos 32\ntmsb 8\nunknown_cycles 0\nfailures 0\nend\n")
    assert trim_bench.read_reset_result(str(path)) == []
    path.write_text("fail first run: DONE not raised\nfailures 1\nend\n")
    assert trim_bench.read_reset_result(str(path)) == ["first run: DONE not raised"]
    # a count that disagrees with the failure lines, and a run that stopped early
    path.write_text("fail first run: DONE not raised\nfailures 0\nend\n")
    with pytest.raises(trim_bench.ResultError):
        trim_bench.read_reset_result(str(path))
    path.write_text("fail power-up reset: outputs unknown\n")
    with pytest.raises(trim_bench.ResultError):
        trim_bench.read_reset_result(str(path))
    with pytest.raises(trim_bench.ResultError):
        trim_bench.read_reset_result(str(tmp_path / "none.txt"))


# PARAMETER SETS

def test_sets_reach_past_both_ends_of_both_trims():
    ideal = trim_bench.read_parameters(trim_bench.IDEAL)
    sets = dict(trim_bench.make_sets(ideal))
    span = ideal["tos_v_63"] - ideal["tos_v_0"]
    offsets = [values["offset_v"] for values in sets.values()]
    assert min(offsets) < -span and max(offsets) > 0
    msb_errors = [values["weight_9"] - ideal["weight_9"] for values in sets.values()]
    assert min(msb_errors) < ideal["tmsb_v_8"] - ideal["tmsb_v_15"]
    assert max(msb_errors) > ideal["tmsb_v_8"] - ideal["tmsb_v_0"]
    assert len({values["a0"] for values in sets.values()}) > 10
    # fixed seeds: the same sets every time
    assert trim_bench.make_sets(ideal) == trim_bench.make_sets(ideal)
