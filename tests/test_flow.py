import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))
from flow import DESIGN, FlowError, VIOLATION_METRICS, count_drc_items, main, read_figures  # noqa: E402

CATEGORIES = """ <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space or notch = 0.18</description>
  </category>
  <category>
   <name>M2.j/k</name>
   <description>Global Metal2 density [%] = 35.00 .. 60.00</description>
  </category>
  <category>
   <name>AFil.g2/g3</name>
   <description>Activ coverage ratio for any 800 x 800 um chip area [%] = 25.00 .. 65.00</description>
  </category>
 </categories>
"""


def item(category):
    return f"  <item>\n   <category>'{category}'</category>\n   <values/>\n  </item>\n"


def drc_text(categories):
    items = "".join(item(name) for name in categories)
    return f"<report-database>\n{CATEGORIES} <items>\n{items} </items>\n</report-database>\n"


def make_work_home(tmp_path, setup=0.65, hold=0.18, counts=None, drc=("M2.j/k",)):
    """A flow folder whose violation metrics are all zero unless named in counts."""
    counts = counts or {}
    logs = tmp_path / "logs" / DESIGN
    reports = tmp_path / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for stage, keys in VIOLATION_METRICS.items():
        metrics = {key: counts.get(key, 0) for key in keys}
        if stage == "6_report.json":
            metrics["finish__timing__setup__ws"] = setup
            metrics["finish__timing__hold__ws"] = hold
        (logs / stage).write_text(json.dumps(metrics))
    (reports / "6_drc.lyrdb").write_text(drc_text(drc))
    return tmp_path


def test_slack_and_sum_of_violations(tmp_path):
    work_home = make_work_home(tmp_path, setup=0.6904, hold=-0.0123, counts={
        "detailedroute__route__drc_errors": 3,
        "finish__timing__drv__hold_violation_count": 5,
        "globalroute__antenna__violating__nets": 11,
    }, drc=("M1.b", "M2.j/k", "M1.b"))
    figures = read_figures(work_home)
    assert figures["setup_slack_ns"] == pytest.approx(0.6904)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0123)
    assert figures["violations"] == 3 + 5 + 11 + 2
    assert figures["density_markers"] == 1


def test_clean_flow_reads_zero(tmp_path):
    figures = read_figures(make_work_home(tmp_path, drc=()))
    assert figures["violations"] == 0 and figures["density_markers"] == 0


def test_density_rules_counted_apart(tmp_path):
    path = tmp_path / "d.lyrdb"
    path.write_text(drc_text(["AFil.g2/g3", "M2.j/k", "M1.b"]))
    assert count_drc_items(path) == (1, 2)


def test_prints_figures(tmp_path, capsys):
    work_home = make_work_home(tmp_path, counts={"cts__design__violations": 2})
    main(["--read", str(work_home)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 0.6500", "hold_slack_ns = 0.1800",
                     "violations = 2", "density_markers = 1"]


def test_missing_report_fails(tmp_path):
    work_home = make_work_home(tmp_path)
    (work_home / "logs" / DESIGN / "5_2_route.json").unlink()
    with pytest.raises(FlowError, match="missing flow report"):
        read_figures(work_home)


def test_missing_drc_report_fails(tmp_path):
    work_home = make_work_home(tmp_path)
    (work_home / "reports" / DESIGN / "6_drc.lyrdb").unlink()
    with pytest.raises(FlowError, match="missing DRC report"):
        read_figures(work_home)


def test_missing_metric_fails(tmp_path):
    work_home = make_work_home(tmp_path)
    path = work_home / "logs" / DESIGN / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__hold__ws"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="no finish__timing__hold__ws"):
        read_figures(work_home)


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": ', "[]", ""])
def test_garbled_metrics_fail(tmp_path, text):
    work_home = make_work_home(tmp_path)
    (work_home / "logs" / DESIGN / "5_2_route.json").write_text(text)
    with pytest.raises(FlowError):
        read_figures(work_home)


@pytest.mark.parametrize("value", ["ERR", None, 1.5, -1, True])
def test_count_that_is_not_a_count_fails(tmp_path, value):
    work_home = make_work_home(tmp_path, counts={"detailedroute__route__drc_errors": value})
    with pytest.raises(FlowError):
        read_figures(work_home)


@pytest.mark.parametrize("text", [
    "<report-database>\n <items>\n",                                   # cut short
    drc_text(["M9.z"]),                                                # unknown category
    drc_text(["M1.b"]).replace("<category>'M1.b'</category>", ""),     # item without category
])
def test_garbled_drc_report_fails(tmp_path, text):
    path = tmp_path / "d.lyrdb"
    path.write_text(text)
    with pytest.raises(FlowError):
        count_drc_items(path)


def test_wrong_arguments_fail():
    with pytest.raises(FlowError, match="usage"):
        main(["--read"])
