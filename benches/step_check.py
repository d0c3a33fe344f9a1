#!/usr/bin/env python3
# R12: one conv segment at the working time step and at a fine one; edge times must agree
# within 0.2 ps. Run by hand (python3 benches/step_check.py TRIM CTRIM) under the same
# SIGNOFF_* environment that conv gets; the result goes into doc/notes/time_step.md.
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
from conv import PER_SEGMENT, WARMUP, sine_inputs  # noqa: E402
from jontra_meas import records  # noqa: E402
from jontra_meas.ngspice import run  # noqa: E402


def edges(step, trim, ctrim):
    converter.STEP = step
    name = f"step{step}"
    first = converter.FIRST_CONVERSION + WARMUP
    periods = first + PER_SEGMENT + 1
    deck = converter.converter_deck(name, sine_inputs(0), trim, ctrim, periods, converter.edge(first),
                                    converter.edge(first + PER_SEGMENT))
    deck = deck.replace("wrdata", f"wrdata {name}_edges.txt v(xcore.p) v(xcore.n) v(xcore.done)\nwrdata", 1)
    folder = converter.WORK / name
    run(deck, folder, name)
    waves = records.read_wrdata(folder / f"{name}_edges.txt")
    found = []
    for column in range(3):
        x = waves.values[:, column]
        rising = np.nonzero((x[:-1] < converter.VDD / 2) & (x[1:] >= converter.VDD / 2))[0]
        t0, t1 = waves.time[rising], waves.time[rising + 1]
        x0, x1 = x[rising], x[rising + 1]
        found.append(t0 + (converter.VDD / 2 - x0) * (t1 - t0) / (x1 - x0))
    return found


def main():
    trim, ctrim = int(sys.argv[1]), int(sys.argv[2])
    coarse, fine = edges("10p", trim, ctrim), edges("2p", trim, ctrim)
    for label, a, b in zip(("p", "n", "done"), coarse, fine):
        count = min(len(a), len(b))
        if count == 0 or len(a) != len(b):
            print(f"{label}: {len(a)} edges at 10 ps against {len(b)} at 2 ps")
            return 1
        differences = (a[:count] - b[:count]) * 1e12
        print(f"{label}_largest_difference_ps = {np.max(np.abs(differences)):.3f}")
    dt10 = (coarse[0] - coarse[1]) * 1e12
    dt2 = (fine[0] - fine[1]) * 1e12
    print(f"dt_largest_difference_ps = {np.max(np.abs(dt10 - dt2)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
