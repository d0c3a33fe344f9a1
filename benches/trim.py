# Trim search of conv and wake: SAR LSB and coarse step from the step decks, VTC span at two codes
import dataclasses
import fcntl
import hashlib
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from converter import (CORE, FIRST_CONVERSION, HEADER, JOBS, NETLIST, ROOT, SPAN_STEP, VCM, VDD, WORK, bias_ic, clock,
                       edge, head, supplies, trims)
from jontra_meas.ngspice import SimulationError, run, values
from jontra_meas.trim import TrimRangeError, nearest_code

SEARCH_TRIM, SEARCH_CTRIM = 7, 3               # the step decks' own mid codes
SPAN_CODES = (4, 11)
TRIM_SOURCE = re.compile(r"^v[tc][0-3] c?trim[0-3] 0 .*\n", re.M)
BRACKET = re.compile(r"^threshold \S+ bracket .*$", re.M)


def step_deck(name, trim, ctrim):
    """A step bench's own deck (benches/NAME.sp), its trim sources set to trim and ctrim."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    body, count = TRIM_SOURCE.subn("", body)
    if count != 7:
        raise SimulationError(f"benches/{name}.sp: {count} trim sources where 7 were expected")
    return head(f"{title} (trim search)") + trims(trim, ctrim) + body


def run_step_deck(name, figures):
    log = run(step_deck(name, SEARCH_TRIM, SEARCH_CTRIM), WORK / "trim", name)
    return values(log, figures, name), BRACKET.findall(log)


def vtc_span(trim, ctrim):
    """dt(+0.3 V) - dt(-0.3 V) at the edge latches, whole core with pd_a and rst_force held low.

    Read twice on each side, a period apart; the two must agree within 1%, or the
    ramp line had not settled.
    """
    start = FIRST_CONVERSION
    switch = edge(start + 4) - 2e-9
    release = edge(start - 1) + 2.6e-9
    folder = WORK / "trim"
    ic, held = bias_ic(trim, ctrim, folder)
    reads = {"p1": start + 2, "p2": start + 3, "m1": start + 5, "m2": start + 6}
    measures = "".join(
        f"meas tran q_{side}{key} when v(xcore.{side})={VDD / 2} rise=1 from={edge(k):.4e} to={edge(k + 1):.4e}\n"
        for key, k in reads.items() for side in ("p", "n"))
    body = supplies(held) + trims(trim, ctrim) + clock() + f"""vip sp 0 pwl(0 {VCM + 0.15} {switch:.4e} {VCM + 0.15} {switch + 50e-12:.4e} {VCM - 0.15})
vin sn 0 pwl(0 {VCM - 0.15} {switch:.4e} {VCM - 0.15} {switch + 50e-12:.4e} {VCM + 0.15})
rp sp vinp 100
rn sn vinn 100
vpd pd 0 0
vpda pd_a 0 pwl(0 {VDD} {release:.4e} {VDD} {release + 50e-12:.4e} 0)
vrf rst_force 0 0
""" + CORE + "cload_therm therm2 0 3f\n" + ic + f""".control
set num_threads=1
save v(xcore.p) v(xcore.n)
tran {SPAN_STEP} {edge(start + 7):.4e} uic
{measures}let q_a = ((q_pp1 - q_np1) - (q_pm1 - q_nm1)) * 1e12
let q_b = ((q_pp2 - q_np2) - (q_pm2 - q_nm2)) * 1e12
echo "span_ps = $&q_b"
echo "span_before_ps = $&q_a"
.endc
.end
"""
    name = f"span{trim}"
    log = run(head(f"conv vtc span trim {trim}") + body, folder, name)
    got = values(log, ["span_ps", "span_before_ps"], name)
    if abs(got["span_ps"] - got["span_before_ps"]) > 0.01 * abs(got["span_ps"]):
        raise SimulationError(f"{name}: span {got['span_before_ps']:.1f} then {got['span_ps']:.1f} ps, not settled")
    if got["span_ps"] <= 0:
        raise SimulationError(f"{name}: span {got['span_ps']:.1f} ps, the transfer is reversed")
    return got["span_ps"]


def ramp_current(code):
    return 0.65 + 0.70 * code / 15


def coarse_current(code):
    """Coarse leg current over the SAR legs': 21 slices and one a code below 7, against 24."""
    return (21 + 7 - code) / 24


