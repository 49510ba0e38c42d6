"""Tests of the K estimator"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import kest  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')
KNOWN = {'A': (0.9971, 1.0043, 0.9989), 'B': (1.0062, 0.9948, 1.0011)}


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize('bank', ['A', 'B'])
def test_recovers_known_words(bank):
    print('kest: recovering the words of bank %s' % bank)
    vref, residues = kest.read_points(case('kest_points.txt'))
    words = kest.estimate(residues[bank], vref)
    k1, k2, alpha = KNOWN[bank]
    # 1e-6 is far below a halved step or a swapped sign, and the offset must cancel
    assert words['K1'] == pytest.approx(k1, abs=1e-6)
    assert words['K2'] == pytest.approx(k2, abs=1e-6)
    assert words['alpha'] == pytest.approx(alpha, abs=1e-6)
    assert words['G'] == pytest.approx(alpha + (k1 + k2) / 2, abs=1e-6)


def test_swapped_points_move_the_words():
    print('kest: swapping points c and e')
    vref, residues = kest.read_points(case('kest_points.txt'))
    swapped = dict(residues['A'], c=residues['A']['e'], e=residues['A']['c'])
    words = kest.estimate(swapped, vref)
    assert abs(words['K1'] - KNOWN['A'][0]) > 0.5
    assert abs(words['K2'] - KNOWN['A'][1]) > 0.5


def test_main_prints_both_banks(capsys):
    print('kest: command line on the known case')
    assert kest.main([case('kest_points.txt')]) == 0
    out = capsys.readouterr().out
    assert 'bank A: K1 = 0.997100  K2 = 1.004300' in out
    assert 'bank B: K1 = 1.006200  K2 = 0.994800' in out


@pytest.mark.parametrize('name, message', [
    ('kest_missing.txt', 'points e missing'),
    ('kest_duplicate.txt', 'given twice'),
    ('kest_garbled.txt', 'not a number'),
    ('no_such_file.txt', 'cannot read'),
])
def test_bad_inputs_fail(name, message, capsys):
    print('kest: %s must fail' % name)
    assert kest.main([case(name)]) == 1
    assert message in capsys.readouterr().err


def test_residue_beyond_range_fails():
    print('kest: a residue beyond two Vref')
    vref, residues = kest.read_points(case('kest_points.txt'))
    with pytest.raises(kest.DataError, match='outside'):
        kest.estimate(dict(residues['B'], f=0.9), vref)
