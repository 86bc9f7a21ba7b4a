"""python -m hakmatchcells.checks CHECK LAYOUT.gds [...]"""
import os
import sys

from . import centroid, dummies, gds, ring, rules

CHECKS = {'centroid': centroid.judge, 'dummies': dummies.judge, 'ring': ring.judge}
LAYOUT_CHECKS = {'rules': rules.run}   # judge the whole flattened layout, not each array
RANK = {'PASS': 0, 'FAIL': 1, 'ERROR': 2}


def judge_arrays(check, layout, top):
    """[(status, path, text, score)] for each matched array, in the order that they were found."""
    results = []
    for array in gds.arrays(layout, top):
        try:
            passed, text, score = CHECKS[check](array)
        except gds.CheckError as error:
            results.append(('ERROR', array.path, str(error), 0))
            continue
        results.append(('PASS' if passed else 'FAIL', array.path, text, score))
    return results


def run(check, path):
    """(status, text, results): the layout's verdict, its line, and the result of each array.

    The worst array decides: an ERROR over a FAIL over a PASS, then the larger score, then the
    first found."""
    if check in LAYOUT_CHECKS:
        return LAYOUT_CHECKS[check](path)
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        layout, top = gds.read(path)
        results = judge_arrays(check, layout, top)
    except gds.CheckError as error:
        return 'ERROR', f'{check} {name}: {error}', []
    worst = max(results, key=lambda result: (RANK[result[0]], result[3]))
    status, array_path, text, _ = worst
    if len(results) > 1:
        return status, f'{check} {name}: worst of {len(results)} arrays is {array_path}: {text}', results
    if array_path != top.name:
        return status, f'{check} {name}: {array_path}: {text}', results
    return status, f'{check} {name}: {text}', results


def main(argv):
    if len(argv) < 2 or argv[0] not in {**CHECKS, **LAYOUT_CHECKS}:
        print(f'usage: python -m hakmatchcells.checks {{{"|".join({**CHECKS, **LAYOUT_CHECKS})}}} LAYOUT.gds ...')
        return 2
    worst = 0
    for path in argv[1:]:
        status, text, results = run(argv[0], path)
        print(f'{status} {text}')
        if len(results) > 1:
            for array_status, array_path, array_text, _ in results:
                print(f'  {array_status} {array_path}: {array_text}')
        worst = max(worst, RANK[status])
    return worst


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
