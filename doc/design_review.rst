Design review
=============

The plan of the macro was reviewed before and during the first cut by reading and arithmetic, and the first cut was then reviewed again with block-level simulations at single corners. The table keeps every finding that held, with its fix and the test or run that covers it. Findings R1 to R8 came from the first review of the architecture, R9 to R11 from a second reading of the plan and the specification, R12 to R22 from the review of the first cut, R23 to R30 from the review of the signed-off macro, and R31 to R35 from the review of the plan for the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The row gates were planned as NOR3 gates of two active-low predecode lines and an active-low enable, while barreg_timing drives eval and the write pulse active high. Reads would have evaluated during precharge and the write wordline would have stayed high outside its pulse. The registered we reached no block, so a cycle with we low still wrote.
     - Each row select is a NOR2 of the predecode lines that settles before the enable, gated by a NAND2 with the active-high enable and driven by an inverter. barreg_timing takes we_q and makes wen from the write pulse and we_q.
     - pattern_fast (cycles 16 and 17) and pattern_slow (cycles 8 and 9) hold we low with the address and data of a written word, which both ports then read back unchanged (function_fast_tt, function_slow_tt).
   * - R2
     - high
     - pinv was not among the registered inputs. Launched with word 5 and changed just after the edge, it would have inverted the parity of word 6, and four or more flag errors would follow.
     - pinv is captured at the rising edge with waddr, wdata and we.
     - pattern_fast changes every input 0.5 ns after the edge, the hold time, and counts flag_errors (parity_flag). The logic bench writes words 5 and 10 with pinv in its directed pattern and pinv at random in its seeded pattern, and counts flag_errors (parity_flag_model).
   * - R3
     - high
     - The preloads named paths such as ``xdut.xcol3.xslice.xcell5.q``. Once the slice is extracted flat that node is ``xcell5_q``, and the sign-off tool renames a path only where the slice sits at deck level, so the preload would be lost with a warning that voids the run.
     - spice/barreg_body.spice holds every block as deck-level instance lines, the benches include it at deck level, and spice/barreg.spice wraps it as the product subcircuit.
     - The pattern and access decks preload ``xslice<b>.xcell<w>.q`` at deck level and read words 0 to 7 back, and they now run on the extracted slice, whose preloads signoff renames to ``xslice<b>.xcell<w>_q`` (function_fast, function_slow).
   * - R4
     - high
     - Both planted circuit faults of the plan passed their rows. A pull-up as wide as the pass gate still writes at ss, and an unkept local bitline droops only tens of millivolts at ff and 85 C.
     - Both faults were replaced (R12, R13). Each planted fault is shown to fail its row by a run before it is committed.
     - The faults check of signoff run: strong_keeper_size fails keeper_contention_hot, write_complement fails write_flip, keeper_gate_net fails lvs of the slice.
   * - R5
     - medium
     - Clock to wordline was under-budgeted. Eval drives about 0.3 pF through an input buffer, the pulse gate, the mode select and three or four driver stages, and the eval width bound ignored the insertion delay.
     - Access is budgeted at 2.30 ns at ss. The mode select is merged into the pulse gate, the row-gate enables have their own driver branch, and insertion delay plus eval width is bounded at 4.0 ns at ss.
     - access_fast prints the stage times ``stage_row_gate_ns`` (clk pin to the row-gate enable), ``stage_wordline_ns`` (enable to the read wordline) and ``eval_end_margin_ns`` (end of eval before the falling clk edge) at every corner.
   * - R6
     - medium
     - perr is the parity of latches that are transparent during eval, so it toggles during good reads. Counting any rise of the flag would score every good read as an error.
     - Flags are judged just before the next rising edge, as data is, and perr_ns gives the flag time.
     - pattern_fast prints perr_ns and flag_errors. tests/test_measure.py holds a flag that glitches and clears before the sample (counts 0) and an inverted-parity flag low at the sample (counts 1).
   * - R7
     - medium
     - The CPU time of the whole-macro runs was underestimated: the bench's own devices were not counted, ngspice took the print step as its largest step, and pattern_fast used most of the default run limit.
     - Outputs load one inv_2 input and 10 fF, pattern_fast has 21 cycles, every long deck sets its maximum step, the pattern benches allow 60 minutes, and access moved to short decks.
     - CI prints each whole-macro run's Newton iterations and minutes (scripts/runs.py) and its own wall and CPU time.
   * - R8
     - low
     - The power of the logic was undercounted (21 flip-flop clock pins, toggling write data and glitching checkers).
     - The estimate was raised to 10.3 pJ a cycle, 1.03 mW at 100 MHz, against a 1.5 mW limit.
     - pattern_fast prints power_mw at tt (power).
   * - R9
     - high
     - An access deck could pass with wrong data. If a slow bitline leaves a pin low after its latch opened onto the precharged global bitline, the last crossing in the cycle is the early fall, so a wrong bit would count as a fast access.
     - Every access and pattern deck samples each data pin against its expected value just before the next rising edge. Any wrong or missing read makes access_ns not a number, which fails the access rows.
     - tests/test_measure.py (a wrong data bit gives errors 1 and access_ns nan); access_fast and access_slow print errors beside access_ns.
   * - R10
     - medium
     - Slow mode had no maximum frequency. At 80 MHz with mode high, the output latches close on the precharged state before a slow-mode read arrives.
     - The datasheet limits slow mode to clocks of 1 to 50 MHz (a high phase of at least 9 ns). Fast mode serves clocks above that, up to 100 MHz.
     - pattern_slow at 1 MHz in CI, and at 50 MHz at ss and ff outside CI (the crossings table).
   * - R11
     - medium
     - A mode change just after the falling clock edge could reopen the output latches. The merge gate sees the clock through buffers, so with mode rising 0.05 ns after the edge it would select a clock that is still high and pulse eval, and a read 1 could turn into a 0 before the next edge.
     - barreg_timing passes mode through a latch that is open only while its own buffered clock is low, so a change reaches the merge gate after eval has ended. Mode may change from 0.05 ns after the falling edge until 1.0 ns before the rising edge.
     - pattern_fast pulses mode high in the low phases of cycles 18 and 19, rising 0.05 ns after the falling edge and falling 1.0 ns before the next rising edge, and the reads of cycles 18 to 20 are judged (function_fast_tt, function_fast).
   * - R12
     - high
     - The strong keeper was inert. Tying slow_n low in a fast-mode read moved access by 11 ps at ss, slow access was 1.38 ns against a 6.0 ns budget, and the planned keeper fault passed every row. A minimum enable switch in series limited the keeper.
     - The keeper and its enable are 0.64/0.15 um, the smallest that holds the dip of a held line under 150 mV with 2 fF of coupling to the other port's falling bitline at sf and 85 C. The read stops at 1.12 um at fs and 85 C (nominal), so the keeper is 0.57 of that width. A keeper enabled in fast mode cost 0.07 ns at ss and is not kept as a fault.
     - keeper_contention (ss and fs) and keeper_contention_hot (fs at 85 C), 50 samples each on the extracted slice, every sample within 4.0 ns. access_slow at every corner. The fault strong_keeper_size fails keeper_contention_hot.
   * - R13
     - high
     - The planned write fault passed write_flip. A write pulse from the first tap of the chain still lasted 0.76 ns at ss against a 0.16 ns flip.
     - The write fault swaps the bitline ports of the write driver, so the complement bitline is driven with the true polarity.
     - The faults check: write_complement fails write_flip (no sample flips).
   * - R14
     - medium
     - droop_slow passed with no keeper at all, and its worst point was an edge transient within 3 ns of the rising edge.
     - The droop deck prints the edge dip and the tail droop apart, reads a 1 on port b beside the held line and toggles the write bitlines during the phase. Leakage alone does not droop the line (design notes).
     - droop_slow at ff on the extracted slice. slice_droop on the extracted slice alone. The no-keeper runs in the design notes.
   * - R15
     - medium
     - CI took 256 CPU-minutes, and the planned faults and model would have added about 90, far beyond 120 minutes on a 2-core machine.
     - Integration settings of each whole-macro deck from a convergence check, a write sample of one 100 MHz cycle at about 10 CPU-s, and faults on short benches (contention, write, lvs of the slice).
     - CI prints its CPU and wall time and the ngspice minutes of every bench (scripts/runs.py). The CI runs of commits 5483657 and 75dc49c took 182.8 and 173.4 CPU-minutes, and those of 19f7f97, 0899340 and 3214438, with the model, the logic bench and flow and the parity fault, 152.5, 129.1 and 141.3.
   * - R16
     - medium
     - In slow mode the write wordline rose 0.11 to 0.15 ns before the output latches closed.
     - The write enable starts at tap w2 of the write pulse chain, three stages after the falling clock.
     - read_before_write_fast and read_before_write_slow (write_margin_ns of access_fast and access_slow, at least 0.1 ns at every corner). pattern_slow's same-address reads (function_slow).
   * - R17
     - low
     - No setup or hold time was given for any input. A read address changed at the clock edge gave a runt on the old row.
     - Setup and hold of every input in both modes are characterised at ss and fs (and hold at ff) on a reduced macro outside CI, and the datasheet gives them. The read-address setup it gives is the one at which the other row's wordline stays below 10% of vdd (0.106 ns at ss), longer than the 0.027 ns at which the read is still right.
     - ``make setup-hold`` (35 runs, doc/setup_hold.rst), recorded in the datasheet.
   * - R18
     - medium
     - The wire loads assumed 5 um columns and 3 um rows.
     - barreg/floorplan.py holds the drawn pitches (now a 6.555 um column, a 30.74 um slice and a 25.555 um half-column), scripts/body.py takes from it the wires that no drawn leaf holds, and the leaves' own wiring comes from their extraction.
     - access_fast and access_slow at every corner with the extracted slice.
   * - R19
     - medium
     - The timing figures were not converged in the time step (access_fast at tt 0.9427 ns with a 50 ps maximum step against 0.9046 ns with 12.5 ps).
     - Each whole-macro deck's integration settings come from a convergence check (design notes).
     - The convergence runs in the design notes. access_fast and access_slow at every corner.
   * - R20
     - high
     - In this kit fs is the slow-NMOS, fast-PMOS corner, and the lock had paired it with 1.98 V and 85 C, so the hardest case for a write and for a keeper was never simulated.
     - The lock pairs fs with 1.62 V, -40 C and high res and cap, and sf with 1.98 V, 85 C and low. The keeper's margin is judged at ss and fs.
     - Every row at the new fs and sf. keeper_contention at fs. The write at fs in the crossings table.
   * - R21
     - medium
     - Once the slice is drawn, a patch on a schematic block reaches only the half-columns, and a layout fault listed without lvs or a build key would be judged against the clean GDS.
     - Faults that change the slice are patches on layout/barreg_slice.tcl with build = "make slice". The layout fault sits in signoff/barreg_slice.toml, which has lvs.
     - The faults check of both configurations.
   * - R22
     - medium
     - A model bench listing only barreg_slice and including the schematic blocks from spice/ would silently simulate the schematic slice.
     - The model bench lists every block that it and its reference use, includes only the netlist and header that signoff writes, and stops on a netlist that defines barreg_slice more than once.
     - model_agreement at every corner. The bench's log names the slice netlist it was given ("slice netlist: extracted by Magic"), and its block decks probe the extracted node names (``xcell7_q``).
   * - R23
     - high
     - The model's agreement row could not see a slip in its own physics. Of 1.07 ns of fast access at tt, 0.79 ns were gate delays simulated on the same blocks as the transistor reference, and only the two bitline stages came from the model's equations. A doubled stack current or a halved local bitline capacitance still passed the 15% row.
     - The model bench prints the error of the modelled local bitline stage (wordline at 50% to the local bitline at the NAND2 threshold) and of the global bitline stage (NAND2 output at 50% to the global bitline at the sense threshold) against the same stages of its reference, and two rows of the project's own hold each within 15% at every corner.
     - model_lbl_stage and model_gbl_stage at every corner. tests/test_model.py builds the model from the inputs of a run at tt and sees a doubled stack current (39.6%), a halved local bitline capacitance (37.5%), a doubled pull-down current (27.5%) and a doubled global bitline capacitance (67.9%) fail the rows.
   * - R24
     - high
     - The transistor benches simulated Yosys's mapped logic, while the routed logic held 29 dlygate4sd3_1 and 92 clkdlybuf4s15_1 that its zero input hold had bought. The datasheet's read-address setup of 0.11 ns came from the mapped netlist and was false for the routed one.
     - The benches include the routed netlist of the stock flow (scripts/logic_spice.py, clock root on clk_l). The port buffers are buf_2 rather than the flow's default clkdlybuf4s15_1, every delay of the constraint file is taken from the macro's clk pin with clk_l's 0.09 to 0.20 ns as source latency, and the inputs are constrained with the declared window (setup 5.0 ns at 100 MHz, hold 0.9 ns), so the flow adds no delay cell. The flow buffers no port and builds its clock tree from clkbuf_4, which saved 0.16 mW. Setup and hold were characterised again on the routed netlist, the hold a second time on the final one.
     - tests/test_logic.py checks that the netlist the benches include has exactly the routed netlist's cells and no delay cell. logic_setup_* and logic_hold_* with the declared window. ``make setup-hold`` on the routed netlist (doc/setup_hold.rst).
   * - R25
     - medium
     - The model bench's measurement code had no known-answer test, so a sign flip in the strong keeper's share or a factor of 2 in the edge charge passed every test.
     - Known-answer tests with synthetic data for every measurement of the bench, with unequal cycles in both orders, a swapped edge, and missing or garbled input.
     - tests/test_model_bench.py.
   * - R26
     - medium
     - No fault showed in CI that the model follows the circuit. The keeper fault failed a transistor row only, and it moved the model's fast access by 1.4%.
     - The model computes the multiple of the strong keeper's current at which its slow-mode local bitline stage reaches the 4.0 ns budget at fs and 85 C (keeper_headroom), and a row of the project's own holds it at 1 or more. A second fault entry applies the keeper fault's patch to that row.
     - model_keeper_headroom, and the faults check of strong_keeper_size on it (0.85 under the fault against 1.62 clean at fs and 85 C in the CI run of commit 27b5983, design notes).
   * - R27
     - medium
     - A port that reads a 1 twice dips at the rising edge, because the output latch opens while the global bitline is still precharged. rdata moved by 10% of vdd 0.445 ns after clk at ff, 1.98 V and -40 C, against the behavioural model's T_OH of 0.50 ns.
     - access_fast reads the 1s of word 15 again in a fifth cycle and prints the earliest 10% move of any output after the edge (output_hold_ns). The datasheet's output hold and T_OH are the worst of the corners and of ff, 1.98 V and -40 C, less 0.1 ns: 0.55 ns. That is far above the hold of a kit flip-flop, so the latch opens at the same stage as before.
     - output_hold, a row of the project's own at 0.55 ns at every corner. access_fast at ff, 1.98 V and -40 C outside CI (0.664 ns).
   * - R28
     - low
     - The local precharge turned on 0.115 to 0.22 ns before the read wordline fell at the end of eval, so every line that read a 1 drew crowbar current through its stack.
     - The precharge driver's middle stage is a NOR2 of eval and a late copy of the row-gate enable, so the precharge turns off at the start of eval as before and turns on only after the wordlines have fallen.
     - access_fast prints precharge_on_lag_ns (wordline down to precharge on) and precharge_off_lead_ns (precharge off to wordline up) at every corner. power at tt.
   * - R29
     - medium
     - The slice script painted the row's n-well to a fixed edge, which broke nwell.2a with 0.18 um pull-ups, and two columns in the same orientation broke diff/tap.9. The half-column's estimated loads were low against the drawn slice.
     - The cell is redrawn on shared diffusion (6.555 x 1.95 um), the well is painted from the devices, alternate columns are mirrored so that each pair shares one n-well, a vss line shields the column boundary, and the same script draws the half-column.
     - drc of the slice and half-column, drc of two and four mirrored slices and half-columns side by side (design notes), halfcol_droop, and droop_slow and slice_droop with the mirrored neighbour's falling line at its extracted coupling.
   * - R30
     - low
     - Shared facts were typed in several places: the droop and write decks retyped the body's wire loads, the bench drivers were written three times, the reduced deck and the model bench retyped gate sizes, and the layout script its device sizes.
     - barreg/floorplan.py holds every pitch, wire estimate and bench driver, and scripts/body.py writes from it the body, the wire file, the column wire parameters, the driver subcircuits and the harness. Gate loads of left-out columns are read from the block schematics (barreg/netlist.py), and both layout scripts read every size from the schematics and share their shape procedures (layout/shapes.tcl). The decoder is still 16 copies of a row; it becomes a stepped row subcircuit when it is drawn.
     - tests/test_body.py (generated files current), tests/test_netlist.py, and a resize in a scratch copy that reached both layouts.
   * - R31
     - high
     - The stock flow would give the logic strip metal4 and metal5 stripes, metal5 power pins and metal2 pins, which the straps and the macro's LEF cannot live with.
     - The strip gets its own flow settings (routing to metal3, metal1 rails, metal4 stripes at the macro's stripe positions, pins on metal3 at the strap positions).
     - Not built yet: it comes with the top cell (signoff/pending, barreg_macro).
   * - R32
     - high
     - spice/barreg.spice, the top cell's schematic for lvs, included every estimated wire as a capacitor, and lvs fails on a schematic with ideal elements.
     - The estimated wires are in benches/barreg_wires.spice, which only the whole-macro decks include, and spice/barreg_body.spice holds instance lines only.
     - tests/test_body.py checks that the body holds instances only, that every wire is a capacitor on a body net, and that the whole-macro decks include the wire file.
   * - R33
     - medium
     - The leakage fix of the design notes drew 156 nA against a 150 nA target, and every rising edge of the read path is driven by a pfet that is off in standby.
     - Every pfet that is off with the clock stopped low is 0.18 um long at 1.25 times its width (the cell pull-ups at 0.42/0.18 um), and the clock path, the row-gate enable drivers, the sense inverter, the output buffer and the latch's storage inverter are resized for the read edge.
     - standby_leakage at tt and 85 C (155 nA in CI, still settling), and access_fast with its stretch row at ss (1.81 ns). The power row, which the drawn leaves and the routed logic took over its limit, is open with three attempts (signoff/pending, design notes).
   * - R33a
     - low
     - The documents gave the leakage bench's 155 nA as the standby current; from the uic start it is still falling at 50 to 60 ns.
     - They give the averaging window and say the figure is still settling.
     - standby_leakage
   * - R34
     - medium
     - Making the flow's input delays the old setup and hold would fail logic_setup_slow or bring the delay cells back through the hold repair.
     - The hold is declared first (0.9 ns from the macro's clk pin, above the clock tree's insertion plus clk_l at the slow corner with no input buffer), the maximum input delay stays at the system's 5.0 ns, and the datasheet gives the same window as the constraint file.
     - logic_setup_* and logic_hold_*, the routed netlist's cell counts (tests/test_logic.py), and the setup and hold characterisation on the routed netlist.
   * - R35
     - medium
     - The routed logic, the whole macro's access runs, its drc, lvs and pex and the drawn leaves would take CI to 193 to 221 CPU-minutes, and a run with the routed logic holds about 4.9 GB.
     - The delay cells stay out, a whole-macro run was measured at 4.86 GB with the routed logic, so CI keeps one run a 5 GB, and the CPU of every part is printed and kept in the README (186.4 CPU-minutes and 51 minutes of wall time for commit 27b5983).
     - CI's CPU and wall time and the ngspice minutes of every bench, printed at the end of .ci/run.
