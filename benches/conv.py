#!/usr/bin/env python3
# conv: trim search, then the coherent 64-point sine on the whole converter
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter import (CORE, bias_ic, DVDD, FIRST_CONVERSION, HEADER, LOGIC, PERIOD, STDCELLS, STEP, VCM, VDD,  # noqa: E402
                       VVP, WORK, clock, converter_deck, edge, head, read_codes, supplies, trims)
from jontra_meas import records, spectrum  # noqa: E402
from jontra_meas.worst import largest  # noqa: E402
from jontra_meas.ngspice import SimulationError, run, values  # noqa: E402

FS = 1 / PERIOD
N = 64
CYCLES = 31
FIN = CYCLES * FS / N
SEGMENTS = 8
WARMUP = 2
PER_SEGMENT = N // SEGMENTS
AMPLITUDE = 0.4 * 10 ** (-0.5 / 20)           # differential peak, -0.5 dBFS


def sine_inputs(segment):
    """Sample 8 * segment + m is taken at edge FIRST_CONVERSION + WARMUP + m."""
    first = edge(FIRST_CONVERSION + WARMUP)
    phase = (360.0 * FIN * (segment * PER_SEGMENT * PERIOD - first)) % 360.0
    half = AMPLITUDE / 2
    return f"""vip sp 0 sin({VCM} {half:.6f} {FIN:.6e} 0 0 {phase:.6f})
vin sn 0 sin({VCM} {-half:.6f} {FIN:.6e} 0 0 {phase:.6f})
rp sp vinp 100
rn sn vinn 100
"""


def done_times(folder, name, edges):
    """Done and capture clock of each conversion, from its own clock edge."""
    waves = records.read_wrdata(folder / f"{name}_done.txt")
    time, done, capclk = waves.time, waves.values[:, 1], waves.values[:, 2]
    result = []
    for k in edges:
        start, stop = edge(k), edge(k + 1)
        window = (time > start) & (time < stop)
        rising = np.nonzero(window[1:] & (done[:-1] < VDD / 2) & (done[1:] >= VDD / 2))[0]
        captured = np.nonzero(window[1:] & (capclk[:-1] < VDD / 2) & (capclk[1:] >= VDD / 2))[0]
        if len(rising) == 0 or len(captured) == 0:
            raise SimulationError(f"{name}: no done or capture clock after the edge at {start * 1e9:.1f} ns")
        result.append((time[rising[0] + 1] - start, time[captured[0] + 1] - start))
    return result


def segment(index, trim, ctrim):
    folder = WORK / f"segment{index}"
    name = f"segment{index}"
    periods = FIRST_CONVERSION + WARMUP + PER_SEGMENT + 1
    first = edge(FIRST_CONVERSION + WARMUP)
    last = edge(FIRST_CONVERSION + WARMUP + PER_SEGMENT)
    log = run(converter_deck(name, sine_inputs(index), trim, ctrim, periods, first, last), folder, name)
    got = values(log, ["ivdd_a", "iib_a"], name)
    edges = range(FIRST_CONVERSION + WARMUP, FIRST_CONVERSION + WARMUP + PER_SEGMENT)
    return read_codes(folder, name, edges), done_times(folder, name, edges), got


def dc_points(trim, ctrim):
    """+0.3 V for four conversions, then -0.3 V for four; the last two of each are read."""
    switch = edge(FIRST_CONVERSION + 4) - 2e-9
    inputs = f"""vip sp 0 pwl(0 {VCM + 0.15} {switch:.4e} {VCM + 0.15} {switch + 50e-12:.4e} {VCM - 0.15})
vin sn 0 pwl(0 {VCM - 0.15} {switch:.4e} {VCM - 0.15} {switch + 50e-12:.4e} {VCM + 0.15})
rp sp vinp 100
rn sn vinn 100
"""
    folder = WORK / "dc"
    periods = FIRST_CONVERSION + 9
    run(converter_deck("dc", inputs, trim, ctrim, periods, edge(FIRST_CONVERSION), edge(periods)), folder, "dc")
    plus = read_codes(folder, "dc", [FIRST_CONVERSION + 2, FIRST_CONVERSION + 3])
    minus = read_codes(folder, "dc", [FIRST_CONVERSION + 6, FIRST_CONVERSION + 7])
    return plus, minus


