"""Tests of the logic flow bench's report reading"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')
EXPECTED = ['setup_ns', 'hold_ns', 'word_delay_ns', 'antenna_nets']


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_read_from_report():
    figures = flow.read_figures(case('flow_report_slow.txt'), EXPECTED)
    assert figures == {'setup_ns': 12.345, 'hold_ns': 0.215, 'word_delay_ns': 3.12, 'antenna_nets': 0}


def test_worst_slack_is_the_smaller_in_both_orders():
    assert flow.worst_slack({'setup_ns': 12.3, 'hold_ns': 0.2}) == 0.2
    assert flow.worst_slack({'setup_ns': 0.2, 'hold_ns': 12.3}) == 0.2
    assert flow.worst_slack({'setup_ns': -1.5, 'hold_ns': 0.4}) == -1.5
    assert flow.worst_slack({'setup_ns': 0.4, 'hold_ns': -1.5}) == -1.5


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match='hold_ns'):
        flow.read_figures(case('flow_report_garbled.txt'), EXPECTED)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match='hold_ns'):
        flow.read_figures(case('flow_report_cut.txt'), EXPECTED)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.read_figures('', EXPECTED)


def test_repeated_figure_fails():
    text = case('flow_report_slow.txt') + 'flow_figure hold_ns -0.5\n'
    with pytest.raises(ValueError, match='twice'):
        flow.read_figures(text, EXPECTED)


def test_route_errors_read_from_metrics():
    assert flow.route_errors(case('flow_route_metrics.json')) == 3


def test_route_errors_missing_fails():
    with pytest.raises(ValueError):
        flow.route_errors(case('flow_route_metrics_missing.json'))


def test_route_errors_garbled_fails():
    with pytest.raises(ValueError):
        flow.route_errors('{"detailedroute__route__drc_errors": ')
