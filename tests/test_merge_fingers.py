import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def merged(tmp_path, name="fingers_switch.spice"):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, name), "--out", str(out)]) == 0
    return out.read_text().splitlines()


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5].startswith("sg13"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def test_parallel_fingers_become_one_device(tmp_path):
    found = devices(merged(tmp_path))
    nodes, params = found["X0"]
    assert sorted((nodes[0], nodes[2])) == ["IOUT", "S"]
    assert int(params["m"]) == 3
    assert float(params["w"]) == pytest.approx(0.45e-6)
    assert float(params["l"]) == pytest.approx(0.45e-6)


def test_junction_areas_follow_their_node_whatever_the_orientation(tmp_path):
    nodes, params = devices(merged(tmp_path))["X0"]
    area = {nodes[0]: float(params["ad"]), nodes[2]: float(params["as"])}
    # X1 is drawn the other way round and has the large area on IOUT; values are per copy
    assert area["IOUT"] == pytest.approx((85e-15 * 2 + 0.153e-12) / 3)
    assert area["S"] == pytest.approx(85e-15)


def test_series_units_and_other_widths_stay_apart(tmp_path):
    found = devices(merged(tmp_path))
    assert set(found) == {"X0", "X3", "X4", "X5", "X6"}
    assert int(found["X6"][1]["m"]) == 1
    assert float(found["X6"][1]["w"]) == pytest.approx(0.9e-6)


def test_other_lines_are_kept(tmp_path):
    lines = merged(tmp_path)
    assert "X7 net_1 S VSS rppd l=0.18m w=3u" in lines
    assert "Cw0 IOUT GI 5.8e-15" in lines
    assert lines[-1] == ".ends leg"


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "o")]) == 1


def test_netlist_without_subckt_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 a b c d sg13_hv_nmos w=1u l=1u\n")
    assert merge_fingers.main([str(bad), "--out", str(tmp_path / "o")]) == 1


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt a x y\nX0 x g y 0 sg13_hv_nmos w=zero l=1u\n.ends\n")
    assert merge_fingers.main([str(bad), "--out", str(tmp_path / "o")]) == 1


def test_device_with_m_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt a x y\nX0 x g y 0 sg13_hv_nmos w=1u l=1u m=2\n.ends\n")
    assert merge_fingers.main([str(bad), "--out", str(tmp_path / "o")]) == 1
