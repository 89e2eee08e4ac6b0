"""Long mismatch record on the Verilog-A model: parts drawn from the block
sigmas, trimmed and read as the production tester does."""
import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np

FIGURE = re.compile(r'^([a-z][a-z0-9_]*) = (\S+)$')

# Relative sigmas over 300 mismatch samples of benches/records/macro_blocks.sp
# at ss_m10C_1v60 with the two-halves unit sink and the eight-unit array
# reference copy (make model-sigmas), as the sigmas mode prints them. The array
# scale leaves out the average of its own units. Array, source and offset bits
# are taken against the bias current, gain bits against the array reference
# current and the bias error against vref; vos is in volts.
SIGMA = {
    'unit': 0.007846,
    'array': 0.008487,
    'source': 0.007889,
    'array_source': 0.500,
    'offset': [0.03568, 0.030065, 0.027808, 0.025067],
    'gain': [0.044493, 0.036723, 0.035869, 0.035025],
    'rf_rb': 0.000895,
    'bias': 0.003825,
    'vos': 0.001301,
}

NEUTRAL = 8
CODES = 256
TRIM_CODES = 16
ZERO_V = 0.2
SPAN_V = 1.0
LOAD_OHM = 10e3

CONDITIONS = ('trim', 'corner', 'low')


def figures(path):
    found = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def nominal(run_dir):
    logs = glob.glob(os.path.join(run_dir, 'spec', 'model', '*', 'command.log'))
    if len(logs) != 1:
        sys.exit(f'model_records: expected one model bench log under {run_dir}, found {len(logs)}')
    values = figures(logs[0])
    names = [f'w{bit}' for bit in range(8)] + [f'd{bit}' for bit in range(4)] + \
        [f'e{bit}' for bit in range(4)] + ['h', 'rf_rb', 'vos_mv', 'a0', 'rout_ohm']
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f'model_records: {logs[0]} lacks {", ".join(missing)}')
    # the run folder's name holds the corner and any --at settings
    folder = os.path.basename(os.path.dirname(logs[0]))
    corner = re.match(r'^(\w\w)_(m?\d+)C_(\d)v(\d+)', folder)
    if not corner:
        sys.exit(f'model_records: no corner in {folder}')
    temp = float(corner.group(2).replace('m', '-'))
    values['vdd'] = float(f'{corner.group(3)}.{corner.group(4)}')
    at_temp = re.search(r'_temp_(-?[\d.]+)', folder)
    at_vdd = re.search(r'_vdd_([\d.]+)', folder)
    if at_temp:
        temp = float(at_temp.group(1))
    if at_vdd:
        values['vdd'] = float(at_vdd.group(1))
    label = f'{corner.group(1)}, {temp:g} C, {values["vdd"]:g} V'
    return values, label


# part draws

def draw(parts, seed):
    rng = np.random.default_rng(seed)
    units = rng.normal(0.0, SIGMA['unit'], (parts, CODES - 1))
    bits = []
    first = 0
    for bit in range(8):
        count = 1 << bit
        bits.append(units[:, first:first + count].mean(axis=1))
        first += count
    bits = np.stack(bits, axis=1)
    bias = rng.normal(0.0, SIGMA['bias'], parts)
    # the array's copy and the half-scale source share the bias mirror
    spread = np.array([SIGMA['array'], SIGMA['source']])
    correlation = np.array([[1.0, SIGMA['array_source']], [SIGMA['array_source'], 1.0]])
    array, source = rng.multivariate_normal([0.0, 0.0], correlation * np.outer(spread, spread), parts).T
    return {
        'array': (1 + bits) * ((1 + array) * (1 + bias))[:, None],
        'source': (1 + source) * (1 + bias),
        'offset': (1 + rng.normal(0.0, SIGMA['offset'], (parts, 4))) * (1 + bias)[:, None],
        'gain': 1 + rng.normal(0.0, SIGMA['gain'], (parts, 4)),
        'rf_rb': 1 + rng.normal(0.0, SIGMA['rf_rb'], parts),
        'vos': rng.normal(0.0, SIGMA['vos'], parts),
    }


def parameters(base, deviations, part):
    values = {}
    for bit in range(8):
        values[f'w{bit}'] = base[f'w{bit}'] * deviations['array'][part, bit]
    for bit in range(4):
        values[f'd{bit}'] = base[f'd{bit}'] * deviations['gain'][part, bit]
        values[f'e{bit}'] = base[f'e{bit}'] * deviations['offset'][part, bit]
    values['h'] = base['h'] * deviations['source'][part]
    values['rf_rb'] = base['rf_rb'] * deviations['rf_rb'][part]
    values['vos'] = base['vos_mv'] * 1e-3 + deviations['vos'][part]
    values['a0'] = base['a0']
    values['rout'] = base['rout_ohm']
    return values


