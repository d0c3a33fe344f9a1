#!/usr/bin/env python3
# pins: stepped DC conversions with jontra_ctrl on the kit's cells; code and valid at the pins
# against the core's own decisions, and the timing of the capture that the logic reads
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter import (DVDD, FIRST_CONVERSION, LOGIC, PERIOD, VCM, VDD, WORK, bench,  # noqa: E402
                       converter_deck, edge, synthesised_logic)
from jontra_meas import records  # noqa: E402
from jontra_meas.edges import first_rising, rising  # noqa: E402
from jontra_meas.ngspice import SimulationError, run  # noqa: E402

TRIM, CTRIM = 9, 5                            # conv's search result at tt
LEVELS = (0.38, -0.38, 0.3, -0.3, 0.0, 0.2)   # differential, V; one conversion each from FIRST_CONVERSION on
SOURCE = 50                                   # ohm, each input
LOAD = "5f"                                   # on each code and valid pin, beside a kit inverter
STEP_AFTER = 1.25e-9                          # a new level while the sampler holds the conversion before
READ_BEFORE = 0.1e-9                          # pins are read this long before a clk edge
LATCHED = 0.05e-9                             # therm and sar are read this long after capclk rises
WINDOW = 1e-9                                 # a capture is looked for from clk_g + WINDOW to the next clk_g + WINDOW

PINS = ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(code5)", "v(valid)"]
CORE = ["v(therm0)", "v(therm1)", "v(therm2)", "v(sar0)", "v(sar1)", "v(sar2)", "v(sar3)"]
CLOCKS = ["v(clk)", "v(clk_g)", "v(capclk)"]


def inputs():
    """Each side a PWL of the levels through SOURCE ohm, with 20 ps steps."""
    sides = {"p": [], "n": []}
    for index, level in enumerate(LEVELS):
        at = 0.0 if index == 0 else edge(FIRST_CONVERSION + index - 1) + STEP_AFTER
        for side, sign in (("p", 1), ("n", -1)):
            volts = VCM + sign * level / 2
            if index:
                sides[side].append(f"{at:.4e} {sides[side][-1].split()[1]}")
                at += 20e-12
            sides[side].append(f"{at:.4e} {volts:.4f}")
    text = "".join(f"vi{side} s{side} 0 pwl({' '.join(points)})\nr{side} s{side} vin{side} {SOURCE}\n"
                   for side, points in sides.items())
    return text + "".join(f"cl{pin[2:-1]} {pin[2:-1]} 0 {LOAD}\n" for pin in PINS)


def crossings(time, wave, level):
    """Every crossing of level, rising or falling, in order."""
    return np.sort(np.concatenate([rising(time, wave, level), rising(time, -wave, -level)]))


def within(times, start, stop):
    return times[(times > start) & (times < stop)]


def main():
    if not LOGIC.exists():
        raise SimulationError("build/syn/jontra_ctrl.spice is built by make first")
    name = "pins"
    conversions = [FIRST_CONVERSION + index for index in range(len(LEVELS))]
    stop = edge(conversions[-1] + 2) + 0.2e-9
    waves = {"pins": PINS, "core": CORE, "clocks": CLOCKS}
    deck = converter_deck(name, inputs(), TRIM, CTRIM, stop, waves, logic=synthesised_logic(), logic_cells=True,
                          save=(), clock_buffer=True)
    converter_run = WORK / name
    run(deck, converter_run, name)
    pins = records.read_wrdata(converter_run / f"{name}_pins.txt")
    core = records.read_wrdata(converter_run / f"{name}_core.txt")
    clocks = records.read_wrdata(converter_run / f"{name}_clocks.txt")
    time = clocks.time
    clk, clk_g, capclk = (clocks.values[:, column] for column in range(3))

    def edge_of(wave, k):
        found = first_rising(time, wave, DVDD / 2, edge(k) - PERIOD / 4, edge(k) + PERIOD / 4)
        if found is None:
            raise SimulationError(f"no rising edge near clock edge {k}")
        return found

    capclk_edges = crossings(time, capclk, VDD / 2)
    therm_edges = np.sort(np.concatenate([crossings(core.time, core.values[:, bit], VDD / 2) for bit in range(3)]))
    sar_edges = np.sort(np.concatenate([crossings(core.time, core.values[:, bit], VDD / 2) for bit in range(3, 7)]))

    errors = 0
    rises, leads, holds = [], [], []
    data_leads = {"therm": [], "sar": []}
    data_holds = {"therm": [], "sar": []}
    shown = []
    for k in conversions:
        gated, gated_next = edge_of(clk_g, k), edge_of(clk_g, k + 1)
        read = edge_of(clk, k + 2) - READ_BEFORE
        (pin_code,) = records.codes_from_bits(pins.time, pins.values[:, :6], [read], DVDD)
        (pin_valid,) = records.codes_from_bits(pins.time, pins.values[:, 6:7], [read], DVDD)
        capture = first_rising(time, capclk, VDD / 2, gated + WINDOW, gated_next + WINDOW)
        if capture is None:
            core_code = None
            errors += int(pin_valid)
        else:
            (bits,) = records.codes_from_bits(core.time, core.values, [capture + LATCHED], VDD)
            core_code = 16 * bin(bits & 7).count("1") + (bits >> 3)
            errors += int(not pin_valid or pin_code != core_code)
            rises.append(capture - gated)
            leads.append(gated_next - capture)
            fall = within(capclk_edges, capture, gated_next + PERIOD)
            if len(fall):
                holds.append(fall[0] - gated_next)
            for label, changes in (("therm", therm_edges), ("sar", sar_edges)):
                before = within(changes, gated, capture)
                data_leads[label].append(gated_next - (before[-1] if len(before) else gated))
                after = within(changes, gated_next, gated_next + PERIOD)
                if len(after):
                    data_holds[label].append(after[0] - gated_next)
        shown.append(f"{'-' if core_code is None else core_code}/{pin_code}{'' if pin_valid else '(invalid)'}")

    print("core/pin codes: " + " ".join(shown))
    print(f"pin_code_errors = {errors}")
    if not rises:
        raise SimulationError("the capture clock never rose")
    print(f"capclk_rise_latest_ns = {max(rises) * 1e9:.3f}")
    print(f"capclk_lead_ns = {min(leads) * 1e9:.3f}")
    if len(holds) != len(rises):
        raise SimulationError("the capture clock did not fall after the next edge in every conversion")
    print(f"capclk_hold_ns = {min(holds) * 1e9:.3f}")
    for label in ("therm", "sar"):
        print(f"{label}_lead_ns = {min(data_leads[label]) * 1e9:.3f}")
        if data_holds[label]:
            print(f"{label}_hold_ns = {min(data_holds[label]) * 1e9:.3f}")
        else:
            print(f"{label} stayed put for a period after every next edge")
    # the earliest change of any capture input after the edge that reads it
    print(f"capture_hold_ns = {min(holds + data_holds['therm'] + data_holds['sar']) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(bench("pins", main))
