Design review
=============

The plan of the macro was reviewed twice before and during the first cut, by reading and arithmetic only. The table keeps every finding that held, with its fix and the test or run that covers it. Findings R1 to R8 came from the first review of the architecture, R9 to R11 from a second reading of the plan and the specification.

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
     - pattern_fast changes every input 0.5 ns after the edge, the hold time, and counts flag_errors (parity_flag). The logic bench is not built yet.
   * - R3
     - high
     - The preloads named paths such as ``xdut.xcol3.xslice.xcell5.q``. Once the slice is extracted flat that node is ``xcell5_q``, and the sign-off tool renames a path only where the slice sits at deck level, so the preload would be lost with a warning that voids the run.
     - spice/barreg_body.spice holds every block as deck-level instance lines, the benches include it at deck level, and spice/barreg.spice wraps it as the product subcircuit.
     - The pattern and access decks preload ``xslice<b>.xcell<w>.q`` at deck level and read words 0 to 7 back. The slice is not drawn yet, so the renamed paths have not been exercised.
   * - R4
     - high
     - Both planted circuit faults of the plan passed their rows. A pull-up as wide as the pass gate still writes at ss, and an unkept local bitline droops only tens of millivolts at ff and 85 C.
     - The keeper fault enables the strong keeper in fast mode, and the write fault takes the write pulse from the first tap of its delay chain. Each must be shown to fail its row by a run before it is committed.
     - Not built yet. Both faults are listed as open items.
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
     - Documentation only. The slow benches run at 1 MHz, so the 50 MHz end of the slow range is not simulated.
   * - R11
     - medium
     - A mode change just after the falling clock edge could reopen the output latches. The merge gate sees the clock through buffers, so with mode rising 0.05 ns after the edge it would select a clock that is still high and pulse eval, and a read 1 could turn into a 0 before the next edge.
     - barreg_timing passes mode through a latch that is open only while its own buffered clock is low, so a change reaches the merge gate after eval has ended. Mode may change from 0.05 ns after the falling edge until 1.0 ns before the rising edge.
     - pattern_fast pulses mode high in the low phases of cycles 18 and 19, rising 0.05 ns after the falling edge and falling 1.0 ns before the next rising edge, and the reads of cycles 18 to 20 are judged (function_fast_tt, function_fast).
