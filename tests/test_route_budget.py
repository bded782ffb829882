import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import route_budget  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# GEOMETRY
def test_wire_of_known_geometry():
    assert route_budget.element_ohm("wire", "Metal2", 2.0, 100.0, 1) == pytest.approx(4.4)
    assert route_budget.element_ohm("wire", "Metal2", 2.0, 100.0, 2) == pytest.approx(2.2)


def test_parallel_layers_conduct_together():
    expected = 1.0 / (1.0 / 0.110 + 1.0 / 0.088) * 10.0 / 1.0
    assert route_budget.element_ohm("wire", "Metal1|Metal2", 1.0, 10.0, 1) == pytest.approx(expected)


def test_via_array_counts_one_cut_less_each_way():
    # 2 um square: 4 cuts fit each way at 0.29 um spacing, 3 are counted
    assert route_budget.via_count(2.0, 2.0) == 9
    assert route_budget.element_ohm("via", "Via1", 2.0, 2.0, 1) == pytest.approx(1.0)
    assert route_budget.via_count(0.2, 0.2) == 1


# SENSITIVITY
def test_series_links_match_the_midscale_and_bit8_carries():
    top = route_budget.dnl_share("series", 9, 1.0)
    next_down = route_budget.dnl_share("series", 8, 1.0)
    assert top == pytest.approx(0.0164, rel=0.02)
    assert next_down == pytest.approx(0.0082, rel=0.02)
    assert top / next_down == pytest.approx(2.0, rel=0.02)


def test_bus_share_grows_with_resistance():
    one = route_budget.dnl_share("dump", 0, 1.0)
    two = route_budget.dnl_share("dump", 0, 2.0)
    assert 0.01 < one < 0.05
    assert two == pytest.approx(2.0 * one, rel=0.05)


def test_leg_budgets_scale_with_the_switch_units():
    assert route_budget.budget("leg", 9) == pytest.approx(4.0)
    assert route_budget.budget("leg", 8) == pytest.approx(8.0)
    assert route_budget.budget("leg", 0) == pytest.approx(2048.0)
    assert route_budget.budget("leg", -1) == pytest.approx(2048.0)
    assert route_budget.budget("iout", 0) == pytest.approx(1.0)


# WORST PATH OF A BUS
@pytest.mark.parametrize("left, right", [(0.9, 0.3), (0.3, 0.9)])
def test_worse_bus_path_counts_in_either_order(left, right):
    routes = route_budget.read_routes(case("routes_clean.routes"))
    routes["iout_left"]["ohm"] = left
    routes["iout_right"]["ohm"] = right
    _, total, _ = route_budget.judge(routes)
    routes["iout_left"]["ohm"] = 0.9
    routes["iout_right"]["ohm"] = 0.0
    _, reference, _ = route_budget.judge(routes)
    assert total == pytest.approx(reference, rel=1e-6)


# WHOLE FILES
def test_clean_routes_pass(capsys):
    assert route_budget.main([case("routes_clean.routes")]) == 0
    assert "route_budget: PASS" in capsys.readouterr().out


def test_msb_leg_over_its_budget_fails(capsys):
    assert route_budget.main([case("routes_msb_leg_over.routes")]) == 1
    out = capsys.readouterr().out
    assert any(line.startswith("leg_9") and line.endswith("OVER") for line in out.splitlines())


def test_sum_over_the_share_fails_with_every_route_in_budget(capsys):
    assert route_budget.main([case("routes_sum_over.routes")]) == 1
    out = capsys.readouterr().out
    assert "OVER" not in out
    assert "dnl_sum_lsb = 0.10" in out


def test_heavy_leg_within_its_budget_fails_on_the_drawn_dnl(capsys):
    assert route_budget.main([case("routes_leg8_heavy.routes")]) == 1
    out = capsys.readouterr().out
    assert "OVER" not in out
    assert "dnl_sum_lsb = 0.030" in out
    assert "dnl_drawn_lsb = 0.06" in out


def test_garbled_file_fails():
    assert route_budget.main([case("routes_garbled.routes")]) == 2


def test_missing_file_fails():
    assert route_budget.main([case("no_such.routes")]) == 2


def test_missing_route_fails():
    with pytest.raises(route_budget.RouteError, match="dump 0"):
        route_budget.read_routes(case("routes_no_dump.routes"))
    assert route_budget.main([case("routes_no_dump.routes")]) == 2