# decks

def pin_source(name, level, bit):
    weight = 1 << bit
    value = f'(floor(v({level}) / {weight} + 1e-6) - 2 * floor(v({level}) / {2 * weight} + 1e-6))'
    return f'b{name} {name} 0 v = v(vdd) * {value}'


def model_card(name, values):
    card = f'.model {name} barrel_trim'
    for key, number in values.items():
        card += f'\n+ {key}={number:.10g}'
    return card


def deck(osdi, vdd, base, deviations, parts, pins):
    lines = ['barrel-trim model parts', '.control', f'pre_osdi {osdi}', '.endc', '',
             f'vsupply vdd 0 {vdd}', 'vground vss 0 0', 'vreference vref 0 0.5',
             'vsumlevel vsum 0 0.7', 'vcode code 0 0', f'votrim otrim 0 {NEUTRAL}',
             f'vgtrim gtrim 0 {NEUTRAL}']
    for bit in range(8):
        lines.append(pin_source(f'code{bit}', 'code', bit))
    for bit in range(4):
        lines.append(pin_source(f'trim_offset{bit}', 'otrim', bit))
        lines.append(pin_source(f'trim_gain{bit}', 'gtrim', bit))
    code_pins = ' '.join(f'code{bit}' for bit in range(8))
    for slot, part in enumerate(parts):
        lines.append(model_card(f'part{slot}', parameters(base, deviations, part)))
        lines.append(f'npart{slot} vdd vss vref vsum {code_pins} {pins(slot)} out{slot} part{slot}')
        lines.append(f'rload{slot} out{slot} vss {LOAD_OHM:g}')
    return lines


def run(path, lines, control):
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines + ['.control', 'set num_threads=1'] + control + ['.endc', '.end']) + '\n')
    result = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True)
    with open(path[:-3] + '.log', 'w') as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or 'rror' in result.stdout + result.stderr:
        sys.exit(f'model_records: ngspice failed on {path}')


def read_sweeps(path, count, points):
    data = np.loadtxt(path, ndmin=2)
    # wrdata repeats the sweep beside every vector
    outputs = data[:, 1::2]
    if outputs.shape != (points, count):
        sys.exit(f'model_records: {path} holds {outputs.shape}, not {(points, count)}')
    return outputs.T


def save_list(count):
    return ' '.join(f'v(out{slot})' for slot in range(count))


# the tester's arithmetic (tester/trim.tcl)

def nearest(values, target):
    best = int(np.argmin(np.abs(values - target)))
    ordered = np.sort(values)
    low_edge = ordered[0] - (ordered[1] - ordered[0]) / 2
    high_edge = ordered[-1] + (ordered[-1] - ordered[-2]) / 2
    return best, bool(low_edge <= target <= high_edge)


def linearity(transfer):
    lsb = (transfer[:, -1] - transfer[:, 0]) / (CODES - 1)
    steps = np.diff(transfer, axis=1)
    dnl = steps / lsb[:, None] - 1
    inl = (transfer - transfer[:, :1]) / lsb[:, None] - np.arange(CODES)
    return {
        'monotonic': np.all(steps > 0, axis=1),
        'dnl': np.abs(dnl).max(axis=1),
        'inl': np.abs(inl).max(axis=1),
        'offset_mv': (transfer[:, 0] - ZERO_V) * 1e3,
        'gain_error_pct': ((transfer[:, -1] - transfer[:, 0]) - SPAN_V) / SPAN_V * 100,
    }


# one batch of parts: trim at the trim point, then the transfer at both corners

