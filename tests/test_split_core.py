import importlib
import sys
from pathlib import Path

import pytest

from jontra_meas.ngspice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.fixture
def converter(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": "header",
                        "SIGNOFF_NETLIST": "netlist", "SIGNOFF_DIR": str(tmp_path / "work")}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.syspath_prepend(str(BENCHES))
    sys.modules.pop("converter", None)
    module = importlib.import_module("converter")
    yield module
    sys.modules.pop("converter", None)


def test_every_block_on_its_own_source(converter):
    text = converter.split_core()
    lines = text.splitlines()
    for instance, block in converter.BLOCKS.items():
        line = next(line for line in lines if line.startswith(instance + " "))
        assert line.split()[-3:] == [f"vdd_{block}", "vss", block]
        assert f"vsup_{block} vdd vdd_{block} 0" in lines
    head = next(line for line in lines if line.startswith(".subckt"))
    instance = next(line for line in lines if line.startswith("xcore "))
    assert len(head.split()) - 2 == len(instance.split()) - 2
    assert instance.split()[-1] == "jontra_core_split"


def test_continued_instance_is_joined(converter):
    sequencer = next(line for line in converter.split_core().splitlines() if line.startswith("xseq "))
    assert "clk_g" in sequencer and sequencer.endswith("vdd_sequencer vss sequencer")


@pytest.mark.parametrize("body", ["xsar a vdd sar_core",        # a block without its supply pins
                                  "xnew a vdd vss other"])      # an instance of no known block
def test_unexpected_core_fails(converter, tmp_path, monkeypatch, body):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/jontra_core.spice").write_text(f".subckt jontra_core a vdd vss\n{body}\n.ends\n")
    monkeypatch.setattr(converter, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        converter.split_core()
