# Barreg

Barreg is a 16-word by 16-bit register file macro for the integer core of a sky130 microcontroller. It has one write port and two read ports, and each word holds 15 data bits and an even parity bit. It is designed at transistor level from the PDK's nfet_01v8 and pfet_01v8, with a small block of sky130_fd_sc_hd logic routed by the PDK's stock OpenROAD flow, and every leaf of its column is drawn in Magic from the PDK's device generators. Reads use a hierarchical buffered read path: each cell has two single-ended read stacks, eight cells share a precharged local bitline, two local bitlines meet at a high-skew NAND2 that discharges a global bitline, and an inverter senses it. A mode pin selects a fast range (a replica-timed evaluate pulse, up to 100 MHz) or a slow range (evaluation for the whole high phase with a second, stronger keeper on every local bitline, 1 to 50 MHz).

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

Every figure below comes from the CI run of commit 27b5983 (`.ci/run` in a fresh clone with nothing beside it, an empty HOME and CI=true), which exited 0. signoff/barreg_slice.toml and signoff/barreg_column.toml ended SIGNOFF PASS, and signoff/barreg.toml ended SIGNOFF OPEN on the one row in signoff/pending, the power row. Only SIGNOFF PASS is signed off. The whole-macro benches simulate the extracted netlists (Magic, capacitance only) of every drawn leaf: the slice, the half-column, the global bitlines, the output latches and the write drivers. The decoders and barreg_timing are schematics with the wires that no drawn leaf holds estimated from the drawn pitches, and the logic is the netlist that the stock flow routes, from the PDK's cell netlists. The same figures come from `make sim` on one bench and one corner. Worst means the worst corner of the row, or mean minus three sigma of 50 mismatch samples where the row has samples. Rows marked as the project's own are in signoff/barreg.toml, not in the locked limits.

| Row | Limit | Worst | Where | Extracted in the run | Status |
|---|---|---|---|---|---|
| Fast pattern, bits read wrong (function_fast_tt, function_fast) | 0 | 0 | all five corners | every leaf of the column | met |
| Slow eight-word pattern, bits read wrong (function_slow_tt, function_slow) | 0 | 0 | all five corners | every leaf of the column | met |
| Fast-mode read access (access_fast) | 3.0 ns | 1.81 ns | ss | every leaf of the column | met |
| Slow-mode read access (access_slow) | 8.0 ns | 1.96 ns | ss | every leaf of the column | met |
| Slow-mode local bitline droop, 500 ns, mirrored neighbour falling (droop_slow) | 150 mV | 26.0 mV | ff | slice, half-column, column periphery, in one column | met |
| Slice droop, 500 ns (slice_droop) | 150 mV | 22.5 mV | ff | slice alone | met |
| Half-column droop, 500 ns (halfcol_droop) | 150 mV | 16.5 mV | ff | half-column alone | met |
| Write at 1.62 V and -40 C, fast-mode pulse (write_flip) | 50 of 50 flip | 50 of 50, slowest flip 0.21 ns in a pulse of at least 1.78 ns | ss | write driver (cells on the schematic) | met |
| Hold static noise margin, mean minus 3 sigma (hold_snm) | 250 mV | 552 mV | sf | none (one cell, schematic) | met |
| Power at 100 MHz, checkerboard (power) | 1.5 mW | 1.60 mW | tt | every leaf of the column | missed, open |
| Parity flag errors on transistors (parity_flag) | 0 | 0 | all five corners | every leaf of the column | met |
| Global bitline and sense, levels wrong (globalbl_function) | 0 | 0 | all five corners | the block alone | met |
| Output latch, levels wrong (outlatch_function) | 0 | 0 | all five corners | the block alone | met |
| Write driver, levels wrong at the column's load (wdriver_function) | 0 | 0 | all five corners | the block alone | met |
| Read model against its transistor reference, fast-mode access (model_agreement) | 15% | 3.1% | fs | reference: every leaf of one column | met |
| Modelled local bitline stage against the reference (model_lbl_stage, own) | 15% | 2.8% | fs | reference: every leaf of one column | met |
| Modelled global bitline stage against the reference (model_gbl_stage, own) | 15% | 14.7% | fs | reference: every leaf of one column | met |
| Model's strong keeper headroom to the 4.0 ns slow stage (model_keeper_headroom, own) | at least 1 | 1.62 | fs, 85 C | slice | met |
| Slow read against the keepers, 50 samples (keeper_contention, own) | 4.0 ns | 0.90 ns | ss and fs | slice | met |
| The same at 85 C (keeper_contention_hot, own) | 4.0 ns | 1.09 ns | fs, 85 C | slice | met |
| Write wordline after the read closes, fast mode (read_before_write_fast, own) | at least 0.1 ns | 3.60 ns | ss | every leaf of the column | met |
| Write wordline after the read closes, slow mode (read_before_write_slow, own) | at least 0.1 ns | 0.31 ns | ff | every leaf of the column | met |
| Earliest output move after the rising edge (output_hold, own) | at least 0.55 ns | 0.69 ns | ff | every leaf of the column | met |
| Parity flag errors on the model (parity_flag_model) | 0 | 0 | | logic RTL and behavioural array, Icarus | met |
| Logic bench failures, unknown outputs after power-up (logic_bench, logic_reset) | 0 | 0 | | logic RTL and mapped netlist, Icarus | met |
| Routing violations of the logic (logic_route) | 0 | 0 | | stock OpenROAD flow, sky130hd | met |
| Logic setup and hold slack, 5% derate (logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast) | at least 0 ns | setup 0.29 ns, hold 0.10 ns | fast, slow | routed logic | met |
| Stretch: fast-mode access at ss (access_fast_slow_corner) | 2.0 ns | 1.81 ns | ss | every leaf of the column | met |
| Stretch: standby leakage at 85 C (standby_leakage) | 200 nA | 155 nA, 50 to 60 ns after the start, still settling | tt, 85 C | every leaf of the column | met |