@dataclass
class Search:
    trim: int
    ctrim: int
    lsb: float                 # SAR LSB, ps
    step: float                # coarse step at the chosen ctrim, ps
    spans: dict                # VTC span at SPAN_CODES, ps
    figures: dict              # the step decks' thresholds and steps
    brackets: list             # the step decks' bracket lines

    def report(self):
        for line in self.brackets:
            print(line)
        for name, value in self.figures.items():
            print(f"{name} = {value:.3f}")
        print(f"coarse_step_ps = {self.step:.2f}")
        for code, span in self.spans.items():
            print(f"span_trim{code}_ps = {span:.2f}")
        print(f"trim = {self.trim}")
        print(f"ctrim = {self.ctrim}")


SAR_FIGURES = ["threshold200_ps", "threshold300_ps", "threshold350_ps", "threshold375_ps",
               "threshold100_ps", "threshold50_ps", "threshold25_ps", "sar_lsb_ps", "failed_checks"]
COARSE_FIGURES = ["threshold1_ps", "threshold2_ps", "threshold3_ps", "step1_ps", "step2_ps", "step3_ps",
                  "failed_checks"]


def search():
    """Gain trim and ctrim: the coarse step to 16 SAR LSBs, then the span of +-0.3 V to 48 LSBs."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        sar = pool.submit(run_step_deck, "sarsteps", SAR_FIGURES)
        coarse = pool.submit(run_step_deck, "coarsesteps", COARSE_FIGURES)
        spans = {code: pool.submit(vtc_span, code, SEARCH_CTRIM) for code in SPAN_CODES}
        sar, sar_brackets = sar.result()
        coarse, coarse_brackets = coarse.result()
        measured = {code: future.result() for code, future in spans.items()}
    for deck, got in (("sarsteps", sar), ("coarsesteps", coarse)):
        if got["failed_checks"] != 0:
            raise SimulationError(f"trim search: {deck} failed {got['failed_checks']:.0f} of its checks")
    lsb = sar["sar_lsb_ps"]
    mean = (coarse["step1_ps"] + coarse["step2_ps"] + coarse["step3_ps"]) / 3
    # the coarse step goes as 1/current
    steps = {code: mean * coarse_current(SEARCH_CTRIM) / coarse_current(code) for code in range(8)}
    ctrim = nearest_code(steps, 16 * lsb)
    target = 48 * steps[ctrim] / 16          # 0.6 V is 48 LSB
    # the span goes as 1/sink current; fit it through the two measured codes
    inverse = {code: 1 / ramp_current(code) for code in SPAN_CODES}
    low, high = SPAN_CODES
    slope = (measured[high] - measured[low]) / (inverse[high] - inverse[low])
    offset = measured[low] - slope * inverse[low]
    predicted = {code: offset + slope / ramp_current(code) for code in range(16)}
    trim = nearest_code(predicted, target)
    figures = {name if name.startswith("sar_") else f"sar_{name}": value for name, value in sar.items()}
    figures.update({f"coarse_{name}": value for name, value in coarse.items()})
    figures["coarse_mean_step_ps"] = mean
    return Search(trim, ctrim, lsb, steps[ctrim], measured, figures,
                  [f"sarsteps {line}" for line in sar_brackets] + [f"coarsesteps {line}" for line in coarse_brackets])


# conv and wake at one corner and sample run the same search on the same netlists, so the
# first to start runs it and the other waits for its result. The key holds every file the
# search reads, so a changed or patched circuit never finds an old result.
CACHE = ROOT / "build" / "trim_search"
SEARCH_FILES = ("benches/trim.py", "benches/converter.py", "benches/sarsteps.sp", "benches/coarsesteps.sp",
                "spice/jontra_core.spice")


def search_key():
    """The netlists' comment lines name the bench, so they are left out."""
    digest = hashlib.sha256()
    for path in (HEADER, NETLIST):
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.startswith("*")).encode())
    for path in (ROOT / name for name in SEARCH_FILES):
        digest.update(path.read_bytes())
    for name in ("SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        digest.update(f"{name}={os.environ.get(name, '')};".encode())
    return digest.hexdigest()[:24]


def shared_search():
    """search(), or the result that the other bench's search left for the same key.

    A trim out of its range is a result of the circuit, so it is kept too and fails the other
    bench at once; any other failure (a simulation that did not run) is left to run again.
    """
    CACHE.mkdir(parents=True, exist_ok=True)
    key = search_key()
    result = CACHE / f"{key}.json"
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            print(f"trim search: result of the same search, {result}")
            fields = json.loads(result.read_text())
            if "error" in fields:
                raise SimulationError(fields["error"])
            fields["spans"] = {int(code): span for code, span in fields["spans"].items()}
            return Search(**fields)
        try:
            found = search()
        except TrimRangeError as error:
            result.write_text(json.dumps({"error": str(error)}))
            raise
        fields = dataclasses.asdict(found)
        fields["spans"] = {str(code): span for code, span in found.spans.items()}
        result.write_text(json.dumps(fields))
        return found
