import os
import sys

import pytest

import klayout.db as db  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import kit_rules  # noqa: E402


def write(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for spec, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*spec)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def count(path, prefix):
    lines = []

    class Sink:
        def write(self, text):
            lines.append(text)

    kit_rules.check(path, out=Sink())
    text = "".join(lines)
    for line in text.splitlines():
        if line.startswith(prefix + " "):
            return int(line.split()[1])
    raise AssertionError(f"no line for {prefix}")


NMOS = (kit_rules.ACTIV, (0, 0, 2, 1))


def tie(x):
    return [(kit_rules.ACTIV, (x, 0, x + 1, 1)), (kit_rules.PSD, (x - 0.2, -0.2, x + 1.2, 1.2))]


# LU.B

def test_nmos_near_a_tie_passes(tmp_path):
    path = write(tmp_path / "near.gds", [NMOS] + tie(12))
    assert count(path, "LU.b") == 0


def test_nmos_far_from_a_tie_fails(tmp_path):
    path = write(tmp_path / "far.gds", [NMOS] + tie(25))
    assert count(path, "LU.b") == 1


def test_long_nmos_fails_on_its_far_end(tmp_path):
    # one end lies 5 um from the tie, the other 35 um
    path = write(tmp_path / "long.gds", [(kit_rules.ACTIV, (0, 0, 30, 1))] + tie(-6))
    assert count(path, "LU.b") == 1


def test_nmos_inside_a_well_is_not_counted(tmp_path):
    path = write(tmp_path / "well.gds", [NMOS, (kit_rules.NWELL, (-1, -1, 3, 2))] + tie(40))
    assert count(path, "LU.b") == 0


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = [NMOS] + tie(5) + [(kit_rules.NWELL, (4, -1, 7, 2))]
    path = write(tmp_path / "welltie.gds", shapes)
    assert count(path, "LU.b") == 1


# WIDE-METAL SPACING

def lines(layer, width_a, width_b, gap, run):
    spec = kit_rules.METALS[layer]
    return [(spec, (0, 0, run, width_a)), (spec, (0, width_a + gap, run, width_a + gap + width_b))]


@pytest.mark.parametrize("layer,prefix,wide,gap_bad,gap_good", [
    ("Metal1", "M1.e", 0.5, 0.20, 0.23),
    ("Metal2", "M2.e", 0.5, 0.22, 0.25),
    ("Metal5", "M5.e", 0.5, 0.22, 0.25),
])
def test_wide_line_needs_more_space(tmp_path, layer, prefix, wide, gap_bad, gap_good):
    bad = write(tmp_path / "bad.gds", [NMOS] + tie(5) + lines(layer, wide, 0.2, gap_bad, 5))
    good = write(tmp_path / "good.gds", [NMOS] + tie(5) + lines(layer, wide, 0.2, gap_good, 5))
    assert count(bad, prefix) == 1
    assert count(good, prefix) == 0


@pytest.mark.parametrize("order", ["wide_first", "wide_second"])
def test_wide_line_found_on_either_side(tmp_path, order):
    widths = (0.5, 0.2) if order == "wide_first" else (0.2, 0.5)
    path = write(tmp_path / "side.gds", [NMOS] + tie(5) + lines("Metal1", *widths, 0.2, 5))
    assert count(path, "M1.e") == 1


def test_narrow_lines_keep_the_plain_space(tmp_path):
    path = write(tmp_path / "narrow.gds", [NMOS] + tie(5) + lines("Metal1", 0.25, 0.2, 0.19, 5))
    assert count(path, "M1.e") == 0


def test_short_run_is_not_a_violation(tmp_path):
    path = write(tmp_path / "short.gds", [NMOS] + tie(5) + lines("Metal2", 0.5, 0.2, 0.22, 0.8))
    assert count(path, "M2.e") == 0


def test_very_wide_lines_need_0_6_um(tmp_path):
    bad = write(tmp_path / "bad.gds", [NMOS] + tie(5) + lines("Metal3", 11, 11, 0.5, 20))
    good = write(tmp_path / "good.gds", [NMOS] + tie(5) + lines("Metal3", 11, 11, 0.61, 20))
    assert count(bad, "M3.f") == 1
    assert count(good, "M3.f") == 0


def test_top_metal_needs_5_um_over_long_runs(tmp_path):
    bad = write(tmp_path / "bad.gds", [NMOS] + tie(5) + lines("TopMetal2", 6, 6, 4, 60))
    short = write(tmp_path / "short.gds", [NMOS] + tie(5) + lines("TopMetal2", 6, 6, 4, 40))
    assert count(bad, "TM2.bR") == 1
    assert count(short, "TM2.bR") == 0


# BAD INPUT

def test_missing_file_fails(tmp_path):
    assert kit_rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    assert kit_rules.main([str(path)]) == 2


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path / "cell.gds", [NMOS] + tie(5))
    assert kit_rules.main([path, "--cell", "ladder_core"]) == 2


def test_layout_without_devices_fails(tmp_path):
    path = write(tmp_path / "empty.gds", lines("Metal1", 0.5, 0.2, 0.5, 5))
    assert kit_rules.main([path]) == 2


def test_exit_codes(tmp_path):
    clean = write(tmp_path / "clean.gds", [NMOS] + tie(5))
    dirty = write(tmp_path / "dirty.gds", [NMOS] + tie(30))
    assert kit_rules.main([clean]) == 0
    assert kit_rules.main([dirty]) == 1
