#!/usr/bin/env python3
"""SNDR of the model's coherent sine record"""
import argparse
import struct
import sys
import zlib

import numpy as np

import kest

CODES = 1024


def read_codes(path):
    # one code a line; '#' lines are comments
    try:
        with open(path) as handle:
            lines = [line.split('#', 1)[0].strip() for line in handle]
    except OSError as error:
        raise kest.DataError('cannot read %s: %s' % (path, error))
    lines = [line for line in lines if line]
    try:
        codes = np.array([int(line) for line in lines])
    except ValueError:
        raise kest.DataError('%s has a line that is not a code' % path)
    if len(codes) < 64:
        raise kest.DataError('%s holds %d codes, fewer than 64' % (path, len(codes)))
    if codes.min() < 0 or codes.max() >= CODES:
        raise kest.DataError('%s has codes outside 0 to %d' % (path, CODES - 1))
    return codes


def spectrum(codes):
    # power per bin of the coherent record, DC removed
    values = codes - np.mean(codes)
    return np.abs(np.fft.rfft(values)) ** 2


def sndr_db(codes, cycles):
    power = spectrum(codes)
    if not 0 < cycles < len(power) - 1:
        raise kest.DataError('signal bin %d outside the spectrum' % cycles)
    if np.gcd(cycles, len(codes)) != 1:
        raise kest.DataError('%d cycles in %d codes is not coherent' % (cycles, len(codes)))
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise kest.DataError('no signal or no error power in the record')
    return 10 * np.log10(signal / rest)


def write_png(path, power, width=512, height=200):
    # draw the spectrum in dB below the signal as grey bars, 120 dB tall
    decibels = 10 * np.log10(np.maximum(power[1:], 1e-30) / np.max(power[1:]))
    columns = np.array_split(decibels, width)
    image = np.full((height, width), 255, dtype=np.uint8)
    for x, column in enumerate(columns):
        top = int(np.clip(-np.max(column) / 120 * height, 0, height - 1))
        image[top:, x] = 60
    for level in range(20, 120, 20):
        image[int(level / 120 * height), ::4] = 160
    raw = b''.join(b'\x00' + bytes(row) for row in image)

    def chunk(kind, data):
        block = kind + data
        return struct.pack('>I', len(data)) + block + struct.pack('>I', zlib.crc32(block) & 0xffffffff)

    with open(path, 'wb') as handle:
        handle.write(b'\x89PNG\r\n\x1a\n')
        handle.write(chunk(b'IHDR', struct.pack('>IIBBBBB', width, height, 8, 0, 0, 0, 0)))
        handle.write(chunk(b'IDAT', zlib.compress(raw, 9)))
        handle.write(chunk(b'IEND', b''))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('codes', help='file of codes, one a line')
    parser.add_argument('--cycles', type=int, required=True, help='sine cycles in the record')
    parser.add_argument('--spectrum', help='write bin and dB below the signal to this file')
    parser.add_argument('--png', help='draw the spectrum into this PNG')
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.codes)
        print('model_sndr: %d codes from %s' % (len(codes), args.codes))
        value = sndr_db(codes, args.cycles)
    except kest.DataError as error:
        print('model_sndr: %s' % error, file=sys.stderr)
        return 1
    power = spectrum(codes)
    if args.spectrum:
        with open(args.spectrum, 'w') as handle:
            handle.write('# bin dB_below_signal, %d codes, signal in bin %d\n' % (len(codes), args.cycles))
            for index, level in enumerate(10 * np.log10(np.maximum(power, 1e-30) / power[args.cycles])):
                handle.write('%d %.2f\n' % (index, level))
        print('model_sndr: spectrum written to %s' % args.spectrum)
    if args.png:
        write_png(args.png, power)
        print('model_sndr: picture written to %s' % args.png)
    print('sndr_db = %.3f' % value)
    return 0


if __name__ == '__main__':
    sys.exit(main())
