# Decks of the whole converter for the command benches
import os
import re
import sys
from pathlib import Path

from jontra_meas import records
from jontra_meas.edges import first_rising
from jontra_meas.ngspice import SimulationError, run

ROOT = Path.cwd()
PERIOD = 5e-9
VCM = 0.85
FIRST_EDGE = 1e-9                             # clk edges at FIRST_EDGE + k * PERIOD
FIRST_CONVERSION = 2                          # reset released before edge 0, pd_a falls at edge 1
# maximum time step and truncation tolerance of the converter decks, from the convergence
# check (doc/notes/time_step.md); ngspice cuts trtol to 1 when the logic's XSPICE devices are
# in a deck, and xtrtol keeps it at the default of 7
STEP = os.environ.get("JONTRA_STEP", "7p")
XTRTOL = 7
SPAN_STEP = "10p"                             # VTC span decks, which hold no XSPICE device
JOBS = int(os.environ.get("JONTRA_JOBS", "4"))  # ngspice runs at once in one bench
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
DVDD = float(os.environ.get("SIGNOFF_DVDD", VDD))
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VVP = ROOT / "build/logic/jontra_ctrl.vvp"
LOGIC = ROOT / "build/syn/jontra_ctrl.spice"


def edge(k):
    return FIRST_EDGE + k * PERIOD


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def level(bit, supply=None):
    return f"{(supply or VDD) * bit:.4f}"


def head(title, logic=False):
    lines = [title, f'.include "{HEADER}"', f'.include "{NETLIST}"', f'.include "{ROOT}/spice/jontra_core.spice"']
    if logic:
        lines.append(f'.include "{STDCELLS}"')
    return "\n".join(lines) + "\n"


# the slow nodes; the operating point must give each of them
HELD = ("ibias", "xcore.xbias.vbp_d", "xcore.xbias.vbp_r", "xcore.vbn_sdt", "xcore.vbn_crs", "xcore.vbn_ramp", "xcore.vcas")


