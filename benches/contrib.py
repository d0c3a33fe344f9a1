#!/usr/bin/env python3
# contrib: each device's share of a step's mismatch sigma, tt, nominal circuit (make contrib)
#
# Every MOS instance of a case's instances is moved by one kit sigma of each of its mismatch
# parameters in turn (delvto as a gate offset, factuo with the width's 4 nm folded in, the
# length's 2 nm), and the step's shift is read from one short transient at a fixed input:
# - a SAR threshold from the arrival times at its comparator's inputs, plus the comparator's
#   own input-referred shift, read from the difference of its two internal nodes at a time
#   when that difference still grows linearly with the input;
# - a coarse step as the change of the residue's jump between two inputs either side of its
#   flash threshold;
# - a delay-leg line's share from operating points of the bias block alone (its line voltage
#   for each device of the chain) times the step's shift per mV of its line, which one
#   transient with the line diode moved gives.
# Two ngspice processes, one thread each.
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
VDD = 1.2
JOBS = int(os.environ.get("CONTRIB_JOBS", "2"))

# the kit's mismatch (sg13g2_moslv_mismatch.lib): delvto and factuo over sqrt(m W L), W and L
KIT = {"n": {"vt": 3.9e-3, "beta": 0.005, "dw": 4e-9, "dl": 2e-9},
       "p": {"vt": 2.2e-3, "beta": 0.0033, "dw": 4e-9, "dl": 2e-9}}

# Cases. Only instance and node names change from one cut to the next.
# groups: label -> instance prefixes (every MOS under them); a row of the table each.
SAR = {
    "name": "sar step200",
    "deck": "benches/sarsteps.sp",
    "files": ["spice/bias.spice", "spice/cells.spice", "spice/sar_core.spice"],
    "measured_ps": 8.76,                        # sarsteps, tt, 20 samples, this cut
    "inputs": ("xs.e1", "xs.l1"),               # comparator inputs; the first is the late side's
    "comparator": ("xs.xc1", "x", "y"),         # instance and its two regenerating nodes
    "groups": {
        "e cell (slow side)": ["xs.xe1"],
        "l cell (fast side)": ["xs.xl1"],
        "comparator c1": ["xs.xc1"],
    },
    "line": ("vbn", ["xbias.xsd"]),             # the deck's line node and its line diode
    "bias": "xbias",
}
COARSE = {
    "name": "coarse step1",
    "deck": "benches/coarsesteps.sp",
    "files": ["spice/bias.spice", "spice/cells.spice", "spice/coarse.spice", "spice/residue_sel.spice"],
    "measured_ps": 45.5,                        # coarsesteps, tt, 20 samples, this cut
    "taps": ("tn0", "tp4"),                     # the flash comparator's inputs at this step
    "residue": ("e", "l"),
    "nominal_dt": -400e-12,
    "apart": 40e-12,                            # each input this far from the flash threshold
    "decision": ("c0a", "c0b"),                 # high above the threshold, high below
    "groups": {
        "p+400 tap cell": ["xc.xp4"],
        "p+800 tap cell": ["xc.xp8"],
        "p+400 chain": ["xr.xsp4"],
        "p+800 chain": ["xr.xsp8"],
        "mux, l side": ["xr.xgl1", "xr.xgl0", "xr.xlo"],
        "mux, e side": ["xr.xge1", "xr.xge0", "xr.xeo"],
    },
    "line": ("vbc", ["xbias.xcd"]),
    "bias": "xbias",
}

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


def number(text, env):
    text = text.strip().strip("{}'\"")
    match = NUMBER.match(text)
    if match:
        return float(match[1]) * UNIT.get((match[2] or "").lower(), 1)
    expr = re.sub(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])\b",
                  lambda m: f"({m[1]}*{UNIT[m[2].lower()]})", text, flags=re.I)
    return float(eval(expr, {"__builtins__": {}}, dict(env)))


def netlist(files):
    """The files' text, one after another, without their includes."""
    return "".join(line + "\n" for name in files for line in (ROOT / name).read_text().splitlines()
                   if not line.lower().startswith(".include"))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits (ports, default parameters, instance lines) and the top level's instance lines."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = subckts.setdefault(words[1].lower(), {"ports": ports, "defaults": defaults, "body": []})
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (current["body"] if current else top).append(line)
    return subckts, top


