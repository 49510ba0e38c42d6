#!/usr/bin/env python3
"""Calibration words from the seven point residues"""
import argparse
import math
import sys

POINTS = 'abcdefg'
BANKS = 'AB'


class DataError(Exception):
    pass


def read_points(path):
    # lines 'vref VOLTS' and 'BANK POINT VOLTS'; '#' starts a comment
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise DataError('cannot read %s: %s' % (path, error))
    vref = None
    residues = {bank: {} for bank in BANKS}
    for number, line in enumerate(lines, 1):
        fields = line.split('#', 1)[0].split()
        if not fields:
            continue
        try:
            if fields[0] == 'vref' and len(fields) == 2:
                if vref is not None:
                    raise DataError('%s:%d: second vref' % (path, number))
                vref = float(fields[1])
                continue
            if len(fields) != 3 or fields[0] not in BANKS or fields[1] not in POINTS:
                raise DataError('%s:%d: not a point line: %s' % (path, number, line.strip()))
            value = float(fields[2])
        except ValueError:
            raise DataError('%s:%d: not a number: %s' % (path, number, line.strip()))
        if not math.isfinite(value):
            raise DataError('%s:%d: residue is not finite' % (path, number))
        if fields[1] in residues[fields[0]]:
            raise DataError('%s:%d: point %s%s given twice' % (path, number, fields[0], fields[1]))
        residues[fields[0]][fields[1]] = value
    if vref is None or not vref > 0:
        raise DataError('%s: no positive vref' % path)
    return vref, residues


def estimate(residues, vref):
    # K1 and K2 from the point pairs, G from the held edge levels plus the mean step
    missing = [point for point in POINTS if point not in residues]
    if missing:
        raise DataError('points %s missing' % ', '.join(missing))
    if not vref > 0:
        raise DataError('vref must be positive')
    v = residues
    for point in POINTS:
        if not math.isfinite(v[point]) or abs(v[point]) > 2 * vref:
            raise DataError('point %s residue %g V lies outside +-2 Vref' % (point, v[point]))
    k1 = (v['a'] - v['b'] + v['c'] - v['d']) / (2 * vref)
    k2 = (v['d'] - v['e'] + v['f'] - v['g']) / (2 * vref)
    alpha = (v['f'] - v['b']) / (2 * vref)
    gain = alpha + (k1 + k2) / 2
    return {'K1': k1, 'K2': k2, 'G': gain, 'alpha': alpha}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('points', help='file of point residues')
    args = parser.parse_args(argv)
    try:
        vref, residues = read_points(args.points)
        print('kest: %s, vref %.6f V' % (args.points, vref))
        for bank in BANKS:
            words = estimate(residues[bank], vref)
            print('bank %s: K1 = %.6f  K2 = %.6f  G = %.6f  alpha = %.6f'
                  % (bank, words['K1'], words['K2'], words['G'], words['alpha']))
    except DataError as error:
        print('kest: %s' % error, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
