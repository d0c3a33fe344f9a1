Design review
=============

The plan of the converter was reviewed before any circuit existed, by reviewers who had
only the specification, the plan and the locked limits, and a second reading of the plan
added three cases later. Each finding below was worked by hand in the review; the last
two columns say what the design does about it now and which run shows it. A run that
has not been made says so. Figures come from the schematic unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix in the design
     - Run and result now
   * - R1
     - fatal
     - A residue of 290 ps at ss: the 100 ps decision and its leg drive take about 130 ps while the next middle node has already been falling for 90 ps, so the later steps come out near 55% of nominal.
     - Each inter-stage window is an unskewed SDT cell (bias part) and four inverters (gate part). The last stage needs no window: it runs both ways at once from the third stage's edges and the third decision picks the answer.
     - sarsteps at tt (schematic): 199.8, 97.8, 48.8 and 24.7 ps for the 200, 100, 50 and 25 ps steps, before the last trim of the 100 and 50 ps legs. Not run at ss and ff yet.
   * - R2
     - serious
     - done rose with the fourth decision, so sar[0] led the capture clock by one gate against the flip-flop's set-up, and the LSB was lost.
     - The capture clock is done through two gates, a latch and two buffers (0.33 ns at tt); therm and sar are latched under it in the sequencer and held until 0.9 ns after the next clock edge. The flow's declaration of the capture clock waits for the flow.
     - Sequencer bench at tt: the capture clock rises 0.33 ns after done and falls about 1.0 ns after the next clock edge. conv at ss with DC inputs on codes 16 bin + 1 and + 15: not run. Flow slack: the flow is not built.
   * - R3
     - fatal
     - A 2% coarse-to-fine ratio error gives -0.3 LSB of DNL at each bin boundary, which the gain trim cannot move.
     - A 3-bit coarse trim (ctrim) scales the coarse line's leg current in 1% steps; conv's trim search sets it from the three measured coarse steps and the measured SAR LSB.
     - conv's trim search at tt chose ctrim 2 from coarse steps of 401, 409 and 401 ps at ctrim 3 (coarsesteps, tt). The model run is not built.
   * - R4
     - fatal
     - Power-down at ff and 100 C with the clock running: synchroniser flip-flops toggling, detectors conducting at the common mode, none of it seen with RTL logic.
     - The clock stops at one gate on the pin, driven by the raw pd; detectors are powered only while their ramp runs; the vtc sinks are switched off and every bias line is cut from its diode in the safe state; pdcur runs the synthesised jontra_ctrl on the kit's cells.
     - pdcur at ff with the synthesised jontra_ctrl: 7.97 uA entered mid-ramp, 7.85 uA mid-TDC and 7.91 uA while tracking, clock running (limit 10 uA). A first run read 931 uA from the bench's load inverters, wired output to output, since mended.
   * - R5
     - serious
     - pd_a after a clock edge cut the sinks before the later edge, the hold latch never cleared and Cs floated near the input.
     - pd_a and rst_force force one safe state: switches open, ramp nodes clamped, edge latches and TDC in reset, clock gate closed. The hold latch is set only by the reset pulse of an enabled edge, so it cannot be left set by the safe state.
     - wake in the CI run of commit 4941ecd: 17.4 ns at tt and at ff, worst of releases 0.3 and 2.6 ns after an edge, settling on code 47 for 0.19 V (ideal 47). pdcur's three entry points: see R4. At ss the reference run loses its done, as conv does. The logic bench's missing-done cases pass (logic, 6 forced resets).
   * - R6
     - serious
     - With dt = tN - tP an input of +0.31 V gave code 7 instead of 56.
     - dt = tP - tN, taps n, n+400 against p, p+400, p+800, code = 16 bin + fine.
     - conv's DC check in the CI run of commit 4941ecd: codes 55 and 9 at tt and 54 and 10 at ff for +0.3 V and -0.3 V (ideal 56 and 8). At ss conv stops at its first forced reset.
   * - R7
     - serious
     - A 25 ps time-constant budget for the sampler at ss needs about 500 um of PMOS and 200 fF on the ramp node.
     - The sampler is budgeted by distortion: 16 um PMOS and 2 um NMOS onto 100 fF, HD3 of dt at or below -50 dBc for a 97 MHz tone.
     - vtc_hd3 (sampler, vtc and bias): HD3 of -50.8 dBc at tt, -37.5 at ss and -62.2 at ff, before the sink switch of the safe state was added. ss misses.
   * - R8
     - minor
     - At ff with trim 15 the first edge can come 30 ps after the ramp starts.
     - The detector trips near 0.65 V, so the first edge comes at least 150 ps after the ramp starts.
     - vtc_first_edge, trim 15: 378, 415 and 422 ps after the ramp starts at tt, ss and ff (limit 150).
   * - R9
     - minor
     - Windows sized for a 1 ps decision leave smaller inputs to decide late.
     - Windows and D are sized on the comparator's decision time for a 0.15 ps input.
     - flash_timing (hand runs, schematic, pseudo-NMOS comparator): the middle flash comparator decides in 121, 173, 226 and 305 ps at tt and 201, 277, 352 and 463 ps at ss for inputs of 10, 1, 0.15 and 0.01 ps from its threshold, read at its outputs.
   * - R10
     - serious
     - D and the windows built from gate chains sized at ss give about 250 ps at ff where 600 ps is needed.
     - D is per bin: only the bin 2 pair waits for a comparator whose inputs come 400 ps after its tap, so only it carries a 400 ps step of the coarse cell. Every D and the one remaining window are gate chains, as the comparator is a latch whose decision follows gate delays too, and the mux gates take the comparator outputs without a decode (residue_mux_direct.md).
     - flash_timing (hand runs, schematic): 0.15 ps from each threshold, the later comparator output that opens a pair's gates leads its delayed tap by 34.7, 101.9, 32.0 and 34.5 ps at tt, 67.1, 157.2, 64.1 and 66.6 ps at ss and 22.1, 64.9, 19.4 and 22.6 ps at ff (bins 3, 2, 1, 0). The bin 3 and bin 0 cases had given no figure because the bench searched its thresholds at another time step than its margin runs; that is mended.
   * - R11
     - serious
     - conv's power from a run with RTL logic leaves out the logic's 0.1 mW.
     - conv runs the synthesised jontra_ctrl on the kit's cells with the record's own clock and code activity and adds its dvdd power.
     - conv prints power_analog_mw and power_logic_mw apart, and now each block's power from its own zero-volt supply source. CI run of commit c7afe43 at tt: 1.29 mW, 1.14 analog with ibias and 0.15 logic.
   * - R12
     - minor
     - Nothing checked that a 10 ps time step resolves 1 ps.
     - One segment at 10 ps and at 2 ps, compared.
     - The first 32 ns of conv's segment 0 at tt, against a 2 ps step at reltol 1e-4 and trtol 1: the input time within 0.15 ps at 10 ps and reltol 2e-4 (the last cut's setting), 0.26 ps with ngspice's trtol kept at 7 on that step, and 0.08 ps at 7 ps with trtol 7, now the project's setting, for a third fewer iterations (time_step.md).
   * - S1
     - serious
     - (second review, case 1) The TDC reset cleared therm and sar before the routed flip-flops, behind their clock tree, were clocked; the capture clock pulse was 0.15 ns.
     - The TDC reset is now a 0.3 ns pulse at each clock edge, and therm, sar and the capture clock are held in the sequencer until about 0.9 ns after that edge. The flow's constraints on their arrival and pulse width wait for the flow.
     - Sequencer bench at tt: TDC reset 0.34 to 0.64 ns after the edge, capture clock and the latched therm and sar held until about 1.0 ns after it. The flow's constraints: not built.
   * - S2
     - serious
     - (second review, case 2) After a forced reset either a false valid code or an endless forced reset.
     - The hold latch is set only by the reset pulse of a clock edge that the gate lets through, the clock gate blocks the edge that ends the forced reset, and jontra_ctrl masks the no-done check in the tracking period after it. A done left over from a conversion that the next edge cut short cannot set the capture clock, because the capture clock is set only while the clock is low.
     - Logic bench (Icarus): forced resets recover with one tracking period, 0 failures. missed_done at tt (transistors, done held low for one conversion): one rst_force pulse in the next period, no valid code until the forced reset ends, the sampler tracks 4.73 ns, and the fourth code after the lost one is valid and equal to the code before (forced_reset_tracking.md); project rows hold these at tt.
   * - S3
     - serious
     - (second review, case 3) The coarse mismatch row omitted the five delays D, which are part of every coarse step.
     - coarsesteps measures each step from p and n to e and l, as the jump of the residue at the flash threshold, with every device of coarse and residue_sel drawing its own mismatch.
     - coarsesteps at tt, nominal: 401.3, 409.4 and 401.0 ps from p and n to e and l, residue within 4 ps of zero at each threshold. The mismatch run and the model are pending.

