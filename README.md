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

Every figure comes from the schematic (no block is drawn yet), nominal unless a sample count is given, from the whole `signoff run` of this cut on a clean clone (CI's command, 82 minutes on 8 cores, of commit 4941ecd; the planted fault's patch did not apply there and was mended after it, see below) unless the run says otherwise; `signoff run signoff/jontra.toml` remakes them all, and `signoff/pending` lists what is not met.

| Row of the specification | Limit | Figure now | Run |
|---|---|---|---|
| SNDR at typical | at least 33 dB | 34.56 dB (trim 10, ctrim 5; HD3 -42.6 dBc, SFDR 42.6 dB) | conv, tt |
| SNDR at every corner | at least 31 dB | 34.56 dB at tt, 33.43 dB at ff (trim 9, ctrim 6; HD3 -45.8 dBc, SFDR 42.9 dB); at ss the trim search finds trim 12 and ctrim 2, but done comes after the next edge (5.23 ns after its own in the first conversion of each segment), so conv stops at the first forced reset | conv |
| Power at typical | at most 1 mW | 1.33 mW (1.14 analog with ibias, 0.19 logic); by block in doc/notes/power_breakdown.md | conv, tt |
| Wake-up | at most 50 ns | 17.4 ns at tt and at ff (settled code 47; 14.7 ns for a release 0.3 ns after an edge, 17.4 ns at 2.6 ns); at ss the reference run loses its done, as conv does | wake |
| Power-down current at ff | at most 10 uA | 8.59 uA (delay-leg lines from leg-unit stacks; 7.65 uA before) | pdcur, ff |
| SDT step mismatch, extracted | sigma at most 3 ps | core not drawn; on the schematic 12.5, 7.4, 5.5, 5.0 ps (200, 100, 50, 25 ps steps), 8.5, 7.3, 5.6 ps on the second path | sarsteps, tt, 20 samples |
| Coarse step mismatch | sigma at most 3 ps | 42.6, 28.5, 23.6 ps | coarsesteps, tt, 20 samples |
| DNL, INL from the model | 0.5, 0.75 LSB | model not built | model |

| Block figure | Value | Run |
|---|---|---|
| SAR steps, both decision paths | 207.1, 103.0, 52.4, 26.5 ps and 104.8, 52.7, 27.2 ps at tt; 216.3, 106.4, 53.1, 25.3 ps and 107.7, 52.9, 24.9 ps at ss; 216.0, 106.5, 53.4, 26.7 ps and 109.3, 54.7, 28.2 ps at ff | sarsteps at tt; conv's trim search at ss and ff |
| Coarse steps, p and n to e and l, ctrim 3 | 392.3, 383.4, 387.7 ps at tt; 465.9, 421.6, 426.7 ps at ss; 375.2, 387.5, 393.1 ps at ff (the narrow p+800 tap, ctrim_range.md) | coarsesteps in conv's trim search |
| Trim search | tt: trim 10, ctrim 5, coarse step 419.8 ps for a SAR LSB of 26.19 ps; ss: trim 12, ctrim 2, 422.1 ps for 26.45 ps; ff: trim 9, ctrim 6, 435.1 ps for 27.06 ps | conv |
| Comparator decision, 10 / 1 / 0.15 ps input | 81, 140, 189 ps at tt; 147, 233, 305 ps at ss; 58, 99, 132 ps at ff in the SAR core (the NAND2 latch of the last cut took 134, 223, 330 ps at tt); the middle flash comparator, read at its outputs, 121, 173, 226 ps at tt and 201, 277, 352 ps at ss | sar_timing and flash_timing, signoff sim and hand runs |
| Leg margin of decision 1, 10 / 1 / 0.15 ps | 160, 102, 52 ps at tt; 241, 156, 84 ps at ss; 115, 74, 40 ps at ff | sar_timing, signoff sim at each corner |
| SAR core, later residue edge to done | 1.49 ns at tt, 2.25 ns at ss, 1.10 ns at ff (residue 100 ps) | sar_timing, signoff sim at each corner |
| Residue mux margin, 0.15 ps from each threshold | 34.7, 101.9, 32.0, 34.5 ps at tt, 67.1, 157.2, 64.1, 66.6 ps at ss and 22.1, 64.9, 19.4, 22.6 ps at ff (bins 3, 2, 1, 0; the later selecting comparator output ahead of its delayed tap) | flash_timing, hand runs at tt and ss, signoff sim at ff |
| SDT cell jitter (estimate from .noise) | 0.84, 0.77, 0.96 ps at tt, ss, ff for the SAR's slow stage-1 cell; 0.29 to 0.31 ps with every leg on; 2.7, 2.6, 2.9 ps for the coarse p+800 tap (doc/notes/jitter_estimate.md) | sdt_noise, signoff sim at each corner |
| done and capture clock after the edge, sine | latest done 4.08 ns, capture margin 0.57 ns and arm margin 0.145 ns at tt; 3.57 ns, 1.19 ns and 0.48 ns at ff (budgets 3.3 ns at tt, 3.2 ns at ff, margin 0.35 ns; the arm margin is the first coarse tap after the rise of the TDC reset) | conv |
| Coarse taps, first to last conversion of the record | +0.01, +0.56, +0.17% at tt; -0.04, +0.61, +0.16% at ff (n+400, p+400, p+800); after a wake release, from the first valid code, within 0.15% at tt and 0.10% at ff | conv, wake |
| DC check, +0.3 V and -0.3 V | 55 and 9 at tt, 54 and 10 at ff (ideal 56 and 8) | conv |
| Power at ff | 1.77 mW (1.51 analog with ibias, 0.26 logic) | conv, ff |
| Missed done (review case S2) | one rst_force pulse, no valid code until it ends, a valid code equal to the one before (46) four periods after the lost conversion; the sampler tracks 4.57 ns after the forced reset | missed_done, tt |
| Bias block in power-down, with ibias | 5.2 to 5.4 uA; no line moves at release | bias_trim, tt, ss, ff |
| Control logic, self-checking bench | 0 failures and 0 unknown outputs on the RTL and on its netlist of the kit's cells (115 codes checked each, six forced resets); the planted encoder fault gives 72 failures | logic |
| Control logic, stock OpenROAD flow | setup slack -0.927 ns at slow and -0.213 ns at fast, all of it from capclk to clk flip-flops in the 0.35 ns of the capture margin (doc/notes/ctrl_capture_transfer.md); hold slack 0.242 and 0.073 ns; 0 routing violations; 56 s on 2 cores | flow |

