"""Table of the crossing runs: one row a figure, one column a crossing."""
import os
import re
import sys

out = sys.argv[1]
runs = [line.split() for line in open(os.path.join(out, 'runs.txt')) if line.strip()]
corners = []
for bench, corner in runs:
    if corner not in corners:
        corners.append(corner)

values = {}
order = []
missing = []
for bench, corner in runs:
    log = os.path.join(out, corner, bench + '.log')
    text = open(log).read() if os.path.exists(log) else ''
    match = re.search(r'^' + re.escape(bench) + r' ' + re.escape(corner) + r': (.*)$', text, re.M)
    if not match or 'Error' in match.group(1):
        missing.append(f'{bench} at {corner}')
        continue
    for pair in match.group(1).split(', '):
        name, _, value = pair.partition('=')
        key = f'{bench}.{name}'
        if key not in values:
            values[key] = {}
            order.append(key)
        values[key][corner] = value

print('| Figure | ' + ' | '.join(corners) + ' |')
print('|---' * (len(corners) + 1) + '|')
for key in order:
    print(f'| {key} | ' + ' | '.join(values[key].get(c, '') for c in corners) + ' |')
if missing:
    print()
    print('Runs that printed no figures: ' + ', '.join(missing) + '.')
sys.exit(1 if missing else 0)