The drawn leaves have no DRC error in either deck and match their schematics in LVS, and every planted fault fails its row: strong_keeper_size fails keeper_contention_hot and, in its second entry, the model's keeper headroom (0.85 against 1.62 clean), write_complement fails write_flip, parity_bit_dropped fails parity_flag_model, and keeper_gate_net fails lvs of the slice and half-column. The cell is 6.555 x 1.950 um (12.78 um2) and one column of drawn leaves 6.555 x 92.93 um (609 um2). Read access at tt is 1.21 ns in fast mode and 1.31 ns in slow mode. Power is 0.10 mW over the specification's 1.5 mW: the drawn leaves' wiring and the routed logic took it from 1.27 to 1.92 mW, three changes brought it to 1.60 mW, and the row stays open in signoff/pending with those attempts. The decoders, barreg_timing and the top cell are not drawn yet (signoff/pending). The setup and hold characterisation (doc/setup_hold.rst), the crossing at ff, 1.98 V and -40 C for the output hold, and the power split by block (doc/design_notes.rst) were run outside CI.

The CI run of commit 27b5983 took 51 minutes of wall time and 186.4 CPU-minutes (user and system of every process of `.ci/run`) on 8 cores, within the 200 CPU-minutes that let it end within 120 minutes on a 2-core machine. The CI run of commit af317d3, which changed documents and a comment only, exited 0 with the same verdicts, the figures of the table above at its rounding and pattern_fast's Newton iteration counts of 15,645 to 17,745, but took 73 minutes of wall time and 264.7 CPU-minutes on an 8-core machine of the same kind with nothing else of this project running (229.9 ngspice CPU-minutes against 158.7, about 45% more), over the 200 CPU-minutes. signoff runs four simulations at a time, one for every 5 GB, because a whole-macro run with the routed logic peaks at 4.9 GB. The minutes of each part in the run of commit 27b5983, from the ngspice times that `.ci/run` prints and, for the model and the flow, from their own logs:

