# Barreg

Barreg is a 16-word by 16-bit register file macro for the integer core of a sky130 microcontroller. It has one write port and two read ports, and each word holds 15 data bits and an even parity bit. It is designed at transistor level from the PDK's nfet_01v8 and pfet_01v8, with a small block of sky130_fd_sc_hd logic. Reads use a hierarchical buffered read path: each cell has two single-ended read stacks, eight cells share a precharged local bitline, two local bitlines meet at a high-skew NAND2 that discharges a global bitline, and an inverter senses it. A mode pin selects a fast range (a replica-timed evaluate pulse, up to 100 MHz) or a slow range (evaluation for the whole high phase with a second, stronger keeper on every local bitline, 1 to 50 MHz).

```
 raddr_a raddr_b   waddr we wdata pinv                 mode   clk
    |      |          |                                 |      |
 +--v------v----------v-------------------+      +------v------v----------------+
 | barreg_logic (sky130_fd_sc_hd)         | we_q | barreg_timing                |
 | read address latches, write registers, |----->| mode latch, eval (replica    |
 | parity generate and check              |      | pulse or clk), wen, pre, lat |
 +--+---------+---------+-------------+---+      +--------------+---------------+
    |         |         |             ^ 2 x 16 latched bits     | eval branches, wen, slow_n
 +--v-----+ +-v------+ +v--------+    |                         |
 |decoder | |decoder | |decoder  |    |                         |
 |read A  | |read B  | |write    |    |                         |
 +--+-----+ +-+------+ ++--------+    |                         |
    | rwl_a   | rwl_b   | wwl         |                         |
 +--v---------v---------v-------------+-------------------------v------+
 | 16 columns, each:  barreg_slice    words 0 to 7, NAND2 for A and B  |
 |                    barreg_halfcol  words 8 to 15                    |
 |                    barreg_globalbl A and B, barreg_outlatch A and B |--> rdata_a, rdata_b
 |                    barreg_wdriver                                   |
 +---------------------------------------------------------------------+
```

## Results

Every figure below comes from ngspice on the schematic netlists (no block is drawn yet), with the mapped logic simulated from the PDK's cell netlists, in the CI sign-off run `signoff run signoff/barreg.toml`. The same figures come from `make sim` on one bench and one corner. Worst means the worst corner of the row, or mean minus three sigma of 50 mismatch samples where the row has samples.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Fast pattern, bits read wrong (function_fast_tt) | 0 | 0 | tt | schematic | met |
| Slow eight-word pattern, bits read wrong (function_slow_tt) | 0 | 0 | tt | schematic | met |
| Fast pattern, bits read wrong (function_fast) | 0 | 0 | all five corners | schematic | met |
| Slow pattern, bits read wrong (function_slow) | 0 | 0 | all five corners | schematic | met |
| Fast-mode read access (access_fast) | 3.0 ns | 1.35 ns | ss | schematic, slice not drawn | met on the schematic |
| Slow-mode read access (access_slow) | 8.0 ns | 1.38 ns | ss | schematic, slice not drawn | met on the schematic |
| Slow-mode local bitline droop, 500 ns (droop_slow) | 150 mV | 0.58 mV | ff | schematic | met |
| Write at 1.62 V and -40 C, fast-mode pulse (write_flip) | 50 of 50 flip | 50 of 50, slowest flip 0.20 ns in a pulse of at least 2.52 ns | ss | schematic | met |
| Hold static noise margin, mean minus 3 sigma (hold_snm) | 250 mV | 473 mV | sf | schematic | met |
| Power at 100 MHz, checkerboard (power) | 1.5 mW | 1.12 mW | tt | schematic | met |
| Parity flag errors on transistors (parity_flag) | 0 | 0 | all five corners | schematic | met |
| Parity flag errors on the model (parity_flag_model) | 0 | | | | not built |
| Model against the extracted slice (model_agreement) | 15% | | | | not built |
| Logic bench, reset, route and slack (logic_*) | 0 | | | | not built |
| Stretch: fast-mode access at ss, extracted (access_fast_slow_corner) | 2.0 ns | 1.35 ns | ss | schematic, slice not drawn | met on the schematic |
| Stretch: standby leakage at 85 C (standby_leakage) | 200 nA | 2404 nA | tt, 85 C | schematic | missed |

Read access at tt is 0.94 ns in fast mode and 0.91 ns in slow mode (access_fast and access_slow), and the fast-mode flag time at ss is 2.12 ns (pattern_fast). The open items, with their reasons, are listed in signoff/pending.

The CI sign-off run took 66 minutes of wall time and 256 CPU-minutes on 8 cores, with four runs at a time because a whole-macro run needs 4.3 GB. Each pattern_fast run took 20 to 21 minutes and 21,600 to 24,100 Newton iterations, each pattern_slow run 13 to 15 minutes and 14,700 to 16,900 iterations, and each access run 4 to 6 minutes.

## Setting up

The macro needs the sky130A PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Python 3 with pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

On a fresh machine, `make all` maps the logic and draws the read slice (build/layout/barreg_slice.gds). The fast-mode pattern then runs at the typical corner with

    make sim BENCH=pattern_fast CORNER=tt

and the project's own tests, which CI runs, with

    make test

`make sim` takes any bench of signoff/barreg.toml and any corner of the locked limits, and stops with a message on an unknown one. `make crossings` runs the benches at the crossings of the corners, outside CI (doc/crossings.rst). CI (`.ci/run`) builds the logic and the slice, runs `make test`, runs `signoff run` on every configuration in signoff/ (barreg.toml for the macro, barreg_slice.toml for the drawn slice alone), prints the open items and the ngspice minutes of every bench, and ends with its own wall and CPU time.

## Contents

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, the deck-level body of the macro (generated by scripts/body.py) and the product subcircuit barreg |
| layout/ | The Magic Tcl script that draws the read slice from the PDK's device generators |
| rtl/, mk/ | The logic in SystemVerilog and its mapping to sky130_fd_sc_hd, and the make rules of the logic, the layout and the crossings |
| benches/ | ngspice testbenches, the shared harness, the stimulus and read plans (generated by barreg/pattern.py), and the crossings configuration |
| barreg/ | Stimulus generator and waveform measurements |
| scripts/ | Body generator, logic netlister, layout plot and run report |
| signoff/ | Sign-off configurations, locked limits and open items |
| tests/ | The project's tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | Datasheet, design review, design notes, crossings table and layout plot |
