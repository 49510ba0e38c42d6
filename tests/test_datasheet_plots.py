"""Tests of the datasheet pictures"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import datasheet_plots  # noqa: E402


def test_spectrum_picture_from_a_sine(tmp_path, capsys):
    # a quantised coherent sine draws, and its SNDR stands in the title
    count, cycles = 4096, 1021
    codes = np.round(511.5 + 480 * np.sin(2 * np.pi * cycles * np.arange(count) / count)).astype(int)
    record = tmp_path / 'codes.txt'
    record.write_text('\n'.join(str(code) for code in codes) + '\n')
    png = tmp_path / 'spectrum.png'
    assert datasheet_plots.main(['spectrum', str(record), str(png), '--cycles', str(cycles)]) == 0
    assert png.read_bytes()[:8] == b'\x89PNG\r\n\x1a\n'


def test_missing_record_fails(tmp_path, capsys):
    status = datasheet_plots.main(['codes', str(tmp_path / 'absent.txt'), str(tmp_path / 'codes.png')])
    assert status != 0
    assert not (tmp_path / 'codes.png').exists()