def supplies(held):
    """Supplies and the bench current; every node of the bias block is held at its
    operating point for the first 2 ns.

    The transients start with uic, and ngspice starts the kit's transistor charges at zero,
    which pulls ibias to about 0.07 V and the delay-leg lines 50 mV low at the first step.
    Those nodes carry tens of nanoamperes and would take microseconds to recover, so bench
    switches hold them for a moment instead. The stacks' inner nodes are held too: with the
    lines alone held, the kicked inner nodes moved vcas by 2 mV over the next 15 ns
    (doc/notes/wake_held_lines.md).
    """
    lines = [f"vdd vdd 0 pwl(0 0 0.5n {VDD})", f"vdvdd dvdd 0 pwl(0 0 0.5n {DVDD})",
             f"vib vddib 0 pwl(0 0 0.5n {VDD})", "iib vddib ibias 2u",
             "vibc ibc 0 pwl(0 1 2n 1 2.05n 0)", ".model ibias_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    for index, (node, volts) in enumerate(sorted(held.items())):
        lines.append(f"vhold{index} hold{index} 0 {volts:.6f}")
        lines.append(f"shold{index} {node} hold{index} ibc 0 ibias_hold")
    return "\n".join(lines) + "\n"


def trims(trim, ctrim):
    lines = [f"vtrim{i} trim{i} 0 {level(b)}" for i, b in zip((3, 2, 1, 0), bits(trim, 4))]
    lines += [f"vctrim{i} ctrim{i} 0 {level(b)}" for i, b in zip((2, 1, 0), bits(ctrim, 3))]
    return "\n".join(lines) + "\n"


def clock(buffered=False):
    """The clk pin from a pulse through 100 ohm, or with buffered through a kit sg13g2_buf_8 on
    dvdd, as the chip's clock tree drives it."""
    source = f"vclk clk_src 0 pulse(0 {VDD} {FIRST_EDGE - 25e-12:.4e} 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})\n"
    if buffered:
        return source + "xclkbuf clk clk_src dvdd 0 sg13g2_buf_8\n"
    return source + "rclk clk_src clk 100\n"


CORE = ("xcore vinp vinn clk pd ibias trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 pd_a rst_force clk_g capclk "
        "therm2 therm1 therm0 sar3 sar2 sar1 sar0 vdd 0 jontra_core\n")

# power by block: instance of jontra_core and the block it holds
BLOCKS = {"xbias": "bias", "xsamp": "sampler", "xvtc": "vtc", "xseq": "sequencer", "xcrs": "coarse",
          "xres": "residue_sel", "xsar": "sar_core"}
TDC = ("coarse", "residue_sel", "sar_core")


def split_core():
    """jontra_core as spice/jontra_core.spice wires it, with each block on a supply pin of its
    own, fed from vdd through a zero-volt source (vsup_BLOCK), and the instance that uses it."""
    body, ports = [], None
    for line in (ROOT / "spice/jontra_core.spice").read_text().splitlines():
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            body.append(line.strip())
    out = []
    for line in body:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
            out.append(" ".join([".subckt", "jontra_core_split", *ports, *(f"vdd_{b}" for b in BLOCKS.values())]))
        elif words[0] in BLOCKS:
            if words[-3:-1] != ["vdd", "vss"]:
                raise SimulationError(f"jontra_core: {words[0]} does not end in vdd vss")
            out.append(" ".join(words[:-3] + [f"vdd_{BLOCKS[words[0]]}", "vss", words[-1]]))
        elif words[0].lower().startswith("x"):
            raise SimulationError(f"jontra_core: instance {words[0]} is not a known block")
        else:
            out.append(line)
    if ports is None or ports[-2:] != ["vdd", "vss"]:
        raise SimulationError("jontra_core: no .subckt line ending in vdd vss")
    sources = "".join(f"vsup_{b} vdd vdd_{b} 0\n" for b in BLOCKS.values())
    instance = CORE.replace(" jontra_core\n", " " + " ".join(f"vdd_{b}" for b in BLOCKS.values()) + " jontra_core_split\n")
    return "\n".join(out) + "\n" + sources + instance

RELEASE = 0.8e-9
RESET = f"""vrst rst_src 0 pwl(0 {DVDD} 0.5n {DVDD} 0.55n 0 {RELEASE - 50e-12:.4e} 0 {RELEASE:.4e} {DVDD})
rrst rst_src rst_n 100
"""


def rtl_logic(pd="0"):
    """jontra_ctrl as RTL in Icarus; a kit cell carries each output to the core or its load.

    rst_n falls after time zero, because the co-simulation sets every input low
    before the Verilog waits, so a reset held from the start is never seen. ngspice
    lowercases the model line, the path in sim_args too, so the deck names the RTL
    by the link that converter_deck() puts in the run's folder.
    """
    return RESET + f"""vpd pd_src 0 {pd}
rpd pd_src pd 100
abridge_in [clk_g rst_n pd capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0]
+ [clk_d rst_n_d pd_d capclk_d therm2_d therm1_d therm0_d sar3_d sar2_d sar1_d sar0_d] bridge_in
.model bridge_in adc_bridge in_low={DVDD / 2} in_high={DVDD / 2} rise_delay=10p fall_delay=10p
actrl [clk_d rst_n_d pd_d capclk_d therm2_d therm1_d therm0_d sar3_d sar2_d sar1_d sar0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d valid_d pd_a_d rst_force_d] jontra_ctrl_rtl
.model jontra_ctrl_rtl d_cosim simulation="ivlng" sim_args=["{VVP.name}"] delay=10p
abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d valid_d pd_a_d rst_force_d]
+ [code5_b code4_b code3_b code2_b code1_b code0_b valid_b pd_a_b rst_force_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={DVDD} out_undef={DVDD / 2} t_rise=50p t_fall=50p
xo5 code5 code5_b dvdd 0 sg13g2_buf_1
xo4 code4 code4_b dvdd 0 sg13g2_buf_1
xo3 code3 code3_b dvdd 0 sg13g2_buf_1
xo2 code2 code2_b dvdd 0 sg13g2_buf_1
xo1 code1 code1_b dvdd 0 sg13g2_buf_1
xo0 code0 code0_b dvdd 0 sg13g2_buf_1
xov valid valid_b dvdd 0 sg13g2_buf_1
xopd pd_a pd_a_b dvdd 0 sg13g2_buf_1
xorf rst_force rst_force_b dvdd 0 sg13g2_buf_1
"""


def synthesised_logic(pd="0"):
    """jontra_ctrl as its synthesised netlist on the kit's cells, loaded by a kit inverter on each code pin."""
    loads = "".join(f"xl{node} l{node} {node} dvdd 0 sg13g2_inv_1\n"
                    for node in ("code5", "code4", "code3", "code2", "code1", "code0", "valid"))
    return RESET + f"""vpd pd_src 0 {pd}
rpd pd_src pd 100
xlogic clk_g rst_n pd capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0
+ code5 code4 code3 code2 code1 code0 valid pd_a rst_force dvdd 0 jontra_ctrl_syn
""" + loads


LINES = ("vbn_ramp", "vcas", "vbn_sdt", "vbn_crs")
NODE = re.compile(r"^(xbias\.[^\s#]+|ibias|vbn_ramp|vcas|vbn_sdt|vbn_crs) = (\S+)$")


def bias_op(trim, ctrim, folder, pd=False):
    """Every node of the bias block at its operating point, powered up or in power-down.

    The bias block stays on in power-down, so with pd_a high this is where a long sleep
    leaves it.
    """
    name = f"bias_{trim}_{ctrim}" + ("_pd" if pd else "")
    deck = head("bias operating point") + f"""vdd vdd 0 {VDD}
vib vddib 0 {VDD}
iib vddib ibias 2u
vpd pd_a 0 {VDD if pd else 0}
""" + trims(trim, ctrim) + """xbias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd 0 bias
.control
set num_threads=1
op
print all
.endc
.end
"""
    log = run(deck, folder, name)
    found = {}
    for line in log.splitlines():
        match = NODE.match(line.strip())
        if match:
            node = match[1]
            found["ibias" if node == "ibias" else f"xcore.{node}"] = float(match[2])
    missing = [line for line in LINES if f"xcore.{line}" not in found]
    if missing or "ibias" not in found:
        raise SimulationError(f"bias operating point: no value for {missing or ['ibias']}")
    return found


def bias_ic(trim, ctrim, folder, pd=False):
    """Initial conditions of every node of the bias block, and the values of its held nodes.

    The transients start with uic (the converter's latches give ngspice no operating point),
    and the lines would otherwise start at zero as after a cold power-up. The capacitors'
    inner nodes need their own values, or the lines fall to zero through them at the first step.
    """
    found = bias_op(trim, ctrim, folder, pd)
    missing = [node for node in HELD if node not in found]
    if missing:
        raise SimulationError(f"bias operating point: no value for {missing}")
    text = ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in sorted(found.items())) + "\n"
    return text, found


