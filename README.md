# Jontra

Jontra is a 6-bit, 200 MS/s two-step time-domain ADC in IHP SG13G2, built from 1.2 V lv MOS and cap_cmim. It digitises a processor's supply droop, so it sleeps most of the time and wakes around workload transitions. The input is sampled on two capacitors, each capacitor is discharged by a matched NMOS current sink, and an edge latch fires on each side when its ramp crosses a detector's threshold. The input common mode is 0.85 V. The time between the two edges is the input, 25 ps a code. A two-bit flash on a coarse line of selective delay tuning (SDT) cells picks one of four 400 ps bins, a residue edge selector passes the two edges that bracket the residue, and a four-stage SAR TDC of SDT cells resolves it to 25 ps. The control logic is synthesisable SystemVerilog.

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

Every figure comes from the schematic (no block is drawn yet), nominal unless a sample count is given, from the whole `signoff run` of commit 2c37b69 on a clean clone (CI's command; its time is under Setting up and running) unless the run says otherwise; `signoff run signoff/jontra.toml` remakes them all, and `signoff/pending` lists what is not met.

| Row of the specification | Limit | Figure now | Run |
|---|---|---|---|
| SNDR at typical | at least 33 dB | 34.47 dB (trim 9, ctrim 5; HD3 -55.4 dBc, SFDR 42.2 dB), one record of 64 conversions from the converter's start | conv, tt |
| SNDR at every corner | at least 31 dB | 34.47 dB at tt, 33.23 dB at ff (trim 6, ctrim 6; HD3 -42.0 dBc, SFDR 42.0 dB); at ss the trim search finds trim 10 and ctrim 2, but done comes after the next edge, so conv stops at the first forced reset. At 1.08 V and 100 C conversions are lost at tt, as at the ss corner, and tt at 1.32 V and -20 C converts every code (hand runs of the whole converter with stepped DC inputs, outside CI, schematic, on the circuit before the ramp line's charge balance). At ff, at 1.08 V and 100 C and at 1.32 V and -20 C, the capture clock stays high after its first rise, so valid stays high and code repeats one stale value (pins run by hand at those supplies and temperatures with trim 6 and ctrim 6, outside CI, schematic, on the circuit of commit ed309b9). The other crossings have not been run | conv |
| Power at typical | at most 1 mW | 1.28 mW (1.14 analog with ibias, 0.15 logic) | conv, tt |
| Wake-up | at most 50 ns | 17.4 ns at tt and at ff (settled codes 46 and 47); at ss the reference run loses its done, as conv does | wake |
| Power-down current at ff | at most 10 uA | 9.09 uA | pdcur, ff |
| SDT step mismatch, extracted | sigma at most 3 ps | core not drawn; on the schematic 8.76, 8.32, 4.28, 5.62 ps (200, 100, 50, 25 ps steps), 7.77, 8.14, 5.52 ps on the second path | sarsteps, tt, 20 samples |
| Coarse step mismatch | sigma at most 3 ps | 45.5, 28.5, 26.4 ps | coarsesteps, tt, 20 samples |
| DNL, INL from the model | 0.5, 0.75 LSB | model not built | model |

| Block figure | Value | Run |
|---|---|---|
| Power by block at tt | vtc 0.233, sequencer 0.209, coarse 0.118, residue_sel 0.150, sar_core 0.397, sampler 0.027, bias 0.004 and ibias 0.002 mW; the TDC's three blocks 0.664 mW. At ff the TDC takes 0.934 mW of 1.69 | conv, each block on its own supply source |
| SAR steps, both decision paths | 208.1, 103.8, 52.8, 26.9 ps and 105.3, 53.0, 27.6 ps at tt (SAR LSB 26.38 ps); LSB 26.84 ps at ss and 28.61 ps at ff | conv's trim search (sarsteps deck) |
| Coarse steps, p and n to e and l | 396.4, 387.3, 391.2 ps at tt, 476.7, 431.4, 436.8 ps at ss, 392.3, 407.0, 412.4 ps at ff, at ctrim 3 (the narrow p+800 tap, ctrim_range.md) | conv's trim search (coarsesteps deck) |
| Step sigma by device, make contrib | 200 ps step: slow stage-1 cell 8.20, fast cell 3.25, comparator 0.73, bias chain 0.54 ps, rss 8.86 ps; coarse step 1: p+800 tap cell 33.9, p+400 tap cell 15.2, chains and mux about 7, bias chain 2.4 ps, rss 37.9 ps (doc/notes/step_contributions.md) | contrib, tt, this cut |
| Comparator offset | 1.21 ps; inputs, cross pair and loads 57, 34 and 8% of its variance (tcomp_offset_sources.md) | tcomp_timing, tt, 20 samples |
| Comparator decision, 10 / 1 / 0.15 ps input | 83, 143, 194 ps at tt and 150, 237, 308 ps at ss in the SAR core; the middle flash comparator, read at its outputs, 121, 173, 226 ps at tt, 201, 277, 352 ps at ss and 88, 123, 157 ps at ff | sar_timing and flash_timing, signoff sim, this cut |
| SAR core, later residue edge to done | 1.50 ns at tt and 2.27 ns at ss (residue 100 ps); leg margin of decision 1 for 10 / 1 / 0.15 ps 158, 99, 47 ps at tt and 239, 153, 82 ps at ss | sar_timing, signoff sim, this cut |
| SDT stage-1 cell | skew 198.6 ps at tt and 211.4 ps at ss; fixed delay 25.8 and 109.1 ps by the intercept against 1/legs, 223 and 319 ps from the slow side's trip to its output | sdt_cell_timing, signoff sim |
| Residue mux margin, 0.15 ps from each threshold | 34.4, 103.2, 32.3, 34.2 ps at tt, 66.6, 160.4, 62.9, 67.9 ps at ss and 21.8, 67.7, 19.1, 22.8 ps at ff (bins 3, 2, 1, 0) | flash_timing, signoff sim, this cut |
| SDT cell jitter (estimate from .noise) | 0.84, 0.77, 0.96 ps at tt, ss, ff for the SAR's slow stage-1 cell; 2.7, 2.6, 2.9 ps for the coarse p+800 tap (doc/notes/jitter_estimate.md) | sdt_noise, third cut |
| done and capture clock after the edge, sine | latest done 4.12 ns, capture margin 0.54 ns and arm margin 0.137 ns at tt; 3.65 ns, 1.11 ns and 0.52 ns at ff (budgets 3.3 ns at tt, 3.2 ns at ff, margin 0.35 ns) | conv |
| Coarse taps, first to last conversion of the record | +0.41, +0.92, +0.56% at tt; +0.41, +1.12, +0.67% at ff (n+400, p+400, p+800), so p+400 misses its 1% at ff; the taps also depend on the input, and the delay-leg lines drift over the record (doc/notes/vtc_line_release_dip.md) | conv |
| Ramp line over the record | vbn_ramp -0.16 mV at tt and -0.22 mV at ff, vcas -0.15 and -0.19 mV, first to last conversion (limit 1 mV) | conv |
| DC check, +0.3 V and -0.3 V | 54 and 10 at tt, 55 and 9 at ff (ideal 56 and 8) | conv |
| Missed done (review case S2) | one rst_force pulse, no valid code until it ends, a valid code within 1 LSB of the one before four periods after the lost conversion | missed_done, tt |
| Delay-leg lines | vbn_sdt 0.459, 0.520, 0.394 V and vbn_crs 0.464, 0.523, 0.401 V at tt, ss, ff (ctrim 3); common error about 0.25% (SAR) and 0.6% (coarse) | bias operating points, bias_common_error.md |
| Control logic, self-checking bench | 0 failures and 0 unknown outputs on the RTL and on its netlist of the kit's cells (115 codes checked each, six forced resets); the planted encoder fault gives 72 failures | logic |
| Codes at the pins, jontra_ctrl on the kit's cells | 0 of 6 DC codes differ from the core's own therm and sar at tt (60, 5, 54, 11, 31, 47); capclk 0.634 ns before the next clk_g edge, therm and sar settled 3.15 and 0.89 ns before it, all three held at least 1.007 ns after it | pins, tt |
| Control logic, stock OpenROAD flow | setup slack 0.094 ns at slow and 0.230 ns at fast, hold slack 0.212 and 0.075 ns, 0 routing violations; the routed block needs a capture margin of 0.256 ns at slow and 0.120 ns at fast (doc/notes/ctrl_capture_transfer.md) | flow |

The converter fits its conversions within the period at tt and ff, but its done comes later than the timing budget, by about 0.8 ns at tt and 0.5 ns at ff, and at ss every conversion is lost (doc/notes/tdc_latency.md). The step mismatch misses its rows by 1.4 to 15 times. The bias chain is no longer a share of it (0.54 ps of the 200 ps step's 8.86), so what remains is the cells' legs and reading inverters. The plan's matched cells were built and do not work as sized: the legs' channels give the middle node more charge than they conduct in a fall, and the capacitance that cures it costs about three times the power (doc/notes/tdc_sizing.md, three attempts). In a continuous record the coarse taps still drift by a few tenths of a percent, as the delay-leg lines fall steadily, and p+400 misses its 1% at ff. Power, ss and CI's running time are the other open items; doc/design_review.rst has the run behind each finding of the reviews.

## Setting up and running

The project needs the `signoff` command, which judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. The last two whole CI runs, `bash .ci/run` on fresh clones of commits 2c37b69 and e8804d6 (whose change is to documents only) with an empty HOME and the shared lock beside them, each took 67 minutes on this machine's 8 cores (their CPU time was not counted) and ended `SIGNOFF OPEN`: lock and faults passed (both planted faults caught), and every failing row stood in `signoff/pending`. ngspice 45 with the Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, OpenROAD and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11 with venv must be installed; the Makefile makes its own venv with numpy, scipy and pytest in `build/venv`.

On a fresh clone, the main job and the tests are:

```
make typ            # conv at tt: trim search, the 64-point sine on the whole converter in one run, SNDR and power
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
| `signoff sim signoff/jontra.toml pins --corner tt` | six DC levels with jontra_ctrl on the kit's cells: the codes at the pins against the core's, and the capture's timing |
| `make test` | the measurement code's tests and the logic bench in Icarus |
| `make logic` | the logic bench, on the RTL and on the synthesised netlist |
| `make flow` | the stock OpenROAD flow on jontra_ctrl in build/flow, slow and fast corners |
| `make core`, `make model` | not built yet (see `signoff/pending`) |

`signoff sim signoff/jontra.toml BENCH --corner tt` runs any one bench; `--samples 0` leaves out the mismatch samples of a bench whose rows have them.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `cells.spice` holds the gates and cells that repeat (SDT cell, time comparator, window and delay chains); `jontra_core.spice` wires the blocks |
| `benches/` | plain ngspice decks, and the command benches conv, wake, pdcur, missed_done and pins in Python, with the trim search they share in `trim.py` |
| `rtl/`, `syn/` | jontra_ctrl and its Yosys synthesis to the kit's cells |
| `jontra_meas/` | spectrum, sine histogram, records and ngspice helpers, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review and short notes on the design failures met |
