#!/usr/bin/env python3
# wake: power-down released with a DC input at several clock phases; time to a settled code
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter import (CODE_WAVES, JOBS, LINES, PERIOD, TAP_WAVES, VCM, WORK, bench, bias_ic,  # noqa: E402
                       bias_op, converter_deck, edge, print_taps, read_code_stream, rtl_logic, run_converter,
                       tap_delays)
from trim import shared_search  # noqa: E402
from jontra_meas.worst import largest  # noqa: E402
from jontra_meas.ngspice import SimulationError, values  # noqa: E402

VIN = 0.19                       # differential, code 47 ideal, away from a bin edge
# release just after an edge, watched for 155 ns, and late in the period, watched for 50 ns
# (the long run shows that the code holds; the short one costs CI a third as much)
PHASES = ((0.3e-9, 31), (2.6e-9, 10))
RELEASE_EDGE = 3                 # pd held from the start: reset, clock stop and safe state settle
REFERENCE_PERIODS = 8            # pd low throughout; the last four codes are the settled one
DRIFT_WINDOW = 5e-9              # the held lines may not move over the last 5 ns before release
DRIFT_LIMIT_MV = 1.0

INPUTS = f"""vip sp 0 {VCM + VIN / 2}
vin sn 0 {VCM - VIN / 2}
rp sp vinp 100
rn sn vinn 100
"""


def reference(trim, ctrim):
    """The settled code, from a run with pd low throughout."""
    name = "reference"
    stop = edge(REFERENCE_PERIODS + 1) + PERIOD / 2 + 0.2e-9
    run_converter(converter_deck(name, INPUTS, trim, ctrim, stop, {"codes": CODE_WAVES}, stop_on_forced_reset=True),
                  WORK / name, name)
    stream = read_code_stream(WORK / name, name, range(REFERENCE_PERIODS - 3, REFERENCE_PERIODS + 1))
    codes = [code for code, valid in stream if valid]
    if len(codes) < 4 or max(codes) - min(codes) > 1:
        raise SimulationError(f"{name}: codes {stream} with pd low throughout do not settle")
    return round(sum(codes) / len(codes))


def release(phase, periods_after, trim, ctrim, ic):
    """Release from the power-down operating point: codes after release, and the held lines' drift."""
    name = f"phase{int(round(phase * 1e12))}"
    start = edge(RELEASE_EDGE) + phase
    last = RELEASE_EDGE + periods_after
    stop = edge(last + 1) + PERIOD / 2 + 0.2e-9
    pd = f"pwl(0 {{dvdd}} {start:.4e} {{dvdd}} {start + 50e-12:.4e} 0)"
    lines = [f"v(xcore.{line})" for line in LINES]
    drift = "".join(f"""meas tran q_a{i} find {node} at={start - DRIFT_WINDOW:.4e}
meas tran q_b{i} find {node} at={start:.4e}
let q_d{i} = abs(q_b{i} - q_a{i}) * 1e3
echo "drift{i}_mv = $&q_d{i}"
""" for i, node in enumerate(lines))
    waves = {"codes": CODE_WAVES, "taps": TAP_WAVES}
    log = run_converter(converter_deck(name, INPUTS, trim, ctrim, stop, waves, drift, logic=rtl_logic(pd), ic=ic,
                             save=("i(vdd)", "i(vib)", *lines), stop_on_forced_reset=True),
              WORK / name, name)
    drifts = values(log, [f"drift{i}_mv" for i in range(len(lines))], name)
    edges = list(range(RELEASE_EDGE, last + 1))
    return name, start, edges, read_code_stream(WORK / name, name, edges), max(drifts.values())


def wake_time(name, start, edges, stream, settled):
    """Release to the first code from which every code is valid and within 1 LSB of settled, in ns."""
    first = None
    for index, (code, valid) in enumerate(stream):
        good = valid and abs(code - settled) <= 1
        if good and first is None:
            first = index
        elif not good:
            first = None
    if first is None:
        raise SimulationError(f"{name}: not settled {len(edges)} periods after release; codes {stream}")
    # the code of the conversion at edge k is out at edge k + 1
    return (edge(edges[first] + 1) - start) * 1e9


def main():
    found = shared_search()
    found.report()
    folder = WORK / "bias"
    asleep = bias_op(found.trim, found.ctrim, folder, pd=True)
    awake = bias_op(found.trim, found.ctrim, folder)
    for line in LINES:
        print(f"{line}_awake_v = {awake[f'xcore.{line}']:.4f}")
        print(f"{line}_asleep_v = {asleep[f'xcore.{line}']:.4f}")
    ic = bias_ic(found.trim, found.ctrim, folder, pd=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        settled = pool.submit(reference, found.trim, found.ctrim)
        runs = [pool.submit(release, phase, after, found.trim, found.ctrim, ic) for phase, after in PHASES]
        settled = settled.result()
        runs = [job.result() for job in runs]
    print(f"settled_code = {settled}")
    wakes = []
    for name, start, edges, stream, drift in runs:
        wake = wake_time(name, start, edges, stream, settled)
        print(f"held_line_drift_{name}ps_mv = {drift:.3f}")
        print(f"wake_{name}ps_ns = {wake:.2f}")
        # taps from the first valid code on: the conversion before it samples in the safe state,
        # another input, and the tap delays move with the input by up to 2%
        first_valid = next((k for k, (_, valid) in zip(edges, stream) if valid), None)
        if first_valid is None:
            raise SimulationError(f"{name}: no valid code after release; codes {stream}")
        print_taps(f"tap_{name}ps_", *tap_delays(WORK / name, name, [k for k in edges if k >= first_valid]))
        if drift > DRIFT_LIMIT_MV:
            raise SimulationError(f"{name}: a held line moved {drift:.2f} mV in the {DRIFT_WINDOW * 1e9:.0f} ns before release")
        wakes.append(wake)
    latest, _ = largest(wakes)
    print(f"wake_ns = {latest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(bench("wake", main))
