#!/usr/bin/env python3
# wake: power-down released with a DC input at several clock phases; time to a settled code
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter import (bias_ic, CORE, PERIOD, STEP, VCM, WORK, clock, edge, head, read_code_stream, rtl_logic,  # noqa: E402
                       supplies, trims)
from jontra_meas.worst import largest  # noqa: E402
from jontra_meas.ngspice import SimulationError, run  # noqa: E402

VIN = 0.19                       # differential, code 47 ideal, away from a bin edge
PHASES = (0.3e-9, 2.6e-9)        # release just after an edge and late in the period
RELEASE_EDGE = 4
PERIODS_AFTER = 12
TRIM, CTRIM = 7, 3


def release(phase):
    name = f"phase{int(round(phase * 1e12))}"
    start = edge(RELEASE_EDGE) + phase
    stop_edge = RELEASE_EDGE + PERIODS_AFTER + 1
    pd = f"pwl(0 {{dvdd}} {start:.4e} {{dvdd}} {start + 50e-12:.4e} 0)"
    inputs = f"""vip sp 0 {VCM + VIN / 2}
vin sn 0 {VCM - VIN / 2}
rp sp vinp 100
rn sn vinn 100
"""
    folder = WORK / name
    ic, ibias = bias_ic(TRIM, CTRIM, folder)
    deck = (head(f"wake {name}", logic=True) + supplies(ibias) + trims(TRIM, CTRIM) + clock() + inputs + CORE + rtl_logic(pd)
            + ic + f"""
.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid)
tran {STEP} {edge(stop_edge):.4e} uic
wrdata {name}_codes.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid)
.endc
.end
""")
    run(deck, folder, name)
    edges = list(range(RELEASE_EDGE, stop_edge - 1))
    stream = read_code_stream(folder, name, edges)
    settled = stream[-1][0]
    if not stream[-1][1]:
        raise SimulationError(f"{name}: valid never rose after the release")
    first = None
    for index, (code, valid) in enumerate(stream):
        good = valid and abs(code - settled) <= 1
        if good and first is None:
            first = index
        elif not good:
            first = None
    # the code of the conversion at edge k is out at edge k + 1
    ready = edge(edges[first] + 1)
    return (ready - start) * 1e9, settled, stream


def main():
    with ThreadPoolExecutor(max_workers=len(PHASES)) as pool:
        results = list(pool.map(release, PHASES))
    for phase, (wake, settled, stream) in zip(PHASES, results):
        print(f"wake_phase{int(round(phase * 1e12))}ps_ns = {wake:.2f}")
        print(f"settled_code_phase{int(round(phase * 1e12))}ps = {settled}")
    latest, _ = largest([wake for wake, _, _ in results])
    print(f"wake_ns = {latest:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
