#!/usr/bin/env python3
# Time step of the converter benches: one conv segment at the working maximum step and
# tolerances, and at a 2 ps step, reltol 1e-4 and the trtol of 1 that ngspice sets for
# XSPICE decks; the input time tp - tn of every conversion must agree within 0.2 ps, and the
# differences of p, n and done are printed. Run by hand
# (python3 benches/step_check.py TRIM CTRIM [CONVERSIONS]) under the SIGNOFF_* environment
# that conv gets; CONVERSIONS shortens the segment. The result goes into doc/notes/time_step.md.
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
from conv import PER_SEGMENT, WARMUP, sine_inputs  # noqa: E402
from jontra_meas import records  # noqa: E402
from jontra_meas.edges import first_rising  # noqa: E402
from jontra_meas.ngspice import run  # noqa: E402

STEPS = (converter.STEP, "2p")
REFERENCE = "option reltol=1e-4\n"
LIMIT_PS = 0.2


def edges(step, trim, ctrim, conversions=PER_SEGMENT):
    """p, n and done of each conversion after its clock edge, None where missing."""
    name = f"step{step}"
    first = converter.FIRST_CONVERSION + WARMUP
    stop = converter.edge(first + conversions) + converter.PERIOD / 2
    deck = converter.converter_deck(name, sine_inputs(0), trim, ctrim, stop,
                                    {"edges": ["v(xcore.p)", "v(xcore.n)", "v(xcore.done)"]})
    if step != converter.STEP:
        deck = deck.replace(f"option xtrtol={converter.XTRTOL}\n", REFERENCE)
        deck = deck.replace(f"tran {converter.STEP} ", f"tran {step} ")
    folder = converter.WORK / name
    run(deck, folder, name)
    waves = records.read_wrdata(folder / f"{name}_edges.txt")
    return [[first_rising(waves.time, waves.values[:, column], converter.VDD / 2, converter.edge(k), converter.edge(k + 1))
             for column in range(3)] for k in range(first + conversions)]


def main():
    trim, ctrim = int(sys.argv[1]), int(sys.argv[2])
    conversions = int(sys.argv[3]) if len(sys.argv) > 3 else PER_SEGMENT
    with ThreadPoolExecutor(max_workers=min(converter.JOBS, len(STEPS))) as pool:
        coarse, fine = pool.map(lambda step: edges(step, trim, ctrim, conversions), STEPS)
    differences = {"p": [], "n": [], "done": [], "dt": []}
    for a, b in zip(coarse, fine):
        if (a[0] is None) != (b[0] is None) or (a[2] is None) != (b[2] is None):
            print(f"a conversion ran at one step and not at the other: {a} against {b}")
            return 1
        if a[0] is None or a[1] is None or b[1] is None:
            continue
        differences["p"].append(a[0] - b[0])
        differences["n"].append(a[1] - b[1])
        differences["dt"].append((a[0] - a[1]) - (b[0] - b[1]))
        if a[2] is not None:
            differences["done"].append(a[2] - b[2])
    for label, found in differences.items():
        print(f"{label}_largest_difference_ps = {np.max(np.abs(found)) * 1e12:.3f}")
    print(f"conversions = {len(differences['dt'])}")
    return 0 if np.max(np.abs(differences["dt"])) * 1e12 <= LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main())