def mos_under(text, prefixes):
    """Every sg13 MOS instance under the given instance paths: path, type, W, L, m."""
    subckts, top = parse(text)
    found = []

    def walk(line, path, env):
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        name, model = plain[0].lower(), plain[-1].lower()
        here = f"{path}.{name}" if path else name
        values = {k.lower(): number(v, env) for k, v in params.items()}
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if any(here == p or here.startswith(p + ".") for p in prefixes):
                found.append({"path": here, "type": model[-4], "w": values.get("w", 0.35e-6),
                              "l": values.get("l", 0.34e-6), "m": values.get("m", 1),
                              "nmodel": f"n.{here}.n{model}"})
            return
        if model not in subckts:
            return
        if not any(p == here or p.startswith(here + ".") or here.startswith(p + ".") for p in prefixes):
            return
        sub = subckts[model]
        inner = {k.lower(): number(v, env) for k, v in sub["defaults"].items()}
        inner.update(values)
        for child in sub["body"]:
            walk(child, here, inner)

    for line in top:
        walk(line, "", {})
    return found


def sigmas(dev):
    """One kit sigma of each parameter, and the value to set it to."""
    kit = KIT[dev["type"]]
    area = dev["m"] * dev["w"] * dev["l"] * 1e12
    beta = math.hypot(kit["beta"] / math.sqrt(area), kit["dw"] / dev["w"])
    return {"vt": kit["vt"] / math.sqrt(area), "beta": beta, "dl": kit["dl"]}


def alter(dev, kind, value):
    name = dev["nmodel"]
    if kind == "vt":
        return f"alter @{name}[delvto] = {value:.6e}"
    if kind == "beta":
        return f"alter @{name}[factuo] = {1 + value:.8f}"
    return f"alter @{name}[l] = {dev['l'] + value:.6e}"


def restore(dev, kind):
    name = dev["nmodel"]
    return {"vt": f"alter @{name}[delvto] = 0", "beta": f"alter @{name}[factuo] = 1",
            "dl": f"alter @{name}[l] = {dev['l']:.6e}"}[kind]


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"osdi '{path}'" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(title):
    return (f"{title}\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerCAP.lib cap_typ\n"
            f".temp 27\n.param vdd={VDD} dvdd={VDD}\n.option method=gear reltol=2e-4\n")


def circuit(case):
    """The step bench's own circuit: its lines up to .control, without its title."""
    text = (ROOT / case["deck"]).read_text()
    body = text.split("\n", 1)[1]
    return body[:body.lower().index(".control")]


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error\b|fatal|aborted|too small|no such|unable to open|cannot", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{path}: {bad[:3] or done.returncode}")
    return log


RESULT = re.compile(r"^res (\S+) (.*)$", re.M)


def results(log):
    return {m[1]: [float(v) for v in m[2].split()] for m in RESULT.finditer(log)}


def batches(items, count):
    return [items[i::count] for i in range(count)]


def run_batches(folder, stem, make, items):
    """Split the perturbations over JOBS processes; make(part) gives a deck."""
    parts = [part for part in batches(items, JOBS) if part]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        logs = list(pool.map(lambda ip: ngspice(folder, f"{stem}{ip[0]}", make(ip[1])), enumerate(parts)))
    found = {}
    for log in logs:
        found.update(results(log))
    return found


def perturbations(devices, extra=()):
    items = [("nom", None, None, 0.0)]
    items += list(extra)
    for index, dev in enumerate(devices):
        for kind, sigma in sigmas(dev).items():
            items.append((f"d{index}_{kind}", dev, kind, sigma))
    return items


def control(items, run_lines, measure_lines):
    lines = [".control", "set num_threads=1", "option noopiter klu"]
    for key, dev, kind, value in items:
        if isinstance(dev, list):                 # a group moved together: the line diode
            lines += [alter(d, kind, value) for d in dev]
        elif dev is not None:
            lines.append(alter(dev, kind, value))
        lines += run_lines + measure_lines(key)
        if isinstance(dev, list):
            lines += [restore(d, kind) for d in dev]
        elif dev is not None:
            lines.append(restore(dev, kind))
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""])


