# Jontra

Jontra is a 6-bit, 200 MS/s two-step time-domain ADC in IHP SG13G2, built from 1.2 V lv MOS and cap_cmim. It digitises a processor's supply droop, so it sleeps most of the time and wakes around workload transitions. The input is sampled on two capacitors, each capacitor is discharged by a matched NMOS current sink, and an edge latch fires on each side when its ramp crosses a detector's threshold. The time between the two edges is the input, 25 ps a code. A two-bit flash on a coarse line of selective delay tuning (SDT) cells picks one of four 400 ps bins, a residue edge selector passes the two edges that bracket the residue, and a four-stage SAR TDC of SDT cells resolves it to 25 ps. The control logic is synthesisable SystemVerilog.

```
 clk  pd        trim[3:0] ctrim[2:0]   ibias
  |    |            |         |          |
  v    v            v         v          v
 sequencer ----+   bias (mirrors, trims, held lines)
  |  trk  ramp |     | vbn_ramp, vcas         | vbn_sdt, vbn_crs
  v       v    |     v                        v
 vinp -> sampler -> vtc --p,n--> coarse --taps--> residue_sel --e,l--> sar_core
 vinn ->  (Cs)    (sinks,        (five SDT taps,  (per-bin delay,     (four SDT stages,
                   detectors,     three time       decode, matched     four time
                   edge latches)  comparators)     mux)                comparators)
                                     | therm[2:0]                          | sar[3:0], done
                                     v                                     v
                         sequencer latches, capture clock --> jontra_ctrl --> code[5:0], valid
```

## Results

Every figure comes from the schematic (no block is drawn yet) and from hand runs of the benches named, at tt unless it says otherwise; `signoff run signoff/jontra.toml` remakes them all, and `signoff/pending` lists what is not met.

| Row of the specification | Limit | Figure now | Run |
|---|---|---|---|
| SNDR at typical | at least 33 dB | not measured: some conversions of the sine end after the next clock edge | conv, tt |
| SNDR at every corner | at least 31 dB | not measured | conv |
| Power at typical | at most 1 mW | not measured in a complete run | conv, tt |
| Wake-up | at most 50 ns | 32.4 ns at tt, 17.4 ns at ff (worst of two clock phases); no valid code at ss | wake, in the closing CI run |
| Power-down current at ff | at most 10 uA | 7.97 uA (entered mid-ramp; 7.85 mid-TDC, 7.91 tracking) | pdcur, ff, in the closing CI run |
| SDT step mismatch, extracted | sigma at most 3 ps | core not drawn | sarsteps |
| Coarse step mismatch | sigma at most 3 ps | not run with mismatch yet | coarsesteps |
| DNL, INL from the model | 0.5, 0.75 LSB | model not built | model |

| Block figure | Value | Run |
|---|---|---|
| SAR steps, nominal | 199.8, 97.8, 48.8, 24.7 ps (200, 100, 50, 25) | sarsteps, tt |
| Coarse steps, nominal, p and n to e and l | 401.3, 409.4, 401.0 ps at ctrim 3 | coarsesteps, tt |
| Flash decision, 10 / 1 / 0.15 ps input | 170, 249, 292 ps | flash_timing, tt |
| HD3 of dt, 97 MHz full scale | -50.8 dBc tt, -37.5 ss, -62.2 ff | vtc_hd3 |
| First edge after the ramp starts, trim 15 | 378 ps tt, 415 ss, 422 ff (at least 150) | vtc_first_edge |
| Trim search at tt | trim 7, ctrim 2, SAR LSB 24.98 ps | conv, tt |
| done after the clock edge, sine | 4.05 to 4.99 ns (plan 3.8 ns) | conv, tt |

The converter converts on transistors at tt, but its TDC is too slow for the period, and that, not the accuracy of its steps, is what holds the SNDR row open (doc/notes/tdc_latency.md). The design review with the run behind each finding is in `doc/design_review.rst`.

## Setting up and running

The project needs the `signoff` command, which judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. ngspice 45 with the Icarus co-simulation library, Icarus Verilog, Yosys with read_slang and the IHP SG13G2 kit under `$PDK_ROOT` must be installed.

On a fresh clone, the main job and the tests are:

```
bash .ci/run        # venv, build, tests, then signoff run signoff/jontra.toml
make test           # the tests alone, after make build
```

| Target | What it runs |
|---|---|
| `make build` | the RTL for co-simulation, the synthesised netlist of jontra_ctrl and its cell-level SPICE |
| `make typ` | conv at tt: trim search, the 64-point sine, SNDR, power and the codes |
| `make corners` | conv at every corner |
| `make mc` | sarsteps and coarsesteps with 20 fixed-seed mismatch samples at tt |
| `make wake` | power-down release with a DC input at two clock phases |
| `make test` | the measurement code's tests and the logic bench in Icarus |
| `make core`, `make model` | not built yet (see `signoff/pending`) |

The benches run from the project's root and need Python with numpy and scipy (the venv that `.ci/run` makes). `signoff sim signoff/jontra.toml BENCH --corner tt` runs any one bench.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file; `jontra_core.spice` wires the blocks |
| `benches/` | plain ngspice decks, and the command benches conv, wake and pdcur in Python |
| `rtl/`, `syn/` | jontra_ctrl and its Yosys synthesis to the kit's cells |
| `jontra_meas/` | spectrum, sine histogram, records and ngspice helpers, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review and short notes on the design failures met |
