Setup and hold
==============

The read addresses pass through latches in barreg_logic that are transparent while clk is low and close at the rising edge. waddr, wdata, we and pinv are captured at the rising edge by flip-flops in the same block, and mode passes through a latch in barreg_timing that is open while clk is low. The setup and hold time of every data and address input was found by simulation of a reduced macro that holds the routed logic, at the ss and fs corners in both modes and at ff for the hold times. Of the window in which mode may change, only a change before the rising edge was run, at ss. The corners are those of the locked limits (ss and fs at 1.62 V, -40 C and high res and cap, ff at 1.98 V, 85 C and low res and cap). These runs are not part of CI.

Testbench
---------

The reduced macro (benches/setup_hold/reduced.spice, written by scripts/setup_hold.py) holds the routed logic, barreg_timing, the three decoders and two whole columns, column 0 and the parity column 15. The logic is build/barreg_logic.spice, written from the final netlist of the logic's flow, with its port buffers and clock tree and without delay cells. Its clock root is driven by clk_l. Each column has its slice, half-column, two global bitlines, two output latches and write driver, and signoff replaces each of these with its extracted netlist, as in every bench that holds them. The 14 columns left out load the shared nets (read and write wordlines, pre, slow_n, gpre, lat and lat_n) with their wire capacitance on the floorplan of barreg/floorplan.py and with their gates, which are read from the block schematics. Each gate size on a net is one device whose m is the number of those gates in the columns left out. The registered bits of those columns carry their wire only, and the parity checkers see their latch outputs as zeros. Every input is driven through a sky130_fd_sc_hd__buf_2 (clk through a clkbuf_4) from a PWL source with 100 ps edges, and rdata_a0, rdata_b0, perr_a and perr_b are each loaded with an inv_2 input and 10 fF, as in the whole-macro benches. The time step is set as in the access benches (trtol=2), with a maximum step of 200 ps, and every run starts from the preloads.

In passing cycles of the fast-mode runs, the reduced macro gives the read path timing below, from the 50% crossing of clk at the pin.

.. list-table:: Read path of the reduced macro in fast mode (ns)
   :header-rows: 1

   * - Corner
     - clk to ren_a
     - ren_a to wordline
     - clk to rdata_a0 rising
     - clk to rdata_a0 falling
   * - ss
     - 0.50
     - 0.19
     - 1.27
     - 1.86
   * - fs
     - 0.42
     - 0.15
     - 1.03
     - 1.56

The fast mode runs at 100 MHz and the slow mode at 50 MHz (a 10 ns high phase at the source). A run has two warm-up cycles and then steps of two cycles, and in each step every input under test changes at that step's offset from the clock edge. The inputs repeat every four cycles:

.. list-table::
   :header-rows: 1

   * - Cycle
     - raddr_a
     - raddr_b
     - waddr
     - we
     - wdata0
     - pinv
   * - 4n
     - 5
     - 10
     - 3
     - 1
     - 0
     - 0
   * - 4n+1
     - 10
     - 5
     - 12
     - 0
     - 0
     - 0
   * - 4n+2
     - 5
     - 10
     - 3
     - 1
     - 1
     - 1
   * - 4n+3
     - 10
     - 5
     - 12
     - 0
     - 1
     - 1

Word 5 holds 1 in column 0 and 0 in column 15, word 10 the reverse, and every other word except word 3 starts with 1 in both, so a wrong or additional row discharges a bitline that should stay high. Every bit of both read addresses and of waddr, and we, change in every cycle, in both directions within a step. wdata0 and pinv change once a step, in alternate directions, and every change is written to word 3, which therefore changes at every write. wdata1 to wdata14 are held low. Their flip-flops, drivers and loads are those of wdata0.

In a setup run each input takes the value for an edge at the step's offset before that edge. In a hold run it takes the value for the next edge at the step's offset after the edge. The other edge of each value is at least 7 ns away. The mode runs alternate fast cycles of 10 ns and slow cycles of 20 ns, so that every change of mode is a change of range, and the other inputs change 1.5 ns after each rising edge. mode changes at the step's offset before the rising edge of the cycle that it selects, or after the falling edge of the cycle before.

Judging
-------

Bits are sampled 50 ps before the next rising edge of clk at the pin. A level counts as 1 above 80% of vdd and as 0 below 20%, and a level between the two fails.

.. list-table::
   :header-rows: 1

   * - Input
     - A step passes when, in each cycle in which the input changes
   * - raddr_a, raddr_b
     - rdata_a0 (rdata_b0), the column 15 latch output and perr_a (perr_b) equal bits 0 and 15 of the addressed word, as its cells held them at the rising edge, and their parity. The two read words must still differ in both columns.
   * - waddr, we, wdata, pinv
     - waddr_q, we_q, wbit_q0 and the pinv register hold the cycle's values, and the parity bit wbit_q15 equals wbit_q0 xor pinv. The cells of columns 0 and 15 after the write pulse differ from those at the rising edge in exactly the word that the registers name, which holds the registered bits.
   * - mode
     - The cycle runs in its mode: 0.3 ns before the falling edge ren_a is high and slow_n low in slow mode, and the reverse in fast mode. ren_a and ren_b rise once in the cycle and have fallen 1 ns after the falling edge, and every read, register and write check of the cycle passes. A change after a falling edge is judged in the cycle before it and in the cycle after it. The cycle after it is left out where the following change comes less than 1 ns after that cycle's rising edge, or before it, since that change is judged in its own step.