Review of the first transistor cut
----------------------------------

A reading of the first transistor cut's netlists, benches, configuration and CI logs found
F1 to F10. The table gives each finding, what the second cut does about it and the run that
shows the result now. Figures are from the schematic, nominal, from hand runs of the bench
named with ``signoff sim`` at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix in the design
     - Run and result now
   * - F1
     - serious
     - The trim search bisected each threshold in a window centred on its nominal value and never checked that both outcomes were seen; at ss a threshold sat on its window's edge.
     - benches/trim.py runs the step decks themselves; every threshold is bisected over a window that covers the whole trim range, and the run fails when a result lies within one step of its window's edge. sarsteps and coarsesteps do the same.
     - conv's trim search at tt prints each threshold with its bracket (SAR 207.1 ps in [206.7, 207.5] of a 120 to 320 ps window; coarse -403.8, 3.8 and 411.3 ps in 480 ps windows) and chose trim 11, ctrim 5. Not run at ss and ff.
   * - F2
     - serious
     - The pending list carried a catch-all row that hid the regressions of met rows.
     - signoff/pending holds exact rows only, each with its reason.
     - The pending list of this commit.
   * - F3
     - serious
     - wake started from the powered-up operating point, used trim 7 at every corner and took the settled code from its own end; held lines droop to the ground after a long sleep.
     - The bias block stays on in power-down (3.9 uA with ibias at ff), so no line moves at release. wake starts from the power-down operating point, takes the trim from conv's search, the settled code from a run with pd low throughout, and runs 155 ns after release.
     - bias_trim at tt, ss and ff: no line leaves 1% of its final current after release. The bench now holds every node of the bias block for its first 2 ns, since kicked inner stack nodes moved vcas by 2 mV before release (wake_held_lines.md). wake: see the README.
   * - F4
     - serious
     - Nothing held the capture margin to the next clock edge.
     - conv prints capture_margin_ns and done_latest_ns; project rows hold them at every corner. A done can set the capture clock only while the clock is low. conv also prints arm_margin_ns, the first coarse tap after the rise of the TDC reset that arms the flash, held by the row arm_margin.
     - conv at tt and ff: see the README; at ss conversions are still lost, so those rows are pending there.
   * - F5
     - serious
     - sarsteps measured the all-ones path only.
     - sarsteps bisects seven thresholds, both decision paths of every stage, and prints each path's steps; project rows hold the second path.
     - sarsteps at tt: 207.1, 103.0, 51.3 and 25.4 ps on the first path, 105.1, 52.3 and 25.4 ps on the second.
   * - F6
     - serious
     - The coarse line had other legs on another line than the SAR, and at ff its step was 17.5 SAR LSBs.
     - Every SDT cell carries 5 um of legs at L 1 um; a slower cell connects fewer of them (sdt_leg_drain.md). The coarse and residue cells run on a copy of the SAR line scaled by ctrim, built from the same units.
     - The coarse-to-fine ratio moved 15.7, 16.9 and 14.8 SAR LSBs at the mid code from tt to ss and ff, outside ctrim's first range, and the second range (0.90 to 1.11) still ended 2.5% short at ss. ctrim now spans 0.88 to 1.18 (ctrim_range.md), and conv's search in the CI run of this cut chose ctrim 4 at tt, 1 at ss and 6 at ff (coarse steps 406.5, 412.4 and 437.2 ps for SAR LSBs of 25.91, 25.51 and 27.33 ps). The three coarse steps still differ by up to 9% at ss, where the narrow p+800 tap is slow; open.
   * - F7
     - serious
     - done came 4.05 to 4.99 ns after the edge; each decision slowed the side that arrived first, so every window also covered the residue.
     - Stage 2 starts without its legs and decision 1 adds them on the later side before its window ends; stages 3 and 4 run every way at once, so only one window remains. The comparator is a pseudo-NMOS latch clocked by the edges themselves, returned to undecided when its inputs fall and armed by the TDC reset (tcomp_candidate.md, tcomp_stale_fire.md).
     - sar_timing: decisions in 81, 140 and 189 ps at tt and 147, 233 and 305 ps at ss for 10, 1 and 0.15 ps (the NAND2 latch took 134, 223 and 330 ps at tt); leg margin 160, 102 and 52 ps at tt, 241, 156 and 84 ps at ss. Wider SAR legs shortened the core by up to 200 ps at tt but lost the binary weights at ff (sar_cell_current.md). conv: see the README. The comparator and done rows are pending.
   * - F8
     - fatal
     - conv never finished within its time limit in CI.
     - One record of 64 conversions from the operating point (four restarted segments of sixteen until T9), the bias nodes held for the first 2 ns, and the time step from the convergence check (time_step.md).
     - A segment of the second cut took about 20 CPU-minutes at tt at reltol 1e-4; at reltol 2e-4 about 13. conv and wake at one corner share one trim search, and the step decks stop each run after the decision they judge. The CI run of the second cut still timed out at 120 minutes; the converter decks now keep trtol at 7, and sarsteps places its probes by the comparators' decision time, 25 runs a mismatch sample in place of 38 to 40 (bench_cpu.md, step_bench_search.md). CI still needs more than twice its 30 minutes; the record alone takes about 45 CPU-minutes a corner (pending: ci-time).
   * - F9
     - serious
     - One segment drew 1.19 mW before the logic.
     - Fewer, leaner cells: one cell a tap, one window, no residue cells but the 400 ps pair, no bin decode.
     - conv at tt: see the README; the row is pending. A run with each block on its own supply (power_breakdown.md) puts the vtc at 0.23 mW, the sequencer at 0.22 mW and the three TDC blocks at 0.68 mW, against 0.07, 0.03 and 0.50 mW in the plan.
   * - F10
     - fatal
     - The coarse taps were twice their length at the first conversion and shrank over the record.
     - The delay-leg lines are fed from stacks of their own units that stay on in power-down, and the bench holds the bias block's slow nodes for the first 2 ns, because uic starts the transistor charges at zero and pulled the lines 50 mV low (conv_line_start.md).
     - conv at tt prints the tap delays of the first and last conversion of the record: see the README.