TAPS = ("xcore.tn0", "xcore.tn4", "xcore.tp0", "xcore.tp4", "xcore.tp8")


FORCED_RESET = "converter: forced reset; the run stopped there"
WATCH_FROM = 2e-9                       # rst_force is unknown until the logic's reset


def converter_deck(name, inputs, trim, ctrim, stop, waves, measures="", logic=None, ic=None, logic_cells=False,
                   save=("i(vdd)", "i(vib)"), stop_on_forced_reset=False, by_block=False, clock_buffer=False):
    """The whole converter from uic, the bias block at its operating point unless ic is given.

    waves maps a file suffix to the nodes written there by wrdata; measures are control lines
    run after the transient, on the waves and on save. With stop_on_forced_reset the run ends
    at the first forced reset, since a lost conversion spoils the record, and prints
    FORCED_RESET; run_converter() turns that into an error. With by_block each block of
    jontra_core draws from its own zero-volt source (split_core()). clock_buffer drives
    clk through a kit buffer (clock()). The deck is for WORK / name, where the RTL is linked.
    """
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / VVP.name
    if not link.is_symlink():
        link.symlink_to(VVP)
    if ic is None:
        ic = bias_ic(trim, ctrim, folder)
    text, held = ic
    saved = {node for nodes in waves.values() for node in nodes} | set(save)
    core = CORE
    if by_block:
        core = split_core()
        saved |= {f"i(vsup_{block})" for block in BLOCKS.values()}
    watch, pause, flag = "", "", ""
    if stop_on_forced_reset:
        level = 0.9 * DVDD
        watch = f"brfwatch rfwatch 0 v = time > {WATCH_FROM:.1e} ? v(rst_force) : 0\n"
        saved.add("v(rfwatch)")
        pause = f"stop when v(rfwatch) gt {level:.3f}\n"
        flag = f"""let q_rf = vecmax(v(rfwatch))
if q_rf > {level:.3f}
  echo "{FORCED_RESET}"
end
"""
    written = "".join(f"wrdata {name}_{suffix}.txt {' '.join(nodes)}\n" for suffix, nodes in waves.items())
    cells = f'.include "{LOGIC}"\n' if logic_cells else ""
    return (head(f"{name}", logic=True) + cells + supplies(held) + trims(trim, ctrim) + clock(clock_buffer) + inputs + core
            + (logic or rtl_logic()) + watch + text + f"""
.control
set num_threads=1
save {' '.join(sorted(saved))}
option xtrtol={XTRTOL}
{pause}tran {STEP} {stop:.4e} uic
{flag}{measures}{written}.endc
.end
""")


