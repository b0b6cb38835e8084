"""Reading the flow's routing violations and OpenSTA's slack."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import run  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 124.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0199]   Number of violations = {last}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found {antenna} net violations.
"""


def write_route(folder, last, antenna, listed):
    (folder / "5_2_route.log").write_text(ROUTE_LOG.format(last=last, antenna=antenna))
    (folder / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\n" * listed)


def test_violations_are_the_last_counts(tmp_path):
    write_route(tmp_path, 2, 1, 2)
    assert run.route_violations(tmp_path, tmp_path) == 3
    write_route(tmp_path, 0, 0, 0)
    assert run.route_violations(tmp_path, tmp_path) == 0


def test_report_that_disagrees_with_the_log_fails(tmp_path):
    write_route(tmp_path, 2, 0, 1)
    with pytest.raises(SystemExit):
        run.route_violations(tmp_path, tmp_path)


def test_missing_or_truncated_route_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        run.route_violations(tmp_path, tmp_path)
    write_route(tmp_path, 0, 0, 0)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(SystemExit):
        run.route_violations(tmp_path, tmp_path)


def test_worst_of_setup_and_hold_in_both_orders():
    assert run.worst_slack("worst slack max -0.6422\nworst slack min 0.4460\n", "slow") == pytest.approx(-0.6422)
    assert run.worst_slack("worst slack max 0.3100\nworst slack min -0.0500\n", "fast") == pytest.approx(-0.05)
    assert run.worst_slack("worst slack min -0.0500\nworst slack max 0.3100\n", "fast") == pytest.approx(-0.05)


def test_missing_hold_slack_fails():
    with pytest.raises(SystemExit):
        run.worst_slack("worst slack max 0.3100\n", "fast")
