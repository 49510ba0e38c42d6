#!/usr/bin/env python3
"""Worst residue difference between the model and the transistors at the calibration points"""
import argparse
import sys

import kest


def compare(model, transistors):
    # both map (bank, point) to volts; every point of both banks must be in both
    expected = [(bank, point) for bank in kest.BANKS for point in kest.POINTS]
    for name, table in (('model', model), ('transistors', transistors)):
        missing = [bank + point for bank, point in expected if (bank, point) not in table]
        if missing:
            raise kest.DataError('%s lack points %s' % (name, ', '.join(missing)))
    differences = {key: model[key] - transistors[key] for key in expected}
    worst = max(expected, key=lambda key: (abs(differences[key]), key))
    return worst, differences[worst], differences


def flatten(residues):
    return {(bank, point): value for bank, points in residues.items() for point, value in points.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('model', help='point residues of the model')
    parser.add_argument('transistors', help='point residues of the transistors')
    parser.add_argument('--name', default='agreement_mv', help='name of the printed figure')
    args = parser.parse_args(argv)
    try:
        _, model = kest.read_points(args.model)
        _, transistors = kest.read_points(args.transistors)
        worst, error, differences = compare(flatten(model), flatten(transistors))
    except kest.DataError as error:
        print('agreement: %s' % error, file=sys.stderr)
        return 1
    for (bank, point), difference in sorted(differences.items()):
        print('point %s%s: model %+.6f V, transistors %+.6f V, difference %+.3f mV'
              % (bank, point, model[bank][point], transistors[bank][point], 1000 * difference))
    print('worst point %s%s, %+.3f mV' % (worst[0], worst[1], 1000 * error))
    print('%s = %.4f' % (args.name, 1000 * abs(error)))
    return 0


if __name__ == '__main__':
    sys.exit(main())
