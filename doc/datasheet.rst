Barreg datasheet
================

Barreg is a register file macro for sky130. It stores 16 words of 16 bits (15 data bits and an even parity bit) and serves one write and two reads in every clock cycle. Reads evaluate while clk is high and their data is held by output latches until the next rising edge. The write takes place while clk is low, so a read and a write of the same address in one cycle return the old word. Each read port raises a flag when the word it reads has odd parity, and a test pin stores a word with its parity bit inverted so that the flags can be checked in the system.

The array is built from nfet_01v8 and pfet_01v8 at transistor level, and the read slice (eight cells, both ports' local bitline heads and both NAND2s) is drawn, 10.6 um wide and 27.255 um tall with cells at a 1.95 um pitch. The address latches, write registers and parity logic are sky130_fd_sc_hd cells. rtl/barreg_model.sv is a behavioural model of the whole macro, with its pins and the timing of this datasheet, for simulation in a system.

Every figure below says whether it comes from the extracted slice in the schematic array, the schematic, the read model or the logic, and names the run that made it. "CI" means the sign-off runs of `.ci/run` on commits 19f7f97, 0899340 and 3214438, which gave the same figures.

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
     - 1.61 ns
     - ss
     - access_fast, extracted slice in the schematic array, CI
   * - Clock to data, slow mode
     -
     - 1.70 ns
     - ss
     - access_slow, extracted slice in the schematic array, CI
   * - Clock to flag, fast mode
     -
     - 2.57 ns
     - ss
     - pattern_fast, extracted slice in the schematic array, CI (a few percent uncertain, see below)
   * - Earliest output change after the rising edge
     - 0.53 ns
     -
     - ff
     - The model bench's one-column transistor reference, extracted slice, CI
   * - Setup, raddr_a and raddr_b
     - 0.11 ns
     -
     - ss, slow mode
     - Setup and hold decks, extracted slice in a reduced macro
   * - Setup, waddr, wdata, we, pinv
     - 0.01 ns
     -
     - ss
     - Setup and hold decks, extracted slice in a reduced macro
   * - Hold, raddr_a and raddr_b
     - 0.10 ns
     -
     - fs
     - Setup and hold decks, extracted slice in a reduced macro
   * - Hold, waddr, wdata, we, pinv
     - 0.24 ns
     -
     - ss
     - Setup and hold decks, extracted slice in a reduced macro

The behavioural model of the macro takes 1.70 ns and 1.80 ns for clock to data in fast and slow mode, 0.90 ns more for the flags, and drives its outputs unknown from 0.50 ns after the rising edge until the data is valid.

.. list-table:: Timing at each corner (ns), extracted slice in the schematic array, from the access and pattern benches of CI
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Fast-mode access (access_fast)
     - 1.07
     - 1.61
     - 0.83
     - 0.94
     - 1.33
   * - Slow-mode access (access_slow)
     - 1.14
     - 1.70
     - 0.89
     - 0.98
     - 1.48
   * - Flag time, fast mode (pattern_fast)
     - 1.61
     - 2.57
     - 1.25
     - 1.42
     - 1.98
   * - Earliest output change (model bench reference)
     - 0.66
     - 0.96
     - 0.53
     - 0.60
     - 0.78
   * - Clock pin to row-gate enable (access_fast)
     - 0.32
     - 0.43
     - 0.26
     - 0.29
     - 0.36
   * - Row-gate enable to read wordline (access_fast)
     - 0.14
     - 0.21
     - 0.11
     - 0.13
     - 0.16
   * - End of eval before the falling clock edge (access_fast)
     - 3.18
     - 2.42
     - 3.56
     - 3.34
     - 2.87
   * - Write wordline after the read closes, fast mode (access_fast)
     - 4.06
     - 3.77
     - 4.23
     - 4.12
     - 3.92
   * - Write wordline after the read closes, slow mode (access_slow)
     - 0.54
     - 0.86
     - 0.41
     - 0.48
     - 0.66

The flag time comes from the fast pattern, whose time step is set for its function figures, so it is a few percent uncertain. Every access figure is converged in the time step to within 1%. The earliest output change is that of a port that reads a 0 after a 1: the output latch opens at the rising edge while the global bitline is still precharged, so the pin falls before the new data arrives. A port that reads a 1 twice dips briefly at the same time.

Setup and hold
--------------

The setup and hold times were found by moving each input's edge toward the rising clock edge in a reduced macro (the mapped logic, barreg_timing, the three decoders and columns 0 and 15, with the extracted slice and the other columns' loads) until a read or a write went wrong, at ss and fs in both modes and at ff for the hold times. doc/setup_hold.rst describes the deck and the judging, and holds the full tables. They come from

.. code-block:: text

   make setup-hold

which ran 35 simulations (124 CPU-minutes), outside CI.