def batch(work, osdi, bases, deviations, parts):
    count = len(parts)
    name = os.path.join(work, f'parts_{parts[0]:05d}')
    shared = lambda slot: ' '.join([f'trim_offset{bit}' for bit in range(4)] + [f'trim_gain{bit}' for bit in range(4)])
    lines = deck(osdi, bases['trim']['vdd'], bases['trim'], deviations, parts, shared)
    run(name + '_trim.sp', lines, [
        f'save {save_list(count)}',
        'alter vcode dc=0', f'alter vgtrim dc={NEUTRAL}', f'dc votrim 0 {TRIM_CODES - 1} 1',
        f'wrdata {name}_offset.txt {save_list(count)}',
        f'alter vcode dc={CODES - 1}', f'alter votrim dc={NEUTRAL}', f'dc vgtrim 0 {TRIM_CODES - 1} 1',
        f'wrdata {name}_gain.txt {save_list(count)}',
    ])
    offset_sweep = read_sweeps(f'{name}_offset.txt', count, TRIM_CODES)
    gain_sweep = read_sweeps(f'{name}_gain.txt', count, TRIM_CODES)

    offset_codes = np.zeros(count, dtype=int)
    gain_codes = np.zeros(count, dtype=int)
    offset_reach = np.zeros(count, dtype=bool)
    gain_reach = np.zeros(count, dtype=bool)
    for slot in range(count):
        offset_codes[slot], offset_reach[slot] = nearest(offset_sweep[slot], ZERO_V)
        spans = gain_sweep[slot] - offset_sweep[slot, NEUTRAL]
        gain_codes[slot], gain_reach[slot] = nearest(spans, SPAN_V)
    in_reach = offset_reach & gain_reach

    def held(slot):
        pins = [('vdd' if (offset_codes[slot] >> bit) & 1 else 'vss') for bit in range(4)]
        pins += [('vdd' if (gain_codes[slot] >> bit) & 1 else 'vss') for bit in range(4)]
        return ' '.join(pins)

    result = {
        'offset_before_mv': (offset_sweep[:, NEUTRAL] - ZERO_V) * 1e3,
        'gain_error_before_pct': (gain_sweep[:, NEUTRAL] - offset_sweep[:, NEUTRAL] - SPAN_V) / SPAN_V * 100,
        'offset_code': offset_codes, 'gain_code': gain_codes, 'in_reach': in_reach,
        'offset_in_reach': offset_reach, 'gain_in_reach': gain_reach,
    }
    for condition in ('corner', 'low'):
        lines = deck(osdi, bases[condition]['vdd'], bases[condition], deviations, parts, held)
        run(f'{name}_{condition}.sp', lines, [
            f'save {save_list(count)}', f'dc vcode 0 {CODES - 1} 1',
            f'wrdata {name}_{condition}.txt {save_list(count)}',
        ])
        transfer = read_sweeps(f'{name}_{condition}.txt', count, CODES)
        for key, values in linearity(transfer).items():
            result[f'{condition}_{key}'] = values
    return result


# block sigmas from a macro_blocks record

def sigmas(blocks_dir, vref=0.5):
    logs = sorted(glob.glob(os.path.join(blocks_dir, 'spec', 'macro_blocks', '*_sample_*', 'run.log')))
    if not logs:
        sys.exit(f'model_records: no samples under {blocks_dir}')
    table = [found for found in map(figures, logs) if 'gain_error_pct' in found]
    column = lambda name: np.array([row[name] for row in table])
    relative = lambda values: values.std(ddof=1) / values.mean()
    bias = 1 + column('bias_error_mv') * 1e-3 / vref
    unit = np.sqrt(np.mean((column('unit_sigma_pct') / 100) ** 2))
    array = column('array_ratio')
    source = column('source_ratio')
    found = {
        'samples': len(table),
        'unit': unit,
        'array': np.sqrt(max(relative(array) ** 2 - unit ** 2 / (CODES - 1), 0.0)),
        'source': relative(source),
        'array_source': np.corrcoef(array, source)[0, 1],
        'offset': [relative(column(f'e{bit}') / bias) for bit in range(4)],
        'gain': [relative(column(f'd{bit}')) for bit in range(4)],
        'rf_rb': relative(column('rf_rb')),
        'bias': (column('bias_error_mv') * 1e-3 / vref).std(ddof=1),
        'vos': (column('vos_mv') * 1e-3).std(ddof=1),
        'bits': [relative(column(f'w{bit}')) for bit in range(8)],
    }
    return found


# the model against the tester on samples whose block figures were read on
# transistors with the same seeds