The smallest passing offset is the last one before the first failure, going from the easiest offset to the hardest. Offsets are measured at the pins, from the 50% crossing of the input to that of clk. For one source offset a rising and a falling input reach the pin up to 70 ps apart (the skew of the driver), and the tables give the larger of the two pin offsets at a step, so the passing and failing offsets belong to the same edge.

The search starts with a coarse run at offsets from 0.6 to -0.3 ns in steps of 150 ps (for mode after the falling edge 0.6, 0.3, 0, -0.3, -1, -2, -3 and -4.5 ns). A second run splits the interval between the last passing and the first failing offset into steps of 25 ps or, where nothing failed, extends the range by five steps of 150 ps. A third run follows where an interval is still wider than 25 ps, and for a read address also where its step from a clean wordline to a runt is wider than 25 ps. A runt is a peak of the other read word's wordline above 10% of vdd during the read, and a wordline below that is clean. Every figure below has a resolution of 25 ps at the source.

The measured figures are judged against the window that the flow's constraints declare and that the datasheet gives. Every SoC input (raddr_a, raddr_b, waddr, wdata, we and pinv) must be stable from 5.0 ns before the rising edge of clk at the pin to 0.75 ns after it, so no measured setup may exceed 5.0 ns at any corner run. The tables under Results were made while the declared hold was 0.75 ns, and the hold runs under Final logic netlist against today's 0.9 ns.

Results
-------

The setup and hold times are below. A negative setup time means that the input may change after the rising edge, and a negative hold time that it may change before it.

.. list-table:: Setup and hold at the pins (ns)
   :header-rows: 1

   * - Input
     - Figure
     - Mode
     - ss
     - fs
     - ff
   * - raddr_a
     - setup
     - fast
     - 0.010
     - -0.126
     - not run
   * - raddr_a
     - setup
     - slow
     - -0.069
     - -0.149
     - not run
   * - raddr_a
     - hold
     - fast
     - 0.187
     - 0.225
     - 0.126
   * - raddr_a
     - hold
     - slow
     - 0.187
     - 0.224
     - 0.126
   * - raddr_b
     - setup
     - fast
     - 0.031
     - -0.126
     - not run
   * - raddr_b
     - setup
     - slow
     - -0.069
     - -0.149
     - not run
   * - raddr_b
     - hold
     - fast
     - 0.209
     - 0.225
     - 0.126
   * - raddr_b
     - hold
     - slow
     - 0.209
     - 0.225
     - 0.126
   * - waddr
     - setup
     - fast
     - -0.065
     - -0.148
     - not run
   * - waddr
     - setup
     - slow
     - -0.065
     - -0.170
     - not run
   * - waddr
     - hold
     - fast
     - 0.384
     - 0.299
     - 0.200
   * - waddr
     - hold
     - slow
     - 0.384
     - 0.299
     - 0.200
   * - wdata
     - setup
     - fast
     - -0.137
     - -0.197
     - not run
   * - wdata
     - setup
     - slow
     - -0.136
     - -0.199
     - not run
   * - wdata
     - hold
     - fast
     - 0.310
     - 0.275
     - 0.175
   * - wdata
     - hold
     - slow
     - 0.310
     - 0.274
     - 0.175
   * - we
     - setup
     - fast
     - -0.065
     - -0.148
     - not run
   * - we
     - setup
     - slow
     - -0.065
     - -0.170
     - not run
   * - we
     - hold
     - fast
     - 0.384
     - 0.299
     - 0.200
   * - we
     - hold
     - slow
     - 0.384
     - 0.299
     - 0.200
   * - pinv
     - setup
     - fast
     - -0.137
     - -0.197
     - not run
   * - pinv
     - setup
     - slow
     - -0.136
     - -0.199
     - not run
   * - pinv
     - hold
     - fast
     - 0.310
     - 0.275
     - 0.175
   * - pinv
     - hold
     - slow
     - 0.310
     - 0.274
     - 0.175

.. list-table:: Mode change window at the pins (ns)
   :header-rows: 1

   * - Input
     - Figure
     - Mode
     - ss
     - fs
     - ff
   * - mode, slow to fast
     - before the rising edge
     - fast and slow
     - 0.010
     - not run
     - not run
   * - mode, fast to slow
     - before the rising edge
     - fast and slow
     - -0.000
     - not run
     - not run
   * - mode, slow to fast
     - after the falling edge
     - fast and slow
     - not run
     - not run
     - not run
   * - mode, fast to slow
     - after the falling edge
     - fast and slow
     - not run
     - not run
     - not run

