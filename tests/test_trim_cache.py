import importlib
import os
import sys
from pathlib import Path

import pytest

from jontra_meas.ngspice import SimulationError
from jontra_meas.trim import TrimRangeError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.fixture
def trim(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n.option seed=1\n")
    netlist.write_text("* netlist\n.subckt x a\n.ends\n")
    for name, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "work")}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.syspath_prepend(str(BENCHES))
    for module in ("converter", "trim"):
        sys.modules.pop(module, None)
    module = importlib.import_module("trim")
    monkeypatch.setattr(module, "CACHE", tmp_path / "cache")
    yield module
    for name in ("converter", "trim"):
        sys.modules.pop(name, None)


def failing_search(trim, monkeypatch, error):
    """Replaces the search by one that raises error; returns the list of its calls."""
    calls = []

    def search():
        calls.append(1)
        raise error

    monkeypatch.setattr(trim, "search", search)
    return calls


def test_trim_out_of_range_fails_again_without_running(trim, monkeypatch):
    calls = failing_search(trim, monkeypatch, TrimRangeError("target 408.2 lies beyond code 0"))
    with pytest.raises(TrimRangeError):
        trim.shared_search()
    with pytest.raises(SimulationError, match="beyond code 0"):
        trim.shared_search()
    assert len(calls) == 1


def test_failed_simulation_runs_again(trim, monkeypatch):
    calls = failing_search(trim, monkeypatch, SimulationError("ngspice stopped"))
    for _ in range(2):
        with pytest.raises(SimulationError):
            trim.shared_search()
    assert len(calls) == 2


def test_changed_netlist_searches_again(trim, monkeypatch):
    calls = failing_search(trim, monkeypatch, TrimRangeError("no code"))
    with pytest.raises(TrimRangeError):
        trim.shared_search()
    Path(os.environ["SIGNOFF_NETLIST"]).write_text("* netlist\n.subckt x a b\n.ends\n")
    with pytest.raises(TrimRangeError):
        trim.shared_search()
    assert len(calls) == 2