Review of the third cut and of the plan's third revision
--------------------------------------------------------

A reading of the third cut's netlists, benches and CI logs found T1 to T7 (T8 to T10 came later), and a review of
the plan's third revision (its Matching and Budgets sections) found V1 to V5. T3 to T6, the
front end's timing, power, ss and CI's time, belong to the converter's next step and are not
listed here yet. Figures are from the schematic, tt, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix in the design
     - Run and result now
   * - T1
     - fatal
     - With 20 samples the SAR steps measured 12.5, 7.4, 5.5 and 5.0 ps, the coarse steps 42.6, 28.5 and 23.6 ps and the comparator 1.21 ps, against 3 ps; the cells were sized for speed.
     - Sizes from the Matching section on paper, checked by a contribution bench (make contrib). The paper sizes do not work as cells: the legs' channels give the middle node more charge than they conduct in a fall, which the plan's tables leave out (tdc_sizing.md). The bias chain, the largest share, is rebuilt; the cells and the comparator stay.
     - make contrib on the third cut: 13.1 ps for the 200 ps step against 12.5 ps measured, 9.8 ps of it from the bias chain (step_contributions.md). Three recorded attempts at matched cells (tdc_sizing.md); the best coarse line gave 12.0, 10.0 and 13.1 ps at 0.91 mW. The CI run of commit 6ab8a1b (sarsteps, coarsesteps and tcomp_timing, 20 samples at tt, schematic): SAR steps 8.76, 8.32, 4.28, 5.62 ps and 7.77, 8.14, 5.52 ps on the second path (contrib 8.86 ps for the 200 ps step), coarse steps 45.5, 28.5, 26.4 ps (contrib 37.9 ps for step 1), comparator 1.21 ps; a wider comparator gave 0.663 ps but is not taken yet (tcomp_offset_sizing.md). Open.
   * - T2
     - serious
     - At ss the coarse steps spread by 10% because p+800 is one cell of 800 ps skew.
     - Every coarse step the skew of one 400 ps cell, p+800 from p+400 through a second cell.
     - Built and not taken (attempt 3 of tdc_sizing.md): its steps agree within 0.15, 0.32 and 0.03% at tt, ss and ff (coarsesteps, line held at 6 uA a unit), but at three times the coarse line's power, so it is not in this cut. Open.
   * - T7
     - minor
     - The design review carried stale figures, and signoff/pending held rows ending in /schematic that name no item of the report.
     - Each entry names its latest run; the /schematic rows are gone.
     - This file and signoff/pending of this cut.
   * - T8
     - fatal
     - At tt, synthesised logic gave wrong codes: clk flip-flops read capclk registers through gates within 0.63 ns.
     - clk flip-flops read the sequencer's held levels.
     - pins, tt: 0 of 6 codes wrong (3 before); flow slack +0.094 ns (ctrl_capture_transfer.md).
   * - T9
     - serious
     - The ramp line dipped 15 mV at the safe state's end and recovered over hundreds of ns; gain fell within a record.
     - Balance NMOS on clamp_b; 2 pF lines.
     - conv record: vbn_ramp -0.22 mV at ff, was 6.88 (vtc_line_release_dip.md).
   * - T10
     - serious
     - At ff, 1.08 V 100 C and 1.32 V -20 C, capclk stays high, so valid stays high on a stale code; the docs said lost.
     - Docs corrected; circuit open.
     - pins by hand at both: one code, valid high (capclk_stuck_crossings.md).
   * - V1
     - fatal
     - With the Matching table's sizes the cells and comparators need at least 0.70 mW against the TDC's 0.50 mW.
     - The TDC is budgeted from its instance count at 2.68 pJ a conversion.
     - The instance count closes on paper only without the legs' shared charge; with it, the measured coarse cells alone take 3.9 pJ (tdc_sizing.md). conv now prints each block's power from its own supply source: at tt coarse 0.118, residue_sel 0.150 and sar_core 0.397 mW, 0.665 mW for the TDC (conv, signoff sim, this cut).
   * - V2
     - fatal
     - Four cells of about 240 ps of fixed gate delay lie on the SAR path, so the core takes about 2.1 ns at ss against 1.6 ns.
     - The SDT cell's fixed gate delay is budgeted at 75 ps at tt and 120 ps at ss.
     - sdt_cell_timing (signoff sim) on the stage-1 cell of this cut, on the converter's lines: skew 198.6 ps at tt and 211.4 ps at ss, fixed delay 25.8 and 109.1 ps as the intercept of delay against 1/legs, but 223 and 319 ps from the slow side's trip to its output. On a line at 6 uA a 1 x 4 um unit the same cell gave 86.2 and 162.8 ps, and the matched cell of attempt 2 (tdc_sizing.md) spends 350 to 390 ps after its trip. sar_timing was not run on this cut. Open.
   * - V3
     - serious
     - Coarse step 2 held three 400 ps cells.
     - Bin 2's pair from the n+400 and p+400 taps, no residue cell.
     - Built with T2 and not taken.
   * - V4
     - serious
     - The chain that makes the delay-leg line ran in weak inversion and gave about 5% of common error.
     - Line diodes and mirrors as stacks of the leg unit in strong inversion, ibias itself the SAR line's current.
     - make contrib put 9.8 of the 200 ps step's 13.1 ps in the old chain. The new chain on the third cut's 1/1 um unit: make contrib puts its share at 0.54 ps of the 200 ps step (0.26%) and 2.4 ps of coarse step 1 (0.61%), against 9.8 and 17.6 ps before; the 200 ps step's sigma fell from 12.5 to 8.76 ps (sarsteps, 20 samples). pd_current: see the README.
   * - V5
     - serious
     - At 10 s a simulated ns CI needs at least 324 CPU-minutes.
     - conv at about 4 s a simulated ns; the step benches at 1.2, 0.8 and 0.2 CPU-minutes a sample.
     - tcomp_timing now 0.14 CPU-minutes a sample, coarsesteps about 0.9, sarsteps 2 to 3 (step_bench_cpu.md). The whole CI run of commit 6ab8a1b took 48 minutes on 8 cores and 318 CPU-minutes, against 82 minutes for the fifth cut, and that of commit c7afe43 69 minutes, with conv at 53 and wake at 49 minutes of wall time at tt and ff (bench_cpu.md). Open.
