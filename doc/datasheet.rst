Barreg datasheet
================

Barreg stores 16 words of 16 bits (15 data bits and an even parity bit) and serves one write and two reads in every clock cycle. Reads evaluate while clk is high and their data is held by output latches until the next rising edge. The write takes place while clk is low, so a read and a write of the same address in one cycle return the old word.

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

.. list-table:: Timing, schematic, from the access and pattern runs of the CI sign-off run
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Fast-mode access (access_fast)
     - 0.94
     - 1.35
     - 0.74
     - 1.12
     - 0.87
   * - Slow-mode access (access_slow)
     - 0.91
     - 1.38
     - 0.74
     - 1.13
     - 0.86
   * - Flag time, fast mode (pattern_fast)
     - 1.40
     - 2.12
     - 1.11
     - 1.84
     - 1.27
   * - Clock pin to row-gate enable (access_fast)
     - 0.34
     - 0.44
     - 0.28
     - 0.40
     - 0.32
   * - Row-gate enable to read wordline (access_fast)
     - 0.10
     - 0.15
     - 0.09
     - 0.14
     - 0.09
   * - End of eval before the falling clock edge (access_fast)
     - 3.16
     - 2.41
     - 3.54
     - 2.60
     - 3.32

Power and standby
-----------------

.. list-table:: Power, schematic, from pattern_fast and leakage in the CI sign-off run
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Power at 100 MHz, two reads and one write a cycle (mW)
     - 1.12
     - 0.87
     - 1.49
     - 0.85
     - 1.46

The standby current with the clock stopped low is 2.40 uA at tt and 85 C, above the 200 nA stretch target. The power limit of 1.5 mW applies at tt only.
