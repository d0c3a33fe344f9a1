#!/usr/bin/env python3
# conv: trim search, then the coherent 64-point sine on the whole converter, one run from its start
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter import (BLOCKS, CODE_WAVES, DVDD, FIRST_CONVERSION, HEADER, JOBS, LOGIC, PERIOD, STDCELLS, TAP_WAVES, TDC,  # noqa: E402
                       TIMING_WAVES, VCM, VDD, VVP, WORK, bench, converter_deck, current_measures, edge, print_taps,
                       read_code_stream, run_converter, tap_delays)
from trim import shared_search  # noqa: E402
from jontra_meas import records, spectrum  # noqa: E402
from jontra_meas.edges import first_rising  # noqa: E402
from jontra_meas.worst import largest, smallest  # noqa: E402
from jontra_meas.ngspice import SimulationError, run, values  # noqa: E402

FS = 1 / PERIOD
N = 64
CYCLES = 31
FIN = CYCLES * FS / N
WARMUP = 1
AMPLITUDE = 0.4 * 10 ** (-0.5 / 20)           # differential peak, -0.5 dBFS
LINES = ["v(xcore.vbn_ramp)", "v(xcore.vcas)"]
LOGIC_RUNS = 4                                # the logic power record in pieces, run at once


def sine_inputs():
    """Sample m is taken at edge FIRST_CONVERSION + WARMUP + m."""
    first = edge(FIRST_CONVERSION + WARMUP)
    phase = (-360.0 * FIN * first) % 360.0
    half = AMPLITUDE / 2
    return f"""vip sp 0 sin({VCM} {half:.6f} {FIN:.6e} 0 0 {phase:.6f})
vin sn 0 sin({VCM} {-half:.6f} {FIN:.6e} 0 0 {phase:.6f})
rp sp vinp 100
rn sn vinn 100
"""


def done_times(folder, name, edges):
    """Done of each conversion after its own clock edge, and the capture clock that follows
    that done within a period (it may come after the next edge); None where missing."""
    waves = records.read_wrdata(folder / f"{name}_timing.txt")
    time, done, capclk = waves.time, waves.values[:, 1], waves.values[:, 2]
    found = []
    for k in edges:
        rise = first_rising(time, done, VDD / 2, edge(k), edge(k + 1))
        capture = first_rising(time, capclk, VDD / 2, rise, rise + PERIOD) if rise else None
        found.append((rise, capture))
    return found


def arm_margins(folder, name, edges):
    """The first coarse tap of each conversion after the rise of the TDC reset rstb, which
    arms the flash: a tap before it would meet a comparator still held; None where missing."""
    timing = records.read_wrdata(folder / f"{name}_timing.txt")
    taps = records.read_wrdata(folder / f"{name}_taps.txt")
    found = []
    for k in edges:
        arm = first_rising(timing.time, timing.values[:, 3], VDD / 2, edge(k), edge(k + 1))
        times = [first_rising(taps.time, taps.values[:, column], VDD / 2, edge(k), edge(k + 1)) for column in range(2, 7)]
        times = [t for t in times if t is not None]
        found.append(min(times) - arm if arm and times else None)
    return found


def line_changes(folder, name, first, last):
    """vbn_ramp and vcas at the edge of the last conversion minus at the first, in mV."""
    waves = records.read_wrdata(folder / f"{name}_lines.txt")
    return [(np.interp(last, waves.time, waves.values[:, column]) - np.interp(first, waves.time, waves.values[:, column])) * 1e3
            for column in range(len(LINES))]


def sine_record(trim, ctrim):
    """The whole record as one run from the start, as the converter runs after a wake."""
    name = "record"
    first_edge = FIRST_CONVERSION + WARMUP
    edges = range(first_edge, first_edge + N)
    first, last = edge(first_edge), edge(first_edge + N)
    # the last code is out half a period after the edge that follows its conversion
    stop = edge(edges[-1] + 1) + PERIOD / 2 + 0.2e-9
    waves = {"codes": CODE_WAVES, "timing": TIMING_WAVES, "taps": TAP_WAVES, "lines": LINES}
    log = run_converter(converter_deck(name, sine_inputs(), trim, ctrim, stop, waves,
                                       current_measures(first, last, by_block=True), stop_on_forced_reset=True,
                                       by_block=True), WORK / name, name)
    folder = WORK / name
    timing = [(done - edge(k) if done else None, capture - edge(k) if capture else None)
              for k, (done, capture) in zip(edges, done_times(folder, name, edges))]
    taps = tap_delays(folder, name, edges)
    arms = arm_margins(folder, name, edges)
    currents = values(log, ["ivdd_a", "iib_a"] + [f"iblock_{block}_a" for block in BLOCKS.values()], name)
    lines = line_changes(folder, name, edge(edges[0]), edge(edges[-1]))
    return read_code_stream(folder, name, edges), timing, taps, currents, arms, lines


