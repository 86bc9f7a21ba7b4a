import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def xschem(name, folder, subcircuit=False):
    """Netlist xschem/NAME.sch into folder as make does, with a HOME of its own; returns the netlist and the log."""
    home = folder / 'home'
    (home / '.xschem').mkdir(parents=True, exist_ok=True)
    log = folder / 'xschem.log'
    command = ['xschem', '-n', '-s', '-q', '-x', '-l', str(log), '--rcfile', 'xschemrc', '--tcl', 'set undo_type memory']
    if subcircuit:
        command += ['--tcl', 'set top_is_subckt 1']
    subprocess.run(command + ['-o', str(folder), f'{name}.sch'], cwd=os.path.join(ROOT, 'xschem'),
                   env=dict(os.environ, HOME=str(home), PDK='ihp-sg13g2'), check=True, capture_output=True)
    return (folder / f'{name}.spice').read_text(), log.read_text()