# ---------------------------------------------------------------- SAR threshold

def sar_case(case, folder):
    text = netlist(case["files"])
    body = circuit(case)
    ein, lin = case["inputs"]
    comp, xnode, ynode = case["comparator"]
    dnode = f"v({comp}.{xnode})-v({comp}.{ynode})"

    def deck(r, items, stop, read=None):
        def measure(key):
            out = [f"meas tran q_te when v({ein})={VDD / 2} cross=1",
                   f"meas tran q_tl when v({lin})={VDD / 2} cross=1",
                   "let q_vl = v(" + case["line"][0] + ")[0]"]
            if read is not None:
                out += [f"let q_dd = {dnode}", f"meas tran q_d find q_dd at={read:.6e}"]
            else:
                out += ["let q_d = 0"]
            out.append(f'echo "res {key} $&q_te $&q_tl $&q_d $&q_vl"')
            return out
        run_lines = [f"alter @vl[pulse] = [ 0 {VDD} {100e-12 + r:.6e} 50p 50p 8n 16n ]", f"tran 2p {stop:.6e}"]
        return header(f"contrib {case['name']}") + text + body + control(items, run_lines, measure)

    # 1: the arrival times at r = 200 ps give the threshold within the comparator's offset
    log = ngspice(folder, "sar_arrival", deck(200e-12, [("nom", None, None, 0)], 2e-9))
    te, tl, _, _ = results(log)["nom"]
    r0 = 200e-12 + (te - tl)
    # 2: the comparator's difference at r0 and r0 +- 1 ps, whole waves, for the read time
    offsets = (-1e-12, 0.0, 1e-12)
    blocks = "".join(f"""alter @vl[pulse] = [ 0 {VDD} {100e-12 + r0 + dr:.6e} 50p 50p 8n 16n ]
tran 2p 2n
let q_dd = {dnode}
wrdata wave{index}.txt q_dd
destroy all
""" for index, dr in enumerate(offsets))
    ngspice(folder, "sar_waves", header("contrib waves") + text + body
            + ".control\nset num_threads=1\noption noopiter klu\n" + blocks + ".endc\n.end\n")
    table = {}
    for index, dr in enumerate(offsets):
        rows = [line.split() for line in (folder / f"wave{index}.txt").read_text().splitlines() if line.strip()]
        table[dr] = [(float(t), float(v)) for t, v in rows]

    def at(wave, t):
        for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v0
        raise RuntimeError("read time outside the run")

    lo, mid, hi = (table[k] for k in sorted(table))
    # read where 1 ps of input gives 25 mV: linear there up to about 4 ps
    start = max(te, tl)
    read = None
    for t, _ in mid:
        if t > start and abs(at(hi, t) - at(lo, t)) / 2 >= 0.025:
            read = t
            break
    if read is None:
        raise RuntimeError("the comparator's difference never reached 25 mV a ps")
    slope = (at(hi, read) - at(lo, read)) / 2e-12       # V per s of input
    # 3: every device, and the line diode moved 2 mV together
    devices = mos_under(text + body, [p for group in case["groups"].values() for p in group])
    diode = mos_under(text + body, case["line"][1])
    items = perturbations(devices, [("line", diode, "vt", 2e-3)])
    found = run_batches(folder, "sar_run", lambda part: deck(r0, part, read + 30e-12, read), items)
    nom = found["nom"]

    def shift(key):
        te1, tl1, d1, _ = found[key]
        arrival = (te1 - nom[0]) - (tl1 - nom[1])     # the late side later: the threshold rises
        return arrival, -(d1 - nom[2]) / slope         # and as the comparator reads it

    rows = []
    for index, dev in enumerate(devices):
        share = {}
        inside = dev["path"].startswith(comp + ".")
        for kind in ("vt", "beta", "dl"):
            arrival, total = shift(f"d{index}_{kind}")
            share[kind] = total if inside else arrival
        rows.append((dev, share))
    line_arrival, _ = shift("line")
    dv_line = found["line"][3] - nom[3]
    per_mv = line_arrival / (dv_line * 1e3)
    return rows, per_mv, {"r0_ps": r0 * 1e12, "read_ns": read * 1e9, "slope_mv_per_ps": slope * 1e-9,
                          "line_shift_mv": dv_line * 1e3}


