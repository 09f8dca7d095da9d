Barreg datasheet
================

Barreg is a register file macro for sky130. It stores 16 words of 16 bits (15 data bits and an even parity bit) and serves one write and two reads in every clock cycle. Reads evaluate while clk is high and their data is held by output latches until the next rising edge. The write takes place while clk is low, so a read and a write of the same address in one cycle return the old word. Each read port raises a flag when the word it reads has odd parity, and a test pin stores a word with its parity bit inverted so that the flags can be checked in the system.

The array is built from nfet_01v8 and pfet_01v8 at transistor level. Every leaf of a column is drawn: the read slice (eight cells, both ports' local bitline heads and both NAND2s), the half-column (eight cells and both heads), the two global bitlines with their sense inverters, the two output latches and the write driver, at a column pitch of 6.555 um with cells of 6.555 x 1.950 um. Alternate columns are mirrored so that each pair shares one n-well. The decoders, barreg_timing and the top cell are not drawn yet. The address latches, write registers and parity logic are sky130_fd_sc_hd cells routed by the PDK's stock flow. rtl/barreg_model.sv is a behavioural model of the whole macro, with its pins and the timing of this datasheet, for simulation in a system.

Every figure below says whether it comes from the extracted leaves in the whole macro, the schematic, the read model or the logic, and names the run that made it. "CI" means the sign-off run of `.ci/run` on commit 27b5983, which exited 0 (signoff/barreg.toml SIGNOFF OPEN on the power row, signoff/barreg_slice.toml and signoff/barreg_column.toml SIGNOFF PASS).

.. list-table:: Drawn leaves (make slice column)
   :header-rows: 1

   * - Cell
     - Width x height
     - Area
   * - Bit cell
     - 6.555 x 1.950 um
     - 12.78 um2
   * - barreg_slice (8 cells, heads, NAND2s)
     - 6.555 x 30.740 um
     - 201.5 um2
   * - barreg_halfcol (8 cells, heads)
     - 6.555 x 25.555 um
     - 167.5 um2
   * - barreg_globalbl
     - 6.555 x 5.405 um
     - 35.4 um2
   * - barreg_outlatch
     - 6.555 x 9.960 um
     - 65.3 um2
   * - barreg_wdriver
     - 6.555 x 5.905 um
     - 38.7 um2
   * - One column (slice, half-column, two global bitlines, two output latches, write driver)
     - 6.555 x 92.93 um
     - 609.2 um2

Sixteen columns take 9,747 um2 before the decoders, barreg_timing, the logic strip and the straps.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - Reads evaluate while it is high, the write fires while it is low. Duty cycle 45 to 55%.
   * - mode
     - input
     - 1
     - Low selects the fast range (above 50 MHz, up to 100 MHz). High selects the slow range (1 to 50 MHz, a high phase of at least 9 ns). It may change only while clk is low, from 0.05 ns after the falling edge until 1.0 ns before the rising edge.
   * - waddr
     - input
     - 4
     - Write address, captured at the rising edge.
   * - wdata
     - input
     - 15
     - Write data, captured at the rising edge.
   * - we
     - input
     - 1
     - Write enable, captured at the rising edge.
   * - pinv
     - input
     - 1
     - Captured at the rising edge with the word, which is then stored with its parity bit inverted.
   * - raddr_a, raddr_b
     - input
     - 4 each
     - Read addresses, latched while clk is high.
   * - rdata_a, rdata_b
     - output
     - 15 each
     - Read data, valid from the access time until the next rising edge.
   * - perr_a, perr_b
     - output
     - 1 each
     - High when the 16 bits read on the port have odd parity. Valid from the flag time until the next rising edge.
   * - vdd, vss
     - supply
     -
     - 1.62 to 1.98 V, -40 to 85 C.

Operation
---------

A cycle starts at the rising edge of clk. The read address latches close, the write registers capture waddr, wdata, we and pinv, and the parity bit of the new word is generated from the registered data and pinv. The selected read wordline of each port turns on one read stack per bit, a stored 1 discharges its local bitline, the NAND2 of the column pulls the global bitline low, and the sense inverter drives the output latch, which is transparent during evaluation. The latches close when evaluation ends, and the parity checkers compare the 16 latched bits of each port.

At the falling edge the write pulse starts, three stages of its delay chain later, once the read wordlines have fallen and the output latches have closed. If the registered we is high, the write wordline of the registered address connects its cells to the write bitline pairs that the write drivers hold from the registered word. The pulse ends well before the next rising edge.

In fast mode a replica-inverter chain sets the length of evaluation. In slow mode evaluation lasts the whole high phase, and a second, stronger keeper on every local bitline holds the bitlines that stay high against leakage and coupling.

Timing
------

Access and flag times run from the 50% rise of clk at the pin to the last 50% crossing of a data pin or flag in the cycle. Each output is loaded with one sky130_fd_sc_hd__inv_2 input and 10 fF, and each input is driven by a sky130_fd_sc_hd__buf_2 (clk by a clkbuf_4) with 100 ps edges.

.. list-table:: Timing summary
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Where
     - Source
   * - Clock period, fast mode
     - 10 ns
     - 20 ns
     -
     - The ranges of the mode pin
   * - Clock period, slow mode
     - 20 ns
     - 1 us
     -
     - The ranges of the mode pin
   * - Clock to data, fast mode
     -
     - 1.81 ns
     - ss
     - access_fast, extracted leaves in the whole macro, CI
   * - Clock to data, slow mode
     -
     - 1.96 ns
     - ss
     - access_slow, extracted leaves in the whole macro, CI
   * - Clock to flag, fast mode
     -
     - 2.87 ns
     - ss
     - pattern_fast, extracted leaves in the whole macro, CI (a few percent uncertain, see below)
   * - Output hold, earliest move of an output by 10% of vdd after the rising edge
     - 0.55 ns
     -
     - ff, 1.98 V, -40 C, less 0.1 ns
     - access_fast, extracted leaves in the whole macro, CI and the crossing below
   * - Setup, every input but mode
     - 5.0 ns
     -
     -
     - The declared window, met by the routed logic and by the transistor decks (Setup and hold)
   * - Hold, every input but mode
     - 0.9 ns
     -
     -
     - The declared window, met by the routed logic and by the transistor decks (Setup and hold)

The behavioural model of the macro takes 1.90 ns and 2.05 ns for clock to data in fast and slow mode, 0.90 ns more for the flags, and drives its outputs unknown from 0.55 ns after the rising edge until the data is valid.

.. list-table:: Timing at each corner (ns), extracted leaves in the whole macro, from the access and pattern benches of CI
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Fast-mode access (access_fast)
     - 1.21
     - 1.81
     - 0.90
     - 1.04
     - 1.53
   * - Slow-mode access (access_slow)
     - 1.31
     - 1.96
     - 0.99
     - 1.10
     - 1.77
   * - Flag time, fast mode (pattern_fast)
     - 1.83
     - 2.87
     - 1.37
     - 1.57
     - 2.27
   * - Output hold, earliest 10% move (access_fast)
     - 0.92
     - 1.40
     - 0.69
     - 0.81
     - 1.13
   * - Clock pin to clk_l, the logic's clock (access_fast)
     - 0.12
     - 0.16
     - 0.09
     - 0.10
     - 0.14
   * - Clock pin to row-gate enable (access_fast)
     - 0.33
     - 0.45
     - 0.27
     - 0.30
     - 0.39
   * - Row-gate enable to read wordline (access_fast)
     - 0.13
     - 0.19
     - 0.10
     - 0.12
     - 0.15
   * - Read wordline down to local precharge on (access_fast)
     - 0.19
     - 0.31
     - 0.14
     - 0.17
     - 0.24
   * - Local precharge off to read wordline up (access_fast)
     - 0.06
     - 0.10
     - 0.05
     - 0.05
     - 0.08
   * - End of eval before the falling clock edge (access_fast)
     - 3.10
     - 2.32
     - 3.50
     - 3.27
     - 2.79
   * - Write wordline after the read closes, fast mode (access_fast)
     - 3.94
     - 3.60
     - 4.14
     - 4.02
     - 3.79
   * - Write wordline after the read closes, slow mode (access_slow)
     - 0.44
     - 0.70
     - 0.31
     - 0.38
     - 0.54

The flag time comes from the fast pattern, whose time step is set for its function figures, so it is a few percent uncertain. Every access figure is converged in the time step to within 1%. The output hold is set by a port that reads a 1 twice: the output latch opens at the rising edge while the global bitline is still precharged, so the pin dips before the new data arrives. access_fast reads the 1s of word 15 twice in its last two cycles for that reason. The earliest move over the five corners is 0.69 ns at ff, and a run at ff, 1.98 V and -40 C outside CI gave 0.664 ns (``signoff sim signoff/barreg.toml access_fast --corner ff --at temp=-40``, on commit 33cfb16, where ff itself gave 0.725 ns). That crossing was not run again on the final circuit, whose ff figure is 0.035 ns lower, so it is taken as about 0.63 ns, and the datasheet gives 0.55 ns. That is far more than the hold of a sky130_fd_sc_hd flip-flop, so the latch opens at the same stage as before.

Setup and hold
--------------

Every input from the system (raddr_a, raddr_b, waddr, wdata, we and pinv) must be stable from 5.0 ns before the rising edge of clk at the pin to 0.9 ns after it. flow/constraint.sdc states the same window: every delay there is taken from the macro's clk pin, with barreg_timing's clk_l driver (0.16 ns at ss and 0.10 ns at ff in access_fast) as the clock's source latency, and the flow routes the logic to it without delay cells. The setup of 5.0 ns is the system's own budget at 100 MHz, and the hold of 0.9 ns covers the clock tree of the routed logic at the slow corner of the flow.

The transistor decks find the macro well inside that window. They move each input's edge toward the rising clock edge in a reduced macro (the routed logic, barreg_timing, the three decoders and columns 0 and 15 from their extractions, and the other columns' loads) until a read or a write goes wrong. doc/setup_hold.rst describes the deck and the judging and holds the full tables, which come from ``make setup-hold`` outside CI.

