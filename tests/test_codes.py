"""Tests of the conversion-code measurement"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import codes  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')
VREF = 0.3
VDD = 1.2
PERIOD_NS = 50.0
CONVERSION_NS = 500.0
LATENCY_NS = 600.0
LEVELS = [-0.27, -0.15, -0.05, 0.0, 0.07, 0.2, 0.28]


def exact(vin):
    return int(np.clip(np.round(512 * (1 + vin / VREF)), 0, 1023))


def write_record(path, levels, code_of, release_ns=None, kick_mv=0.0, step_at_ns=None, pin_reference=VREF):
    # stair input, one sampling edge and one dvalid pulse per conversion
    time = np.arange(0, CONVERSION_NS * (len(levels) + 2), 0.5) * 1e-9
    columns = {name: np.zeros_like(time) for name in codes.COLUMNS + ['pd']}
    columns['time'] = time
    columns['vref_pins'][:] = pin_reference
    columns['clk'] = VDD * (((time * 1e9) % PERIOD_NS) < PERIOD_NS / 2)
    if release_ns is not None:
        columns['pd'][time < release_ns * 1e-9] = VDD
    for index, level in enumerate(levels):
        columns['vin'][time >= index * CONVERSION_NS * 1e-9] = level
    for index, level in enumerate(levels):
        start = index * CONVERSION_NS
        edge = (start + 300) * 1e-9
        columns['top_a'][(time >= edge - 20e-9) & (time < edge)] = VDD
        kick = (time >= edge - 15e-9) & (time < edge - 12e-9)
        columns['vin'][kick] += kick_mv * 1e-3
        columns['boot_en'][(time >= edge - 50e-9) & (time < edge + 1e-9)] = VDD
        pulse = (time >= edge + LATENCY_NS * 1e-9) & (time < edge + (LATENCY_NS + PERIOD_NS) * 1e-9)
        columns['dvalid'][pulse] = VDD
        code = code_of(index, level)
        for bit in range(10):
            columns['d%d' % bit][pulse] = VDD * ((code >> bit) & 1)
    if step_at_ns is not None:
        columns['vin'][time >= step_at_ns * 1e-9] += 0.01
    names = list(columns)
    with open(path, 'w') as handle:
        handle.write(' '.join(names) + '\n')
        for row in zip(*(columns[name] for name in names)):
            handle.write(' '.join('%.9e' % value for value in row) + '\n')


def run(capsys, mode, path, *extra):
    status = codes.main([mode, str(path), '--vref', str(VREF), '--vdd', str(VDD),
                         '--latency-cycles', str(LATENCY_NS / PERIOD_NS)] + list(extra))
    return status, capsys.readouterr()


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(name + ' = '):
            return float(line.split('=')[1])
    raise AssertionError('no figure ' + name)


def test_exact_codes_pass(tmp_path, capsys):
    path = tmp_path / 'exact.txt'
    write_record(path, LEVELS, lambda index, vin: exact(vin))
    status, out = run(capsys, 'convert', path, '--expect', str(len(LEVELS)))
    assert status == 0
    assert figure(out.out, 'conversions') == len(LEVELS)
    assert figure(out.out, 'max_error_lsb') <= 0.5


def test_gain_of_two_is_caught(tmp_path, capsys):
    path = tmp_path / 'double.txt'
    write_record(path, LEVELS, lambda index, vin: exact(vin / 2))
    status, out = run(capsys, 'convert', path)
    assert status == 0
    assert figure(out.out, 'max_error_lsb') > 200


def test_swapped_sign_is_caught(tmp_path, capsys):
    path = tmp_path / 'sign.txt'
    write_record(path, LEVELS, lambda index, vin: exact(-vin))
    status, out = run(capsys, 'convert', path)
    assert figure(out.out, 'max_error_lsb') > 100


def test_offset_of_three_codes(tmp_path, capsys):
    path = tmp_path / 'offset.txt'
    write_record(path, [-0.1, 0.1], lambda index, vin: exact(vin) + 3)
    status, out = run(capsys, 'convert', path)
    assert 2.5 <= figure(out.out, 'max_error_lsb') <= 3.5


def test_step_at_a_threshold_is_caught(tmp_path, capsys):
    # two levels 0.2 mV apart across -Vref/4, the lower one two codes low, both counted
    path = tmp_path / 'threshold.txt'
    levels = [-0.0751, -0.0749]
    write_record(path, levels, lambda index, vin: exact(vin) - (2 if index == 0 else 0))
    status, out = run(capsys, 'convert', path, '--expect', '2')
    assert status == 0
    assert figure(out.out, 'conversions') == 2
    assert figure(out.out, 'max_error_lsb') == pytest.approx(1.83, abs=0.01)


def test_codes_follow_the_pin_reference(tmp_path, capsys):
    # the pins 0.3% below the bench: codes exact against the pins pass, codes against the bench's 0.3 V miss
    pins = VREF * 0.997
    path = tmp_path / 'pins.txt'
    write_record(path, LEVELS, lambda index, vin: int(np.clip(np.round(512 * (1 + vin / pins)), 0, 1023)),
                 pin_reference=pins)
    status, out = run(capsys, 'convert', path, '--expect', str(len(LEVELS)))
    assert status == 0
    assert figure(out.out, 'max_error_lsb') <= 0.5

    path = tmp_path / 'bench.txt'
    write_record(path, LEVELS, lambda index, vin: exact(vin), pin_reference=pins)
    status, out = run(capsys, 'convert', path, '--expect', str(len(LEVELS)))
    assert status == 0
    assert figure(out.out, 'max_error_lsb') == pytest.approx(512 * 0.28 / pins * 0.003, abs=0.5)
    assert figure(out.out, 'max_error_lsb') > 0.9


def test_pin_reference_far_from_the_bench_fails(tmp_path, capsys):
    path = tmp_path / 'farpins.txt'
    write_record(path, LEVELS, lambda index, vin: exact(vin), pin_reference=VREF / 2)
    status, out = run(capsys, 'convert', path)
    assert status != 0
    assert 'pin reference' in out.err


def test_wrong_latency_fails(tmp_path, capsys):
    path = tmp_path / 'latency.txt'
    write_record(path, LEVELS, lambda index, vin: exact(vin))
    status = codes.main(['convert', str(path), '--vref', str(VREF), '--vdd', str(VDD), '--latency-cycles',
                         str((LATENCY_NS - 250) / PERIOD_NS)])
    assert status != 0


def test_sampling_kicks_are_not_steps(tmp_path, capsys):
    # a 2 mV kick of 3 ns on the pins before each edge leaves every conversion counted
    path = tmp_path / 'kick.txt'
    write_record(path, LEVELS, lambda index, vin: exact(vin), kick_mv=2.0)
    status, out = run(capsys, 'convert', path, '--expect', str(len(LEVELS)))
    assert status == 0
    assert figure(out.out, 'max_error_lsb') <= 0.5


def test_input_step_before_edge_is_left_out(tmp_path, capsys):
    # a 10 mV step 100 ns before the third sampling edge removes that conversion only
    path = tmp_path / 'step.txt'
    write_record(path, LEVELS, lambda index, vin: exact(vin), step_at_ns=2 * CONVERSION_NS + 200)
    status, out = run(capsys, 'convert', path)
    assert status == 0
    assert figure(out.out, 'conversions') == len(LEVELS) - 1


@pytest.mark.parametrize('errors', [(0.5, -1.5), (-1.5, 0.5)])
def test_worst_in_either_order(errors):
    rows = [(0.0, 0.0, 0, 0.0, errors[0]), (1.0, 0.0, 0, 0.0, errors[1])]
    assert codes.worst(rows)[-1] == -1.5


def test_wake_time_of_first_settled_code(tmp_path, capsys):
    # the third conversion after release is the first within 1 LSB of the last
    path = tmp_path / 'wake.txt'
    write_record(path, [0.1] * 6, lambda index, vin: exact(vin) + [40, 5, 1, 0, 0, 0][index], release_ns=50)
    status, out = run(capsys, 'wake', path, '--expect', '6')
    assert status == 0
    assert figure(out.out, 'valid_ns') == pytest.approx(2 * CONVERSION_NS + 300 - 50, abs=1)


def test_wake_edge_order(tmp_path, capsys):
    # a late outlier after settled codes does not move the figure
    path = tmp_path / 'wake2.txt'
    write_record(path, [0.1] * 6, lambda index, vin: exact(vin) + [0, 0, 9, 0, 0, 0][index], release_ns=50)
    status, out = run(capsys, 'wake', path)
    assert figure(out.out, 'valid_ns') == pytest.approx(300 - 50, abs=1)


def test_wake_without_release_fails(tmp_path, capsys):
    path = tmp_path / 'norelease.txt'
    write_record(path, [0.1] * 3, lambda index, vin: exact(vin))
    status, out = run(capsys, 'wake', path)
    assert status != 0
    assert 'never released' in out.err


def test_missing_file_fails(tmp_path, capsys):
    status, out = run(capsys, 'convert', tmp_path / 'absent.txt')
    assert status != 0


def test_garbled_file_fails(capsys):
    status, out = run(capsys, 'convert', os.path.join(CASES, 'codes_garbled.txt'))
    assert status != 0
    assert 'not numbers' in out.err


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / 'short.txt'
    path.write_text('time vin dvalid\n0 0 0\n1e-9 0 1.2\n')
    status, out = run(capsys, 'convert', path)
    assert status != 0
    assert 'lacks columns' in out.err


def test_too_few_conversions_fails(tmp_path, capsys):
    path = tmp_path / 'few.txt'
    write_record(path, LEVELS[:2], lambda index, vin: exact(vin))
    status, out = run(capsys, 'convert', path, '--expect', '5')
    assert status != 0
