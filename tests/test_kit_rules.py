# ------------------------------------------------------------------------------
# test_kit_rules.py: LU.b and wide-line spacing on drawn cases
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# tools/ and tests/cases/ are not packages
kit_rules = load("kit_rules", ROOT / "tools" / "kit_rules.py")
cases = load("kit_rules_cases", ROOT / "tests" / "cases" / "kit_rules_cases.py")

TOLERANCE = 0.01


def results(path):
    return kit_rules.measure(path)[1]


def row(path, rule, layer=None):
    for result in results(path):
        if result["rule"] == rule and (layer is None or result["layer"] == layer):
            return result
    raise AssertionError(f"no line for {rule} {layer}")


def failing(path):
    return {(result["rule"], result["layer"]) for result in results(path) if not kit_rules.holds(result)}


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("distance, passes", [
    (19.0, True),
    (20.0, True),
    (20.02, False),
    (21.0, False),
    (5.0, True),
    (40.0, False),
])
def test_latchup_distance(tmp_path, distance, passes):
    path = cases.latchup_case(tmp_path / "lu.gds", [distance])
    result = row(path, "LU.b")
    assert result["value"] == pytest.approx(distance, abs=TOLERANCE)
    assert kit_rules.holds(result) is passes
    assert result["violations"] == (0 if passes else 1)
    assert failing(path) == (set() if passes else {("LU.b", "N+ outside NWell")})


@pytest.mark.parametrize("dx, dy, distance", [
    (12.0, 16.0, 20.0),
    (12.3, 16.4, 20.5),
    (3.0, 4.0, 5.0),
])
def test_latchup_distance_is_euclidean(tmp_path, dx, dy, distance):
    path = cases.latchup_corner_case(tmp_path / "corner.gds", dx, dy)
    result = row(path, "LU.b")
    assert result["value"] == pytest.approx(distance, abs=TOLERANCE)
    assert kit_rules.holds(result) is (distance <= 20.0)


@pytest.mark.parametrize("distances", [[19.0, 21.0], [21.0, 19.0], [21.0, 19.0, 12.0], [12.0, 19.0, 21.0]])
def test_latchup_worst_of_several(tmp_path, distances):
    result = row(cases.latchup_case(tmp_path / "lu.gds", distances), "LU.b")
    assert result["value"] == pytest.approx(21.0, abs=TOLERANCE)
    assert result["violations"] == 1


@pytest.mark.parametrize("left, right", [(19.0, 21.0), (21.0, 19.0), (18.0, 18.5)])
def test_latchup_worst_of_both_sides(tmp_path, left, right):
    result = row(cases.latchup_sides_case(tmp_path / "sides.gds", left, right), "LU.b")
    assert result["value"] == pytest.approx(max(left, right), abs=TOLERANCE)
    assert kit_rules.holds(result) is (max(left, right) <= 20.0)


def test_every_part_of_a_long_strip_counts(tmp_path):
    result = row(cases.long_strip_case(tmp_path / "strip.gds", near=1.0, far=25.0), "LU.b")
    assert result["value"] == pytest.approx(25.0, abs=TOLERANCE)
    assert not kit_rules.holds(result)


def test_no_tie_fails(tmp_path):
    result = row(cases.latchup_no_tie_case(tmp_path / "alone.gds"), "LU.b")
    assert result["value"] is None
    assert result["violations"] == 1
    assert not kit_rules.holds(result)


def test_tie_without_contact_is_no_tie(tmp_path):
    result = row(cases.latchup_case(tmp_path / "open.gds", [5.0], contact=False), "LU.b")
    assert not kit_rules.holds(result)
    assert result["note"] == "no contacted substrate tie"


def test_tie_with_nsd_is_nplus(tmp_path):
    path = cases.latchup_case(tmp_path / "ntie.gds", [5.0], tie_implant="nSD")
    result = row(path, "LU.b")
    assert not kit_rules.holds(result)
    assert result["areas"] == 2


