#!/usr/bin/env python3
"""Stage simulations at one corner, speed and sample, then the SystemVerilog model"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import agreement
import kest
import model_sndr

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
BOLTZMANN = 1.380649e-23

# Kit cap_cmim: 1.5 fF/um2, matching 1% / sqrt(area in um2) per unit
CMIM_F_PER_UM2 = 1.5e-15
CMIM_MATCHING = 0.01

# Comparator offset sigma per corner, from the comparator offset bench (30 samples,
# schematic): a third of the mean of its -3 sigma and +3 sigma bounds
COMPARATOR_SIGMA_V = {'typ': 7.02e-3, 'slow': 8.13e-3, 'slow_cold': 6.67e-3, 'fast': 6.25e-3}

# Parameter chains: input (fraction of Vref), forced code of bank A, forced code of bank B.
# None of the inputs, codes or residues is one of the seven calibration points.
CHAINS = [(0.3, 0, 1), (-0.3, 0, -1), (0.3, 1, 0), (-0.3, -1, 0)]

# Coherent sine: a prime number of cycles in the record
CONVERSIONS = 4096
SINE_CYCLES = 1021

# Control word bits
TRK_A, CAL_IN, LVL_P, LVL_N, AMP, BANK, RES, C1ONLY, FORCE, FPOS, FNEG, SELVIN = range(12)

# Fixed capacitor draw for the agreement with C1 and C2 apart: bank A's C2 2% large,
# bank B's C1 2% small, both sides
DRAW = {('a', 2): 1.02, ('b', 1): 0.98}


class BenchError(Exception):
    pass


def environment():
    names = ['SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_CORNER', 'SIGNOFF_TEMP',
             'SIGNOFF_VREF', 'SIGNOFF_FAST']
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError('environment lacks %s' % ', '.join(missing))
    run = {name[8:].lower(): os.environ[name] for name in names}
    run['seed'] = os.environ.get('SIGNOFF_SEED') or None
    run['fast'] = int(float(run['fast']))
    run['temp'] = float(run['temp'])
    run['vref'] = float(run['vref'])
    return run


def figures(text):
    # every 'name = number' line of an ngspice log
    found = {}
    for match in re.finditer(r'^(\w+) = ([-+0-9.eE]+)\s*$', text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return found


def ngspice(run, name, body_path, includes, extra=''):
    # put the includes after the body's title line and run it in the run's folder
    with open(body_path) as handle:
        lines = handle.readlines()
    deck = [lines[0]] + ['.include %s\n' % path for path in includes] + [extra] + lines[1:]
    deck_path = os.path.join(run['dir'], name + '.cir')
    with open(deck_path, 'w') as handle:
        handle.writelines(deck)
    init = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', '.spiceinit')
    shutil.copy(init, os.path.join(run['dir'], '.spiceinit'))
    print('model: running %s' % name, flush=True)
    env = dict(os.environ, PDK='ihp-sg13g2')
    with open(os.path.join(run['dir'], name + '.log'), 'w') as log:
        result = subprocess.run(['ngspice', '-b', name + '.cir'], cwd=run['dir'], env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(run['dir'], name + '.log')) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r'^Error|fatal', text, re.M | re.I):
        raise BenchError('%s failed, see %s.log' % (name, name))
    return text


def capacitors(netlist_path):
    # unit areas of each bank's C1 and C2 per side, from the cap_array subcircuit
    with open(netlist_path) as handle:
        text = handle.read()
    body = re.search(r'^\.subckt cap_array .*?^\.ends', text, re.M | re.S | re.I)
    if not body:
        raise BenchError('%s has no cap_array' % netlist_path)
    units = {}
    for match in re.finditer(r'^XC([12])([ab])([pn])\d+\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u',
                             body.group(0), re.M | re.I):
        key = (match.group(2), int(match.group(1)), match.group(3))
        units.setdefault(key, []).append(float(match.group(4)) * float(match.group(5)))
    for bank in 'ab':
        for cap in (1, 2):
            for side in 'pn':
                if not units.get((bank, cap, side)):
                    raise BenchError('cap_array lacks C%d of bank %s, side %s' % (cap, bank.upper(), side))
    return units


def draw_netlist(netlist_path, out_path):
    # scale the drawn units' sides so each area moves by the draw's factor
    with open(netlist_path) as handle:
        text = handle.read()

    def scale(match):
        factor = DRAW.get((match.group(3), int(match.group(2))))
        if factor is None:
            return match.group(0)
        side = math.sqrt(factor)
        return '%s w=%.5fu l=%.5fu' % (match.group(1), float(match.group(5)) * side, float(match.group(6)) * side)

    changed, count = re.subn(r'^(XC([12])([ab])([pn])\d+\s+\S+\s+\S+\s+cap_cmim)\s+w=([0-9.]+)u\s+l=([0-9.]+)u',
                             scale, text, flags=re.M | re.I)
    if count != 32:
        raise BenchError('expected 32 cap_array units in %s, found %d' % (netlist_path, count))
    with open(out_path, 'w') as handle:
        handle.write(changed)


def bank_caps(units, rng=None):
    # differential C1 and C2 of each bank: the mean of the two sides' unit sums
    caps = {}
    for bank in 'ab':
        for cap in (1, 2):
            sides = []
            for side in 'pn':
                areas = np.array(units[(bank, cap, side)])
                values = areas * CMIM_F_PER_UM2
                if rng is not None:
                    values = values * (1 + rng.standard_normal(len(areas)) * CMIM_MATCHING / np.sqrt(areas))
                sides.append(values.sum())
            caps[(bank, cap)] = sum(sides) / 2
    return caps


def network(run, netlist):
    text = ngspice(run, 'stage_network', os.path.join(ROOT, 'benches', 'stage_network.sp'),
                   [run['header'], netlist])
    found = figures(text)
    missing = [name for name in ('ota_offset_v', 'ota_gain', 'beta', 'noise_rms_v') if name not in found]
    if missing:
        raise BenchError('stage_network printed no %s' % ', '.join(missing))
    return found


def word_value(bits):
    return sum(1 << bit for bit in bits)


def stage_cycles(vref, chains=True):
    # each cycle: control word, input level in volts, and which residue its end edge gives
    cycles = []
    if chains:
        for index, (fraction, code_a, code_b) in enumerate(CHAINS):
            force_a = [FPOS] if code_a > 0 else ([FNEG] if code_a < 0 else [])
            force_b = [FPOS] if code_b > 0 else ([FNEG] if code_b < 0 else [])
            cycles.append((word_value([TRK_A, SELVIN]), fraction * vref, None))
            cycles.append((word_value([AMP, RES, FORCE] + force_a), fraction * vref, ('chain', 'A', index)))
            cycles.append((word_value([AMP, RES, FORCE, BANK] + force_b), fraction * vref, ('chain', 'B', index)))
    # Interleave the banks, so each held level follows a cycle in which the other bank
    # amplified, as in the logic's sequence
    for index, point in enumerate(kest.POINTS):
        for bank in 'AB':
            bank_bit = [BANK] if bank == 'B' else []
            level = [LVL_N] if index <= 1 else ([LVL_P] if index >= 5 else [])
            force = [FNEG] if point in 'ac' else ([FPOS] if point in 'eg' else [])
            cycles.append((word_value([CAL_IN] + level + bank_bit), 0.0, ('held', bank, point)))
            cycles.append((word_value([AMP, RES, C1ONLY, FORCE] + force + bank_bit), 0.0, ('point', bank, point)))
    return cycles


def sources(run, cycles, path):
    # clock, input level and word bits as PWL sources; returns the end edge of each cycle
    period = 50e-9 if run['fast'] else 200e-9
    rise, word_delay, word_edge = 0.2e-9, 0.2e-9, 0.1e-9
    idle = int(math.ceil(200e-9 / period))
    first = 50e-9
    start = first + idle * period
    edges = [first + k * period for k in range(idle + len(cycles) + 1)]
    stop = edges[-1] + period / 2
    vdd = '{vdd}'

    clock = ['0 0']
    for edge in edges:
        clock.append('%.3fn 0 %.3fn %s %.3fn %s %.3fn 0' % (
            edge * 1e9, (edge + rise) * 1e9, vdd, (edge + period / 2) * 1e9, vdd, (edge + period / 2 + rise) * 1e9))

    def pwl(values, delay):
        points = ['0 0']
        old = '0'
        for k, value in enumerate(values):
            if value != old:
                t = start + k * period + delay
                points.append('%.3fn %s %.3fn %s' % (t * 1e9, old, (t + word_edge) * 1e9, value))
                old = value
        return points

    lines = ['* Generated by scripts/model_bench.py for this run\n',
             '.csparam tstop=%.4e\n' % stop,
             'vclk clk_source 0 pwl(%s)\n' % ' '.join(clock)]
    # the input moves in the cycle before it is tracked
    levels = [cycle[1] for cycle in cycles[1:]] + [0.0]
    lines.append('vlevel level 0 pwl(%s)\n' % ' '.join(pwl(['%.6g' % level for level in levels], 1e-9)))
    for bit in range(12):
        values = [vdd if (cycle[0] >> bit) & 1 else '0' for cycle in cycles]
        points = pwl(values, word_delay)
        lines.append('vw%d w%d 0 pwl(%s)\n' % (bit, bit, ' '.join(points)))
    with open(path, 'w') as handle:
        handle.writelines(lines)
    return [start + (k + 1) * period for k in range(len(cycles))]


def read_record(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle)
    except (OSError, ValueError) as error:
        raise BenchError('cannot read %s: %s' % (path, error))
    if header[:3] != ['time', 'residue', 'reference'] or table.ndim != 2 or table.shape[1] < 3:
        raise BenchError('%s is not the stage record' % path)
    return table[:, 0], table[:, 1], table[:, 2]


def transient(run, netlist, name, chains=True):
    cycles = stage_cycles(run['vref'], chains)
    source_path = os.path.join(run['dir'], name + '_sources.sp')
    ends = sources(run, cycles, source_path)
    hierarchy = [os.path.join(ROOT, 'spice', cell) for cell in
                 ('flowcal_adc_analog.spice', 'mdac_core.spice', 'subadc.spice')]
    record = os.path.join(run['dir'], 'stage_points.txt')
    if os.path.exists(record):
        os.remove(record)
    ngspice(run, name, os.path.join(ROOT, 'benches', 'stage_points.sp'),
            [run['header'], netlist] + hierarchy + [source_path])
    if not os.path.exists(record):
        raise BenchError('%s wrote no record' % name)
    kept = os.path.join(run['dir'], name + '_record.txt')
    os.replace(record, kept)
    time, residue, reference = read_record(kept)
    if time[-1] < ends[-1]:
        raise BenchError('%s stopped at %.3g s before its last edge' % (name, time[-1]))
    read = {}
    held = []
    for cycle, end in zip(cycles, ends):
        if cycle[2] is None:
            continue
        value = float(np.interp(end - 0.05e-9, time, residue))
        if cycle[2][0] == 'held':
            held.append(float(np.interp(end - 0.05e-9, time, reference)))
        else:
            read[cycle[2]] = value
    return read, float(np.mean(held))


def chain_words(read, bench_vref, vref):
    # each bank's gain, steps and offset from the chains; the input comes from the bench
    # source, the DAC steps from the reference at the pins
    x = [fraction * bench_vref for fraction, _, _ in CHAINS]
    ra = [read[('chain', 'A', k)] for k in range(4)]
    rb = [read[('chain', 'B', k)] for k in range(4)]
    words = {}
    gain = (ra[0] - ra[1]) / (x[0] - x[1])
    offset = (ra[0] + ra[1]) / 2 - gain * (x[0] + x[1]) / 2
    words['a'] = {'G': gain, 'offset': offset, 'K2': (ra[0] - ra[2]) / vref, 'K1': (ra[3] - ra[1]) / vref}
    gain = (rb[3] - rb[2]) / (ra[3] - ra[2])
    offset = rb[2] - gain * ra[2]
    words['b'] = {'G': gain, 'offset': offset, 'K2': (gain * ra[0] + offset - rb[0]) / vref,
                  'K1': (rb[1] - gain * ra[1] - offset) / vref}
    return words


def summing_parasitic(caps, net):
    # the network's feedback factor holds bank A's nominal C1 and C2
    return caps[('a', 1)] / net['beta'] - caps[('a', 1)] - caps[('a', 2)]


def fit(caps, cp, words):
    # OTA gain, offset and DAC errors that give each bank the gain and steps of the chains
    fitted, notes = {}, []
    for bank in 'ab':
        c1, c2 = caps[(bank, 1)], caps[(bank, 2)]
        ratio = c2 / c1
        beta = c1 / (c1 + c2 + cp)
        alpha = words[bank]['G'] / (1 + ratio)
        if alpha < 1:
            gain = 1 / (beta * (1 / alpha - 1))
        else:
            gain = 1e9
            notes.append('bank %s: measured gain %.6f is at or above 1 + C2/C1, OTA gain set to 1e9'
                         % (bank.upper(), words[bank]['G']))
        alpha = 1 / (1 + 1 / (gain * beta))
        fitted[bank] = {'gain': gain, 'offset': words[bank]['offset'] * beta / alpha,
                        'dac_neg': words[bank]['K1'] / (ratio * alpha) - 1,
                        'dac_pos': words[bank]['K2'] / (ratio * alpha) - 1}
    return fitted, notes


def parameters(run, caps, cp, net, fitted=None, comparator=(0.0, 0.0)):
    # stage parameters of the model for both banks
    kelvin = run['temp'] + 273.15
    params = {'vref': run['vref_pins'], 'fast': run['fast'], 'offset_hi': comparator[0],
              'offset_lo': comparator[1], 'seed': run['noise_seed']}
    for bank in 'ab':
        c1, c2 = caps[(bank, 1)], caps[(bank, 2)]
        if fitted is None:
            stage = {'gain': net['ota_gain'], 'offset': net['ota_offset_v'], 'dac_neg': 0.0, 'dac_pos': 0.0}
        else:
            stage = fitted[bank]
        params.update({'c1_' + bank: c1, 'c2_' + bank: c2, 'cp_' + bank: cp, 'gain_' + bank: stage['gain'],
                       'offset_' + bank: stage['offset'], 'dac_neg_' + bank: stage['dac_neg'],
                       'dac_pos_' + bank: stage['dac_pos'],
                       'noise_sample_' + bank: math.sqrt(2 * BOLTZMANN * kelvin / (c1 + c2)),
                       'noise_amp_' + bank: net['noise_rms_v']})
    return params


def plusargs(params):
    return ['+%s=%.12g' % (name, value) for name, value in sorted(params.items())]


def compile_model(run):
    sources_list = [os.path.join(ROOT, 'model', name) for name in ('flowcal_stage.sv',)]
    logic = [os.path.join(ROOT, 'rtl', name) for name in ('flowcal_logic.sv', 'flowcal_recip.sv')]
    flags = ['iverilog', '-g2012', '-Wno-timescale']
    for top, files in (('model', [os.path.join(ROOT, 'model', 'flowcal_model.sv')] + sources_list + logic),
                       ('points', [os.path.join(ROOT, 'model', 'flowcal_points.sv')] + sources_list)):
        result = subprocess.run(flags + ['-o', os.path.join(run['dir'], top + '.vvp')] + files,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError('iverilog of the %s top failed: %s' % (top, result.stderr.strip()))


def vvp(run, top, args, log_name):
    result = subprocess.run(['vvp', '-n', os.path.join(run['dir'], top + '.vvp')] + args,
                            cwd=run['dir'], capture_output=True, text=True)
    with open(os.path.join(run['dir'], log_name), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or 'PASS' not in result.stdout and top == 'model':
        raise BenchError('%s model run failed, see %s' % (top, log_name))
    return result.stdout


def model_points(run, params, path):
    text = vvp(run, 'points', plusargs(params), 'points_model.log')
    lines = ['vref %.9f\n' % params['vref']]
    for match in re.finditer(r'^point ([AB])([a-g]) = ([-+0-9.eE]+)$', text, re.M):
        lines.append('%s %s %s\n' % match.groups())
    with open(path, 'w') as handle:
        handle.writelines(lines)


def write_points(read, vref, path):
    with open(path, 'w') as handle:
        handle.write('vref %.9f\n' % vref)
        for bank in 'AB':
            for point in kest.POINTS:
                handle.write('%s %s %.9f\n' % (bank, point, read[('point', bank, point)]))


def compare(model_path, transistor_path, name):
    _, model = kest.read_points(model_path)
    vref, transistors = kest.read_points(transistor_path)
    worst, error, differences = agreement.compare(agreement.flatten(model), agreement.flatten(transistors))
    for bank in 'AB':
        print('%s: transistor points, bank %s: %s' % (name, bank, ', '.join(
            '%s %.6f' % item for item in kest.estimate(transistors[bank], vref).items())))
        print('%s: model points, bank %s: %s' % (name, bank, ', '.join(
            '%s %.6f' % item for item in kest.estimate(model[bank], vref).items())))
    for (bank, point), difference in sorted(differences.items()):
        print('point %s%s: model %+.6f V, transistors %+.6f V, difference %+.3f mV'
              % (bank, point, model[bank][point], transistors[bank][point], 1000 * difference))
    print('%s: worst point %s%s, %+.3f mV' % (name, worst[0], worst[1], 1000 * error))
    print('%s = %.4f' % (name, 1000 * abs(error)))


def main():
    run = environment()
    nominal = run['seed'] is None
    speed = 'fast' if run['fast'] else 'low-power'
    print('model: corner %s, %s speed, %s' % (run['corner'], speed,
                                               'nominal' if nominal else 'sample %s' % run['seed']))
    units = capacitors(run['netlist'])
    compile_model(run)
    net = network(run, run['netlist'])
    print('model: stage network gives OTA gain %.1f, feedback factor %.4f, offset %.3f mV, '
          'sampled residue noise %.1f uV rms (an estimate from .noise)'
          % (net['ota_gain'], net['beta'], 1000 * net['ota_offset_v'], 1e6 * net['noise_rms_v']), flush=True)

    if nominal:
        run['noise_seed'] = 1
        read, vref_pins = transient(run, run['netlist'], 'stage_points')
        run['vref_pins'] = vref_pins
        words = chain_words(read, run['vref'], vref_pins)
        for bank in 'ab':
            print('model: stage chains, bank %s: G %.6f, K1 %.6f, K2 %.6f, offset %.3f mV'
                  % (bank.upper(), words[bank]['G'], words[bank]['K1'], words[bank]['K2'],
                     1000 * words[bank]['offset']))
        nominal_caps = bank_caps(units)
        cp = summing_parasitic(nominal_caps, net)
        fitted, notes = fit(nominal_caps, cp, words)
        params = parameters(run, nominal_caps, cp, net, fitted)
    else:
        run['noise_seed'] = 1000 + int(run['seed'])
        rng = np.random.default_rng([int(run['seed']), sorted(COMPARATOR_SIGMA_V).index(run['corner'])
                                     if run['corner'] in COMPARATOR_SIGMA_V else 9, run['fast']])
        sigma = COMPARATOR_SIGMA_V.get(run['corner'], max(COMPARATOR_SIGMA_V.values()))
        comparator = tuple(rng.standard_normal(2) * sigma)
        # the pins sit below the bench reference by the ladder current in 10 ohm per side;
        # a sample run has no transient, so it takes the bench value
        run['vref_pins'] = run['vref']
        cp = summing_parasitic(bank_caps(units), net)
        params = parameters(run, bank_caps(units, rng), cp, net, None, comparator)
        notes = []
    for note in notes:
        print('model: %s' % note)
    print('model: vref used %.6f V (%s)' % (run['vref_pins'], 'pins of the stage transient' if nominal
                                               else 'bench value, no transient in a sample run'))
    print('vref_v = %.6f' % run['vref_pins'])
    print('model: parameters %s' % ' '.join(plusargs(params)), flush=True)

    # Calibrate and convert the sine
    codes = os.path.join(run['dir'], 'codes.txt')
    text = vvp(run, 'model', plusargs(params) + ['+codes=' + codes], 'model.log')
    for line in text.splitlines():
        match = re.match(r'^bank ([AB])( stage)?: (.*)$', line)
        if match:
            source = 'stage equations' if match.group(2) else 'calibration words'
            print('model %s, bank %s: %s' % (source, match.group(1), match.group(3).replace(' = ', ' ')))
    value = model_sndr.sndr_db(model_sndr.read_codes(codes), SINE_CYCLES)
    print('model: SNDR %.3f dB over %d conversions, noise an estimate from .noise' % (value, CONVERSIONS))
    print('sndr_db = %.3f' % value)

    if nominal:
        transistor_path = os.path.join(run['dir'], 'points_transistors.txt')
        model_path = os.path.join(run['dir'], 'points_model.txt')
        write_points(read, run['vref_pins'], transistor_path)
        model_points(run, params, model_path)
        compare(model_path, transistor_path, 'agreement_mv')

        # Compare again with C1 and C2 apart, at the typical corner and fast speed
        if run['corner'] == 'typ' and run['fast']:
            drawn = os.path.join(run['dir'], 'cells_draw.spice')
            draw_netlist(run['netlist'], drawn)
            read_draw, vref_draw = transient(run, drawn, 'stage_points_draw', chains=False)
            run['vref_pins'] = vref_draw
            draw_params = parameters(run, bank_caps(capacitors(drawn)), cp, net, fitted)
            write_points(read_draw, vref_draw, transistor_path.replace('.txt', '_draw.txt'))
            model_points(run, draw_params, model_path.replace('.txt', '_draw.txt'))
            compare(model_path.replace('.txt', '_draw.txt'), transistor_path.replace('.txt', '_draw.txt'),
                    'agreement_mismatch_mv')
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (BenchError, kest.DataError) as error:
        print('model: %s' % error, file=sys.stderr)
        sys.exit(1)