def check(osdi, blocks_dir, tester_dir, samples, work, corner_dir=None):
    loop = {}
    if corner_dir:
        base, _ = nominal(corner_dir)
        loop = {'a0': base['a0'], 'rout': base['rout_ohm']}
    rows = []
    cards = []
    names = ([f'w{bit}' for bit in range(8)] + [f'd{bit}' for bit in range(4)] + ['h'] +
             [f'e{bit}' for bit in range(4)] + ['rf_rb'])
    vdd = None
    for slot, sample in enumerate(samples):
        block_logs = glob.glob(os.path.join(blocks_dir, 'spec', 'macro_blocks', f'*_sample_{sample}', 'run.log'))
        tester_logs = glob.glob(os.path.join(tester_dir, 'spec', 'tester', f'*_sample_{sample}', 'command.log'))
        if len(block_logs) != 1 or len(tester_logs) != 1:
            sys.exit(f'model_records: sample {sample} lacks a block or a tester run')
        blocks = figures(block_logs[0])
        tester = figures(tester_logs[0])
        values = {name: blocks[name] for name in names}
        values['vos'] = blocks['vos_mv'] * 1e-3
        values.update(loop)
        corner = re.search(r'_(\d)v(\d+)_sample', block_logs[0])
        vdd = float(f'{corner.group(1)}.{corner.group(2)}')
        codes = [int(tester['trim_offset_code']), int(tester['trim_gain_code'])]
        pins = [('vdd' if (code >> bit) & 1 else 'vss') for code in codes for bit in range(4)]
        cards.append(model_card(f'part{slot}', values))
        cards.append(f'npart{slot} vdd vss vref vsum ' + ' '.join(f'code{bit}' for bit in range(8)) +
                     f' {" ".join(pins)} out{slot} part{slot}')
        cards.append(f'rload{slot} out{slot} vss {LOAD_OHM:g}')
        rows.append((sample, tester['dnl_abs_max_lsb'], tester['inl_abs_max_lsb'],
                     tester['offset_mv'], tester['gain_error_pct']))
    lines = ['barrel-trim model against the tester', '.control', f'pre_osdi {osdi}', '.endc', '',
             f'vsupply vdd 0 {vdd}', 'vground vss 0 0', 'vreference vref 0 0.5', 'vsumlevel vsum 0 0.7',
             'vcode code 0 0'] + [pin_source(f'code{bit}', 'code', bit) for bit in range(8)] + cards
    name = os.path.join(work, 'check')
    count = len(samples)
    run(name + '.sp', lines, [f'save {save_list(count)}', f'dc vcode 0 {CODES - 1} 1',
                              f'wrdata {name}.txt {save_list(count)}'])
    model = linearity(read_sweeps(f'{name}.txt', count, CODES))
    text = ['| Sample | DNL tester (LSB) | DNL model (LSB) | Difference | INL tester (LSB) | INL model (LSB) | Difference |',
            '|---|---|---|---|---|---|---|']
    worst = 0.0
    for slot, (sample, dnl, inl, _, _) in enumerate(rows):
        dnl_model, inl_model = model['dnl'][slot], model['inl'][slot]
        worst = max(worst, abs(dnl_model - dnl), abs(inl_model - inl))
        text.append(f'| {sample} | {dnl:.4f} | {dnl_model:.4f} | {dnl_model - dnl:+.4f} | '
                    f'{inl:.4f} | {inl_model:.4f} | {inl_model - inl:+.4f} |')
    text += ['', f'Largest difference {worst:.4f} LSB, limit 0.05 LSB: {"met" if worst <= 0.05 else "not met"}.', '',
             '| Sample | Offset tester (mV) | Offset model (mV) | Gain error tester (%) | Gain error model (%) |',
             '|---|---|---|---|---|']
    for slot, (sample, _, _, offset, gain) in enumerate(rows):
        text.append(f'| {sample} | {offset:.3f} | {model["offset_mv"][slot]:.3f} | '
                    f'{gain:.3f} | {model["gain_error_pct"][slot]:.3f} |')
    text.append('')
    return '\n'.join(text)


def spread(values):
    values = np.asarray(values, dtype=float)
    return (f'{values.mean():.4g} | {values.std(ddof=1):.4g} | {values.min():.4g} | '
            f'{np.percentile(values, 0.1):.4g} | {np.percentile(values, 50):.4g} | '
            f'{np.percentile(values, 99.9):.4g} | {values.max():.4g}')