# the center of the N+ square is the point farthest from the ring
@pytest.mark.parametrize("inner, core, distance", [(19.0, 2.0, 19.0), (21.0, 3.0, 21.0)])
def test_latchup_inside_tie_ring(tmp_path, inner, core, distance):
    result = row(cases.ring_case(tmp_path / "ring.gds", inner, core), "LU.b")
    assert result["value"] == pytest.approx(distance, abs=TOLERANCE)
    assert kit_rules.holds(result) is (distance <= 20.0)


@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_latchup_slanted_tie(tmp_path, distance):
    result = row(cases.slanted_case(tmp_path / "slanted.gds", distance), "LU.b")
    assert result["value"] == pytest.approx(distance, abs=TOLERANCE)
    assert kit_rules.holds(result) is (distance <= 20.0)


def test_tie_under_both_implants_is_nplus(tmp_path):
    path = cases.write(tmp_path / "both.gds", cases.tie() + [("nSD", 0.0, 0.0, 2.0, 10.0)] + cases.nplus(5.0, 9.0))
    result = row(path, "LU.b")
    assert result["note"] == "no contacted substrate tie"
    assert result["areas"] == 2


@pytest.mark.parametrize("distance, passes", [(19.0, True), (21.0, False)])
def test_activ_without_implant_is_nplus(tmp_path, distance, passes):
    result = row(cases.latchup_case(tmp_path / "bare.gds", [distance], implant=None), "LU.b")
    assert result["value"] == pytest.approx(distance, abs=TOLERANCE)
    assert kit_rules.holds(result) is passes


def test_nplus_inside_nwell_is_ignored(tmp_path):
    path = cases.latchup_case(tmp_path / "well.gds", [5.0], well_distances=[50.0])
    result = row(path, "LU.b")
    assert result["areas"] == 1
    assert result["value"] == pytest.approx(5.0, abs=TOLERANCE)
    assert kit_rules.holds(result)


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

# layer, widths, space, run, rule, fails, least space
LINE_CASES = [
    ("Metal2",    [0.5, 0.5],   0.25,  2.0, "Mn.e",   False, 0.25),
    ("Metal2",    [0.5, 0.5],   0.23,  2.0, "Mn.e",   True,  0.23),
    ("Metal2",    [0.5, 0.2],   0.23,  2.0, "Mn.e",   True,  0.23),
    ("Metal2",    [0.39, 0.39], 0.23,  2.0, "Mn.e",   False, None),
    ("Metal2",    [0.4, 0.2],   0.23,  2.0, "Mn.e",   True,  0.23),
    ("Metal2",    [0.5, 0.5],   0.23,  1.0, "Mn.e",   False, None),
    ("Metal2",    [0.5, 0.5],   0.23,  1.1, "Mn.e",   True,  0.23),
    ("Metal2",    [0.5, 0.5],   0.24,  2.0, "Mn.e",   False, 0.24),
    ("Metal1",    [0.2, 0.2],   0.20,  5.0, "M1.e",   False, None),
    ("Metal1",    [0.3, 0.3],   0.20,  5.0, "M1.e",   False, None),
    ("Metal1",    [0.5, 0.5],   0.23,  2.0, "M1.e",   False, 0.23),
    ("Metal1",    [0.5, 0.5],   0.21,  2.0, "M1.e",   True,  0.21),
    ("Metal1",    [0.31, 0.2],  0.21,  2.0, "M1.e",   True,  0.21),
    ("Metal3",    [0.5, 0.5],   0.23,  2.0, "Mn.e",   True,  0.23),
    ("Metal4",    [0.5, 0.5],   0.23,  2.0, "Mn.e",   True,  0.23),
    ("Metal5",    [0.5, 0.5],   0.23,  2.0, "Mn.e",   True,  0.23),
    ("Metal3",    [11.0, 11.0], 0.61, 12.0, "Mn.f",   False, 0.61),
    ("Metal3",    [11.0, 11.0], 0.59, 12.0, "Mn.f",   True,  0.59),
    ("Metal4",    [11.0, 11.0], 0.59, 10.0, "Mn.f",   False, None),
    ("Metal4",    [11.0, 11.0], 0.59, 10.5, "Mn.f",   True,  0.59),
    ("Metal5",    [10.0, 10.0], 0.59, 12.0, "Mn.f",   False, None),
    ("Metal2",    [11.0, 0.2],  0.59, 12.0, "Mn.f",   True,  0.59),
    ("Metal1",    [11.0, 11.0], 0.59, 12.0, "M1.f",   True,  0.59),
    ("Metal1",    [11.0, 11.0], 0.61, 12.0, "M1.f",   False, 0.61),
    ("TopMetal2", [6.0, 6.0],   5.1,  60.0, "TM2.bR", False, 5.1),
    ("TopMetal2", [6.0, 6.0],   4.9,  60.0, "TM2.bR", True,  4.9),
    ("TopMetal2", [5.0, 5.0],   4.9,  60.0, "TM2.bR", False, None),
    ("TopMetal2", [6.0, 6.0],   4.9,  50.0, "TM2.bR", False, None),
    ("TopMetal2", [6.0, 2.0],   4.9,  51.0, "TM2.bR", True,  4.9),
]