# trim search

def sar_lsb():
    """The first SAR threshold is 8 LSB: bisection on the residue, sar_core alone."""
    body = f"""vdd vdd 0 {VDD}
vib vddib 0 {VDD}
iib vddib ibias 2u
vpd pd_a 0 0
""" + trims(8, 3) + f"""xbias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn vbc vdd 0 bias
ve ea 0 pulse(0 {VDD} 300p 50p 50p 4n 8n)
vl la 0 pulse(0 {VDD} {{300p+r}} 50p 50p 4n 8n)
xpe1 eb ea vdd vdd sg13_lv_pmos w=1u l=0.13u
xne1 eb ea 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpe2 e eb vdd vdd sg13_lv_pmos w=2u l=0.13u
xne2 e eb 0 0 sg13_lv_nmos w=1u l=0.13u
xpl1 lb la vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl1 lb la 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpl2 l lb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnl2 l lb 0 0 sg13_lv_nmos w=1u l=0.13u
vrst rstb 0 {VDD}
xs e l rstb rstb rstb rstb rstb vbn s3 s2 s1 s0 done vdd 0 sar_core
.param r=200p
.control
set num_threads=1
let q_lo = 150e-12
let q_hi = 250e-12
let q_i = 0
while q_i < 8
  let q_mid = (q_lo + q_hi) / 2
  alterparam r = $&q_mid
  reset
  tran 5p 1.6n
  meas tran q_bit find v(s3) at=1.55n
  if q_bit > {VDD / 2}
    let q_hi = q_mid
  else
    let q_lo = q_mid
  end
  let q_i = q_i + 1
end
let q_t = (q_lo + q_hi) / 2 * 1e12
echo "threshold_ps = $&q_t"
.endc
.end
"""
    log = run(head("conv sar threshold") + body, WORK / "trim", "sar")
    return values(log, ["threshold_ps"], "sar")["threshold_ps"] / 8


def coarse_step(ctrim, centre):
    """Residue jump across the flash threshold at centre, with the core's own bias."""
    lines = []
    for sign, name in ((-1, "below"), (1, "above")):
        dt = centre + sign * 30e-12
        lines.append(f"""coarse step {name}
vdd vdd 0 {VDD}
vib vddib 0 {VDD}
iib vddib ibias 2u
vpd pd_a 0 0
{trims(8, ctrim)}vp pa 0 pulse(0 {VDD} {0.75e-9 + dt / 2:.4e} 40p 40p 6n 12n)
vn na 0 pulse(0 {VDD} {0.75e-9 - dt / 2:.4e} 40p 40p 6n 12n)
xpp1 pb pa vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp1 pb pa 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpp2 p pb vdd vdd sg13_lv_pmos w=3u l=0.13u
xnp2 p pb 0 0 sg13_lv_nmos w=1.5u l=0.13u
xpn1 nb na vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn1 nb na 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpn2 n nb vdd vdd sg13_lv_pmos w=3u l=0.13u
xnn2 n nb 0 0 sg13_lv_nmos w=1.5u l=0.13u
vrst rstb 0 {VDD}
xbias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd 0 bias
xc p n rstb rstb vbn_crs tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b vdd 0 coarse
xr tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b rstb vbn_crs e l vdd 0 residue_sel
.control
set num_threads=1
tran 5p 2.8n
meas tran q_te when v(e)=0.6 rise=1
meas tran q_tl when v(l)=0.6 rise=1
let q_r = (q_tl - q_te) * 1e12
echo "residue_ps = $&q_r"
.endc
.end
""")
    got = []
    for text, name in zip(lines, ("below", "above")):
        title, body = text.split("\n", 1)
        log = run(head(title) + body, WORK / "trim", f"coarse{ctrim}_{int(centre * 1e12)}_{name}")
        got.append(values(log, ["residue_ps"], name)["residue_ps"])
    return got[0] - got[1] + 60.0


