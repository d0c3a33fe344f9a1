#!/usr/bin/env python3
# missed_done: one conversion's done held low by a bench switch; the forced reset and the recovery after it
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter import (CODE_WAVES, DVDD, FIRST_CONVERSION, FIRST_EDGE, LOGIC, PERIOD, VCM, VDD, VVP, WORK,  # noqa: E402
                       bench, converter_deck, edge, read_code_stream)
from jontra_meas import records  # noqa: E402
from jontra_meas.edges import first_rising  # noqa: E402
from jontra_meas.ngspice import SimulationError, run  # noqa: E402
from jontra_meas.recovery import containing, high_intervals, period_of, settled_from  # noqa: E402

TRIM, CTRIM = 11, 4                  # fixed codes within two of tt's search result; the search costs 20 CPU-minutes
VIN = 0.19                           # wake's DC point, code 47 ideal, away from a bin edge
LOST = FIRST_CONVERSION + 3          # three conversions complete before: a warm-up and two that must agree
LAST = LOST + 4                      # the first conversion that can recover, and one more
CLAMP_DELAY = 1.5e-9                 # after the edge: the previous done is cleared, none can rise yet
TRACK_READ = 0.2e-9                  # trk is read this long before an edge

INPUTS = f"""vip sp 0 {VCM + VIN / 2}
vin sn 0 {VCM - VIN / 2}
rp sp vinp 100
rn sn vinn 100
"""

EVENT_WAVES = ["v(clk)", "v(xcore.done)", "v(capclk)", "v(rst_force)", "v(xcore.rstb)", "v(xcore.trk)",
               "v(xcore.xseq.clk_s)", "v(xcore.clamp)"]
CLK, DONE, CAPCLK, RST_FORCE, RSTB, TRK, CLK_S, CLAMP = range(len(EVENT_WAVES))


def clamp_window():
    return edge(LOST) + CLAMP_DELAY, edge(LOST + 1) + CLAMP_DELAY


def clamp():
    """done held at vss for one period, shifted by CLAMP_DELAY from the lost conversion's edge.

    Released 0.25 ns after the next edge, before that edge's reset pulse, the clamp let the
    lost conversion's standing decisions raise done for 0.5 ns.
    """
    on, off = clamp_window()
    return f"""vdclamp dclamp 0 pwl(0 0 {on:.4e} 0 {on + 20e-12:.4e} 1 {off:.4e} 1 {off + 20e-12:.4e} 0)
sdclamp xcore.done 0 dclamp 0 done_clamp
.model done_clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12
"""


def simulate():
    name = "missed_done"
    stop = edge(LAST + 1) + PERIOD / 2 + 0.2e-9
    waves = {"codes": CODE_WAVES, "events": EVENT_WAVES}
    deck = converter_deck(name, INPUTS + clamp(), TRIM, CTRIM, stop, waves, save=())
    run(deck, WORK / name, name)
    folder = WORK / name
    events = records.read_wrdata(folder / f"{name}_events.txt")
    if events.values.shape[1] != len(EVENT_WAVES):
        raise SimulationError(f"{name}: {events.values.shape[1]} event waves where {len(EVENT_WAVES)} were written")
    stream = read_code_stream(folder, name, range(FIRST_CONVERSION, LAST + 1))
    return events, stream


def interval(intervals, instant, what):
    found = containing(intervals, instant)
    if found is None or None in found:
        raise SimulationError(f"{what}: no closed interval holds {instant * 1e9:.2f} ns ({found})")
    return found