@pytest.mark.parametrize("layer, widths, space, run, rule, fails, least", LINE_CASES)
def test_wide_line_spacing(tmp_path, layer, widths, space, run, rule, fails, least):
    path = cases.lines_case(tmp_path / "lines.gds", layer, widths, [space], run)
    result = row(path, rule, layer)
    if least is None:
        assert result["value"] is None
    else:
        assert result["value"] == pytest.approx(least, abs=1e-6)
    assert result["violations"] == (1 if fails else 0)
    assert failing(path) == ({(rule, layer)} if fails else set())


@pytest.mark.parametrize("offset", [1.0, 5.0])
def test_partial_run_counts_overlap_only(tmp_path, offset):
    path = cases.lines_case(tmp_path / "offset.gds", "Metal2", [0.5, 0.5], [0.23], 1.2, offset=offset)
    assert not kit_rules.holds(row(path, "Mn.e", "Metal2"))
    path = cases.lines_case(tmp_path / "short.gds", "Metal2", [0.5, 0.5], [0.23], 0.9, offset=offset)
    assert kit_rules.holds(row(path, "Mn.e", "Metal2"))


def test_inductor_area_is_not_checked(tmp_path):
    path = cases.lines_case(tmp_path / "ind.gds", "TopMetal2", [6.0, 6.0], [4.9], 60.0, marker="IND")
    assert failing(path) == set()


@pytest.mark.parametrize("spaces, least, violations", [
    ([0.23, 0.25], 0.23, 1),
    ([0.25, 0.23], 0.23, 1),
    ([0.22, 0.23], 0.22, 2),
    ([0.23, 0.22], 0.22, 2),
    ([0.30, 0.26], 0.26, 0),
])
def test_least_space_of_several(tmp_path, spaces, least, violations):
    result = row(cases.gaps_case(tmp_path / "gaps.gds", "Metal2", spaces), "Mn.e", "Metal2")
    assert result["value"] == pytest.approx(least, abs=1e-6)
    assert result["violations"] == violations


def test_stacked_lines_count_each_gap_once(tmp_path):
    path = cases.lines_case(tmp_path / "stack.gds", "Metal2", [0.5, 0.5, 0.5], [0.23, 0.25], 2.0)
    result = row(path, "Mn.e", "Metal2")
    assert result["violations"] == 1
    assert result["value"] == pytest.approx(0.23, abs=1e-6)


# A run split by a jog is one run. Every piece of the failing cases is
# shorter than the run limit.

