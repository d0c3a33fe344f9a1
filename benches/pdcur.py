#!/usr/bin/env python3
# pdcur: supply current in power-down with the clock running, entered at three points of a conversion
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter import (FIRST_CONVERSION, JOBS, VCM, WORK, bench, converter_deck, edge,  # noqa: E402
                       synthesised_logic)
from jontra_meas.worst import largest  # noqa: E402
from jontra_meas.ngspice import run, values  # noqa: E402

TRIM, CTRIM = 7, 3                 # leakage does not follow the trim codes
ENTRY_EDGE = FIRST_CONVERSION + 3  # three conversions before
ENTRIES = {"ramp": 0.6e-9, "tdc": 2.5e-9, "tracking": 4.6e-9}
SETTLE = 15e-9                     # leakage settles, the bias lines discharge
WINDOW = 20e-9
INPUTS = f"""vip sp 0 {VCM + 0.1}
vin sn 0 {VCM - 0.1}
rp sp vinp 100
rn sn vinn 100
"""


def enter(label):
    start = edge(ENTRY_EDGE) + ENTRIES[label]
    pd = f"pwl(0 0 {start:.4e} 0 {start + 50e-12:.4e} {{dvdd}})"
    first, last = start + SETTLE, start + SETTLE + WINDOW
    measures = f"""meas tran q_a avg i(vdd) from={first:.4e} to={last:.4e}
meas tran q_d avg i(vdvdd) from={first:.4e} to={last:.4e}
meas tran q_b avg i(vib) from={first:.4e} to={last:.4e}
let q_total = -(q_a + q_d + q_b) * 1e6
echo "ipd_ua = $&q_total"
"""
    deck = converter_deck(label, INPUTS, TRIM, CTRIM, last, {}, measures,
                          logic=synthesised_logic(pd), logic_cells=True, save=("i(vdd)", "i(vdvdd)", "i(vib)"))
    return values(run(deck, WORK / label, label), ["ipd_ua"], label)["ipd_ua"]


def main():
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        currents = dict(zip(ENTRIES, pool.map(enter, ENTRIES)))
    for label, current in currents.items():
        print(f"ipd_{label}_ua = {current:.3f}")
    highest, _ = largest(currents)
    print(f"ipd_ua = {highest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(bench("pdcur", main))
