"""python -m hakmatchcells.checks CHECK LAYOUT.gds [...]"""
import os
import sys

from . import centroid, dummies, gds, ring

CHECKS = {'centroid': centroid.judge, 'dummies': dummies.judge, 'ring': ring.judge}


def run(check, path):
    """(status, text): status is PASS, FAIL or ERROR."""
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        layout, top = gds.read(path)
        passed, text = CHECKS[check](layout, top)
    except gds.CheckError as error:
        return 'ERROR', f'{check} {name}: {error}'
    return ('PASS' if passed else 'FAIL'), f'{check} {name}: {text}'


def main(argv):
    if len(argv) < 2 or argv[0] not in CHECKS:
        print(f'usage: python -m hakmatchcells.checks {{{"|".join(CHECKS)}}} LAYOUT.gds ...')
        return 2
    worst = 0
    for path in argv[1:]:
        status, text = run(argv[0], path)
        print(f'{status} {text}')
        worst = max(worst, {'PASS': 0, 'FAIL': 1, 'ERROR': 2}[status])
    return worst


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