.. list-table:: Smallest passing setup and hold at the pins (ns), fast and slow mode
   :header-rows: 1

   * - Input
     - Setup ss
     - Setup fs
     - Hold ss
     - Hold ff
   * - raddr_a, raddr_b
     - 0.031
     - -0.126
     - 0.366
     - 0.204
   * - waddr, we
     - -0.065
     - -0.148
     - 0.515
     - 0.278
   * - wdata, pinv
     - -0.136
     - -0.197
     - 0.515
     - 0.278

The hold figures come from the final logic netlist. The setup figures come from the same logic routed with buf_2 port buffers and a clkbuf_16 clock tree, before the buffers were removed to save power, and were not run again; without the buffers an input arrives earlier, so they can only shrink. At the smallest passing read-address setup the other address's wordline rises for a moment, and it stays below 10% of vdd from 0.33 ns of setup at ss.

The mode latch holds mode while clk is high. On the earlier circuit (the mapped logic, before the standby resize) a change from fast to slow mode passed from 0.03 to 0.05 ns after the rising edge of a fast cycle (ss, ff and fs), and a change from slow to fast mode from 4.0 ns after the rising edge of a 50 MHz slow cycle, the closest tried. On the routed logic a change before the rising edge needs 0.010 ns of setup at ss. The window in the pin table (0.05 ns after the falling edge to 1.0 ns before the rising edge) lies inside the measured one.

