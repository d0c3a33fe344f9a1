# Decks of the whole converter for the command benches
import os
import re
from pathlib import Path

from jontra_meas import records
from jontra_meas.ngspice import SimulationError, run, values

ROOT = Path.cwd()
PERIOD = 5e-9
VCM = 0.85
FIRST_EDGE = 1e-9                             # clk edges at FIRST_EDGE + k * PERIOD
FIRST_CONVERSION = 5                          # reset release, two synchroniser edges, two periods of
                                              # running while the bias branches settle, then conversions
STEP = os.environ.get("JONTRA_STEP", "10p")   # maximum time step, from the convergence check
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


def supplies(ibias_volts):
    """Supplies and the bench current; ibias is held at its operating point for the first 2 ns.

    The transients start with uic, and ngspice starts the kit's transistor charges at zero,
    which pulls the ibias node to about 0.07 V at the first step; it would then take some
    50 ns to recover, so a bench switch holds it for a moment instead.
    """
    return f"""vdd vdd 0 pwl(0 0 0.5n {VDD})
vdvdd dvdd 0 pwl(0 0 0.5n {DVDD})
vib vddib 0 pwl(0 0 0.5n {VDD})
iib vddib ibias 2u
vibh ibh 0 {ibias_volts:.6f}
vibc ibc 0 pwl(0 1 2n 1 2.05n 0)
sibh ibias ibh ibc 0 ibias_hold
.model ibias_hold sw vt=0.5 vh=0.1 ron=100 roff=1e12
"""


def trims(trim, ctrim):
    lines = [f"vtrim{i} trim{i} 0 {level(b)}" for i, b in zip((3, 2, 1, 0), bits(trim, 4))]
    lines += [f"vctrim{i} ctrim{i} 0 {level(b)}" for i, b in zip((2, 1, 0), bits(ctrim, 3))]
    return "\n".join(lines) + "\n"


def clock():
    return f"""vclk clk_src 0 pulse(0 {VDD} {FIRST_EDGE - 25e-12:.4e} 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})
rclk clk_src clk 100
"""


CORE = ("xcore vinp vinn clk pd ibias trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 pd_a rst_force clk_g capclk "
        "therm2 therm1 therm0 sar3 sar2 sar1 sar0 vdd 0 jontra_core\n")

RELEASE = 3.55e-9
RESET = f"""vrst rst_src 0 pwl(0 {DVDD} 0.5n {DVDD} 0.55n 0 {RELEASE - 50e-12:.4e} 0 {RELEASE:.4e} {DVDD})
rrst rst_src rst_n 100
"""


def rtl_logic(pd="0"):
    """jontra_ctrl as RTL in Icarus; a kit cell carries each output to the core or its load.

    rst_n falls after time zero, because the co-simulation sets every input low
    before the Verilog waits, so a reset held from the start is never seen.
    """
    return RESET + f"""vpd pd_src 0 {pd}
rpd pd_src pd 100
abridge_in [clk_g rst_n pd capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0]
+ [clk_d rst_n_d pd_d capclk_d therm2_d therm1_d therm0_d sar3_d sar2_d sar1_d sar0_d] bridge_in
.model bridge_in adc_bridge in_low={DVDD / 2} in_high={DVDD / 2} rise_delay=10p fall_delay=10p
actrl [clk_d rst_n_d pd_d capclk_d therm2_d therm1_d therm0_d sar3_d sar2_d sar1_d sar0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d valid_d pd_a_d rst_force_d] jontra_ctrl_rtl
.model jontra_ctrl_rtl d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=10p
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


CODE_NODES = "v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid)"


LINES = ("vbn_ramp", "vcas", "vbn_sdt", "vbn_crs")
NODE = re.compile(r"^(xbias\.[^\s#]+|ibias|vbn_ramp|vcas|vbn_sdt|vbn_crs) = (\S+)$")


def bias_ic(trim, ctrim, folder):
    """Initial conditions of every node of the bias block, from its own operating point.

    The transients start with uic (the converter's latches give ngspice no operating point),
    and the lines, held on 2 pF through power-down, would otherwise start at zero as after
    a cold power-up, which no bench here is about. The capacitors' inner nodes need their
    own values, or the lines fall to zero through them at the first step.
    """
    deck = head("conv bias operating point") + f"""vdd vdd 0 {VDD}
vib vddib 0 {VDD}
iib vddib ibias 2u
vpd pd_a 0 0
""" + trims(trim, ctrim) + """xbias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd 0 bias
.control
set num_threads=1
op
print all
.endc
.end
"""
    log = run(deck, folder, f"bias_{trim}_{ctrim}")
    found = {}
    for line in log.splitlines():
        match = NODE.match(line.strip())
        if match:
            name = match[1]
            found["ibias" if name == "ibias" else f"xcore.{name}"] = float(match[2])
    missing = [line for line in LINES if f"xcore.{line}" not in found]
    if missing or "ibias" not in found:
        raise SimulationError(f"bias operating point: no value for {missing or ['ibias']}")
    return ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in sorted(found.items())) + "\n", found["ibias"]


def converter_deck(name, inputs, trim, ctrim, periods, first, last, extra="", logic=None):
    """The whole converter with the RTL logic; supply currents averaged from first to last."""
    stop = edge(periods) + 3e-9
    ic, ibias = bias_ic(trim, ctrim, WORK / name)
    return head(f"conv {name}", logic=True) + supplies(ibias) + trims(trim, ctrim) + clock() + inputs + CORE + (logic or rtl_logic()) + ic + extra + f"""
.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(clk) v(xcore.done) v(capclk) i(vdd) i(vib)
tran {STEP} {stop:.4e} uic
meas tran ivdd avg i(vdd) from={first:.4e} to={last:.4e}
meas tran iib avg i(vib) from={first:.4e} to={last:.4e}
echo "ivdd_a = $&ivdd"
echo "iib_a = $&iib"
wrdata {name}_codes.txt {CODE_NODES}
wrdata {name}_done.txt v(clk) v(xcore.done) v(capclk)
.endc
.end
"""


def read_codes(folder, name, edges):
    waves = records.read_wrdata(folder / f"{name}_codes.txt")
    instants = [edge(k + 1) + PERIOD / 2 for k in edges]
    codes = records.codes_from_bits(waves.time, waves.values[:, :6], instants, DVDD)
    valid = records.codes_from_bits(waves.time, waves.values[:, 6:7], instants, DVDD)
    if not all(valid):
        raise SimulationError(f"{name}: valid low at a measured conversion")
    return [int(code) for code in codes]




def read_code_stream(folder, name, edges):
    """Code and valid after each edge in edges, with no demand that valid be high."""
    waves = records.read_wrdata(folder / f"{name}_codes.txt")
    instants = [edge(k + 1) + PERIOD / 2 for k in edges]
    codes = records.codes_from_bits(waves.time, waves.values[:, :6], instants, DVDD)
    valid = records.codes_from_bits(waves.time, waves.values[:, 6:7], instants, DVDD)
    return [(int(code), bool(flag)) for code, flag in zip(codes, valid)]
