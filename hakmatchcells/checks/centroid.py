"""Common centroid: the A and B units share one centroid, from their placed origins."""
from . import gds

TOLERANCE_NM = 5   # one grid step

# which terminal names a unit's role, and the role of each net on it
ROLES = {
    'npn13G2': ('C', {'CA': 'A', 'CB': 'B', 'VSS': 'dummy'}),
}


def roles(found):
    """{role: [devices]} from the net on each device's role terminal."""
    grouped = {}
    for device in found:
        terminal, by_net = ROLES[device.kind]
        net = device.nets[terminal]
        if net not in by_net:
            raise gds.CheckError(f'{device.kind} at ({device.x}, {device.y}) nm has its {terminal} '
                                 f'on {net or "an unlabelled net"}, which names no role')
        grouped.setdefault(by_net[net], []).append(device)
    return grouped


def centroid(devices):
    return (sum(d.x for d in devices) / len(devices), sum(d.y for d in devices) / len(devices))


def judge(layout, top):
    grouped = roles(gds.devices(layout, top))
    active = sorted(role for role in grouped if role != 'dummy')
    if len(active) < 2:
        raise gds.CheckError(f'{top.name}: found the roles {", ".join(active) or "none"}; '
                             f'a matched set needs two or more')
    reference = centroid(grouped[active[0]])
    worst = (0.0, 'x', active[1])
    for role in active[1:]:
        point = centroid(grouped[role])
        for axis, delta in (('x', point[0] - reference[0]), ('y', point[1] - reference[1])):
            if abs(delta) > abs(worst[0]):
                worst = (delta, axis, role)
    delta, axis, role = worst
    counts = ', '.join(f'{len(grouped[r])} {r}' for r in active)
    text = (f'{counts}; the largest centroid offset is {delta:+.2f} nm in {axis} '
            f'({role} against {active[0]}), limit {TOLERANCE_NM} nm')
    return abs(delta) <= TOLERANCE_NM, text
