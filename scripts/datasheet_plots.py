#!/usr/bin/env python3
"""Datasheet pictures from run records"""
import argparse
import sys

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import codes  # noqa: E402
import kest  # noqa: E402
import model_sndr  # noqa: E402


def save(figure, axis, path, xlabel, ylabel, ylim, title):
    # label, grid and write one picture
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_ylim(*ylim)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print('datasheet_plots: wrote %s' % path)


def plot_spectrum(args):
    # model spectrum in dB below the signal
    record = model_sndr.read_codes(args.record)
    power = model_sndr.spectrum(record)
    sndr = model_sndr.sndr_db(record, args.cycles)
    decibels = 10 * np.log10(np.maximum(power[1:], 1e-30) / np.max(power[1:]))
    frequency = np.arange(1, len(power)) / len(record) * args.rate / 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency, decibels, linewidth=0.6, color='0.2')
    save(figure, axis, args.png, 'frequency (MHz)', 'power below the signal (dB)', (-130, 5),
         '%s, %d codes, SNDR %.2f dB' % (args.title, len(record), sndr))


def plot_codes(args):
    # code error against the held input, ideal from the pin reference
    data = codes.read_wrdata(args.record, codes.COLUMNS)
    rows = codes.steady_conversions(data, args.vdd, args.latency_cycles, 200.0, args.vref)
    if not rows:
        raise codes.DataError('no conversion on a steady input in %s' % args.record)
    levels = [row[1] * 1e3 for row in rows]
    errors = [row[-1] for row in rows]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.axhline(0, color='0.6', linewidth=0.8)
    axis.plot(levels, errors, 'o', color='0.2')
    save(figure, axis, args.png, 'input (mV, differential)', 'code minus ideal (LSB)', (-2.5, 2.5), args.title)


def plot_residue(args):
    # residue error against its final value after each amplifying phase starts
    data = codes.read_wrdata(args.record, ['time', 'residue', 'sum_a'])
    time, residue = data['time'], data['residue']
    starts = time[codes.crossings(data['sum_a'], args.vdd / 2, True)]
    starts = starts[starts > 420e-9]
    if len(starts) < args.excitation:
        raise codes.DataError('%d amplifying phases in %s' % (len(starts), args.record))
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for number, start in enumerate(starts, 1):
        window = (time >= start) & (time <= start + 60e-9)
        final = np.interp(start + 115e-9, time, residue)
        style = {'color': '0.1', 'linewidth': 1.2} if number == args.excitation else {'color': '0.7', 'linewidth': 0.6}
        axis.plot((time[window] - start) * 1e9, (residue[window] - final) * 1e3, **style)
    axis.axvline(24, color='0.4', linestyle='--', linewidth=0.8)
    axis.axhspan(-0.4, 0.4, color='0.9')
    save(figure, axis, args.png, 'time into the amplifying phase (ns)', 'residue minus final (mV)', (-3, 3), args.title)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('kind', choices=['spectrum', 'codes', 'residue'])
    parser.add_argument('record')
    parser.add_argument('png')
    parser.add_argument('--title', default='')
    parser.add_argument('--cycles', type=int, default=1021, help='signal cycles of the model record')
    parser.add_argument('--rate', type=float, default=2e6, help='conversion rate of the model record')
    parser.add_argument('--vref', type=float, default=0.3)
    parser.add_argument('--vdd', type=float, default=1.2)
    parser.add_argument('--latency-cycles', type=float, default=19)
    parser.add_argument('--excitation', type=int, default=1, help='amplifying phase drawn dark')
    args = parser.parse_args(argv)
    try:
        {'spectrum': plot_spectrum, 'codes': plot_codes, 'residue': plot_residue}[args.kind](args)
    except (codes.DataError, kest.DataError) as error:
        print('datasheet_plots: %s' % error, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
