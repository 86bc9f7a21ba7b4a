import pytest

import netlisting


# the inner joins by the names that the extraction gives them, as the bench reads them
STAND_IN = """.subckt rppd_array PA MA PB MB VSS
R3 PA net_8_n0_43 {r3}
R6 net_8_n0_43 MA {r6}
R4 PB net_12_n0_43 {r4}
R5 net_12_n0_43 MB {r5}
.ends rppd_array
"""


@pytest.fixture(scope='module')
def bench(tmp_path_factory):
    """The control block of the committed testbench, netlisted by xschem, without the array."""
    return netlisting.bench_without('tb_segments', tmp_path_factory.mktemp('bench'), 'rppd_array')


def figures(bench, tmp_path, stand_in):
    return netlisting.run_with(bench, tmp_path, stand_in)


@pytest.mark.parametrize('ohms, worst, error', [
    ((1000, 1000, 1000, 1000), 0.0, 0.0),
    ((1010, 1000, 1000, 1000), 0.7481, -0.2494),    # the first unit read is the worst
    ((1000, 1000, 1000, 1010), 0.7481, -0.2494),    # the last unit read is the worst
    ((1020, 1000, 1000, 1010), 1.2407, -0.7444),
    ((1010, 1000, 1000, 1020), 1.2407, -0.7444),
    ((1000, 990, 1020, 1000), 1.7456, 1.7456),      # the middle unit, R5, is the worst
    ((1000, 1020, 990, 1000), 1.7456, -1.2469),
])
def test_bench_reads_each_unit(bench, tmp_path, ohms, worst, error):
    r3, r4, r5, r6 = ohms
    found, _ = figures(bench, tmp_path, STAND_IN.format(r3=r3, r4=r4, r5=r5, r6=r6))
    assert found['worst_pct'] == pytest.approx(worst, abs=1e-3)
    assert found['error_pct'] == pytest.approx(error, abs=1e-3)


def test_bench_without_an_inner_join_prints_no_figure(bench, tmp_path):
    stand_in = STAND_IN.replace('net_12_n0_43', 'B1').format(r3=1000, r4=1000, r5=1000, r6=1000)
    found, result = figures(bench, tmp_path, stand_in)
    assert 'worst_pct' not in found and 'error_pct' not in found
    assert 'net_12_n0_43' in result.stdout + result.stderr