Every figure lies well inside the declared window. The worst setup time is 0.031 ns (raddr_b at ss in fast mode) against 5.0 ns, and the worst hold time 0.384 ns (waddr and we at ss) against 0.75 ns. The hold times are longest at ss, not at ff. The mapped logic gave at most 0.027 ns of setup and 0.238 ns of hold at the same corners. Every failure beyond a passing offset was a wrong value captured: the other read word or a mix of both rows on the port, a write address with some bits of the other address (which the write then followed), or the other data, enable or pinv value. The cells always matched the write that the registers named, and no cycle of any run showed a second eval pulse or an eval that ran past the falling edge.

A change of mode before the rising edge passed down to 0.010 ns ahead of it (slow to fast) and 0.000 ns (fast to slow) at ss, and failed at the next step, where the cycle ran in the other mode. Both lie inside the 1.0 ns before the rising edge that the datasheet gives.

waddr, we, wdata and pinv are captured by the same flip-flop cell behind the same driver. waddr and we are tested in both directions at every step, wdata and pinv in one direction a step, alternating, and their boundary can therefore lie up to one direction's skew on the easy side. This is why their passing setup can be more negative than the failing one. The waddr and we figures apply to all four inputs.

A read address that changes at the smallest passing setup time still reads right, but the other read word's wordline then rises to the full vdd alongside the addressed one. At ss in fast mode, with the address 0.034 ns ahead of clk, it is above half of vdd from 0.69 to 1.11 ns after clk. The setup time at which that wordline stays below 10% of vdd is longer, and still far inside the declared 5.0 ns:

.. list-table:: Read address setup for a clean wordline (ns), and the runt at the smallest passing setup
   :header-rows: 1

   * - Input
     - Mode
     - ss
     - fs
   * - raddr_a
     - fast
     - 0.283, runt 101% of vdd
     - 0.128, runt 102% of vdd
   * - raddr_a
     - slow
     - 0.331, runt 102% of vdd
     - 0.159, runt 103% of vdd
   * - raddr_b
     - fast
     - 0.282, runt 101% of vdd
     - 0.128, runt 102% of vdd
   * - raddr_b
     - slow
     - 0.331, runt 102% of vdd
     - 0.156, runt 103% of vdd

Final logic netlist
-------------------

The tables above were made on the routed logic with buf_2 port buffers and a clkbuf_16 clock tree. To cut its power the logic was then routed again without port buffers and with a clkbuf_4 clock tree (74 cells and a clock tree of eight), and the declared hold rose to 0.9 ns so that the flow still adds no delay cell. The inputs now reach the registers and latches sooner and the tree is slower, so the hold runs were repeated on that netlist at ss and ff in both modes (8 runs, 36.9 CPU-minutes). Fast and slow mode agree to within 2 ps except for wdata and pinv at ff, where the slow-mode figure is given in parentheses.

.. list-table:: Hold at the pins on the final logic netlist (ns), limit 0.9 ns
   :header-rows: 1

   * - Input
     - ss
     - ff
   * - raddr_a, raddr_b
     - 0.366
     - 0.204
   * - waddr, we
     - 0.515
     - 0.278
   * - wdata, pinv
     - 0.515
     - 0.278 (0.228)

The setup runs, fs and the mode window were not repeated on the final netlist. Without its input buffers an input arrives earlier, so its setup can only shrink, by about the buffer's 0.15 ns at the slow corner of the flow.

Running
-------

The runs are made by

.. code-block:: text

   python3 scripts/setup_hold.py run
   make setup-hold

The second form first builds the logic and the slice. For each corner, mode and kind the script writes a stimulus, a deck and a one-bench configuration that includes signoff/barreg.toml to build/setup_hold/CORNER/CASE/, runs ``signoff sim`` on it (at most three runs at a time), judges the waveforms and writes the next run that the boundaries call for. It prints the table and writes build/setup_hold/results.csv. ``--corner`` and ``--kind`` select part of the plan, ``list`` prints it, ``table`` judges the runs already made without simulating, and ``--rst`` also prints the tables above. ``--resume`` keeps a run made before with the same stimulus. ``python3 scripts/setup_hold.py write`` rewrites benches/setup_hold/reduced.spice and benches/setup_hold/analysis.spice, which tests/test_setup_hold.py checks for staleness. A run that fails, a missing waveform column or an edge that cannot be found fails the whole call.

The setup and hold tables come from 24 runs: a coarse and a second run for each of the six hold cases (ss, fs and ff in both modes), and three runs for each of the four setup cases (ss and fs in both modes). They took 144.9 CPU-minutes, 4.6 to 7.4 minutes a run, and a run holds about 2.3 GB. The mode change before the rising edge at ss took two more runs and 12.3 CPU-minutes.

Not run
-------

- The mode change after the falling edge at every corner, and before the rising edge at fs and ff.
- Setup times at ff, and every figure at tt and sf.
- The slow mode at 1 MHz. A longer high phase does not move either clock edge, and the strong keeper's effect on a long read is covered by access_slow and the keeper rows.
- access_fast with the routed logic, for comparison with the reduced macro's read path.
- Mismatch samples and the crossings of the corners.
- Address changes of single bits, and the 14 columns and data bits 1 to 14 that the reduced macro leaves out or holds still.