def run_converter(deck, folder, name):
    """run() of a converter deck; a forced reset, which stops the run, is an error of its own."""
    try:
        log = run(deck, folder, name)
    except SimulationError:
        log_file = Path(folder) / f"{name}.log"
        if log_file.exists() and FORCED_RESET in log_file.read_text():
            raise SimulationError(f"{name}: a conversion lost its done, and the forced reset stopped the run") from None
        raise
    if FORCED_RESET in log:
        raise SimulationError(f"{name}: a conversion lost its done, and the forced reset stopped the run")
    return log


def current_measures(first, last, by_block=False):
    """Average supply currents from first to last, printed as ivdd_a and iib_a, and with
    by_block each block's as iblock_BLOCK_a."""
    text = f"""meas tran ivdd avg i(vdd) from={first:.4e} to={last:.4e}
meas tran iib avg i(vib) from={first:.4e} to={last:.4e}
echo "ivdd_a = $&ivdd"
echo "iib_a = $&iib"
"""
    for block in BLOCKS.values() if by_block else ():
        text += f"""meas tran q_{block} avg i(vsup_{block}) from={first:.4e} to={last:.4e}
echo "iblock_{block}_a = $&q_{block}"
"""
    return text


CODE_WAVES = ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(code5)", "v(valid)"]
TIMING_WAVES = ["v(clk)", "v(xcore.done)", "v(capclk)", "v(xcore.rstb)"]
TAP_WAVES = ["v(xcore.n)", "v(xcore.p)"] + [f"v({node})" for node in TAPS]


def read_code_stream(folder, name, edges):
    """Code and valid after each edge in edges, with no demand that valid be high."""
    waves = records.read_wrdata(folder / f"{name}_codes.txt")
    instants = [edge(k + 1) + PERIOD / 2 for k in edges]
    codes = records.codes_from_bits(waves.time, waves.values[:, :6], instants, DVDD)
    valid = records.codes_from_bits(waves.time, waves.values[:, 6:7], instants, DVDD)
    return [(int(code), bool(flag)) for code, flag in zip(codes, valid)]


def tap_delays(folder, name, edges):
    """Coarse tap delays in ps (n+400 - n, p+400 - p, p+800 - p) of the first and the last
    conversion in edges whose taps all rose, as (edge, delays) pairs."""
    waves = records.read_wrdata(folder / f"{name}_taps.txt")
    found = []
    for k in edges:
        times = [first_rising(waves.time, waves.values[:, column], VDD / 2, edge(k), edge(k + 1)) for column in range(7)]
        if None not in times:
            _, _, tn0, tn4, tp0, tp4, tp8 = times
            found.append((k, {"n400": (tn4 - tn0) * 1e12, "p400": (tp4 - tp0) * 1e12, "p800": (tp8 - tp0) * 1e12}))
    if not found:
        raise SimulationError(f"{name}: the coarse taps never all rose")
    return found[0], found[-1]


def print_taps(label, first, last):
    """First and last conversion's tap delays and their change, in ps and percent."""
    (k_first, first), (k_last, last) = first, last
    print(f"{label}first_edge = {k_first}")
    print(f"{label}last_edge = {k_last}")
    for tap in ("n400", "p400", "p800"):
        change = (last[tap] - first[tap]) / first[tap] * 100
        print(f"{label}{tap}_first_ps = {first[tap]:.2f}")
        print(f"{label}{tap}_last_ps = {last[tap]:.2f}")
        print(f"{label}{tap}_change_pct = {change:.3f}")


def bench(label, main):
    """Exit code of a command bench: 1 on any failed simulation or check."""
    try:
        return main()
    except (SimulationError, records.RecordError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