The converter fits its conversions within the period at tt and ff, but its done comes later than the timing budget, by about 0.8 ns at tt and 0.4 ns at ff. The sinks start 0.43 ns after the clock edge where the plan has 0.1 ns, the detector and edge latch take about 0.36 ns, and the SAR core 1.5 ns where the plan has 1.2 ns (doc/notes/tdc_latency.md). At ss done comes 5.23 ns after its edge, so every conversion there is lost; the SAR core alone needs 2.26 ns. Wider SDT legs shortened the SAR core by up to 200 ps at tt but lost its binary weights at ff (sar_cell_current.md); in the coarse taps alone they brought each tap from 190 to 140 ps at tt and kept the coarse steps, on the branch coarse-fast, which conv has not yet run. Power (doc/notes/power_breakdown.md), the step mismatch and CI's running time are the other open items; doc/design_review.rst has the run behind each finding of both reviews.

## Setting up and running

The project needs the `signoff` command, which judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. CI_RUN_SENTENCE ngspice 45 with the Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, OpenROAD and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11 with venv must be installed; the Makefile makes its own venv with numpy, scipy and pytest in `build/venv`.

On a fresh clone, the main job and the tests are:

```
make typ            # conv at tt: trim search, the 64-point sine on the whole converter, SNDR and power
make test           # the measurement code's tests and the logic bench in Icarus
```

`bash .ci/run` runs `make build`, `make test` and then the whole sign-off, `signoff run signoff/jontra.toml`.

| Target | What it runs |
|---|---|
| `make build` | the venv, the RTL for co-simulation, the synthesised netlist of jontra_ctrl and its cell-level SPICE |
| `make typ` | conv at tt: trim search, the 64-point sine, SNDR, power by block and the codes |
| `make corners` | conv at every corner |
| `make mc` | sarsteps, coarsesteps and tcomp_timing with 20 fixed-seed mismatch samples at tt |
| `make wake` | power-down release with a DC input at two clock phases |
| `make contrib` | each device's share of the 200 ps SAR step and the first coarse step, tt, nominal (outside CI) |
| `signoff sim signoff/jontra.toml missed_done --corner tt` | one conversion whose done never comes: forced reset and recovery |
| `make test` | the measurement code's tests and the logic bench in Icarus |
| `make logic` | the logic bench, on the RTL and on the synthesised netlist |
| `make flow` | the stock OpenROAD flow on jontra_ctrl in build/flow, slow and fast corners |
| `make core`, `make model` | not built yet (see `signoff/pending`) |

`signoff sim signoff/jontra.toml BENCH --corner tt` runs any one bench; `--samples 0` leaves out the mismatch samples of a bench whose rows have them.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `cells.spice` holds the gates and cells that repeat (SDT cell, time comparator, window and delay chains); `jontra_core.spice` wires the blocks |
| `benches/` | plain ngspice decks, and the command benches conv, wake and pdcur in Python, with the trim search they share in `trim.py` |
| `rtl/`, `syn/` | jontra_ctrl and its Yosys synthesis to the kit's cells |
| `jontra_meas/` | spectrum, sine histogram, records and ngspice helpers, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review and short notes on the design failures met |
