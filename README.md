# Barreg

Barreg is a 16-word by 16-bit register file macro for the integer core of a sky130 microcontroller. It has one write port and two read ports, and each word holds 15 data bits and an even parity bit. It is designed at transistor level from the PDK's nfet_01v8 and pfet_01v8, with a small block of sky130_fd_sc_hd logic, and its read slice is drawn in Magic from the PDK's device generators. Reads use a hierarchical buffered read path: each cell has two single-ended read stacks, eight cells share a precharged local bitline, two local bitlines meet at a high-skew NAND2 that discharges a global bitline, and an inverter senses it. A mode pin selects a fast range (a replica-timed evaluate pulse, up to 100 MHz) or a slow range (evaluation for the whole high phase with a second, stronger keeper on every local bitline, 1 to 50 MHz).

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

Every figure below comes from the CI sign-off run of commit 3214438 (`.ci/run` in a fresh clone with nothing beside it), on signoff/barreg.toml and signoff/barreg_slice.toml, which both ended SIGNOFF PASS. The runs of commits 19f7f97 and 0899340 gave the same figures to the last digit. Benches that hold the read slice simulate its extracted netlist (Magic, capacitance only) with every other block as its schematic with estimated wire loads, and the mapped logic from the PDK's cell netlists. The same figures come from `make sim` on one bench and one corner. Worst means the worst corner of the row, or mean minus three sigma of 50 mismatch samples where the row has samples. The rows marked as the project's own are in signoff/barreg.toml, not in the locked limits.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Fast pattern, bits read wrong (function_fast_tt) | 0 | 0 | tt | extracted slice in the schematic array | met |
| Slow eight-word pattern, bits read wrong (function_slow_tt) | 0 | 0 | tt | extracted slice in the schematic array | met |
| Fast pattern, bits read wrong (function_fast) | 0 | 0 | all five corners | extracted slice in the schematic array | met |
| Slow pattern, bits read wrong (function_slow) | 0 | 0 | all five corners | extracted slice in the schematic array | met |
| Fast-mode read access (access_fast) | 3.0 ns | 1.61 ns | ss | extracted slice in the schematic array | met |
| Slow-mode read access (access_slow) | 8.0 ns | 1.70 ns | ss | extracted slice in the schematic array | met |
| Slow-mode local bitline droop, 500 ns (droop_slow) | 150 mV | 22.5 mV | ff | extracted slice in a schematic column | met |
| Slice droop, 500 ns (slice_droop) | 150 mV | 45.6 mV | ff | extracted slice alone | met |
| Write at 1.62 V and -40 C, fast-mode pulse (write_flip) | 50 of 50 flip | 50 of 50, slowest flip 0.23 ns in a pulse of at least 1.69 ns | ss | schematic | met |
| Hold static noise margin, mean minus 3 sigma (hold_snm) | 250 mV | 560 mV | sf | schematic | met |
| Power at 100 MHz, checkerboard (power) | 1.5 mW | 1.27 mW | tt | extracted slice in the schematic array | met |
| Parity flag errors on transistors (parity_flag) | 0 | 0 | all five corners | extracted slice in the schematic array | met |
| Slow read against the keepers, 50 samples (keeper_contention, own) | 4.0 ns | 0.60 ns | fs | extracted slice | met |
| The same at 85 C (keeper_contention_hot, own) | 4.0 ns | 0.68 ns | fs, 85 C | extracted slice | met |
| Write wordline after the read closes, fast mode (read_before_write_fast, own) | at least 0.1 ns | 3.77 ns | ss | extracted slice in the schematic array | met |
| Write wordline after the read closes, slow mode (read_before_write_slow, own) | at least 0.1 ns | 0.41 ns | ff | extracted slice in the schematic array | met |
| Read model against the extracted slice, fast-mode access (model_agreement) | 15% | 1.8% | fs | model against a one-column transistor reference with the extracted slice | met |
| Parity flag errors on the model (parity_flag_model) | 0 | 0 | | logic RTL and behavioural array, Icarus | met |
| Logic bench failures (logic_bench) | 0 | 0 | | logic RTL and behavioural array, Icarus | met |
| Unknown outputs after power-up and one clock (logic_reset) | 0 | 0 | | logic RTL and mapped netlist, Icarus | met |
| Routing violations of the logic (logic_route) | 0 | 0 | | stock OpenROAD flow, sky130hd | met |
| Logic setup and hold slack, 5% derate (logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast) | at least 0 ns | setup 0.00 ns, hold 0.25 ns | slow and fast | routed logic | met |
| Stretch: fast-mode access at ss, extracted (access_fast_slow_corner) | 2.0 ns | 1.61 ns | ss | extracted slice in the schematic array | met |
| Stretch: standby leakage at 85 C (standby_leakage) | 200 nA | 2404 nA | tt, 85 C | schematic | missed |