# layer, width, spaces, lengths, jogged, rule, fails, least space
JOG_CASES = [
    ("Metal2",    0.5, [0.23, 0.20], [0.6, 0.6],   "neighbour", "Mn.e",   True,  0.23),
    ("Metal2",    0.5, [0.23, 0.25], [0.6, 0.6],   "neighbour", "Mn.e",   False, 0.25),
    ("Metal2",    0.5, [0.23, 0.20], [0.5, 0.4],   "neighbour", "Mn.e",   False, None),
    ("Metal2",    0.5, [0.22, 0.23], [0.7, 0.7],   "wide",      "Mn.e",   True,  0.23),
    ("Metal2",    0.5, [0.23, 0.26], [0.7, 0.7],   "wide",      "Mn.e",   False, 0.26),
    ("Metal1",    0.5, [0.21, 0.20], [0.6, 0.6],   "neighbour", "M1.e",   True,  0.21),
    ("Metal1",    0.5, [0.21, 0.23], [0.6, 0.6],   "neighbour", "M1.e",   False, 0.23),
    ("Metal4",   11.0, [0.59, 0.58], [6.0, 6.0],   "neighbour", "Mn.f",   True,  0.59),
    ("Metal4",   11.0, [0.59, 0.58], [5.0, 4.0],   "neighbour", "Mn.f",   False, None),
    ("TopMetal2", 6.0, [4.9, 4.8],   [30.0, 30.0], "neighbour", "TM2.bR", True,  4.9),
    ("TopMetal2", 6.0, [4.9, 5.2],   [30.0, 30.0], "neighbour", "TM2.bR", False, 5.2),
]


@pytest.mark.parametrize("layer, width, spaces, lengths, jogged, rule, fails, least", JOG_CASES)
def test_run_split_by_jog(tmp_path, layer, width, spaces, lengths, jogged, rule, fails, least):
    path = cases.jog_case(tmp_path / "jog.gds", layer, width, spaces, lengths, jogged)
    result = row(path, rule, layer)
    if least is None:
        assert result["value"] is None
    else:
        assert result["value"] == pytest.approx(least, abs=1e-6)
    assert result["violations"] == (1 if fails else 0)
    assert failing(path) == ({(rule, layer)} if fails else set())


# The run follows the space round the inner and the outer corner of an L.
@pytest.mark.parametrize("space, facing, outer, violations, least", [
    (0.23, 0.6,  False, 1, 0.23),
    (0.23, 0.45, False, 0, None),
    (0.25, 0.6,  False, 0, 0.25),
    (0.23, 0.6,  True,  1, 0.23),
    (0.23, 0.45, True,  0, None),
    (0.25, 0.6,  True,  0, 0.25),
])
def test_l_shaped_line(tmp_path, space, facing, outer, violations, least):
    path = cases.corner_case(tmp_path / "corner.gds", "Metal2", 0.5, space, facing, outer)
    result = row(path, "Mn.e", "Metal2")
    if least is None:
        assert result["value"] is None
    else:
        assert result["value"] == pytest.approx(least, abs=1e-6)
    assert result["violations"] == violations
    assert failing(path) == ({("Mn.e", "Metal2")} if violations else set())


@pytest.mark.parametrize("notches, depths, violations, least", [
    ([0.23],       [1.2],      1, 0.23),
    ([0.23],       [0.8],      0, None),
    ([0.25],       [1.2],      0, 0.25),
    ([0.23, 0.20], [0.6, 0.6], 1, 0.23),
    ([0.23, 0.30], [0.6, 0.6], 0, 0.30),
])
def test_notch(tmp_path, notches, depths, violations, least):
    path = cases.notch_case(tmp_path / "notch.gds", "Metal2", notches, depths)
    result = row(path, "Mn.e", "Metal2")
    if least is None:
        assert result["value"] is None
    else:
        assert result["value"] == pytest.approx(least, abs=1e-6)
    assert result["violations"] == violations


