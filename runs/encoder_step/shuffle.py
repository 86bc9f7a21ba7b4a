#!/usr/bin/env python3
"""Reruns the encoder deck of one signoff run folder at a given largest step on copies of its extracted netlist whose elements stand in shuffled orders."""
import argparse
import concurrent.futures
import os
import random
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
from hakmatchcells import encoder                                  # noqa: E402
from hakmatchcells.analysis import encoder_bench                   # noqa: E402

TRAN = re.compile(r'^tran (\S+) (\S+) 0 (\S+)$', re.M)


class ShuffleError(Exception):
    """A run folder or netlist that this script can't use."""


def shuffled(netlist, seed):
    """The netlist with the element lines of its one subcircuit in the order that seed draws; seed 0 keeps the order."""
    lines = netlist.split('\n')
    starts = [i for i, line in enumerate(lines) if line.lower().startswith('.subckt')]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith('.ends')]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ShuffleError('the netlist must hold exactly one subcircuit')
    body = lines[starts[0] + 1:ends[0]]
    if any(line.startswith('+') for line in body):
        raise ShuffleError('continuation lines are not handled')
    if seed:
        random.Random(seed).shuffle(body)
    return '\n'.join(lines[:starts[0] + 1] + body + lines[ends[0]:])


def with_step(deck, step):
    """The deck with the largest step of its one transient replaced."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise ShuffleError(f'the deck holds {len(found)} transients, not 1')
    return TRAN.sub(lambda match: f'tran {match[1]} {match[2]} 0 {step}', deck)


def run(source, spiceinit, folder, seed, step, rate):
    """(seed, ngspice's exit code, its first 'too small' line or '', core-s, errors, idd in uA) of one copy."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(folder, '.spiceinit'))
    with open(os.path.join(source, 'cells.spice')) as text:
        netlist = shuffled(text.read(), seed)
    with open(os.path.join(folder, 'cells.spice'), 'w') as out:
        out.write(netlist)
    with open(os.path.join(source, 'run.sp')) as text:
        deck = with_step(text.read(), step)
    with open(os.path.join(folder, 'run.sp'), 'w') as out:
        out.write(deck)
    # the child's own times, which other threads' runs don't touch
    with open(os.path.join(folder, 'run.log'), 'w') as log:
        process = subprocess.Popen(['ngspice', '-b', 'run.sp'], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    core_s = usage.ru_utime + usage.ru_stime
    with open(os.path.join(folder, 'run.log')) as log:
        small = next((line.strip() for line in log if 'too small' in line.lower()), '')
    errors = idd = ''
    if returncode == 0 and not small:
        try:
            errors, current = encoder_bench.judge(os.path.join(folder, encoder.waveform_name(rate)))
            idd = f'{current * 1e6:.3f}'
        except encoder_bench.BenchError as error:
            errors = f'ERROR {error}'
    return seed, returncode, small, core_s, errors, idd


def seeds(text):
    first, _, last = text.partition('-')
    return range(int(first), int(last or first) + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 runs/encoder_step/shuffle.py')
    parser.add_argument('source', help="a signoff run folder of the encoder bench (run.sp and cells.spice)")
    parser.add_argument('out', help='the folder for the copies, one subfolder per seed')
    parser.add_argument('--spiceinit', required=True, help="signoff's .spiceinit of that run")
    parser.add_argument('--seeds', type=seeds, default=range(0, 1), help='FIRST-LAST; seed 0 keeps the order')
    parser.add_argument('--step', required=True, help='the largest step, as ngspice reads it (250p)')
    parser.add_argument('--rate', type=float, default=encoder.RATE / 1e6, help='the clock of the deck in MHz')
    parser.add_argument('-j', type=int, default=1, help='runs at a time')
    args = parser.parse_args(argv)
    for name in ('run.sp', 'cells.spice'):
        if not os.path.isfile(os.path.join(args.source, name)):
            parser.error(f'{args.source} holds no {name}')
    print('seed,exit,too_small,core_s,errors,idd_ua', flush=True)
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        jobs = [pool.submit(run, args.source, args.spiceinit, os.path.join(args.out, f'seed_{seed}'), seed, args.step,
                            args.rate * 1e6) for seed in args.seeds]
        for job in concurrent.futures.as_completed(jobs):
            seed, code, small, core_s, errors, idd = job.result()
            failed |= bool(code or small or not idd)
            print(f'{seed},{code},"{small}",{core_s:.1f},{errors},{idd}', flush=True)
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