The drawn slice has no DRC error in either deck and matches its schematic in LVS, and each planted fault fails its row: strong_keeper_size fails keeper_contention_hot, write_complement fails write_flip, parity_bit_dropped fails parity_flag_model (the flag row of the logic bench, since a parity tree short of a bit leaves every data bit right), and keeper_gate_net fails lvs. Read access at tt is 1.07 ns in fast mode and 1.14 ns in slow mode. The read model (barreg/model.py) agrees with its transistor reference to within 0.04 to 1.8% at the five corners, and that reference with the whole macro's access_fast to within 0.8%. The logic's setup slack is zero at both corners because the read address latches borrow time (up to 1.09 ns at the slow corner, within their limit), and its worst flip-flop or output path has 0.80 ns of slack. The only open item is the standby leakage stretch row, with three simulated attempts, in signoff/pending. The crossings of the corners (doc/crossings.rst), the setup and hold characterisation (doc/setup_hold.rst) and the model's sweep over supply and temperature (doc/datasheet.rst) were run outside CI.

CI took 39 minutes of wall time and 141.3 CPU-minutes (user and system of every process of `.ci/run`) on 8 cores, within the 200 CPU-minutes that let it end within 120 minutes on a 2-core machine. The runs of 19f7f97 and 0899340 took 152.5 and 129.1 CPU-minutes for the same Newton iteration counts, so the cost of an iteration varies by about 20% from run to run on this machine. signoff ran four simulations at a time, because a whole-macro run holds 4.3 GB. The minutes of each part, from the ngspice times that `.ci/run` prints and, for the model and the flow, from their own logs, against the plan's CPU targets:

| Part | Runs | CPU-minutes | Target |
|---|---|---|---|
| pattern_fast, 5 corners | 5 | 43.1 | 65 |
| pattern_slow, 5 corners | 5 | 30.2 | 45 |
| access_fast and access_slow, 5 corners each | 10 | 33.3 | 45 |
| write, 50 samples | 50 | 5.0 | 8 |
| keeper contention, 150 samples | 150 | 4.4 | 6 |
| hold_snm, droop and leakage | 252 | 6.6 | 6 |
| faults: write_complement and strong_keeper_size (keeper_gate_net is an lvs run and parity_bit_dropped an Icarus run, of seconds each) | 100 | 6.3 | 12 |
| slice_droop | 1 | 0.1 | 3 with drc, lvs and pex |
| model, 5 corners (block decks and transistor reference, elapsed time of its ngspice runs) | 20 | 7.7 | 8 |
| logic flow (the flow's own logs; the logic bench takes about a second) | 1 | 1.1 | 6 |
| all ngspice runs that `.ci/run` times | 573 | 129.2 | |

The rest of the 141.3 CPU-minutes went to signoff itself, the logic and layout build, the flow's make and timing sessions and the project's tests. Each pattern_fast run took 8.2 to 9.3 minutes and 15,000 to 18,200 Newton iterations, each pattern_slow run 5.2 to 6.8 minutes and 8,400 to 10,200 iterations, and each access run 2.3 to 4.6 minutes.

## Setting up

The macro needs the sky130A PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD), Python 3 with NumPy and pytest (matplotlib for the plots only), and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

On a fresh machine, `make all` maps the logic and draws the read slice (build/layout/barreg_slice.gds). The fast-mode pattern then runs at the typical corner with

    make sim BENCH=pattern_fast CORNER=tt

and the project's own tests, which CI runs, with

    make test

`make sim` takes any bench of signoff/barreg.toml and any corner of the locked limits, and stops with a message on an unknown one. `make logic_bench` runs the logic's Icarus benches and `make flow` the stock OpenROAD flow of the logic. Outside CI, `make crossings` runs the benches at the crossings of the corners (doc/crossings.rst), `make model-sweep` runs the read model over the whole supply and temperature range, and `make setup-hold` characterises the setup and hold times of the inputs. CI (`.ci/run`) builds the logic and the slice, runs `make test`, runs `signoff run` on every configuration in signoff/ (barreg.toml for the macro, barreg_slice.toml for the drawn slice alone), prints the open items and the ngspice minutes of every bench, and ends with its own wall and CPU time.

## Contents

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, the deck-level body of the macro (generated by scripts/body.py) and the product subcircuit barreg |
| layout/ | The Magic Tcl script that draws the read slice from the PDK's device generators |
| rtl/ | The logic in SystemVerilog (barreg_logic.sv, synthesised) and the behavioural model of the whole macro for SoC simulation (barreg_model.sv and barreg_array_model.sv, not synthesised) |
| mk/, flow/ | Make rules of the logic, the layout, the flow and the characterisation, and the OpenROAD flow's configuration and constraints |
| benches/ | ngspice testbenches, the shared harness, the stimulus and read plans (generated by barreg/pattern.py), the logic's Icarus benches, the setup and hold decks, and the configurations of the crossings and the characterisation |
| barreg/ | Stimulus generator, waveform measurements, the read model and its bench |
| scripts/ | Body generator, logic netlister, the logic bench and flow commands, characterisation runners, plots and run report |
| signoff/ | Sign-off configurations, locked limits and open items |
| tests/ | The project's tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | Datasheet, design review, design notes, crossings table and layout plot |