Input capacitance
-----------------

.. list-table:: Input capacitance at tt, 1.8 V, 25 C (fF), the mapped logic and barreg_timing probed at 1 GHz with the pin held low and high, schematic
   :header-rows: 1

   * - Pin
     - Low
     - High
   * - clk
     - 3.59
     - 2.89
   * - mode
     - 3.86
     - 0.60
   * - raddr_a, raddr_b (each bit)
     - 1.23
     - 1.02
   * - waddr, wdata, we, pinv (each bit)
     - 0.93
     - 0.89

mode reaches the open mode latch only while clk is low, which is when it may change, so 3.86 fF is its load. These figures were measured before the standby resize, whose pfets at the clk and mode inputs are back at their first sizes, and on the mapped logic; the routed logic likewise has no input buffer. They were not measured again. The figures come from ``signoff sim benches/characterise.toml pin_capacitance --corner tt`` (scripts/pin_capacitance.py).

Power and standby
-----------------

.. list-table:: Power at 100 MHz, two reads and one write of the checkerboard a cycle (mW), extracted leaves in the whole macro, pattern_fast of CI
   :header-rows: 1

   * - tt
     - ss
     - ff
     - sf
     - fs
   * - 1.60
     - 1.25
     - 2.06
     - 1.98
     - 1.30

