import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dacmeas  # noqa: E402
from test_dacmeas import exact_margin, log_sweep, two_pole, write_loop  # noqa: E402


@pytest.mark.parametrize("poles", [(30e6, 200e6), (200e6, 30e6)])
def test_servo_post_names_each_loop(tmp_path, capsys, poles):
    freqs = log_sweep(1, 1e10)
    for loop, p2 in zip(("tos", "tmsb"), poles):
        write_loop(tmp_path / f"servo_{loop}.txt", freqs, two_pole(1e4, 1e4, p2, freqs))
    assert dacmeas.main(["servo", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name, p2 in zip(("offset", "msb"), poles):
        pm, fc = exact_margin(1e4, 1e4, p2)
        assert float(printed[f"pm_{name}_deg"]) == pytest.approx(pm, abs=0.5)
        assert float(printed[f"fc_{name}_khz"]) == pytest.approx(fc * 1e-3, rel=0.02)


def test_servo_post_fails_on_a_missing_loop(tmp_path):
    freqs = log_sweep(1, 1e10)
    write_loop(tmp_path / "servo_tos.txt", freqs, two_pole(1e4, 1e4, 1e8, freqs))
    assert dacmeas.main(["servo", "--dir", str(tmp_path)]) == 1


def test_servo_post_fails_on_a_garbled_loop(tmp_path):
    freqs = log_sweep(1, 1e10)
    write_loop(tmp_path / "servo_tos.txt", freqs, two_pole(1e4, 1e4, 1e8, freqs))
    with open(tmp_path / "servo_tmsb.txt", "w") as out:
        out.write(" 1.0e+00 2.0e+03\n 1.0e+01 oops 3.0\n")
    assert dacmeas.main(["servo", "--dir", str(tmp_path)]) == 1