def vtc_span(trim, ctrim):
    """dt(+0.3 V) - dt(-0.3 V) of the edge latches, whole core with pd_a and rst_force held low."""
    start = FIRST_CONVERSION
    switch = edge(start + 3) - 2e-9
    release = edge(start - 1) + 2.6e-9
    folder = WORK / "trim"
    ic, ibias = bias_ic(trim, ctrim, folder)
    body = supplies(ibias) + trims(trim, ctrim) + clock() + f"""vip sp 0 pwl(0 {VCM + 0.15} {switch:.4e} {VCM + 0.15} {switch + 50e-12:.4e} {VCM - 0.15})
vin sn 0 pwl(0 {VCM - 0.15} {switch:.4e} {VCM - 0.15} {switch + 50e-12:.4e} {VCM + 0.15})
rp sp vinp 100
rn sn vinn 100
vpd pd 0 0
vpda pd_a 0 pwl(0 {VDD} {release:.4e} {VDD} {release + 50e-12:.4e} 0)
vrf rst_force 0 0
""" + CORE + f"""cload_therm therm2 0 3f
.control
set num_threads=1
save v(xcore.p) v(xcore.n)
tran {STEP} {edge(start + 6):.4e} uic
meas tran q_p1 when v(xcore.p)={VDD / 2} rise=1 from={edge(start + 2):.4e}
meas tran q_n1 when v(xcore.n)={VDD / 2} rise=1 from={edge(start + 2):.4e}
meas tran q_p2 when v(xcore.p)={VDD / 2} rise=1 from={edge(start + 5):.4e}
meas tran q_n2 when v(xcore.n)={VDD / 2} rise=1 from={edge(start + 5):.4e}
let q_span = ((q_p1 - q_n1) - (q_p2 - q_n2)) * 1e12
echo "span_ps = $&q_span"
.endc
.end
"""
    body = body.replace("cload_therm therm2 0 3f\n", "cload_therm therm2 0 3f\n" + ic)
    log = run(head(f"conv vtc span trim {trim}") + body, folder, f"span{trim}")
    return values(log, ["span_ps"], f"span{trim}")["span_ps"]


def ramp_current(code):
    return 0.65 + 0.70 * code / 15


def coarse_current(code):
    return 1.035 - 0.01 * code


def trim_search(pool):
    lsb = pool.submit(sar_lsb)
    coarse = [pool.submit(coarse_step, 3, centre) for centre in (-400e-12, 0.0, 400e-12)]
    spans = {code: pool.submit(vtc_span, code, 3) for code in (4, 11)}
    lsb = lsb.result()
    step3 = float(np.mean([future.result() for future in coarse]))
    # coarse step goes as 1/current; pick the ctrim that makes the mean of the three 16 SAR LSB
    steps = {code: step3 * coarse_current(3) / coarse_current(code) for code in range(8)}
    ctrim = min(steps, key=lambda code: abs(steps[code] - 16 * lsb))
    target = 48 * steps[ctrim] / 16          # 0.6 V is 48 LSB
    # the span goes as 1/sink current; fit it through the two measured codes
    inverse = {code: 1 / ramp_current(code) for code in spans}
    measured = {code: future.result() for code, future in spans.items()}
    slope = (measured[11] - measured[4]) / (inverse[11] - inverse[4])
    offset = measured[4] - slope * inverse[4]
    predicted = {code: offset + slope / ramp_current(code) for code in range(16)}
    trim = min(predicted, key=lambda code: abs(predicted[code] - target))
    return trim, ctrim, lsb, steps[ctrim], measured


# logic power: the synthesised netlist on the kit's cells, fed the record's own activity