.. list-table:: Smallest passing setup and hold at the pins (ns), fast and slow mode within 2 ps of each other
   :header-rows: 1

   * - Input
     - Setup ss
     - Setup fs
     - Hold ss
     - Hold fs
     - Hold ff
   * - raddr_a, raddr_b
     - 0.027
     - -0.024
     - 0.064
     - 0.102
     - 0.052
   * - waddr, we
     - 0.008
     - -0.079
     - 0.238
     - 0.177
     - 0.128
   * - wdata, pinv
     - 0.008
     - -0.103
     - 0.213
     - 0.127
     - 0.128

A read address that changes at its smallest passing setup time still reads the right word, but the wordline of the other address rises to about half of vdd for a moment. The setup time at which that wordline stays below 10% of vdd is 0.081 ns in fast mode and 0.106 ns in slow mode at ss (0.000 and 0.026 ns at fs), and the summary above gives the longer of them. The write inputs share one flip-flop cell and driver, so the waddr and we figures, which were tested in both directions at every step, apply to all four.

The mode latch holds mode while clk is high. A change from fast to slow mode passed from 0.03 to 0.05 ns after the rising edge of a fast cycle (ss, ff and fs), and a change from slow to fast mode from 4.0 ns after the rising edge of a 50 MHz slow cycle, the closest tried. A change before the rising edge needs 0.031 ns of setup at ss. The window in the pin table (0.05 ns after the falling edge to 1.0 ns before the rising edge) lies inside the measured one.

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

mode reaches the open mode latch only while clk is low, which is when it may change, so 3.86 fF is its load. The figures come from ``signoff sim benches/characterise.toml pin_capacitance --corner tt`` (scripts/pin_capacitance.py).

Power and standby
-----------------

.. list-table:: Power at 100 MHz, two reads and one write of the checkerboard a cycle (mW), extracted slice in the schematic array, pattern_fast of CI
   :header-rows: 1

   * - tt
     - ss
     - ff
     - sf
     - fs
   * - 1.27
     - 0.99
     - 1.70
     - 1.59
     - 1.01

The power limit of 1.5 mW of the specification applies at tt. At ff and sf, at 1.98 V and 85 C, the macro draws more.

With the clock stopped low the macro draws 2.40 uA at tt and 85 C (schematic, the leakage bench of CI), against the specification's stretch target of 200 nA. Nearly all of it flows through minimum-length pfets that are off in standby. Three attempts at a fix are recorded in the design notes; the last of them reaches 156 nA on the schematic, and none is built.

Read model
----------

barreg/model.py computes fast and slow read access as a sum of stages. The clock-to-enable and enable-to-wordline stages are gate delays taken from a simulation of barreg_timing and both read decoders at the load of the whole array. The local bitline falls to the NAND2 threshold as C_lbl(V) dV/dt = -(I_stack(V, V_wl(t)) - I_keep(V)), along the wordline's waveform, with the capacitance, read-stack and keeper currents of the extracted slice from DC sweeps and a 1 GHz admittance. The global bitline falls the same way against its pull-down's current along the NAND2 output, and the NAND2, sense inverter, latch and output buffer are gate delays at their loads. In slow mode the strong keeper's current joins the weak keeper's. A held line's droop over an evaluate phase of any length follows C(V) dV/dt = -(I_hold(V) + I_edge(t)), where I_hold is the leakage less both keepers and I_edge the charge that a transient block simulation finds the line giving up at the start of eval.

The model bench (barreg/model_bench.py) runs these block simulations at each corner and a one-column transistor reference of the fast read path (barreg_timing, both read decoders, the extracted slice, the schematic half-column, global bitlines, latches and the output load, with the other 15 columns as gate and wire loads). Benches share no results, so the reference is simulated in the same run.

.. list-table:: Read model against its transistor reference (ns), CI
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Fast-mode access, model
     - 1.071
     - 1.580
     - 0.838
     - 0.952
     - 1.311
   * - Fast-mode access, reference (extracted slice)
     - 1.078
     - 1.609
     - 0.838
     - 0.945
     - 1.335
   * - Error (model_agreement, limit 15%)
     - 0.6%
     - 1.8%
     - 0.04%
     - 0.7%
     - 1.8%
   * - Slow-mode access, model
     - 1.126
     - 1.622
     - 0.900
     - 0.999
     - 1.380
   * - Slow-mode access, reference (extracted slice)
     - 1.133
     - 1.684
     - 0.888
     - 0.977
     - 1.469
   * - Held-line droop over 500 ns, model (mV)
     - 36.7
     - 30.7
     - 17.6
     - 23.0
     - 26.9

The reference agrees with the whole macro's access_fast to within 0.8% at every corner. At ff the model's droop of 17.6 mV compares with 22.5 mV from the droop bench.

