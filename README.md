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

Every figure comes from the schematic (no block is drawn yet), nominal, from hand runs of the bench named with `signoff sim` at the corner given; `signoff run signoff/jontra.toml` remakes them all, and `signoff/pending` lists what is not met.

| Row of the specification | Limit | Figure now | Run |
|---|---|---|---|
| SNDR at typical | at least 33 dB | 33.4 dB (trim 11, ctrim 5; HD2 -40.5 dBc) | conv, tt |
| SNDR at every corner | at least 31 dB | 33.4 dB at tt; conv stops in its trim search at ss (a SAR decision later than the step deck's read point) and at ff (ctrim out of range) | conv, tt, ss, ff |
| Power at typical | at most 1 mW | 1.29 mW (1.13 analog with ibias, 0.16 logic) | conv, tt |
| Wake-up | at most 50 ns | 14.7 ns at tt for a release 0.3 ns after an edge (settled code 47), but the run fails its own check: a line moved 1.93 mV in the 5 ns before release (limit 1 mV), since the lines fed with 100 nA have not settled from the bench start | wake, tt |
| Power-down current at ff | at most 10 uA | 8.98 uA (entered mid-ramp; 8.74 mid-TDC, 8.73 tracking) | pdcur, ff |
| SDT step mismatch, extracted | sigma at most 3 ps | core not drawn; 3.8 to 6.7 ps estimated on the schematic | sarsteps |
| Coarse step mismatch | sigma at most 3 ps | about 10 ps estimated, not run with mismatch | coarsesteps |
| DNL, INL from the model | 0.5, 0.75 LSB | model not built | model |

| Block figure | Value | Run |
|---|---|---|
| SAR steps, both decision paths | 207.1, 103.0, 51.3, 25.4 ps; 105.1, 52.3, 25.4 ps | conv's trim search (sarsteps deck), tt |
| Coarse steps, p and n to e and l | 410.8, 404.0, 406.2 ps at ctrim 3; 415.3 ps mean at ctrim 5, 16.04 SAR LSBs | conv's trim search (coarsesteps deck), tt |
| Coarse steps at ss | 462, 446, 447 ps at ctrim 3, about 16.9 SAR LSBs, outside ctrim's range | coarsesteps, ss |
| Comparator decision, 10 / 1 / 0.15 ps input | 134, 223, 330 ps at tt; 233, 459, 605 ps at ss; 93, 127, 150 ps at ff | sar_timing |
| Leg margin of decision 1, 10 / 1 / 0.15 ps | 107, 18, -90 ps at tt; 156, -71, -217 ps at ss; 80, 45, 22 ps at ff | sar_timing |
| SAR core, later residue edge to done | 1.57 ns at tt, 2.38 ns at ss, 1.16 ns at ff (residue 100 ps) | sar_timing |
| done and capture clock after the edge, sine | latest done 4.42 ns, capture margin 0.23 ns (budget 3.3 and 0.35) | conv, tt |
| Coarse taps, first to last conversion of the record | +0.6, +1.4, +1.0% (n+400, p+400, p+800) | conv, tt |
| DC check, +0.3 V and -0.3 V | codes 55 and 10 (ideal 56 and 8) | conv, tt |
| Bias block in power-down, with ibias | 3.6 to 3.9 uA; no line moves at release | bias_trim, tt, ss, ff |

The converter now fits its conversions within the period at tt and meets the typical SNDR row, but its done comes 1.1 ns later than the timing budget. At ss the time comparator's regeneration slows by about five times (doc/notes/tcomp_decision_time.md) and the SAR core needs 2.4 ns, and at ss and ff the coarse step leaves ctrim's range against the SAR LSB, so conv's trim search stops at both. Power, the step mismatch and CI's running time are the other open items; doc/design_review.rst has the run behind each finding of both reviews.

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
| `spice/` | one hand-written subcircuit a block; `cells.spice` holds the gates and cells that repeat (SDT cell, time comparator, window and delay chains); `jontra_core.spice` wires the blocks |
| `benches/` | plain ngspice decks, and the command benches conv, wake and pdcur in Python, with the trim search they share in `trim.py` |
| `rtl/`, `syn/` | jontra_ctrl and its Yosys synthesis to the kit's cells |
| `jontra_meas/` | spectrum, sine histogram, records and ngspice helpers, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review and short notes on the design failures met |