def logic_power(codes, captures):
    rows = []
    time = 0.0
    clk, cap = [(0.0, 0.0)], [(0.0, 0.0)]
    data = {name: [(0.0, 0.0)] for name in ("therm2", "therm1", "therm0", "sar3", "sar2", "sar1", "sar0")}
    edges = len(codes) + 2
    for k in range(edges):
        start = edge(k)
        clk += [(start - 25e-12, 0), (start + 25e-12, DVDD), (start + PERIOD / 2 - 25e-12, DVDD), (start + PERIOD / 2 + 25e-12, 0)]
        if k < len(codes):
            code = codes[k]
            fine, coarse = code & 15, code >> 4
            levels = {"therm2": coarse >= 3, "therm1": coarse >= 2, "therm0": coarse >= 1,
                      "sar3": fine >> 3 & 1, "sar2": fine >> 2 & 1, "sar1": fine >> 1 & 1, "sar0": fine & 1}
            settle = start + captures[k] - 0.3e-9
            for name, bit in levels.items():
                data[name] += [(settle, data[name][-1][1]), (settle + 50e-12, DVDD * bit)]
            rise = start + captures[k]
            cap += [(rise - 25e-12, 0), (rise + 25e-12, DVDD), (edge(k + 1) + 75e-12, DVDD), (edge(k + 1) + 125e-12, 0)]
            for name in data:
                data[name] += [(edge(k + 1) + 0.2e-9, data[name][-1][1]), (edge(k + 1) + 0.25e-9, 0.0)]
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
    log = run(deck, WORK / "logic", "logic")
    return -values(log, ["idvdd_a"], "logic")["idvdd_a"] * DVDD


def ideal_code(volts):
    return min(63, max(0, math.floor((volts + 0.4) / 0.8 * 64)))


def main():
    if not VVP.exists() or not LOGIC.exists():
        raise SimulationError("build/logic/jontra_ctrl.vvp and build/syn/jontra_ctrl.spice are built by make first")
    with ThreadPoolExecutor(max_workers=SEGMENTS + 1) as pool:
        trim, ctrim, lsb, step, spans = trim_search(pool)
        print(f"sar_lsb_ps = {lsb:.3f}")
        print(f"coarse_step_ps = {step:.2f}")
        for code, span in spans.items():
            print(f"span_trim{code}_ps = {span:.2f}")
        print(f"trim = {trim}")
        print(f"ctrim = {ctrim}")
        dc = pool.submit(dc_points, trim, ctrim)
        jobs = [pool.submit(segment, index, trim, ctrim) for index in range(SEGMENTS)]
        results = [job.result() for job in jobs]
        plus, minus = dc.result()

    codes = [code for result in results for code in result[0]]
    timing = [pair for result in results for pair in result[1]]
    folder = WORK
    records.write_record(folder / "codes.txt", codes, FS, FIN)
    record = records.read_record(folder / "codes.txt")
    figures = spectrum.tone_figures(record.codes, FS, FIN, n=N)
    expected = np.sin(2 * np.pi * FIN * np.arange(N) / FS)
    spectrum.check_polarity(record.codes, expected)

    ianalog = -np.mean([result[2]["ivdd_a"] for result in results])
    ibias = -np.mean([result[2]["iib_a"] for result in results])
    plogic = logic_power(codes, [capture for _, capture in timing])
    done_latest, where = largest([done for done, _ in timing])
    capture_latest, _ = largest([capture for _, capture in timing])

    print("codes: " + " ".join(str(code) for code in codes))
    print(f"dc_plus = {plus[-1]}")
    print(f"dc_minus = {minus[-1]}")
    print(f"done_latest_ns = {done_latest * 1e9:.3f}")
    print(f"capture_latest_ns = {capture_latest * 1e9:.3f}")
    print(f"hd3_dbc = {figures.hd3_dbc:.2f}")
    print(f"sfdr_db = {figures.sfdr_db:.2f}")
    print(f"power_analog_mw = {(ianalog + ibias) * VDD * 1e3:.4f}")
    print(f"power_logic_mw = {plogic * 1e3:.4f}")
    print(f"power_mw = {((ianalog + ibias) * VDD + plogic) * 1e3:.4f}")
    print(f"sndr_db = {figures.sndr_db:.2f}")

    failures = []
    for name, got, volts in (("+0.3 V", plus, 0.3), ("-0.3 V", minus, -0.3)):
        if any(abs(code - ideal_code(volts)) > 2 for code in got):
            failures.append(f"DC {name} gave codes {got}, ideal {ideal_code(volts)}")
    if failures:
        print("; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, records.RecordError, ValueError) as error:
        print(f"conv: {error}", file=sys.stderr)
        sys.exit(1)
