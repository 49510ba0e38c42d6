"""Tests of the model agreement script"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import agreement  # noqa: E402
import kest  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')


def case(name):
    return os.path.join(CASES, name)


def tables():
    _, residues = kest.read_points(case('kest_points.txt'))
    transistors = agreement.flatten(residues)
    model = dict(transistors)
    model[('B', 'f')] += 0.41e-3
    model[('A', 'c')] -= 0.37e-3
    model[('A', 'g')] += 0.05e-3
    return model, transistors


@pytest.mark.parametrize('reverse', [False, True])
def test_same_worst_point_in_either_order(reverse):
    print('agreement: worst point with the points %s' % ('reversed' if reverse else 'in order'))
    model, transistors = tables()
    keys = sorted(model, reverse=reverse)
    worst, error, _ = agreement.compare({key: model[key] for key in keys},
                                        {key: transistors[key] for key in reversed(keys)})
    assert worst == ('B', 'f')
    assert error == pytest.approx(0.41e-3, abs=1e-9)


def test_negative_error_can_be_worst():
    print('agreement: a negative error larger than the positive one')
    model, transistors = tables()
    model[('A', 'c')] -= 0.2e-3
    worst, error, _ = agreement.compare(model, transistors)
    assert worst == ('A', 'c')
    assert error == pytest.approx(-0.57e-3, abs=1e-9)


def test_missing_point_fails():
    print('agreement: a point missing from the model')
    model, transistors = tables()
    del model[('B', 'e')]
    with pytest.raises(kest.DataError, match='Be'):
        agreement.compare(model, transistors)


def test_command_line(capsys):
    print('agreement: command line against itself, then against garbled and missing files')
    assert agreement.main([case('kest_points.txt'), case('kest_points.txt')]) == 0
    assert 'agreement_mv = 0.0000' in capsys.readouterr().out
    assert agreement.main([case('kest_points.txt'), case('kest_garbled.txt')]) == 1
    assert agreement.main([case('kest_missing.txt'), case('kest_points.txt')]) == 1