# ---------------------------------------------------------------- coarse step

def coarse_case(case, folder):
    text = netlist(case["files"])
    body = circuit(case)
    ea, la = case["residue"]
    ta, tb = case["taps"]
    ca, cb = case["decision"]

    def deck(dt, items):
        def measure(key):
            return [f"meas tran q_te when v({ea})={VDD / 2} cross=1",
                    f"meas tran q_tl when v({la})={VDD / 2} cross=1",
                    f"meas tran q_ta when v({ta})={VDD / 2} cross=1",
                    f"meas tran q_tb when v({tb})={VDD / 2} cross=1",
                    "let q_t = time[length(time) - 1] - 1e-12",
                    f"meas tran q_ca find v({ca}) at=$&q_t", f"meas tran q_cb find v({cb}) at=$&q_t",
                    "let q_vl = v(" + case["line"][0] + ")[0]",
                    f'echo "res {key} $&q_te $&q_tl $&q_ta $&q_tb $&q_ca $&q_cb $&q_vl"']
        run_lines = [f"alter @vp[pulse] = [ 0 {VDD} {0.45e-9 + dt / 2:.6e} 40p 40p 8n 16n ]",
                     f"alter @vn[pulse] = [ 0 {VDD} {0.45e-9 - dt / 2:.6e} 40p 40p 8n 16n ]",
                     "delete all", "stop when v(" + la + f") > {VDD / 2}", "tran 2p 5n",
                     "let q_s = time[length(time) - 1] + 0.2e-9", "delete all", "stop when time > $&q_s",
                     "resume"]
        return header(f"contrib {case['name']}") + text + body + control(items, run_lines, measure)

    log = ngspice(folder, "coarse_arrival", deck(case["nominal_dt"], [("nom", None, None, 0)]))
    got = results(log)["nom"]
    # threshold: the two taps arrive together, within the comparator's offset
    dt0 = case["nominal_dt"] - (got[3] - got[2])
    devices = mos_under(text + body, [p for group in case["groups"].values() for p in group])
    diode = mos_under(text + body, case["line"][1])
    items = perturbations(devices, [("line", diode, "vt", 2e-3)])
    sides = {}
    for side, sign in (("below", -1), ("above", 1)):
        dt = dt0 + sign * case["apart"]
        sides[side] = run_batches(folder, f"coarse_{side}", lambda part, dt=dt: deck(dt, part), items)
    bad = [key for key in items_keys(items) for side, sign in (("below", -1), ("above", 1))
           if (sides[side][key][4] > sides[side][key][5]) != (sign > 0)]
    nb, na = sides["below"]["nom"], sides["above"]["nom"]

    def step_shift(key):
        b, a = sides["below"][key], sides["above"][key]
        return ((a[1] - a[0]) - (na[1] - na[0])) - ((b[1] - b[0]) - (nb[1] - nb[0]))

    rows = []
    for index, dev in enumerate(devices):
        rows.append((dev, {kind: step_shift(f"d{index}_{kind}") for kind in ("vt", "beta", "dl")}))
    dv_line = sides["below"]["line"][6] - nb[6]
    step_nom = (na[1] - na[0]) - (nb[1] - nb[0]) - 2 * case["apart"]
    per_mv = step_shift("line") / (dv_line * 1e3)
    info = {"threshold_ps": dt0 * 1e12, "step_ps": step_nom * 1e12, "line_shift_mv": dv_line * 1e3,
            "wrong_side": len(bad)}
    return rows, per_mv, info


def items_keys(items):
    return [item[0] for item in items]


# ---------------------------------------------------------------- bias chain

