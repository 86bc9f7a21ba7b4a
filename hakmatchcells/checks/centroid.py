"""Common centroid: the units of each role share one centroid, from their placed origins."""
from . import gds

TOLERANCE_NM = 5   # one grid step
SUPPLY = 'VSS'

# terminals that can name a unit's role, in the order that breaks a tie
ROLE_TERMINALS = {
    'npn13G2': ('C', 'B', 'E'),
    'nmos': ('D', 'G', 'S'),
}


def is_dummy(device):
    return all(net == SUPPLY for net in device.nets.values())


def roles(found):
    """(terminal, {net: [devices]}): the roles of the active devices, named by the nets on one terminal.

    The terminal is the one whose nets split the devices into the most roles, so a pair takes its
    roles from the collectors and a quad pair, whose collectors are shared, from its bases."""
    active = [device for device in found if not is_dummy(device)]
    for device in active:
        unlabelled = [terminal for terminal in ROLE_TERMINALS[device.kind] if not device.nets[terminal]]
        if unlabelled:
            raise gds.CheckError(f'{device.kind} at ({device.x}, {device.y}) nm has its '
                                 f'{", ".join(unlabelled)} on an unlabelled net, so its role is unknown')
    best = None
    for terminal in ROLE_TERMINALS[active[0].kind] if active else ():
        grouped = {}
        for device in active:
            grouped.setdefault(device.nets[terminal], []).append(device)
        if best is None or len(grouped) > len(best[1]):
            best = (terminal, grouped)
    if best is None or len(best[1]) < 2:
        found_roles = ', '.join(sorted(best[1])) if best else ''
        raise gds.CheckError(f'found the roles {found_roles or "none"}; a matched set needs two or more')
    return best


def centroid(devices):
    return (sum(d.x for d in devices) / len(devices), sum(d.y for d in devices) / len(devices))


def judge(array):
    """(passed, text, score): score is the largest centroid offset in nm."""
    terminal, grouped = roles(array.devices)
    names = sorted(grouped)
    reference = centroid(grouped[names[0]])
    worst = (0.0, 'x', names[1])
    for role in names[1:]:
        point = centroid(grouped[role])
        for axis, delta in (('x', point[0] - reference[0]), ('y', point[1] - reference[1])):
            if abs(delta) > abs(worst[0]):
                worst = (delta, axis, role)
    delta, axis, role = worst
    counts = ', '.join(f'{len(grouped[r])} on {r}' for r in names)
    text = (f'roles from {terminal}: {counts}; the largest centroid offset is {delta:+.2f} nm in {axis} '
            f'({role} against {names[0]}), limit {TOLERANCE_NM} nm')
    return abs(delta) <= TOLERANCE_NM, text, abs(delta)
