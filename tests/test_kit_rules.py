import klayout.db as klayout
import pytest

from pleta import kit_rules

UM = 1000


def draw(path, shapes):
    layout = klayout.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(klayout.Box(round(x1 * UM), round(y1 * UM),
                                             round(x2 * UM), round(y2 * UM)))
    layout.write(str(path))
    return path


def nmos_with_tie(tie_x):
    # N+ active 2 x 1 um at the origin, a contacted ptap 1 x 1 um at tie_x
    return [
        (kit_rules.ACTIV, (0, 0, 2, 1)),
        (kit_rules.ACTIV, (tie_x, 0, tie_x + 1, 1)),
        (kit_rules.PSD, (tie_x - 0.2, -0.2, tie_x + 1.2, 1.2)),
        (kit_rules.CONT, (tie_x + 0.4, 0.4, tie_x + 0.56, 0.56)),
    ]


def violations(path, rule):
    return kit_rules.check(path)[rule]


def lu_far(tmp_path):
    return draw(tmp_path / "lu_far.gds", nmos_with_tie(25))


def lu_near(tmp_path):
    return draw(tmp_path / "lu_near.gds", nmos_with_tie(10))


def test_tie_distance_both_orders(tmp_path):
    far, near = lu_far(tmp_path), lu_near(tmp_path)
    assert len(violations(far, "LU.b")) == 1
    assert violations(near, "LU.b") == []
    assert violations(far, "LU.b")[0].value_um == pytest.approx(25.0, abs=0.01)
    assert violations(near, "LU.b") == []


def test_tie_just_inside_and_just_outside(tmp_path):
    # the far corner of the N+ box at (0, 0) is 20 um from a tie edge at x = 20
    inside = draw(tmp_path / "in.gds", nmos_with_tie(19.9))
    outside = draw(tmp_path / "out.gds", nmos_with_tie(20.1))
    assert violations(outside, "LU.b")
    assert violations(inside, "LU.b") == []


def test_tie_needs_a_contact(tmp_path):
    shapes = [shape for shape in nmos_with_tie(5) if shape[0] != kit_rules.CONT]
    assert violations(draw(tmp_path / "open_tie.gds", shapes), "LU.b")


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    shapes = [(kit_rules.ACTIV, (0, 0, 2, 1)), (kit_rules.NWELL, (-1, -1, 3, 2))]
    assert violations(draw(tmp_path / "well.gds", shapes), "LU.b") == []


def two_lines(layer, width, space, run, other_width=0.2):
    return [((layer), (0, 0, run, width)),
            ((layer), (0, width + space, run, width + space + other_width))]


@pytest.mark.parametrize("rule, layer, width, space, run", [
    ("M1.wide", (8, 0), 0.5, 0.2, 5),
    ("M3.wide", (30, 0), 0.5, 0.22, 5),
    ("M5.wide10", (67, 0), 12, 0.5, 12),
    ("TM2.wide", (134, 0), 6, 4, 60),
])
def test_wide_spacing_found_then_clean(tmp_path, rule, layer, width, space, run):
    bad = draw(tmp_path / "bad.gds", two_lines(layer, width, space, run))
    good_space = {"M1.wide": 0.25, "M3.wide": 0.26, "M5.wide10": 0.65, "TM2.wide": 5.2}[rule]
    good = draw(tmp_path / "good.gds", two_lines(layer, width, good_space, run))
    assert len(violations(bad, rule)) == 1
    assert violations(good, rule) == []
    assert violations(bad, rule)[0].value_um == pytest.approx(space, abs=0.002)


def test_wide_spacing_clean_then_found(tmp_path):
    good = draw(tmp_path / "good.gds", two_lines((10, 0), 0.5, 0.25, 5))
    bad = draw(tmp_path / "bad.gds", two_lines((10, 0), 0.5, 0.22, 5))
    assert violations(good, "M2.wide") == []
    assert len(violations(bad, "M2.wide")) == 1


def test_narrow_lines_and_short_runs_are_not_wide_cases(tmp_path):
    narrow = draw(tmp_path / "narrow.gds", two_lines((8, 0), 0.25, 0.2, 5))
    short = draw(tmp_path / "short.gds", two_lines((8, 0), 0.5, 0.2, 0.8))
    assert violations(narrow, "M1.wide") == []
    assert violations(short, "M1.wide") == []


def test_main_exit_codes(tmp_path, capsys):
    assert kit_rules.main([str(lu_near(tmp_path))]) == 0
    assert kit_rules.main([str(lu_far(tmp_path))]) == 1
    assert "LU.b" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    cut = tmp_path / "cut.gds"
    whole = lu_near(tmp_path).read_bytes()
    cut.write_bytes(whole[:len(whole) // 2])
    assert kit_rules.main([str(cut)]) == 2

    text = tmp_path / "text.gds"
    text.write_text("GDSII stream cut short by a failed copy\n")
    assert kit_rules.main([str(text)]) == 2


def test_empty_cell_fails(tmp_path):
    layout = klayout.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert kit_rules.main([str(path)]) == 2


def test_named_cell_missing_fails(tmp_path):
    assert kit_rules.main([str(lu_near(tmp_path)), "--cell", "pleta_comparator"]) == 2
