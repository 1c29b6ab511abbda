# ============================================================================
# test_flow_bench.py    flow figures from routing and timing reports
# ============================================================================

import pathlib

import pytest

from tsense.flow_bench import (ReportError, corner_figures, drc_report_violations, figures,
                               route_log_violations, route_violations, worst_slack)

# The timing report and the routing log are cut from runs of the flow on
# this controller, with groups and rows reordered and the router's last count
# set to 2. The fanout row is that of a clock tree built with buffers 100 um
# apart. The DRC report is written here in the detailed router's format.
CASES = pathlib.Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing_slow.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()


def swap_groups(text, first, second):
    """The report with two groups of one section in the other order."""
    head, rest = text.split(first, 1)
    one, rest = rest.split(second, 1)
    two, tail = rest.split("\n\n==", 1)
    return head + second + two + "\n\n" + first + one.rstrip("\n") + "\n\n==" + tail


# ---------------------------------------------------------------- timing
def slack(text):
    figures = corner_figures(text, "slow")
    return figures["setup"], figures["hold"]


def test_known_setup_and_hold():
    assert slack(TIMING) == (199.4695, 0.2860)


def test_known_electrical_count():
    assert corner_figures(TIMING, "slow")["electrical"] == 1


def test_clean_electrical_section():
    start = TIMING.index("== electrical")
    text = TIMING[:start] + "== electrical\n\n== end\n"
    assert corner_figures(text, "slow")["electrical"] == 0


def test_garbled_electrical_row_fails():
    text = TIMING.replace("     -8 (VIOLATED)", "     -8 (?)")
    with pytest.raises(ReportError):
        corner_figures(text, "slow")


def test_groups_in_either_order():
    swapped = swap_groups(TIMING, "max_delay/setup group clk", "max_delay/setup group asynchronous")
    swapped = swap_groups(swapped, "min_delay/hold group asynchronous", "min_delay/hold group clk")
    assert swapped != TIMING
    assert slack(swapped) == (199.4695, 0.2860)


@pytest.mark.parametrize("slacks, worst", [
    ([0.286, -0.12], -0.12),
    ([-0.12, 0.286], -0.12),
    ([199.47, 0.29], 0.29),
    ([0.29, 199.47], 0.29),
])
def test_worst_slack_in_both_orders(slacks, worst):
    assert worst_slack(slacks) == worst


def test_violated_hold_is_negative():
    text = TIMING.replace("    0.9090    1.2359    0.3269 (MET)", "    1.5000    1.2359   -0.2641 (VIOLATED)")
    assert slack(text)[1] == -0.2641


def test_slack_that_does_not_follow_from_its_delays_fails():
    # Required and actual swapped: the slack keeps its value and loses its sign.
    text = TIMING.replace("500.6447  301.1752  199.4695", "301.1752  500.6447  199.4695")
    with pytest.raises(ReportError):
        corner_figures(text, "slow")


# Rows of the periodic timer's registers, whose clock edges lie microseconds
# after clk's, cut from a run of the flow on the controller with the timer.
TIMER_SETUP = "timer.eighths[1]$_DFF_NN0_/RESET_B (sg13g2_dfrbpq_1) 7002.0171 6310.0391  691.9784 (MET)"
TIMER_HOLD = ("timer.two_hundredths[2]$_DFF_NN0_/RESET_B (sg13g2_dfrbpq_1) "
              "55003.3398 55008.4102    5.0664 (MET)")


def with_row(text, group, row):
    """The report with one more row at the end of a group's table."""
    start = text.index(group)
    end = text.index("\n\n", text.index("-----", start))
    return text[:end] + "\n" + row + text[end:]


def test_late_timer_rows_round_in_single_precision():
    text = with_row(TIMING, "max_delay/setup group asynchronous", TIMER_SETUP)
    text = with_row(text, "min_delay/hold group asynchronous", TIMER_HOLD)
    assert slack(text) == (199.4695, 0.2860)


def test_late_timer_row_with_delays_swapped_fails():
    row = TIMER_SETUP.replace("7002.0171 6310.0391", "6310.0391 7002.0171")
    with pytest.raises(ReportError):
        corner_figures(with_row(TIMING, "max_delay/setup group asynchronous", row), "slow")


def test_late_timer_row_off_by_two_picoseconds_fails():
    row = TIMER_SETUP.replace("691.9784", "691.9804")
    with pytest.raises(ReportError):
        corner_figures(with_row(TIMING, "max_delay/setup group asynchronous", row), "slow")


def test_wrong_corner_fails():
    with pytest.raises(ReportError):
        corner_figures(TIMING, "fast")


@pytest.mark.parametrize("cut", ["== hold\n", "== electrical\n", "== end\n", "== check_setup\n"])
def test_missing_section_fails(cut):
    with pytest.raises(ReportError):
        corner_figures(TIMING.replace(cut, ""), "slow")


def test_missing_clock_group_fails():
    text = TIMING.replace("min_delay/hold group clk", "min_delay/hold group strobe")
    with pytest.raises(ReportError):
        corner_figures(text, "slow")


def test_garbled_row_fails():
    text = TIMING.replace("  0.2860 (MET)", "  0.28x0 (MET)")
    with pytest.raises(ReportError):
        corner_figures(text, "slow")


def test_unconstrained_endpoint_fails():
    text = TIMING.replace("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n  strobe\n")
    with pytest.raises(ReportError):
        corner_figures(text, "slow")


def test_empty_group_fails():
    start = TIMING.index("min_delay/hold group clk")
    end = TIMING.index("== electrical")
    text = TIMING[:start] + "min_delay/hold group clk\n\n" + TIMING[end:]
    with pytest.raises(ReportError):
        corner_figures(text, "slow")


# ---------------------------------------------------------------- routing
def test_known_route_count_is_the_last_iteration():
    assert route_log_violations(ROUTE_LOG) == 2
    assert drc_report_violations(DRC_REPORT) == 2
    assert route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_clean_route():
    log = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert route_violations(log, "") == 0


def test_counts_that_disagree_fail():
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG, "")


def test_unfinished_route_fails():
    with pytest.raises(ReportError):
        route_log_violations(ROUTE_LOG.replace("Complete detail routing.", "Start detail routing."))


def test_log_without_count_fails():
    with pytest.raises(ReportError):
        route_log_violations("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("old, new", [
    ("    bbox = ( 80.16, 92.4 ) - ( 80.4, 92.61 ) on Layer Metal3\n", ""),
    ("on Layer Metal2", "on Layer"),
    ("  violation type: Short", "violation Short"),
])
def test_garbled_drc_report_fails(old, new):
    with pytest.raises(ReportError):
        drc_report_violations(DRC_REPORT.replace(old, new))


# ---------------------------------------------------------------- run folder
def test_missing_report_fails(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "reports").mkdir()
    (tmp_path / "logs" / "5_2_route.log").write_text(ROUTE_LOG)
    (tmp_path / "reports" / "5_route_drc.rpt").write_text(DRC_REPORT)
    (tmp_path / "timing_slow.rpt").write_text(TIMING)
    with pytest.raises(ReportError):
        figures(tmp_path)
