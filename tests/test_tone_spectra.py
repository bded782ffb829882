import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import tone_spectra  # noqa: E402

SAMPLES, CARRIER = 512, 51


def record(spurs):
    """Coherent carrier of 0.5 V with spurs given as (bin, dBc)."""
    return [0.5 * math.sin(2 * math.pi * CARRIER * n / SAMPLES)
            + sum(0.5 * 10 ** (-dbc / 20) * math.cos(2 * math.pi * index * n / SAMPLES + 0.4)
                  for index, dbc in spurs)
            for n in range(SAMPLES)]


def test_spurs_within_two_db_agree():
    result = tone_spectra.compare(record([(102, 60.0), (153, 70.0)]), record([(102, 61.5), (153, 66.0)]))
    assert result["misses"] == []
    assert result["transistors"]["sfdr"] == pytest.approx(60.0, abs=0.05)
    assert result["model"]["sfdr"] == pytest.approx(61.5, abs=0.05)
    assert result["transistors"]["spurs"][0][0] == 102


@pytest.mark.parametrize("left, right", [
    ([(102, 60.0), (153, 70.0)], [(102, 63.0), (153, 70.0)]),
    ([(102, 63.0), (153, 70.0)], [(102, 60.0), (153, 70.0)]),
])
def test_a_three_db_miss_is_reported_in_both_orders(left, right):
    result = tone_spectra.compare(record(left), record(right))
    assert len(result["misses"]) == 2
    assert "bin 102" in result["misses"][0]


def test_a_spur_in_another_bin_is_a_miss():
    result = tone_spectra.compare(record([(102, 60.0)]), record([(153, 60.0), (102, 75.0)]))
    assert len(result["misses"]) == 2
    assert result["model"]["largest_in_other"][0] == 153


def test_records_of_other_lengths_fail():
    with pytest.raises(tone_spectra.CompareError):
        tone_spectra.compare(record([(102, 60.0)]), record([(102, 60.0)])[:256])


def test_missing_tone_run_fails(tmp_path, capsys):
    params = os.path.join(os.path.dirname(__file__), "cases", "model_params_ideal.txt")
    assert tone_spectra.main(["--corner", "tt", str(tmp_path), params, "--out", str(tmp_path / "out")]) == 1
    assert "no such file" in capsys.readouterr().err
