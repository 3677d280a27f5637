import pytest

from hoofold.sequencer import ReportError, corner_slacks, route_violations

REPORT = """corner slow
worst slack max 0.412
worst slack min 0.088
corner fast
worst slack max 1.905
worst slack min -0.013
"""


def test_slacks_of_both_corners():
    slacks = corner_slacks(REPORT)
    assert slacks["slow"] == {"max": 0.412, "min": 0.088}
    assert slacks["fast"] == {"max": 1.905, "min": -0.013}


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        corner_slacks(REPORT.split("corner fast")[0])


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        corner_slacks(REPORT.replace("0.088", "0.0x8"))


def test_slack_before_corner_fails():
    with pytest.raises(ReportError):
        corner_slacks("worst slack max 0.4\n" + REPORT)


def test_untimed_corner_fails():
    with pytest.raises(ReportError):
        corner_slacks(REPORT.replace("1.905", "INF"))


def test_route_violations():
    assert route_violations('{"detailedroute__route__drc_errors": 3, "other": 1}') == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 5}',
                                  '{"detailedroute__route__drc_errors": "N/A"}',
                                  '{"detailedroute__route__drc_err'])
def test_garbled_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)
