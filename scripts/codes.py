#!/usr/bin/env python3
"""Conversion codes from a whole-circuit record"""
import argparse
import sys

import numpy as np

FULL_SCALE_CODES = 1024
BITS = 10


class DataError(Exception):
    pass


def read_wrdata(path, columns):
    # read an ngspice wrdata file written with wr_vecnames and wr_singlescale
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError('cannot read %s: %s' % (path, error))
    if not header or not rows:
        raise DataError('%s holds no data' % path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError('%s lacks columns %s' % (path, ', '.join(missing)))
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise DataError('%s has a line that is not numbers' % path)
    if table.ndim != 2 or table.shape[1] != len(header):
        raise DataError('%s has rows of unequal length' % path)
    return {name: table[:, header.index(name)] for name in columns}


COLUMNS = ['time', 'vin', 'vref_pins', 'clk', 'top_a', 'boot_en', 'dvalid'] + ['d%d' % bit for bit in range(BITS)]

# The pins sit below the bench's reference by the ladder's current in the source
# resistance (about 0.25%); more than this means a wrong column or a broken bench
PIN_REFERENCE_TOLERANCE = 0.02


def ideal_code(vin, vref):
    return FULL_SCALE_CODES / 2 * (1 + vin / vref)


def crossings(signal, threshold, rising):
    above = signal > threshold
    if rising:
        return np.flatnonzero(~above[:-1] & above[1:]) + 1
    return np.flatnonzero(above[:-1] & ~above[1:]) + 1


def sampling_edges(data, vdd):
    # bank A top plates open while its bootstrapped switches track vin
    half = vdd / 2
    return [data['time'][i] for i in crossings(data['top_a'], half, False) if data['boot_en'][i] > half]


def valid_codes(data, vdd):
    # dout read in the middle of each dvalid pulse
    time, half = data['time'], vdd / 2
    codes = []
    for index in crossings(data['dvalid'], half, True):
        ends = crossings(data['dvalid'][index:], half, False)
        end = index + ends[0] if len(ends) else len(time) - 1
        at = 0.5 * (time[index] + time[end])
        code = sum(1 << bit for bit in range(BITS) if np.interp(at, time, data['d%d' % bit]) > half)
        codes.append((time[index], code))
    return codes


def clock_period(data, vdd):
    rises = data['time'][crossings(data['clk'], vdd / 2, True)]
    if len(rises) < 3:
        raise DataError('the clock has fewer than three rising edges')
    return float(np.median(np.diff(rises)))


def conversions(data, vdd, latency_cycles):
    """Each valid code with the sampling edge and input that made it"""
    period = clock_period(data, vdd)
    latency = latency_cycles * period
    edges = np.array(sampling_edges(data, vdd))
    codes = valid_codes(data, vdd)
    if not codes:
        raise DataError('dvalid is never asserted')
    result = []
    for valid_time, code in codes:
        target = valid_time - latency
        if len(edges) == 0 or np.min(np.abs(edges - target)) > 0.5 * period:
            raise DataError('no sampling edge %.1f ns before the code at %.3f us' % (latency * 1e9, valid_time * 1e6))
        edge = edges[np.argmin(np.abs(edges - target))]
        result.append((edge, float(np.interp(edge, data['time'], data['vin'])), code))
    return result


def held_level(data, at, span_ns, tolerance):
    """The input held at a sampling edge, or None while it still moves

    The level is the median a span before the edge, where the pins have settled. The sampling kicks
    on the pins (a few mV for a few ns) must not count as a step, so the window before the edge is
    compared by its median too.
    """
    time, vin = data['time'], data['vin']
    late = np.interp(np.linspace(at - 20e-9, at, 41), time, vin)
    early = np.interp(np.linspace(at - span_ns * 1e-9, at - (span_ns - 20) * 1e-9, 41), time, vin)
    level = float(np.median(early))
    if abs(level - float(np.median(late))) > tolerance:
        return None
    return level


def pin_reference(data, at, nominal):
    """refp - refn at the pins over the clock cycle before a sampling edge"""
    window = np.interp(np.linspace(at - 50e-9, at, 101), data['time'], data['vref_pins'])
    reference = float(np.median(window))
    if not abs(reference / nominal - 1) <= PIN_REFERENCE_TOLERANCE:
        raise DataError('the pin reference %.6f V is more than %.0f%% from the bench reference %.6f V'
                        % (reference, 100 * PIN_REFERENCE_TOLERANCE, nominal))
    return reference


def worst(rows):
    if not rows:
        raise DataError('no conversion on a steady input')
    return max(rows, key=lambda row: abs(row[-1]))


def steady_conversions(data, vdd, latency_cycles, steady_ns, vref):
    """Each conversion of a steady input: edge, level, pin reference, code, ideal, error"""
    lsb = 2 * vref / FULL_SCALE_CODES
    rows = []
    for edge, vin, code in conversions(data, vdd, latency_cycles):
        level = held_level(data, edge, steady_ns, lsb)
        if level is not None:
            reference = pin_reference(data, edge, vref)
            ideal = ideal_code(level, reference)
            rows.append((edge, level, reference, code, ideal, code - ideal))
    return rows


def report_convert(data, args):
    # codes against the ideal from the pin reference, on steady inputs only
    rows = steady_conversions(data, args.vdd, args.latency_cycles, args.steady_ns, args.vref)
    if len(rows) < args.expect:
        raise DataError('%d conversions on a steady input, %d expected' % (len(rows), args.expect))
    largest = worst(rows)
    print('%10s %10s %11s %6s %9s %7s' % ('t_us', 'vin_mV', 'vref_pin_mV', 'code', 'ideal', 'error'))
    for edge, vin, reference, code, ideal, error in rows:
        print('%10.3f %10.2f %11.3f %6d %9.2f %7.2f' % (edge * 1e6, vin * 1e3, reference * 1e3, code, ideal, error))
    print('conversions = %d' % len(rows))
    print('max_error_lsb = %.3f' % abs(largest[-1]))


def report_wake(data, args):
    # release to the sampling edge of the first code within 1 LSB of the settled one
    release = crossings(data['pd'], args.vdd / 2, False)
    if len(release) == 0:
        raise DataError('pd is never released')
    released = data['time'][release[-1]]
    rows = [row for row in conversions(data, args.vdd, args.latency_cycles) if row[0] > released]
    if len(rows) < args.expect:
        raise DataError('%d conversions after release, %d expected' % (len(rows), args.expect))
    settled = rows[-1][2]
    for edge, vin, code in rows:
        print('%10.3f %10.2f %6d' % (edge * 1e6, vin * 1e3, code))
    first = next(row for row in rows if abs(row[2] - settled) <= 1)
    print('settled_code = %d' % settled)
    print('valid_ns = %.1f' % ((first[0] - released) * 1e9))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('mode', choices=['convert', 'wake'])
    parser.add_argument('data')
    parser.add_argument('--vref', type=float, required=True, help='bench reference, to check the pins against')
    parser.add_argument('--vdd', type=float, required=True)
    parser.add_argument('--latency-cycles', type=float, required=True, help='clock cycles from the sampling edge to dvalid')
    parser.add_argument('--steady-ns', type=float, default=200.0, help='how long the input must hold before a sampling edge')
    parser.add_argument('--expect', type=int, default=1, help='least number of conversions')
    args = parser.parse_args(argv)
    columns = COLUMNS + (['pd'] if args.mode == 'wake' else [])
    try:
        data = read_wrdata(args.data, columns)
        if args.mode == 'convert':
            report_convert(data, args)
        else:
            report_wake(data, args)
    except DataError as error:
        print('codes: %s' % error, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
