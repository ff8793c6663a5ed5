"""LU.b and M1.f to M5.f as meas/layout_rules.py measures them, on small layouts with known answers."""

import json
import math
import sys

import pytest

from conftest import CASES
import layout_rules
from layout_rules import MeasurementError

sys.path.insert(0, str(CASES))
from rule_layouts import METAL, n_active, tie, write  # noqa: E402

# A tie 1 um wide at x 0 to 1, 10 um tall, and N+ strips in its height band
TIE = tie(0.0, 0.0, 1.0, 10.0)


def measure(tmp_path, boxes, **kwargs):
    results, farthest = layout_rules.measure(write(tmp_path / "case.gds", boxes), **kwargs)
    return {name: spots for name, _, spots in results}, farthest


# LU.b

def test_strip_within_reach(tmp_path):
    # The strip's far end is 18.5 um from the tie's east edge
    misses, farthest = measure(tmp_path, TIE + n_active(3.0, 4.0, 19.5, 6.0))
    assert misses["LU.b"] == []
    assert farthest == pytest.approx(18.5, abs=0.02)


def test_strip_past_reach(tmp_path):
    # From x 21 to 22 the strip lies more than 20 um from the tie: one miss centred at 21.5
    misses, farthest = measure(tmp_path, TIE + n_active(3.0, 4.0, 22.0, 6.0))
    assert farthest == pytest.approx(21.0, abs=0.02)
    assert len(misses["LU.b"]) == 1
    x, y = misses["LU.b"][0]
    assert x == pytest.approx(21.5, abs=0.02) and y == pytest.approx(5.0, abs=0.01)


def test_strip_west_of_tie(tmp_path):
    # The same strip mirrored west of the tie: 21.0 um from its west edge
    misses, farthest = measure(tmp_path, TIE + n_active(-21.0, 4.0, -2.0, 6.0))
    assert farthest == pytest.approx(21.0, abs=0.02)
    assert [round(x, 2) for x, _ in misses["LU.b"]] == [-20.5]


def test_distance_is_euclidean(tmp_path):
    # A small square 13.9 um east and north of the tie's corner: 19.66 um away at its near corner,
    # 20.08 um at its far corner, so the far part misses; at 13.5 it is 19.52 um at most and passes.
    # A square reach would pass both, a reach of 40 um too, one of 10 um would fail both.
    near = n_active(1.0 + 13.5, 10.0 + 13.5, 1.0 + 13.8, 10.0 + 13.8)
    misses, farthest = measure(tmp_path, TIE + near)
    assert misses["LU.b"] == []
    assert farthest == pytest.approx(math.hypot(13.8, 13.8), abs=0.02)
    far = n_active(1.0 + 13.9, 10.0 + 13.9, 1.0 + 14.2, 10.0 + 14.2)
    misses, farthest = measure(tmp_path, TIE + far)
    assert len(misses["LU.b"]) == 1
    assert farthest == pytest.approx(math.hypot(14.2, 14.2), abs=0.02)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_farthest_of_two(tmp_path, order):
    # Two strips, 12 and 18 um from the tie at their far ends, drawn in either order
    near, far = n_active(3.0, 1.0, 13.0, 2.0), n_active(3.0, 7.0, 19.0, 8.0)
    boxes = TIE + (near + far if order == "near first" else far + near)
    misses, farthest = measure(tmp_path, boxes)
    assert misses["LU.b"] == []
    assert farthest == pytest.approx(18.0, abs=0.02)


def test_tie_without_contact_is_no_tie(tmp_path):
    misses, farthest = measure(tmp_path, tie(0.0, 0.0, 1.0, 10.0, contact=False) + n_active(3.0, 4.0, 5.0, 6.0))
    assert len(misses["LU.b"]) == 1
    assert farthest == math.inf


def test_tie_in_nwell_is_no_tie_and_ntap_is_not_measured(tmp_path):
    # The tie sits in an NWell with an n+ tap 30 um off, also in NWell; a strip 5 um from a real tie
    well = [(31, 0, -1.0, -1.0, 2.0, 11.0), (31, 0, 30.0, 0.0, 34.0, 4.0)]
    real = tie(50.0, 0.0, 51.0, 10.0)
    boxes = well + TIE + n_active(31.0, 1.0, 33.0, 3.0) + real + n_active(53.0, 4.0, 56.0, 6.0)
    misses, farthest = measure(tmp_path, boxes)
    assert misses["LU.b"] == []
    assert farthest == pytest.approx(5.0, abs=0.02)
    # Without the real tie, the strip at x 53 to 56 is 52 to 55 um from anything but a tie in the well
    misses, _ = measure(tmp_path, well + TIE + n_active(31.0, 1.0, 33.0, 3.0) + n_active(53.0, 4.0, 56.0, 6.0))
    assert len(misses["LU.b"]) == 1


# M1.f to M5.f