The specification's power limit of 1.5 mW applies at tt, and the macro misses it by 0.10 mW. The row is open in signoff/pending. A copy of the fast pattern with each kind of block on its own supply put 0.46 mW in barreg_timing (the eval, precharge, latch enable and row-gate enable lines across the array), 0.23 mW in the routed logic, 0.22 mW in the output latches and the pins they drive, 0.21 mW in the write drivers, 0.14 mW in the global bitlines, 0.16 mW in the slices, 0.10 mW in the half-columns and 0.09 mW in the decoders. The design notes record the three changes that took it from 1.92 mW and what remains.

With the clock stopped low the leakage bench of CI (extracted leaves and the routed logic) averages 155 nA at tt and 85 C from 50 to 60 ns after its start, while the current is still falling, so the settled standby current is lower. That is within the specification's stretch target of 200 nA. Every pfet that is off in that state is 0.18 um long, the cell pull-ups included.

Read model
----------

barreg/model.py computes fast and slow read access as a sum of stages. The clock-to-enable and enable-to-wordline stages are gate delays taken from a simulation of barreg_timing and both read decoders at the load of the whole array. The local bitline falls to the NAND2 threshold as C_lbl(V) dV/dt = -(I_stack(V, V_wl(t)) - I_keep(V)), along the wordline's waveform, with the capacitance, read-stack and keeper currents of the extracted slice from DC sweeps and a 1 GHz admittance. The global bitline falls the same way against its pull-down's current along the NAND2 output, and the NAND2, sense inverter, latch and output buffer are gate delays at their loads. In slow mode the strong keeper's current joins the weak keeper's. A held line's droop over an evaluate phase of any length follows C(V) dV/dt = -(I_hold(V) + I_edge(t)), where I_hold is the leakage less both keepers and I_edge the charge that a transient block simulation finds the line giving up at the start of eval.

The model bench (barreg/model_bench.py) runs these block simulations at each corner and a one-column transistor reference of the fast read path (barreg_timing, both read decoders, the extracted slice, half-column, global bitlines and latches, and the output load, with the other 15 columns as gate and wire loads). Benches share no results, so the reference is simulated in the same run.

.. list-table:: Read model against its transistor reference (ns), CI
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Fast-mode access, model
     - 1.163
     - 1.707
     - 0.887
     - 1.022
     - 1.427
   * - Fast-mode access, reference (extracted leaves)
     - 1.171
     - 1.745
     - 0.884
     - 1.013
     - 1.472
   * - Error (model_agreement, limit 15%)
     - 0.8%
     - 2.2%
     - 0.3%
     - 0.9%
     - 3.1%
   * - Local bitline stage error (model_lbl_stage, limit 15%)
     - 0.9%
     - 2.7%
     - 0.5%
     - 0.4%
     - 2.8%
   * - Global bitline stage error (model_gbl_stage, limit 15%)
     - 1.5%
     - 8.2%
     - 3.1%
     - 1.5%
     - 14.7%
   * - Slow-mode access, model
     - 1.220
     - 1.748
     - 0.957
     - 1.072
     - 1.503
   * - Slow-mode access, reference (extracted leaves)
     - 1.258
     - 1.861
     - 0.958
     - 1.064
     - 1.679
   * - Held-line droop over 500 ns, model (mV)
     - 5.1
     - 4.8
     - 4.7
     - 5.5
     - 1.5

The stage rows compare the modelled local and global bitline stages with the same stages of the reference, because the other stages of the model are gate delays simulated on the same blocks as the reference and agree with it by construction. The global stage is the weaker of the two: the global bitline's 1 GHz admittance near the sense threshold includes the sense inverter's gain, which the model integrates as capacitance, and at fs its error comes within 0.3% of the row. The model's keeper headroom (model_keeper_headroom), the multiple of the strong keeper's current at which its slow-mode local bitline stage reaches the 4.0 ns budget at fs and 85 C, is 1.62 against a bound of 1.

