"""Summarise a mismatch record of signoff sim runs: one table a bench."""
import glob
import math
import os
import re
import sys

FIGURE = re.compile(r'^([a-z][a-z0-9_]*) = (\S+)$')


def samples(bench_dir):
    runs = sorted(glob.glob(os.path.join(bench_dir, '*_sample_*', 'run.log')))
    if not runs:
        sys.exit(f'records: no sample runs under {bench_dir}')
    table = []
    for path in runs:
        figures = {}
        with open(path) as log:
            for line in log:
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
        if not figures:
            sys.exit(f'records: {path} printed no figures')
        table.append(figures)
    names = sorted(table[0])
    for index, figures in enumerate(table):
        if sorted(figures) != names:
            sys.exit(f'records: {runs[index]} printed {sorted(figures)}, not {names}')
    return names, table


def summary(bench_dir):
    names, table = samples(bench_dir)
    lines = [f'{len(table)} samples', '',
             '| Figure | Mean | Sigma | Min | Max |', '|---|---|---|---|---|']
    for name in names:
        values = [figures[name] for figures in table]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        lines.append(f'| {name} | {mean:.4g} | {sigma:.4g} | {min(values):.4g} | {max(values):.4g} |')
    return '\n'.join(lines)


if __name__ == '__main__':
    for bench_dir in sys.argv[1:]:
        print(f'## {os.path.basename(bench_dir.rstrip("/"))}\n')
        print(summary(bench_dir))
        print()
