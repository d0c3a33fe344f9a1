import pytest

from jontra_meas.ngspice import SimulationError, check, values

LOG = """Circuit: x
 tdone               =  4.250000e-09 targ= 4.25e-09
echo line
ivdd = 1.5e-4
ivdd = 2.5e-4
"""


def test_values_takes_the_last_print():
    got = values(LOG, ["tdone", "ivdd"])
    assert got == {"tdone": 4.25e-09, "ivdd": 2.5e-04}


def test_missing_value_fails():
    with pytest.raises(SimulationError, match="power was not printed"):
        values(LOG, ["power"])


def test_garbled_value_fails():
    with pytest.raises(SimulationError, match="not a number"):
        values("x = 1.2.3\n", ["x"])


@pytest.mark.parametrize("line", [
    "Error: measure  tdone  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Simulation interrupted due to error!",
])
def test_error_lines_fail(line):
    with pytest.raises(SimulationError):
        check(f"ok\n{line}\n", "deck")


def test_clean_log_passes():
    check("Warning: redefinition of .subckt sdt_cell, ignored\nNote: Transient op started\n", "deck")
