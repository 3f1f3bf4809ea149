# ==========================================================================
#  test_crossings.py   crossing table layout
# ==========================================================================

import pytest

from design import crossings

CONFIG = """
[[corner]]
name = "slow"
[[corner]]
name = "fast"
[[spec]]
name = "gain"
figure = "residue.gain"
min = 1.8
max = 1.97
about = "stage gain"
[[spec]]
name = "settle"
figure = "settling.settle_ns"
max = 20
about = "settling (ns)"
"""

VALUES = """row,where,value,unit,netlist
gain,slow,1.91,,schematic
gain,fast,1.86,,schematic
settle,slow,12.5,ns,extracted
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage gain | at least 1.8, at most 1.97 | 1.86 |  | fast | 1.86 | 1.91 | met on the schematic |
| settling (ns) | at most 20 | 12.5 | ns | slow | 12.5 | 12.5 | missed on the extracted layout |
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    return tmp_path


def test_figures_land_under_their_corner(run):
    rows, corners = crossings.rows_of(run / "crossings.toml")
    figures = crossings.figures_of(run / "spec" / "values.csv")
    status = crossings.status_of(run / "spec" / "table.md", rows)
    text = crossings.render(rows, corners, figures, status, "a test run")
    body = text.split("* - stage gain")[1]
    assert body.index("- 1.91") < body.index("- 1.86")
    assert "at least 1.8, at most 1.97" in body
    assert "- 12.5" in text
    assert text.count("not run") == 1
    assert "missed on the extracted layout" in text


def test_missing_values_fail(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(crossings.TableError):
        crossings.figures_of(run / "spec" / "values.csv")


def test_garbled_values_fail(run):
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,slow,high,,schematic\n")
    with pytest.raises(crossings.TableError):
        crossings.figures_of(run / "spec" / "values.csv")


def test_configuration_without_rows_fails(run):
    (run / "crossings.toml").write_text('[[corner]]\nname = "slow"\n')
    with pytest.raises(crossings.TableError):
        crossings.rows_of(run / "crossings.toml")