def summary(table, seed, labels):
    count = len(table['in_reach'])
    lines = [f'{count} parts drawn with seed {seed}, trimmed at {labels["trim"]}.', '',
             '| Share | Parts | Fraction |', '|---|---|---|']
    for key, label in [('in_reach', 'inside both trim reaches'),
                       ('offset_in_reach', 'inside the offset trim reach'),
                       ('gain_in_reach', 'inside the gain trim reach'),
                       ('corner_monotonic', f'monotonic at {labels["corner"]}'),
                       ('low_monotonic', f'monotonic at {labels["low"]}')]:
        hits = int(np.sum(table[key]))
        lines.append(f'| {label} | {hits} | {hits / count:.4%} |')
    for key, label in [('corner_dnl', 'largest abs(DNL) (LSB)'), ('corner_inl', 'largest abs(INL) (LSB)')]:
        hits = int(np.sum(table[key] <= 0.5))
        lines.append(f'| {label} within 0.5 at {labels["corner"]} | {hits} | {hits / count:.4%} |')
    for condition in ('corner', 'low'):
        trimmed = (np.abs(table[f'{condition}_offset_mv']) <= 3.0) & (np.abs(table[f'{condition}_gain_error_pct']) <= 0.5)
        passed = trimmed & table[f'{condition}_monotonic'] & (table[f'{condition}_inl'] <= 1.5) & table['in_reach']
        for hits, label in [(int(np.sum(trimmed)), 'offset within 3 mV and gain error within 0.5 %'),
                            (int(np.sum(passed)), 'in reach, monotonic, INL within 1.5 LSB, offset and gain within limits')]:
            lines.append(f'| {label} at {labels[condition]} | {hits} | {hits / count:.4%} |')
    lines += ['', '| Figure | Mean | Sigma | Min | P0.1 | P50 | P99.9 | Max |', '|---|---|---|---|---|---|---|---|']
    rows = [('offset_before_mv', f'offset before trim at {labels["trim"]} (mV)'),
            ('gain_error_before_pct', f'gain error before trim at {labels["trim"]} (%)')]
    for condition in ('corner', 'low'):
        rows += [(f'{condition}_dnl', f'largest abs(DNL) at {labels[condition]} (LSB)'),
                 (f'{condition}_inl', f'largest abs(INL) at {labels[condition]} (LSB)'),
                 (f'{condition}_offset_mv', f'offset after trim at {labels[condition]} (mV)'),
                 (f'{condition}_gain_error_pct', f'gain error after trim at {labels[condition]} (%)')]
    for key, label in rows:
        lines.append(f'| {label} | {spread(table[key])} |')
    lines.append('')
    return '\n'.join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--osdi', default='build/model/barrel_trim.osdi')
    parser.add_argument('--out', default='build/model_records')
    modes = parser.add_subparsers(dest='mode', required=True)
    parts = modes.add_parser('parts', help='draw, trim and read many parts')
    parts.add_argument('--parts', type=int, default=10000)
    parts.add_argument('--batch', type=int, default=500)
    parts.add_argument('--seed', type=int, default=20261225)
    for condition in CONDITIONS:
        parts.add_argument(f'--{condition}', required=True, metavar='RUN_DIR',
                           help='model bench run folder of that condition')
    agreement = modes.add_parser('check', help='the model against tester runs of the same samples')
    agreement.add_argument('--blocks', required=True, metavar='RUN_DIR', help='macro_blocks run folder')
    agreement.add_argument('--tester', required=True, metavar='RUN_DIR', help='tester run folder')
    agreement.add_argument('--samples', type=int, default=10)
    agreement.add_argument('--corner', metavar='RUN_DIR', help='model bench run folder for a0 and rout')
    spreads = modes.add_parser('sigmas', help='block sigmas of a macro_blocks record')
    spreads.add_argument('--blocks', required=True, metavar='RUN_DIR', help='macro_blocks run folder')
    arguments = parser.parse_args()

    if arguments.mode == 'sigmas':
        for key, value in sigmas(arguments.blocks).items():
            print(f'{key} = {np.round(value, 6).tolist() if np.ndim(value) else round(float(value), 6)}')
        return

    work = os.path.join(arguments.out, 'decks')
    os.makedirs(work, exist_ok=True)
    osdi = os.path.abspath(arguments.osdi)

    if arguments.mode == 'check':
        text = check(osdi, arguments.blocks, arguments.tester, range(1, arguments.samples + 1), work,
                     arguments.corner)
        with open(os.path.join(arguments.out, 'check.md'), 'w') as handle:
            handle.write(text)
        print(text)
        return

    bases, labels = {}, {}
    for condition in CONDITIONS:
        bases[condition], labels[condition] = nominal(getattr(arguments, condition))

    deviations = draw(arguments.parts, arguments.seed)
    table = {}
    for first in range(0, arguments.parts, arguments.batch):
        batch_parts = list(range(first, min(first + arguments.batch, arguments.parts)))
        for key, values in batch(work, osdi, bases, deviations, batch_parts).items():
            table.setdefault(key, []).append(values)
    table = {key: np.concatenate(values) for key, values in table.items()}

    keys = sorted(table)
    np.savetxt(os.path.join(arguments.out, 'parts.csv'), np.column_stack([table[key] for key in keys]),
               delimiter=',', header=','.join(keys), comments='', fmt='%.6g')
    text = summary(table, arguments.seed, labels)
    with open(os.path.join(arguments.out, 'summary.md'), 'w') as handle:
        handle.write(text)
    print(text)


if __name__ == '__main__':
    main()