def bias_rows(case, folder):
    """Line voltage per one sigma of each MOS of the bias block, from operating points."""
    text = netlist(["spice/bias.spice"])
    line_port = {"vbn": "vbn_sdt", "vbc": "vbn_crs"}[case["line"][0]]
    top = f"""vdd vdd 0 {VDD}
vib vddib 0 {VDD}
iib vddib ibias 2u
vpd pd_a 0 0
vt3 trim3 0 0
vt2 trim2 0 {VDD}
vt1 trim1 0 {VDD}
vt0 trim0 0 {VDD}
vc2 ctrim2 0 0
vc1 ctrim1 0 {VDD}
vc0 ctrim0 0 {VDD}
xbias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd 0 bias
"""
    devices = mos_under(text + top, ["xbias"])
    items = perturbations(devices)

    def deck(part):
        lines = [".control", "set num_threads=1"]
        for key, dev, kind, value in part:
            if dev is not None:
                lines.append(alter(dev, kind, value))
            lines += ["op", f'echo "res {key} $&v({line_port})"']
            if dev is not None:
                lines.append(restore(dev, kind))
            lines.append("destroy all")
        return header("contrib bias") + text + top + "\n".join(lines + [".endc", ".end", ""])

    found = run_batches(folder, f"bias_{line_port}", deck, items)
    nom = found["nom"][0]
    rows = []
    for index, dev in enumerate(devices):
        rows.append((dev, {kind: (found[f"d{index}_{kind}"][0] - nom) * 1e3 for kind in ("vt", "beta", "dl")}))
    return rows


# ---------------------------------------------------------------- report

def label(dev):
    return f"{dev['path']} ({dev['type']}, {dev['w'] * 1e6:g}/{dev['l'] * 1e6:g} um x {dev['m']:g})"


def group_of(case, dev):
    for name, prefixes in case["groups"].items():
        if any(dev["path"] == p or dev["path"].startswith(p + ".") for p in prefixes):
            return name
    return "bias chain"


def report(case, rows, bias, per_mv, info, detail):
    print(f"\n{case['name']}: " + ", ".join(f"{k} {v:.3f}" if isinstance(v, float) else f"{k} {v}"
                                            for k, v in info.items()))
    print(f"line: {per_mv * 1e12:.3f} ps of step per mV of {case['line'][0]}")
    table = [(group_of(case, dev), dev, {k: v * 1e12 for k, v in share.items()}) for dev, share in rows]
    table += [("bias chain", dev, {k: v * per_mv * 1e12 for k, v in share.items()}) for dev, share in bias]
    groups = {}
    for group, dev, share in table:
        total = math.sqrt(sum(v * v for v in share.values()))
        groups.setdefault(group, []).append((dev, share, total))
    print(f"{'group':28s} {'delvto':>8s} {'factuo,W':>9s} {'L':>8s} {'total':>8s}  ps, one sigma")
    everything = 0.0
    for group, members in groups.items():
        parts = [math.sqrt(sum(s[k] ** 2 for _, s, _ in members)) for k in ("vt", "beta", "dl")]
        total = math.sqrt(sum(p * p for p in parts))
        everything += total * total
        print(f"{group:28s} {parts[0]:8.3f} {parts[1]:9.3f} {parts[2]:8.3f} {total:8.3f}")
        if detail:
            for dev, share, t in sorted(members, key=lambda m: -m[2]):
                if t >= 0.05:
                    print(f"    {label(dev):60s} {share['vt']:7.3f} {share['beta']:8.3f} {share['dl']:7.3f} {t:7.3f}")
    rss = math.sqrt(everything)
    print(f"{'rss':28s} {'':8s} {'':9s} {'':8s} {rss:8.3f}   measured {case['measured_ps']:.1f} "
          f"({100 * (rss / case['measured_ps'] - 1):+.0f}%)")
    print(f"contrib_{case['name'].replace(' ', '_')}_rss_ps = {rss:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", choices=["sar", "coarse"], help="one case")
    parser.add_argument("--detail", action="store_true", help="each device of each group")
    args = parser.parse_args()
    folder = ROOT / "build" / "contrib"
    spiceinit(folder)
    for key, case, runner in (("sar", SAR, sar_case), ("coarse", COARSE, coarse_case)):
        if args.only and args.only != key:
            continue
        rows, per_mv, info = runner(case, folder)
        bias = [(dev, share) for dev, share in bias_rows(case, folder)
                if math.sqrt(sum(v * v for v in share.values())) * abs(per_mv) > 0.005e-12]
        report(case, rows, bias, per_mv, info, args.detail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