# Only TopMetal2 outside IND is a wide line, and its neighbour is checked
# wherever it lies.
@pytest.mark.parametrize("widths, space, inside, cover, violations, least", [
    ([6.0, 6.0], 4.9, {1},    None, 1, 4.9),
    ([6.0, 6.0], 5.1, {1},    None, 0, 5.1),
    ([6.0, 2.0], 4.9, {1},    None, 1, 4.9),
    ([6.0, 2.0], 4.9, {0},    None, 0, None),
    ([6.0, 6.0], 4.9, {0, 1}, None, 0, None),
    ([6.0, 2.0], 4.9, {0},    15.0, 0, None),
    ([6.0, 2.0], 4.9, {0},    5.0,  1, 4.9),
])
def test_inductor_marker(tmp_path, widths, space, inside, cover, violations, least):
    path = cases.inductor_case(tmp_path / "ind.gds", widths, space, 60.0, inside, cover)
    result = row(path, "TM2.bR", "TopMetal2")
    if least is None:
        assert result["value"] is None
    else:
        assert result["value"] == pytest.approx(least, abs=1e-6)
    assert result["violations"] == violations


# ------------------------------------------------------------------------------
# Command line and bad input
# ------------------------------------------------------------------------------

def test_main_passes_clean_layout(tmp_path, capsys):
    path = cases.latchup_case(tmp_path / "lu.gds", [19.0])
    assert kit_rules.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "LU.b" in output and "19.000 um" in output


def test_main_fails_on_either_rule(tmp_path, capsys):
    assert kit_rules.main([str(cases.latchup_case(tmp_path / "lu.gds", [21.0]))]) == 1
    assert kit_rules.main([str(cases.lines_case(tmp_path / "m2.gds", "Metal2", [0.5, 0.5], [0.23], 2.0))]) == 1
    output = capsys.readouterr().out
    assert "21.000 um" in output and "0.230 um" in output
    assert "violated: LU.b" in output and "violated: Mn.e" in output


def test_generator_writes_standard_set(tmp_path):
    made = cases.write_all(tmp_path)
    assert kit_rules.main([str(made["lu_19"])]) == 0
    assert kit_rules.main([str(made["lu_21"])]) == 1
    assert kit_rules.main([str(made["m1_narrow_020"])]) == 0
    assert kit_rules.main([str(made["tm2_490"])]) == 1
    for kind in ("m2_jog", "m2_l", "m2_notch", "tm2_ind"):
        assert kit_rules.main([str(made[f"{kind}_fail"])]) == 1
        assert kit_rules.main([str(made[f"{kind}_pass"])]) == 0


@pytest.mark.parametrize("maker, message", [
    (cases.garbled_case, "unreadable GDS"),
    (cases.text_case, "not a GDS file"),
    (cases.empty_case, "nothing to check"),
    (cases.no_cell_case, "no top cell"),
    (cases.two_tops_case, "2 top cells"),
])
def test_bad_layout_cannot_pass(tmp_path, capsys, maker, message):
    path = maker(tmp_path / "bad.gds")
    with pytest.raises(kit_rules.KitRuleError, match=message):
        kit_rules.measure(path)
    assert kit_rules.main([str(path)]) == 2
    assert message in capsys.readouterr().err


def test_missing_file_cannot_pass(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_tie_alone_is_nothing_to_check(tmp_path):
    path = cases.write(tmp_path / "tie.gds", cases.tie())
    with pytest.raises(kit_rules.KitRuleError, match="nothing to check"):
        kit_rules.measure(path)


def test_named_cell(tmp_path, capsys):
    path = cases.two_tops_case(tmp_path / "tops.gds")
    assert kit_rules.main([str(path), "--cell", "case"]) == 0
    assert kit_rules.main([str(path), "--cell", "missing"]) == 2
    assert "no cell 'missing'" in capsys.readouterr().err