The reference reads 1 to 4% faster than the whole macro's access_fast (1.171 against 1.209 ns at tt, 1.745 against 1.814 ns at ss), whose 16 columns and both ports discharge at once.

The model also serves what is too long for CI. On commit 19f7f97, before the standby resize and the drawn leaves (the sweep was not run again), over the supply and temperature range at all five process corners (``make model-sweep``, 45 points, the read model with its block simulations) the fast-mode access lies between 0.78 ns (ff, 1.98 V, -40 C) and 1.58 ns (ss, 1.62 V, -40 C), and the slow-mode access between 0.81 ns and 1.66 ns (ss, 1.62 V, 85 C). The droop of a held line peaks within the first nanosecond of eval at 11 to 44 mV and then settles below 1 mV, where the keepers balance leakage, so it is the same for a 500 ns high phase at 1 MHz and for one of 10 us. With a 50% duty cycle the write pulse, which must end within the low phase, sets the highest clock in both modes: 165 MHz at ss and 1.62 V, 173 to 220 MHz at the other corners at 1.62 V, and more at higher supplies. The specification's 100 MHz fast range and 50 MHz slow range lie well inside.

Logic
-----

barreg_logic goes through the PDK's stock OpenROAD flow for sky130hd (``make flow``, flow/) with settings of its own: no port buffers (the flow's default is the delay cell clkdlybuf4s15_1) and a clock tree of clkbuf_4. The constraints take every delay from the macro's clk pin, with clk_l's delay as the clock's source latency: a 100 MHz clock, inputs from the system from 0.9 ns to 5.0 ns after the rising edge, read bits from the latches at the 3.0 ns access limit, flags needed 4.0 ns before the next edge, row selects 1.0 ns and write controls 5.5 ns after the edge, and a 5% derate. It routes on an 80 by 80 um die with 74 cells and a clock tree of eight, and the flow adds no delay cell. Every transistor bench simulates this routed netlist (scripts/logic_spice.py, clock root driven by clk_l), and a test checks that the netlist they include has exactly its cells.

.. list-table:: Logic timing after routing, CI
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
   * - slow (ss, 100 C, 1.60 V)
     - 0.63 ns
     - 0.10 ns
   * - fast (ff, -40 C, 1.95 V)
     - 0.29 ns
     - 0.30 ns

The route has no violation and the read-address latches borrow no time.

The logic's Icarus benches (``make logic_bench``) drive the behavioural model of the whole macro with the transistor pattern in fast and slow mode and with 4,000 random cycles from a fixed seed, and judge every read and flag before the next rising edge. A power-up test drives barreg_logic alone, as RTL and as the mapped netlist with the PDK's cell models, from unknown state and finds no unknown output after the first rising edge.

Corners and mismatch
--------------------

.. list-table:: Corners of the locked limits
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res and cap
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff
     - ff
     - 1.98 V
     - 85 C
     - low
   * - fs
     - fs (slow nfet, fast pfet)
     - 1.62 V
     - -40 C
     - high
   * - sf
     - sf (fast nfet, slow pfet)
     - 1.98 V
     - 85 C
     - low

Mismatch runs use fixed seeds: 50 samples for the write at ss, 1.62 V and -40 C, 50 samples at each corner for the hold static noise margin, and 50 samples at ss, at fs and at fs and 85 C for the slow read against the keepers. The crossings of supply and temperature that the locked corners leave out were run outside CI (doc/crossings.rst).

Results
-------

