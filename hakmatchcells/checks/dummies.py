"""Dummies: every row of devices starts and ends with a dummy whose terminals are all on VSS."""
from . import gds

SUPPLY = 'VSS'


def judge(array):
    """(passed, text, score): score is the number of row ends without a dummy."""
    if not array.devices:
        raise gds.CheckError('no device found')
    rows = {}
    for device in array.devices:
        rows.setdefault(device.y, []).append(device)
    misses = []
    for y, row in sorted(rows.items()):
        row.sort(key=lambda device: device.x)
        for end, device in (('left', row[0]), ('right', row[-1])):
            off = [terminal for terminal, net in sorted(device.nets.items()) if net != SUPPLY]
            if off:
                misses.append(f'the {end} end of the row at y = {y} nm ({device.kind} at x = '
                              f'{device.x} nm) has {", ".join(off)} off {SUPPLY}')
    if misses:
        return False, '; '.join(misses), len(misses)
    return True, f'{len(rows)} rows, each ending in a dummy at both ends with every terminal on {SUPPLY}', 0