def main():
    if not VVP.exists() or not LOGIC.exists():
        raise SimulationError("build/logic/jontra_ctrl.vvp and build/syn/jontra_ctrl.spice are built by make first")
    events, stream = simulate()
    time, wave = events.time, events.values
    print(f"trim = {TRIM}")
    print(f"ctrim = {CTRIM}")
    print("codes: " + " ".join(str(code) if valid else f"({code})" for code, valid in stream))

    # the fault: the conversion before it captured, the lost one did not
    done = first_rising(time, wave[:, DONE], VDD / 2, edge(LOST - 1), edge(LOST))
    capture = first_rising(time, wave[:, CAPCLK], VDD / 2, done, done + PERIOD) if done else None
    if capture is None:
        raise SimulationError(f"the conversion at edge {LOST - 1}, before the fault, has no done or capture clock")
    print(f"done_before_ns = {(done - edge(LOST - 1)) * 1e9:.3f}")
    print(f"capture_before_ns = {(capture - edge(LOST - 1)) * 1e9:.3f}")
    if first_rising(time, wave[:, CAPCLK], VDD / 2, capture, edge(LOST + 1)) is not None:
        raise SimulationError("the capture clock rose in the lost conversion's period: the clamp did not hold done")
    on, off = clamp_window()
    for start, stop in high_intervals(time, wave[:, DONE], VDD / 2):
        if (start is None or start < off) and (stop is None or stop > on):
            raise SimulationError(f"done was high within the clamp's window, {on * 1e9:.2f} to {off * 1e9:.2f} ns "
                                  f"(from {start} to {stop} s)")

    # rst_force: rises after the logic reset, their period counted from the lost conversion's edge
    pulses = [(start, stop) for start, stop in high_intervals(time, wave[:, RST_FORCE], DVDD / 2)
              if start is not None and start > edge(0)]
    print(f"rst_force_pulses = {len(pulses)}")
    if not pulses:
        raise SimulationError("rst_force never rose")
    rise, fall = pulses[0]
    forced = period_of(rise, FIRST_EDGE, PERIOD)
    print(f"rst_force_period = {forced - LOST}")
    print(f"rst_force_rise_ns = {(rise - edge(forced)) * 1e9:.3f}")
    if fall is None:
        raise SimulationError("rst_force is still high at the end: an endless forced reset")
    print(f"rst_force_high_ns = {(fall - rise) * 1e9:.3f}")
    released = period_of(fall, FIRST_EDGE, PERIOD)
    print(f"rst_force_fall_ns = {(fall - edge(released)) * 1e9:.3f}")

    # edges that the clock gate passed, from the lost conversion's
    gated = [period_of(start, FIRST_EDGE, PERIOD) - LOST
             for start, _ in high_intervals(time, wave[:, CLK_S], VDD / 2)
             if start is not None and start > edge(LOST) - PERIOD / 2]
    print("gated edges after the lost conversion's: " + " ".join(str(k) for k in gated))
    blocked = [k for k in range(1, LAST - LOST + 1) if k not in gated]
    print(f"gated_edges_blocked = {len(blocked)}")

    # the TDC reset through the forced reset, and the ramp clamp
    lows = high_intervals(time, -wave[:, RSTB], -VDD / 2)
    start, stop = interval(lows, (rise + fall) / 2, "TDC reset (rstb low)")
    print(f"tdc_reset_from_ns = {(start - edge(forced)) * 1e9:.3f}")
    print(f"tdc_reset_to_ns = {(stop - fall) * 1e9:.3f}")
    start, stop = interval(high_intervals(time, wave[:, CLAMP], VDD / 2), (rise + fall) / 2, "ramp clamp")
    print(f"ramp_clamp_ns = {(stop - start) * 1e9:.3f}")

    # tracking before the lost conversion and before the first edge after the forced reset
    tracks = high_intervals(time, wave[:, TRK], VDD / 2)
    start, stop = interval(tracks, edge(LOST) - TRACK_READ, "tracking before the lost conversion")
    print(f"tracking_normal_ns = {(stop - start) * 1e9:.3f}")
    start, stop = interval(tracks, edge(released + 1) - TRACK_READ, "tracking after the forced reset")
    print(f"tracking_ns = {(stop - start) * 1e9:.3f}")
    print(f"tracking_after_release_ns = {(start - fall) * 1e9:.3f}")

    # codes: the conversion at edge k is read half a period after edge k + 1
    conversions = list(range(FIRST_CONVERSION, LAST + 1))
    before = [stream[conversions.index(k)] for k in (LOST - 2, LOST - 1)]
    if not all(valid for _, valid in before) or abs(before[0][0] - before[1][0]) > 1:
        raise SimulationError(f"the two conversions before the fault, {before}, are not valid within 1 LSB")
    reference = before[1][0]
    print(f"code_before = {reference}")
    after = stream[conversions.index(LOST):]
    in_fault = [read for k, read in zip(range(LOST, LAST + 1), after) if edge(k) < fall]
    print(f"valid_in_fault = {sum(valid for _, valid in in_fault)}")
    first = settled_from(after, reference)
    if first is None:
        raise SimulationError(f"no valid code within 1 LSB of {reference} from a read on to the end: {after}")
    print(f"code_after = {after[first][0]}")
    # out at the edge after its own
    print(f"recovery_periods = {first + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(bench("missed_done", main))
