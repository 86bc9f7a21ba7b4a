"""Dummies: every row of devices starts and ends with dummies whose terminals are all on VSS."""
from . import gds

SUPPLY = 'VSS'

# dummies at each row end, by kind
PER_END = {
    'npn13G2': 1,
    'nmos': 1,
    'rppd': 2,
}


def judge(array):
    """(passed, text, score): score is the number of places at the row ends that hold no dummy."""
    if not array.devices:
        raise gds.CheckError('no device found')
    rows = {}
    for device in array.devices:
        rows.setdefault(device.y, []).append(device)
    misses = []
    counts = set()
    for y, row in sorted(rows.items()):
        row.sort(key=lambda device: device.x)
        if row[0].kind not in PER_END:
            raise gds.CheckError(f'no dummy count is known for {row[0].kind}')
        count = PER_END[row[0].kind]
        counts.add(count)
        for end, devices in (('left', row[:count]), ('right', row[::-1][:count])):
            for place, device in enumerate(devices):
                off = [terminal for terminal, net in sorted(device.nets.items()) if net != SUPPLY]
                if off:
                    which = f' ({place + 1} of {count})' if count > 1 else ''
                    misses.append(f'the {end} end of the row at y = {y} nm{which} ({device.kind} at x = '
                                  f'{device.x} nm) has {", ".join(off)} off {SUPPLY}')
    if misses:
        return False, '; '.join(misses), len(misses)
    each = ' or '.join(f'{count} dummies' if count > 1 else 'a dummy' for count in sorted(counts))
    counted = '1 row' if len(rows) == 1 else f'{len(rows)} rows'
    return True, f'{counted} ending in {each} at both ends with every terminal on {SUPPLY}', 0