The model also serves what is too long for CI. Over the supply and temperature range at all five process corners (``make model-sweep``, 45 points, the read model with its block simulations) the fast-mode access lies between 0.78 ns (ff, 1.98 V, -40 C) and 1.58 ns (ss, 1.62 V, -40 C), and the slow-mode access between 0.81 ns and 1.66 ns (ss, 1.62 V, 85 C). The droop of a held line peaks within the first nanosecond of eval at 11 to 44 mV and then settles below 1 mV, where the keepers balance leakage, so it is the same for a 500 ns high phase at 1 MHz and for one of 10 us. With a 50% duty cycle the write pulse, which must end within the low phase, sets the highest clock in both modes: 165 MHz at ss and 1.62 V, 173 to 220 MHz at the other corners at 1.62 V, and more at higher supplies. The specification's 100 MHz fast range and 50 MHz slow range lie well inside.

Logic
-----

barreg_logic goes through the PDK's stock OpenROAD flow for sky130hd (``make flow``, flow/), with a 100 MHz clock, inputs from the system at most 5.0 ns after the rising edge, read bits from the latches at the 3.0 ns access limit, flags needed 4.0 ns before the next edge, row selects 1.0 ns and write controls 5.5 ns after the edge, and a 5% derate. It routes on an 80 by 80 um die with 74 cells after synthesis.

.. list-table:: Logic timing after routing, CI
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
   * - slow (ss, 100 C, 1.60 V)
     - 0.00 ns
     - 0.77 ns
   * - fast (ff, -40 C, 1.95 V)
     - 0.00 ns
     - 0.25 ns

A read address that arrives at its 5.0 ns budget reaches the latches as they open at the falling edge, and the latches borrow time within their limit, which OpenSTA reports as zero slack. The latches borrow up to 1.09 ns at the slow corner, against a limit of about 4.7 ns, and the worst flip-flop or output path has 0.80 ns of slack there (perr_b). The route has no violation.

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
     - extracted slice in the schematic array
   * - Slow pattern, bits read wrong (function_slow, function_slow_tt)
     - 0
     - 0
     - every corner
     - extracted slice in the schematic array
   * - Parity flag errors on transistors (parity_flag)
     - 0
     - 0
     - every corner
     - extracted slice in the schematic array
   * - Fast-mode access (access_fast)
     - 3.0 ns
     - 1.61 ns
     - ss
     - extracted slice in the schematic array
   * - Slow-mode access (access_slow)
     - 8.0 ns
     - 1.70 ns
     - ss
     - extracted slice in the schematic array
   * - Slow-mode droop, 500 ns (droop_slow)
     - 150 mV
     - 22.5 mV
     - ff
     - extracted slice in a schematic column
   * - Write at 1.62 V and -40 C, 50 samples (write_flip)
     - 50 of 50
     - 50 of 50, slowest flip 0.23 ns
     - ss
     - schematic
   * - Hold static noise margin, mean less 3 sigma (hold_snm)
     - 250 mV
     - 560 mV
     - sf
     - schematic
   * - Power at 100 MHz (power)
     - 1.5 mW
     - 1.27 mW
     - tt
     - extracted slice in the schematic array
   * - Model against the extracted slice (model_agreement)
     - 15%
     - 1.8%
     - ss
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
     - 0, 0.00 ns
     - slow and fast
     - routed logic
   * - Slow read against the keepers, 50 samples (keeper_contention, keeper_contention_hot, own)
     - 4.0 ns
     - 0.68 ns
     - fs, 85 C
     - extracted slice
   * - Write wordline after the read closes (read_before_write_fast, read_before_write_slow, own)
     - at least 0.1 ns
     - 0.41 ns
     - ff, slow mode
     - extracted slice in the schematic array
   * - Stretch: fast-mode access at ss (access_fast_slow_corner)
     - 2.0 ns
     - 1.61 ns
     - ss
     - extracted slice in the schematic array
   * - Stretch: standby leakage at 85 C (standby_leakage)
     - 200 nA
     - 2404 nA, missed
     - tt
     - schematic

Figures
-------

The plots are written from run outputs by the scripts named under each.

.. figure:: barreg_access.png

   Read access against supply at every process corner and at -40, 25 and 85 C, read model (``make model-sweep``, then scripts/plot_model.py).

.. figure:: barreg_bitline.png

   Left: the local bitline and read wordline of the one-column transistor reference at tt in a fast and a slow read of a 1 (the model bench, ``signoff sim signoff/barreg.toml model --corner tt``). Right: the droop of a held line in slow mode against evaluate time, read model, at 85 C at every process corner (scripts/plot_bitline.py).

.. figure:: barreg_butterfly.png

   Butterfly curves of the cell at sf, 1.98 V and 85 C with 50 mismatch samples, schematic (``signoff sim signoff/barreg.toml hold_snm --corner sf --samples 50``, then scripts/plot_butterfly.py).

.. figure:: barreg_slice_layout.png

   The drawn read slice (``make slice``, then scripts/plot_layout.py).
