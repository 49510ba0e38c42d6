"""Tests of the model SNDR measurement"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import kest  # noqa: E402
import model_sndr  # noqa: E402

POINTS = 4096
CYCLES = 1021


def sine_codes(amplitude, noise_lsb=0.0, seed=3):
    # ideal 10-bit quantiser of a coherent sine, amplitude as a fraction of full scale
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    value = 512 + 512 * amplitude * np.sin(phase + 0.1)
    value = value + np.random.default_rng(seed).standard_normal(POINTS) * noise_lsb
    return np.clip(np.round(value), 0, 1023).astype(int)


def test_ideal_quantiser():
    print('model_sndr: ideal 10-bit quantiser at -1 dBFS')
    # 6.02 * 10 + 1.76 - 1 = 60.96 dB
    assert model_sndr.sndr_db(sine_codes(0.891), CYCLES) == pytest.approx(60.96, abs=0.3)


def test_half_amplitude_loses_six_db():
    print('model_sndr: half the amplitude')
    full = model_sndr.sndr_db(sine_codes(0.891, noise_lsb=2.0), CYCLES)
    half = model_sndr.sndr_db(sine_codes(0.4455, noise_lsb=2.0), CYCLES)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_known_noise():
    print('model_sndr: 2 LSB of added noise')
    # signal 0.891**2 * 512**2 / 2, noise 4 + 1/12 LSB squared
    expected = 10 * np.log10(0.891 ** 2 * 512 ** 2 / 2 / (4 + 1 / 12))
    assert model_sndr.sndr_db(sine_codes(0.891, noise_lsb=2.0), CYCLES) == pytest.approx(expected, abs=0.3)


def test_wrong_bin_and_bad_records(tmp_path):
    print('model_sndr: wrong bin, non-coherent record, garbled and short files')
    codes = sine_codes(0.891)
    assert model_sndr.sndr_db(codes, CYCLES + 2) < 10
    with pytest.raises(kest.DataError, match='coherent'):
        model_sndr.sndr_db(codes, 1024)
    garbled = tmp_path / 'garbled.txt'
    garbled.write_text('512\n51x\n' + '512\n' * 100)
    assert model_sndr.main([str(garbled), '--cycles', '7']) == 1
    short = tmp_path / 'short.txt'
    short.write_text('512\n' * 10)
    assert model_sndr.main([str(short), '--cycles', '7']) == 1
    wide = tmp_path / 'wide.txt'
    wide.write_text('1024\n' * 100)
    assert model_sndr.main([str(wide), '--cycles', '7']) == 1