def lines(layer, gap, wide=12.0, narrow=2.0, run=30.0, wide_first=True):
    """A line wide across at x 0, another narrow across beside it past gap, over run um."""
    layer, datatype = METAL[layer]
    first = (layer, datatype, 0.0, 0.0, wide, 30.0)
    second = (layer, datatype, wide + gap, 0.0, wide + gap + narrow, run)
    if not wide_first:
        # Mirror: the narrow line at the west
        first = (layer, datatype, 0.0, 0.0, narrow, run)
        second = (layer, datatype, narrow + gap, 0.0, narrow + gap + wide, 30.0)
    # Keep LU.b measurable: one tie with a strip beside it
    return TIE + n_active(-5.0, 0.0, -3.0, 2.0) + [first, second]


@pytest.mark.parametrize("layer", ["M1", "M3", "M5"])
@pytest.mark.parametrize("wide_first", [True, False])
def test_narrow_space_beside_wide_line(tmp_path, layer, wide_first):
    misses, _ = measure(tmp_path, lines(layer, 0.5, wide_first=wide_first))
    assert len(misses[f"{layer}.f"]) == 1
    assert all(misses[name] == [] for name in misses if name != f"{layer}.f")
    x, y = misses[f"{layer}.f"][0]
    assert x == pytest.approx((12.0 if wide_first else 2.0) + 0.25, abs=0.01)
    assert y == pytest.approx(15.0, abs=0.01)


def test_space_at_rule_passes(tmp_path):
    misses, _ = measure(tmp_path, lines("M5", 0.7))
    assert misses["M5.f"] == []


def test_short_run_passes(tmp_path):
    # The narrow line runs 8 um beside the wide one, then 12 um
    misses, _ = measure(tmp_path, lines("M5", 0.5, run=8.0))
    assert misses["M5.f"] == []
    misses, _ = measure(tmp_path, lines("M5", 0.5, run=12.0))
    assert len(misses["M5.f"]) == 1


def test_two_lines_of_eight_pass(tmp_path):
    # Neither line is wider than 10 um
    misses, _ = measure(tmp_path, lines("M5", 0.5, wide=8.0, narrow=8.0))
    assert misses["M5.f"] == []


# Inputs that cannot be measured

def rules_table(tmp_path, drop=None, value=None):
    table = {"LU_b": 20.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
    if drop:
        table.pop(drop)
    if value:
        table.update(value)
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": table}))
    return path


def test_own_table_gives_kit_answer(tmp_path):
    misses, farthest = measure(tmp_path, TIE + n_active(3.0, 4.0, 22.0, 6.0), rules=rules_table(tmp_path))
    assert len(misses["LU.b"]) == 1 and farthest == pytest.approx(21.0, abs=0.02)


def test_reach_read_from_table(tmp_path):
    # A reach of 25 um from the table covers the strip that misses at 20
    misses, _ = measure(tmp_path, TIE + n_active(3.0, 4.0, 22.0, 6.0), rules=rules_table(tmp_path, value={"LU_b": 25.0}))
    assert misses["LU.b"] == []


@pytest.mark.parametrize("drop, value", [("LU_b", None), ("Mn_f", None), (None, {"Mn_f_cr": "ten"}), (None, {"M1_f": 0.0})])
def test_garbled_table_fails(tmp_path, drop, value):
    with pytest.raises(MeasurementError):
        measure(tmp_path, TIE + n_active(3.0, 4.0, 5.0, 6.0), rules=rules_table(tmp_path, drop, value))


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    table = rules_table(tmp_path)
    assert layout_rules.main([str(tmp_path / "none.gds"), "--rules", str(table)]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    assert layout_rules.main([str(garbled), "--rules", str(table)]) == 1
    case = write(tmp_path / "case.gds", TIE + n_active(3.0, 4.0, 5.0, 6.0))
    assert layout_rules.main([str(case), "--rules", str(tmp_path / "none.json")]) == 1
    assert layout_rules.main([str(case), "--rules", str(table), "--top", "nocell"]) == 1
    (tmp_path / "broken.json").write_text("{")
    assert layout_rules.main([str(case), "--rules", str(tmp_path / "broken.json")]) == 1
    # No N+ Activ at all: nothing to measure LU.b on
    empty = write(tmp_path / "empty.gds", TIE)
    assert layout_rules.main([str(empty), "--rules", str(table)]) == 1
    assert layout_rules.main([str(case), "--rules", str(table)]) == 0
    printed = capsys.readouterr()
    assert "no misses" in printed.out and "missing layout" in printed.err and "unreadable layout" in printed.err


def test_a_miss_fails(tmp_path, capsys):
    case = write(tmp_path / "case.gds", TIE + n_active(3.0, 4.0, 22.0, 6.0))
    assert layout_rules.main([str(case), "--rules", str(rules_table(tmp_path))]) == 1
    assert "LU.b: 1 of" in capsys.readouterr().out