def dc_points(trim, ctrim):
    """+0.3 V for three conversions, then -0.3 V for three; the last two of each are read."""
    start = FIRST_CONVERSION
    switch = edge(start + 3) - 2e-9
    inputs = f"""vip sp 0 pwl(0 {VCM + 0.15} {switch:.4e} {VCM + 0.15} {switch + 50e-12:.4e} {VCM - 0.15})
vin sn 0 pwl(0 {VCM - 0.15} {switch:.4e} {VCM - 0.15} {switch + 50e-12:.4e} {VCM + 0.15})
rp sp vinp 100
rn sn vinn 100
"""
    stop = edge(start + 6) + PERIOD / 2 + 0.2e-9
    run_converter(converter_deck("dc", inputs, trim, ctrim, stop, {"codes": CODE_WAVES}, stop_on_forced_reset=True),
                  WORK / "dc", "dc")
    return (read_code_stream(WORK / "dc", "dc", [start + 1, start + 2]),
            read_code_stream(WORK / "dc", "dc", [start + 4, start + 5]))


# logic power: the synthesised netlist on the kit's cells, fed the record's own activity

CAPTURE_HOLD = 1.0e-9                         # capclk's fall after the next edge at tt (pins)


def logic_power(index, codes, captures):
    """A conversion with no capture clock (None) leaves the logic's inputs still."""
    clk, cap = [(0.0, 0.0)], [(0.0, 0.0)]
    data = {name: [(0.0, 0.0)] for name in ("therm2", "therm1", "therm0", "sar3", "sar2", "sar1", "sar0")}
    edges = len(codes) + 2
    for k in range(edges):
        start = edge(k)
        clk += [(start - 25e-12, 0), (start + 25e-12, DVDD), (start + PERIOD / 2 - 25e-12, DVDD), (start + PERIOD / 2 + 25e-12, 0)]
        if k < len(codes) and captures[k] is not None:
            code = codes[k]
            fine, coarse = code & 15, code >> 4
            levels = {"therm2": coarse >= 3, "therm1": coarse >= 2, "therm0": coarse >= 1,
                      "sar3": fine >> 3 & 1, "sar2": fine >> 2 & 1, "sar1": fine >> 1 & 1, "sar0": fine & 1}
            settle = start + captures[k] - 0.3e-9
            for name, bit in levels.items():
                data[name] += [(settle, data[name][-1][1]), (settle + 50e-12, DVDD * bit)]
            rise = start + captures[k]
            clear = edge(k + 1) + CAPTURE_HOLD
            cap += [(rise - 25e-12, 0), (rise + 25e-12, DVDD), (clear - 25e-12, DVDD), (clear + 25e-12, 0)]
            for name in data:
                data[name] += [(clear + 0.2e-9, data[name][-1][1]), (clear + 0.25e-9, 0.0)]
    stop = edge(edges)
    lines = [f"vdvdd dvdd 0 {DVDD}", "vrst rst_n 0 pwl(0 0 1n 0 1.05n {0})".format(DVDD), "vpd pd 0 0"]
    for name, points in (("clk", clk), ("capclk", cap), *data.items()):
        text = " ".join(f"{t:.5e} {v:.3f}" for t, v in sorted(points))
        lines.append(f"v{name} {name} 0 pwl({text})")
    lines.append("xlogic clk rst_n pd capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0 "
                 "code5 code4 code3 code2 code1 code0 valid pd_a rst_force dvdd 0 jontra_ctrl_syn")
    for node in ("code5", "code4", "code3", "code2", "code1", "code0", "valid", "pd_a", "rst_force"):
        lines.append(f"xl{node} l{node} {node} dvdd 0 sg13g2_inv_1")
    body = "\n".join(lines) + f"""
.control
set num_threads=1
tran 20p {stop:.4e}
meas tran q_i avg i(vdvdd) from={edge(2):.4e} to={stop:.4e}
echo "idvdd_a = $&q_i"
.endc
.end
"""
    deck = f'conv logic power\n.include "{HEADER}"\n.include "{STDCELLS}"\n.include "{LOGIC}"\n' + body
    name = f"logic{index}"
    log = run(deck, WORK / name, name)
    return -values(log, ["idvdd_a"], name)["idvdd_a"] * DVDD


