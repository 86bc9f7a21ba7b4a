"""Pieces of ngspice and /usr/bin/time output, as the stand-in's timing script reads them."""

TIME = '13.61 13.55 0.05\n'
TIME_FAILED_RUN = 'Command exited with non-zero status 1\n24.06 23.83 0.10\n'
TIME_GARBLED = '13.61 13.55\n'

LOG = """Circuit: stand-in n12 typ tran5
Using KLU as Direct Linear Solver
s1q1                =  1.199939e+00
decision8_s         =  1.532200e-09
Total iterations = 1659
Transient timepoints = 532
Circuit Equations = 8561
"""
LOG_SPARSE = LOG.replace('KLU', 'SPARSE 1.3')
LOG_WITHOUT_EQUATIONS = LOG.replace('Circuit Equations = 8561\n', '')
LOG_WITHOUT_SOLVER = LOG.replace('Using KLU as Direct Linear Solver\n', '')
