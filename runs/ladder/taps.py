#!/usr/bin/env python3
"""Tap voltages of the extracted ladder by nodal analysis, with each rppd at the kit model's resistance."""
import re
import sys

VREFN = 0.95
VREFP = 1.15
SEGMENTS = 16

# rsh_rppd of cornerRES.lib (res_typ, res_wcs, res_bcs) and the corner temperatures
CORNERS = {'typ': (260.0, 27.0), 'slow_cold': (286.0, -40.0), 'fast_hot': (234.0, 125.0)}

# the rppd subcircuit of resistors_mod.lib and its r3_cmc model
WIDTH_OFFSET = 0.006e-6 + 0.006e-6     # weff of the subcircuit, then xw of the model
HEAD = 35e-6                           # rzspec, Ohm m, at each end
HEAD_POSTSIM = 4.5e-6                  # rqrc, taken off the head where the wiring is extracted
TC1, TC2, TC1_HEAD = 170e-6, 0.4e-6, -950e-6
TNOM = 27.0


def rppd_ohm(w, l, rsh, temp, postsim):
    dt = temp - TNOM
    body = rsh * l / (w + WIDTH_OFFSET) * (1 + TC1 * dt + TC2 * dt * dt)
    heads = 2 * (HEAD - HEAD_POSTSIM * postsim) / w * (1 + TC1_HEAD * dt)
    return body + heads


def si(text):
    scale = {'u': 1e-6, 'n': 1e-9, 'm': 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def elements(path):
    """Resistors between nets that carry the ladder current: rppd segments and extracted wires."""
    found = []
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith(('*', '.', 'C', '+')):
            continue
        a, b = fields[1], fields[2]
        if a.startswith('VSS') or b.startswith('VSS') or fields[0].startswith('Rfloat'):
            continue
        if fields[0].startswith('X'):
            params = dict(re.findall(r'(\w+)=(\S+)', line))
            found.append((a, b, ('rppd', si(params['w']), si(params['l']), int(params.get('postsim', 0)))))
        elif fields[0].startswith('R'):
            found.append((a, b, float(fields[3])))
    return found


def solve(found, rsh, temp):
    ohms = [(a, b, rppd_ohm(v[1], v[2], rsh, temp, v[3]) if isinstance(v, tuple) else v) for a, b, v in found]
    fixed = {'T00': VREFN, 'T16': VREFP}
    nodes = sorted({n for a, b, _ in ohms for n in (a, b)} - set(fixed))
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]

    # conductance stamps
    for a, b, r in ohms:
        g = 1 / r
        for here, there in ((a, b), (b, a)):
            if here in fixed:
                continue
            row = matrix[index[here]]
            row[index[here]] += g
            if there in fixed:
                row[size] += g * fixed[there]
            else:
                row[index[there]] -= g

    # Gauss-Jordan with partial pivoting
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(matrix[r][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        for r in range(size):
            if r != col and matrix[r][col]:
                factor = matrix[r][col] / matrix[col][col]
                matrix[r] = [x - factor * y for x, y in zip(matrix[r], matrix[col])]
    volts = dict(fixed, **{n: matrix[index[n]][size] / matrix[index[n]][index[n]] for n in nodes})

    current = sum((volts[a] - volts[b]) / r * (1 if a == 'T16' else -1)
                  for a, b, r in ohms if 'T16' in (a, b))
    return volts, current


def main(path):
    found = elements(path)
    sizes = {v[1:3] for _, _, v in found if isinstance(v, tuple)}
    segments = sum(isinstance(v, tuple) for _, _, v in found)
    (width, length), = sizes
    print(f'{path}: {segments} segments, {len(found) - segments} wires on the ladder current path')
    print('corner     schematic_ohm  extracted_ohm  tap_error_uv  at   ladder_ua  segment_ohm  divider_ua')
    for corner, (rsh, temp) in CORNERS.items():
        volts, current = solve(found, rsh, temp)
        errors = {k: abs(volts[f'T{k:02d}'] - (VREFN + k * (VREFP - VREFN) / SEGMENTS)) for k in range(1, SEGMENTS)}
        worst = max(errors, key=errors.get)
        model = rppd_ohm(width, length, rsh, temp, 0)
        print(f'{corner:10} {model:13.3f}  {rppd_ohm(width, length, rsh, temp, 1):13.3f}  {errors[worst] * 1e6:12.3f}  T{worst:02d} {current * 1e6:10.3f}'
              f'  {(VREFP - VREFN) / current / SEGMENTS:11.3f}  {(VREFP - VREFN) / (SEGMENTS * model) * 1e6:10.3f}')


if __name__ == '__main__':
    main(sys.argv[1])