def ideal_code(volts):
    return min(63, max(0, math.floor((volts + 0.4) / 0.8 * 64)))


def main():
    if not VVP.exists() or not LOGIC.exists():
        raise SimulationError("build/logic/jontra_ctrl.vvp and build/syn/jontra_ctrl.spice are built by make first")
    found = shared_search()
    found.report()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        sine = pool.submit(sine_record, found.trim, found.ctrim)
        dc = pool.submit(dc_points, found.trim, found.ctrim)
        stream, timing, taps, currents, arms, lines = sine.result()
        plus, minus = dc.result()

    ianalog = -currents["ivdd_a"]
    ibias = -currents["iib_a"]
    present = [pair for pair in timing if None not in pair]
    if present:
        done_latest, _ = largest([done for done, _ in present])
        capture_latest, _ = largest([capture for _, capture in present])
        margin, _ = smallest([PERIOD - capture for _, capture in present])
        print(f"done_latest_ns = {done_latest * 1e9:.3f}")
        print(f"capture_latest_ns = {capture_latest * 1e9:.3f}")
        print(f"capture_margin_ns = {margin * 1e9:.3f}")
    arms = [arm for arm in arms if arm is not None]
    if arms:
        print(f"arm_margin_ns = {min(arms) * 1e9:.3f}")
    print_taps("tap_", *taps)
    print(f"ramp_line_change_mv = {lines[0]:.3f}")
    print(f"cascode_line_change_mv = {lines[1]:.3f}")
    for label, got in (("plus", plus), ("minus", minus)):
        code, valid = got[-1]
        print(f"dc_{label} = {code}" if valid else f"dc_{label}: code {code} with valid low")
    print("codes: " + " ".join(str(code) if valid else f"({code})" for code, valid in stream))
    codes = [code for code, _ in stream]
    captures = [capture for _, capture in timing]
    size = N // LOGIC_RUNS
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        pieces = [pool.submit(logic_power, index, codes[index * size:(index + 1) * size],
                              captures[index * size:(index + 1) * size]) for index in range(LOGIC_RUNS)]
        plogic = np.mean([piece.result() for piece in pieces])
    blocks = {block: currents[f"iblock_{block}_a"] * VDD for block in BLOCKS.values()}
    for block, power in blocks.items():
        print(f"power_{block}_mw = {power * 1e3:.4f}")
    print(f"power_ibias_mw = {ibias * VDD * 1e3:.4f}")
    print(f"power_tdc_mw = {sum(blocks[block] for block in TDC) * 1e3:.4f}")
    print(f"power_analog_mw = {(ianalog + ibias) * VDD * 1e3:.4f}")
    print(f"power_logic_mw = {plogic * 1e3:.4f}")
    print(f"power_mw = {((ianalog + ibias) * VDD + plogic) * 1e3:.4f}")
    lost = sum(1 for (_, valid), pair in zip(stream, timing) if not valid or None in pair)
    if lost:
        raise SimulationError(f"{lost} of {len(stream)} conversions lost (no done or capture clock within "
                              "their period, or valid low); no SNDR")

    records.write_record(WORK / "codes.txt", codes, FS, FIN)
    record = records.read_record(WORK / "codes.txt")
    figures = spectrum.tone_figures(record.codes, FS, FIN, n=N)
    expected = np.sin(2 * np.pi * FIN * np.arange(N) / FS)
    spectrum.check_polarity(record.codes, expected)
    print(f"hd3_dbc = {figures.hd3_dbc:.2f}")
    print(f"sfdr_db = {figures.sfdr_db:.2f}")
    print(f"sndr_db = {figures.sndr_db:.2f}")

    failures = []
    for name, got, volts in (("+0.3 V", plus, 0.3), ("-0.3 V", minus, -0.3)):
        if any(not valid or abs(code - ideal_code(volts)) > 2 for code, valid in got):
            failures.append(f"DC {name} gave codes {got}, ideal {ideal_code(volts)}")
    if failures:
        print("; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(bench("conv", main))