| Part | Runs | CPU-minutes |
|---|---|---|
| pattern_fast, 5 corners | 5 | 49.0 |
| pattern_slow, 5 corners | 5 | 35.8 |
| access_fast (five cycles) and access_slow, 5 corners each | 10 | 43.8 |
| write, 50 samples | 50 | 7.3 |
| keeper contention, 150 samples | 150 | 5.1 |
| hold_snm (250 samples), droop and leakage | 252 | 8.6 |
| faults: write_complement and strong_keeper_size on keeper_contention_hot (keeper_gate_net is an lvs run, parity_bit_dropped an Icarus run and a flow of about a minute) | 100 | 8.2 |
| strong_keeper_size on the model's keeper headroom (the model at fs and 85 C) | 1 | about 1.5 |
| column periphery decks and the slice and half-column droop, with drc, lvs and pex of five leaves | 17 | 0.8 of ngspice |
| model, 5 corners and fs at 85 C (block decks and transistor reference, elapsed time of its ngspice runs) | 24 | 16.5 |
| logic flow, in the build and as a bench (the flows' own logs) | 2 | 1.9 |
| all ngspice runs that `.ci/run` times | 589 | 158.7 |

The rest went to signoff itself, the logic's build, the layout scripts and the project's tests. Against the CI run of commit 3214438, pattern_fast took 49.0 against 43.1 CPU-minutes, pattern_slow 35.8 against 30.2 and the access decks 43.8 against 33.3 (a fifth access_fast cycle included). The Newton iteration counts of pattern_fast stayed about those of that run (15,645 to 17,745 against 15,000 to 18,200), so each iteration costs more with the routed logic and the extracted leaves.

## Setting up

The macro needs the sky130A PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD), Python 3 with NumPy and pytest (matplotlib for the plots only), and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

On a fresh machine, `make all` maps the logic, routes it with the stock flow (about two minutes), writes the routed netlist that the benches simulate, and draws the slice, the half-column and the column periphery (build/layout/). The fast-mode pattern then runs at the typical corner with

    make sim BENCH=pattern_fast CORNER=tt

and the project's own tests, which CI runs, with

    make test

`make sim` takes any bench of signoff/barreg.toml and any corner of the locked limits, and stops with a message on an unknown one. `make logic_bench` runs the logic's Icarus benches and `make flow` the stock OpenROAD flow of the logic. Outside CI, `make crossings` runs the benches at the crossings of the corners (doc/crossings.rst), `make model-sweep` runs the read model over the whole supply and temperature range, and `make setup-hold` characterises the setup and hold times of the inputs. CI (`.ci/run`) builds the logic and the drawn leaves, runs `make test`, runs `signoff run` on every configuration in signoff/ (barreg.toml for the macro, barreg_slice.toml for the slice and half-column alone, barreg_column.toml for the column periphery alone), prints the open items and the ngspice minutes of every bench, and ends with its own wall and CPU time.

## Contents

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, the deck-level body of the macro (instances only, generated by scripts/body.py) and the product subcircuit barreg |
| layout/ | The Magic Tcl scripts that draw the slice and half-column, and the column periphery, from the PDK's device generators, and their shared shape procedures |
| rtl/ | The logic in SystemVerilog (barreg_logic.sv, synthesised) and the behavioural model of the whole macro for SoC simulation (barreg_model.sv and barreg_array_model.sv, not synthesised) |
| mk/, flow/ | Make rules of the logic, the layout, the flow and the characterisation, and the OpenROAD flow's configuration and constraints |
| benches/ | ngspice testbenches, the shared harness, drivers and estimated wires (generated by scripts/body.py from barreg/floorplan.py), the stimulus and read plans (generated by barreg/pattern.py), the logic's Icarus benches, the setup and hold decks, and the configurations of the crossings and the characterisation |
| barreg/ | Floorplan and bench drivers, stimulus generator, waveform measurements, gate loads read from the schematics, the read model and its bench |
| scripts/ | Body generator, logic netlister, the logic bench and flow commands, characterisation runners, plots and run report |
| signoff/ | Sign-off configurations, locked limits and open items |
| tests/ | The project's tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | Datasheet, design review, design notes, setup and hold, crossings table and layout plots |