.. list-table:: Rows of the specification and the project's own rows, CI
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Netlist
   * - Fast pattern, bits read wrong (function_fast, function_fast_tt)
     - 0
     - 0
     - every corner
     - extracted leaves in the whole macro
   * - Slow pattern, bits read wrong (function_slow, function_slow_tt)
     - 0
     - 0
     - every corner
     - extracted leaves in the whole macro
   * - Parity flag errors on transistors (parity_flag)
     - 0
     - 0
     - every corner
     - extracted leaves in the whole macro
   * - Fast-mode access (access_fast)
     - 3.0 ns
     - 1.81 ns
     - ss
     - extracted leaves in the whole macro
   * - Slow-mode access (access_slow)
     - 8.0 ns
     - 1.96 ns
     - ss
     - extracted leaves in the whole macro
   * - Slow-mode droop, 500 ns, mirrored neighbour falling (droop_slow)
     - 150 mV
     - 26.0 mV
     - ff
     - extracted leaves in one column
   * - Slice and half-column droop alone (slice_droop, halfcol_droop)
     - 150 mV
     - 22.5 and 16.5 mV
     - ff
     - extracted leaf alone
   * - Write at 1.62 V and -40 C, 50 samples (write_flip)
     - 50 of 50
     - 50 of 50, slowest flip 0.21 ns
     - ss
     - extracted write driver, schematic cells
   * - Hold static noise margin, mean less 3 sigma (hold_snm)
     - 250 mV
     - 552 mV
     - sf
     - schematic
   * - Power at 100 MHz (power)
     - 1.5 mW
     - 1.60 mW, missed and open
     - tt
     - extracted leaves in the whole macro
   * - Column periphery levels (globalbl_function, outlatch_function, wdriver_function)
     - 0
     - 0
     - every corner
     - extracted leaf alone
   * - Model against its reference (model_agreement)
     - 15%
     - 3.1%
     - fs
     - model and extracted leaves
   * - Modelled bitline stages against the reference (model_lbl_stage, model_gbl_stage, own)
     - 15%
     - 2.8% and 14.7%
     - fs
     - model and extracted leaves
   * - Model's strong keeper headroom (model_keeper_headroom, own)
     - at least 1
     - 1.62
     - fs, 85 C
     - model and extracted slice
   * - Parity flag errors on the model (parity_flag_model)
     - 0
     - 0
     -
     - logic and behavioural array
   * - Logic bench failures and unknown outputs (logic_bench, logic_reset)
     - 0
     - 0
     -
     - logic
   * - Logic route violations and slack (logic_route and four slack rows)
     - 0, at least 0 ns
     - 0, 0.10 ns
     - slow
     - routed logic
   * - Slow read against the keepers, 50 samples (keeper_contention, keeper_contention_hot, own)
     - 4.0 ns
     - 1.09 ns
     - fs, 85 C
     - extracted slice
   * - Write wordline after the read closes (read_before_write_fast, read_before_write_slow, own)
     - at least 0.1 ns
     - 0.31 ns
     - ff, slow mode
     - extracted leaves in the whole macro
   * - Output hold (output_hold, own)
     - at least 0.55 ns
     - 0.69 ns
     - ff
     - extracted leaves in the whole macro
   * - Stretch: fast-mode access at ss (access_fast_slow_corner)
     - 2.0 ns
     - 1.81 ns
     - ss
     - extracted leaves in the whole macro
   * - Stretch: standby leakage at 85 C (standby_leakage)
     - 200 nA
     - 155 nA, 50 to 60 ns after the start, still settling
     - tt
     - extracted leaves in the whole macro

Figures
-------

The plots are written from run outputs by the scripts named under each.

.. figure:: barreg_access.png

   Read access against supply at every process corner and at -40, 25 and 85 C, read model (``make model-sweep``, then scripts/plot_model.py), on commit 19f7f97: the earlier circuit, before the standby resize and the drawn leaves. The sweep was not run again.

.. figure:: barreg_bitline.png

   Left: the local bitline and read wordline of the one-column transistor reference at tt in a fast and a slow read of a 1 (the model bench, ``signoff sim signoff/barreg.toml model --corner tt``). Right: the droop of a held line in slow mode against evaluate time, read model, at 85 C at every process corner (scripts/plot_bitline.py). Both on commit 19f7f97, the earlier circuit; not made again.

.. figure:: barreg_butterfly.png

   Butterfly curves of the cell at sf, 1.98 V and 85 C with 50 mismatch samples, schematic (``signoff sim signoff/barreg.toml hold_snm --corner sf --samples 50``, then scripts/plot_butterfly.py).

.. figure:: barreg_slice_layout.png

   The drawn read slice (``make slice``, then scripts/plot_layout.py).

.. figure:: barreg_column_layout.png

   The drawn leaves of two mirrored columns stacked in floorplan order, from the bottom: write driver, slice with its heads up, two global bitlines, two output latches, half-column with its heads down (``make slice column``, then ``scripts/plot_layout.py --column``). The leaves abut without their straps, which the top cell will draw.
