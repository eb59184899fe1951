"""Flow metrics cases"""

import json

import pytest

from nikread.flow_metrics import MetricsError, main, read_figures


def write(folder, route, report):
    (folder / "5_2_route.json").write_text(json.dumps(route))
    (folder / "6_report.json").write_text(json.dumps(report))


def test_figures_taken_from_their_keys(tmp_path, capsys):
    write(tmp_path, {"detailedroute__route__drc_errors": 3},
          {"finish__timing__setup__ws": 12.5, "finish__timing__hold__ws": -0.02})
    assert read_figures(tmp_path) == {"route_violations": 3, "setup_slack_ns": 12.5,
                                      "hold_slack_ns": -0.02}
    assert main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "hold_slack_ns = -0.02" in printed
    assert "setup_slack_ns = 12.5" in printed


def test_missing_key_fails(tmp_path):
    write(tmp_path, {"detailedroute__route__drc_errors": 0}, {"finish__timing__setup__ws": 1.0})
    with pytest.raises(MetricsError, match="hold"):
        read_figures(tmp_path)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(MetricsError):
        read_figures(tmp_path)
    (tmp_path / "5_2_route.json").write_text("{not json")
    with pytest.raises(MetricsError):
        read_figures(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_non_numeric_value_fails(tmp_path):
    write(tmp_path, {"detailedroute__route__drc_errors": "N/A"},
          {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1.0})
    with pytest.raises(MetricsError):
        read_figures(tmp_path)
