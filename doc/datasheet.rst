Barreg datasheet
================

Barreg stores 16 words of 16 bits (15 data bits and an even parity bit) and serves one write and two reads in every clock cycle. Reads evaluate while clk is high and their data is held by output latches until the next rising edge. The write takes place while clk is low, so a read and a write of the same address in one cycle return the old word. The write wordline rises only after the read wordlines have fallen and the output latches have closed, because the write pulse starts three stages of its delay chain after the falling clock edge.

The read slice (eight cells, both ports' local bitline heads and both NAND2s) is drawn, 10.6 um wide and 27.255 um tall with cells at a 1.95 um pitch, and every figure below that involves a read is simulated with its extracted netlist in the schematic array.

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
     - Low selects the fast range (clocks above 50 MHz, up to 100 MHz). High selects the slow range (1 to 50 MHz, a high phase of at least 9 ns). It may change only while clk is low, from 0.05 ns after the falling edge until 1.0 ns before the rising edge.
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
     - Captured at the rising edge with the word, which is then stored with its parity bit inverted (a test of the parity checkers).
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

Timing
------

Every input except mode must be stable before the rising edge and may change 0.5 ns after it (hold time). The benches apply every input 9.5 ns before the edge at 100 MHz, so no shorter setup time is characterized. The mode limits above are the ones the fast pattern applies. Access and flag times are measured from the 50% rise of clk at the pin to the last 50% crossing of a data pin or flag in the cycle, with each output loaded by one sky130_fd_sc_hd__inv_2 input and 10 fF.

.. list-table:: Timing, extracted slice in the schematic array, from the access and pattern runs of the CI sign-off runs of commits 5483657 and 75dc49c, which gave the same figures
   :header-rows: 1

   * - Figure (ns)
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
   * - Flag time, fast mode (pattern_fast, not converged in the time step)
     - 1.61
     - 2.57
     - 1.25
     - 1.42
     - 1.98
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

The flag time comes from the fast pattern, whose time step is set for its function figures (the design notes give its settings), so it is a few percent uncertain. Every access figure is converged to within 1%.

Power and standby
-----------------

.. list-table:: Power, extracted slice in the schematic array, from pattern_fast in the CI sign-off runs of commits 5483657 and 75dc49c, which gave the same figures
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Power at 100 MHz, two reads and one write a cycle (mW)
     - 1.27
     - 0.99
     - 1.70
     - 1.59
     - 1.01

The standby current with the clock stopped low is 2.40 uA at tt and 85 C (schematic, from the leakage bench of the same run), above the 200 nA stretch target. The power limit of 1.5 mW applies at tt only. At ff and sf, at 1.98 V and 85 C, the macro draws more.
