import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import wide_space  # noqa: E402

DBU = 0.001
# M1.e as the kit's rule table gives it: 0.22 um beside a line over 0.3 um, run over 1 um
M1E = (0.22, 0.3, 1.0)


def region(*boxes):
    r = db.Region()
    for x0, y0, x1, y1 in boxes:
        r.insert(db.Box(*(int(round(v / DBU)) for v in (x0, y0, x1, y1))))
    return r.merged()


def count(*boxes):
    return len(wide_space.pairs(region(*boxes), *M1E, DBU))


def test_two_wide_lines_too_close():
    # the pair that a separation from the metal's own wide part does not see
    assert count((0, 0, 0.8, 3), (1.0, 0, 1.8, 3)) == 1


def test_wide_beside_narrow():
    assert count((0, 0, 0.8, 3), (1.0, 0.5, 1.2, 3.5)) == 1


def test_notch_of_one_wide_line():
    assert count((0, 0, 0.8, 3), (1.0, 0, 1.8, 3), (0, -1, 1.8, 0)) == 1


def test_two_narrow_lines_pass():
    assert count((0, 0, 0.3, 3), (0.5, 0, 0.8, 3)) == 0


def test_short_run_passes():
    assert count((0, 0, 0.8, 3), (1.0, 2.1, 1.8, 5)) == 0


def test_rule_space_passes():
    assert count((0, 0, 0.8, 3), (1.02, 0, 1.82, 3)) == 0


def test_kit_figures():
    figures = {f[0]: f[2:] for f in wide_space.rule_figures(os.environ.get("PDK_ROOT", "/opt/pdk"))}
    assert figures["M1.e"] == M1E
    assert figures["M3.e"] == (0.24, 0.39, 1.0)
    assert len(figures) == 11


def test_missing_table_fails(tmp_path):
    with pytest.raises(wide_space.CheckError, match="rule table"):
        wide_space.rule_figures(str(tmp_path))


def test_gds_and_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("pair")
    shapes = top.shapes(layout.layer(8, 0))
    for box in ((0, 0, 0.8, 3), (1.0, 0, 1.8, 3)):
        shapes.insert(db.DBox(*box))
    path = str(tmp_path / "pair.gds")
    layout.write(path)
    figures = wide_space.rule_figures(os.environ.get("PDK_ROOT", "/opt/pdk"))
    results, _ = wide_space.check(path, "pair", figures)
    assert [(r[0], len(r[4])) for r in results if r[4]] == [("M1.e", 1)]
    with pytest.raises(wide_space.CheckError, match="no cell"):
        wide_space.check(path, "nocell", figures)
    with pytest.raises(wide_space.CheckError, match="cannot read"):
        wide_space.check(str(tmp_path / "missing.gds"), "pair", figures)
    assert wide_space.main(["wide_space.py", path, "pair"]) == 1
