Corner crossings
================

The five locked corners pair each process with one supply, one temperature and one res and cap setting. The specification's ranges allow other pairings (1.62 to 1.98 V, -40 to 85 C, every process, res and cap at either extreme), so the shortest testbench of each block is run once at nine crossings that no locked corner covers. These runs are not part of CI.

Crossings
---------

The first five crossings take supply or temperature to the other end of its range and keep the res and cap of the process's locked corner (high for ss and fs, low for ff and sf). The last four keep the locked supply and temperature and take res and cap to the other extreme. A crossing's name gives its process, supply and temperature (m40c is -40 C), and the suffix rc_low or rc_high marks the four with res and cap moved. Note that in this kit fs has the slow NMOS and the fast PMOS.

.. code-block:: text

   ss_1p62v_85c          ff_1p62v_85c          ff_1p98v_m40c
   fs_1p98v_85c          sf_1p62v_m40c
   ss_1p62v_m40c_rc_low  ff_1p98v_85c_rc_high  fs_1p62v_m40c_rc_low  sf_1p98v_85c_rc_high

The testbenches, and the blocks that each covers, are these:

- hold_snm (bitcell, 50 mismatch samples) and write (bitcell, write driver, write decoder row and write pulse, nominal only because a sample costs about 10 s).
- contention (slice local bitline heads against a slow-mode read, 50 mismatch samples), droop (one column in slow mode) and slice_droop (the extracted slice alone).
- access_fast and access_slow (the whole macro with its timing, decoders, global bitlines, output latches and logic). Both print access_ns, errors, the read-path stage times and write_margin_ns.

The whole slow-mode pattern also runs at 50 MHz at ss and ff, as described below.

Running the crossings
---------------------

The crossings run with

.. code-block:: text

   make crossings
   make crossings CROSSINGS_ARGS="--only small"
   make crossings CROSSINGS_ARGS="--crossing fs_1p98v_85c --bench access_slow"

which builds the logic and the slice and then runs scripts/crossings.py. The script calls ``signoff sim`` once for every bench at every crossing, and ``--list`` prints those commands without running them. The small benches run one after another with their samples on three cores. The whole-macro runs follow, at most two at a time because each holds 4.3 GB. Each run leaves the following in build/crossings:

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - CROSSING/BENCH/
     - The run folder of ``signoff sim`` (decks, logs, spec/table.md and spec/values.csv)
   * - CROSSING/BENCH.log
     - The command, every figure and row verdict that signoff printed, the exit status and the CPU seconds of the run with all its simulations
   * - runs.csv
     - One line a run, appended

The configurations are benches/crossings/crossings.toml, which includes signoff/barreg.toml and the crossing corners of benches/crossings/corners.toml, and benches/crossings/crossings_slice.toml, which does the same for signoff/barreg_slice.toml and serves slice_droop. Both stay outside signoff/, so CI never runs them. ``--corner`` puts every row of a bench at the crossing in place of the row's own corners.

Slow mode at 50 MHz
-------------------

The slow range reaches 50 MHz, with a high phase of at least 9 ns. The bench pattern_slow_50mhz runs the eight-word pattern of pattern_slow with a 20 ns period, which leaves a high phase of 9.9 ns at the source after its 100 ps edge. Its stimulus and read plan are written to benches/crossings/stimulus by

.. code-block:: text

   python3 -m barreg.pattern --variant pattern_slow 20 pattern_slow_50mhz --out benches/crossings/stimulus

and its deck is benches/pattern_slow.sp with the include paths and the data file renamed. tests/test_crossings.py fails when the stimulus is stale or the two decks differ in anything else. crossings.toml holds errors and flag_errors to 0 and access_ns to 8.0 ns at ss and ff.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 14 10 34 18 10 14

   * - Crossing
     - Bench
     - Figures
     - Rows
     - Netlist
     - Command
   * - ``ss_1p62v_85c`` (res, cap high)
     - hold_snm
     - snm_mv 599.3 mV, mean minus 3 sigma of 50 samples (samples 601.5 to 690.4 mV, sigma 20.3 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner ss_1p62v_85c -j 3 --out build/crossings/ss_1p62v_85c/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.193 ns, wpulse_ns 1.826 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner ss_1p62v_85c --samples 0 -j 3 --out build/crossings/ss_1p62v_85c/write``
   * -
     - contention
     - lbl_ns 0.656 ns, worst of 50 samples (from 0.483 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner ss_1p62v_85c -j 3 --out build/crossings/ss_1p62v_85c/contention``
   * -
     - droop
     - droop_mv 13.2 mV (edge dip 13.2 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner ss_1p62v_85c -j 3 --out build/crossings/ss_1p62v_85c/droop``
   * -
     - slice_droop
     - droop_mv 36.1 mV (edge dip 4.7 mV, tail 35.7 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner ss_1p62v_85c -j 3 --out build/crossings/ss_1p62v_85c/slice_droop``
   * -
     - access_fast
     - access_ns 1.577 ns, errors 0, write_margin_ns 3.541 ns, stage_row_gate_ns 0.452 ns, stage_wordline_ns 0.193 ns, eval_end_margin_ns 2.289 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner ss_1p62v_85c -j 1 --out build/crossings/ss_1p62v_85c/access_fast``
   * -
     - access_slow
     - access_ns 1.717 ns, errors 0, write_margin_ns 0.782 ns, stage_row_gate_ns 0.416 ns, stage_wordline_ns 0.192 ns, eval_end_margin_ns -0.472 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner ss_1p62v_85c -j 1 --out build/crossings/ss_1p62v_85c/access_slow``
   * - ``ff_1p62v_85c`` (res, cap low)
     - hold_snm
     - snm_mv 522.3 mV, mean minus 3 sigma of 50 samples (samples 526.9 to 635.5 mV, sigma 24.3 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner ff_1p62v_85c -j 3 --out build/crossings/ff_1p62v_85c/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.120 ns, wpulse_ns 1.364 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner ff_1p62v_85c --samples 0 -j 3 --out build/crossings/ff_1p62v_85c/write``
   * -
     - contention
     - lbl_ns 0.390 ns, worst of 50 samples (from 0.300 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner ff_1p62v_85c -j 3 --out build/crossings/ff_1p62v_85c/contention``
   * -
     - droop
     - droop_mv 12.8 mV (edge dip 12.8 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner ff_1p62v_85c -j 3 --out build/crossings/ff_1p62v_85c/droop``
   * -
     - slice_droop
     - droop_mv 35.6 mV (edge dip 1.8 mV, tail 35.8 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner ff_1p62v_85c -j 3 --out build/crossings/ff_1p62v_85c/slice_droop``
   * -
     - access_fast
     - access_ns 1.100 ns, errors 0, write_margin_ns 3.967 ns, stage_row_gate_ns 0.335 ns, stage_wordline_ns 0.147 ns, eval_end_margin_ns 2.994 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner ff_1p62v_85c -j 1 --out build/crossings/ff_1p62v_85c/access_fast``
   * -
     - access_slow
     - access_ns 1.178 ns, errors 0, write_margin_ns 0.625 ns, stage_row_gate_ns 0.311 ns, stage_wordline_ns 0.147 ns, eval_end_margin_ns -0.356 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner ff_1p62v_85c -j 1 --out build/crossings/ff_1p62v_85c/access_slow``
   * - ``ff_1p98v_m40c`` (res, cap low)
     - hold_snm
     - snm_mv 633.1 mV, mean minus 3 sigma of 50 samples (samples 636.1 to 788.3 mV, sigma 32.6 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner ff_1p98v_m40c -j 3 --out build/crossings/ff_1p98v_m40c/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.081 ns, wpulse_ns 0.825 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner ff_1p98v_m40c --samples 0 -j 3 --out build/crossings/ff_1p98v_m40c/write``
   * -
     - contention
     - lbl_ns 0.229 ns, worst of 50 samples (from 0.194 ns); at 85 C 0.285 ns (from 0.233 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner ff_1p98v_m40c -j 3 --out build/crossings/ff_1p98v_m40c/contention``
   * -
     - droop
     - droop_mv 33.8 mV (edge dip 33.8 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner ff_1p98v_m40c -j 3 --out build/crossings/ff_1p98v_m40c/droop``
   * -
     - slice_droop
     - droop_mv 48.0 mV (edge dip 1.6 mV, tail 48.0 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner ff_1p98v_m40c -j 3 --out build/crossings/ff_1p98v_m40c/slice_droop``
   * -
     - access_fast
     - access_ns 0.774 ns, errors 0, write_margin_ns 4.402 ns, stage_row_gate_ns 0.234 ns, stage_wordline_ns 0.109 ns, eval_end_margin_ns 3.791 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner ff_1p98v_m40c -j 1 --out build/crossings/ff_1p98v_m40c/access_fast``
   * -
     - access_slow
     - access_ns 0.808 ns, errors 0, write_margin_ns 0.362 ns, stage_row_gate_ns 0.221 ns, stage_wordline_ns 0.109 ns, eval_end_margin_ns -0.254 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner ff_1p98v_m40c -j 1 --out build/crossings/ff_1p98v_m40c/access_slow``
   * - ``fs_1p98v_85c`` (res, cap high)
     - hold_snm
     - snm_mv 668.2 mV, mean minus 3 sigma of 50 samples (samples 674.5 to 759.0 mV, sigma 20.1 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner fs_1p98v_85c -j 3 --out build/crossings/fs_1p98v_85c/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.120 ns, wpulse_ns 1.119 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner fs_1p98v_85c --samples 0 -j 3 --out build/crossings/fs_1p98v_85c/write``
   * -
     - contention
     - lbl_ns 0.423 ns, worst of 50 samples (from 0.318 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner fs_1p98v_85c -j 3 --out build/crossings/fs_1p98v_85c/contention``
   * -
     - droop
     - droop_mv 22.5 mV (edge dip 22.5 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner fs_1p98v_85c -j 3 --out build/crossings/fs_1p98v_85c/droop``
   * -
     - slice_droop
     - droop_mv 44.3 mV (edge dip 3.5 mV, tail 44.3 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner fs_1p98v_85c -j 3 --out build/crossings/fs_1p98v_85c/slice_droop``
   * -
     - access_fast
     - access_ns 0.977 ns, errors 0, write_margin_ns 4.060 ns, stage_row_gate_ns 0.294 ns, stage_wordline_ns 0.119 ns, eval_end_margin_ns 3.339 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner fs_1p98v_85c -j 1 --out build/crossings/fs_1p98v_85c/access_fast``
   * -
     - access_slow
     - access_ns 1.091 ns, errors 0, write_margin_ns 0.420 ns, stage_row_gate_ns 0.272 ns, stage_wordline_ns 0.119 ns (after the deck's first step was cut to 5 ps, see Failures)
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner fs_1p98v_85c``
   * - ``sf_1p62v_m40c`` (res, cap low)
     - hold_snm
     - snm_mv 472.8 mV, mean minus 3 sigma of 50 samples (samples 476.0 to 633.8 mV, sigma 30.4 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner sf_1p62v_m40c -j 3 --out build/crossings/sf_1p62v_m40c/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.149 ns, wpulse_ns 1.651 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner sf_1p62v_m40c --samples 0 -j 3 --out build/crossings/sf_1p62v_m40c/write``
   * -
     - contention
     - lbl_ns 0.372 ns, worst of 50 samples (from 0.305 ns); at 85 C 0.397 ns (from 0.322 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner sf_1p62v_m40c -j 3 --out build/crossings/sf_1p62v_m40c/contention``
   * -
     - droop
     - droop_mv 18.4 mV (edge dip 18.4 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner sf_1p62v_m40c -j 3 --out build/crossings/sf_1p62v_m40c/droop``
   * -
     - slice_droop
     - droop_mv 31.3 mV (edge dip 3.4 mV, tail 31.2 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner sf_1p62v_m40c -j 3 --out build/crossings/sf_1p62v_m40c/slice_droop``
   * -
     - access_fast
     - access_ns 1.348 ns, errors 0, write_margin_ns 3.931 ns, stage_row_gate_ns 0.384 ns, stage_wordline_ns 0.201 ns, eval_end_margin_ns 2.612 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner sf_1p62v_m40c -j 1 --out build/crossings/sf_1p62v_m40c/access_fast``
   * -
     - access_slow
     - access_ns 1.377 ns, errors 0, write_margin_ns 0.890 ns, stage_row_gate_ns 0.364 ns, stage_wordline_ns 0.201 ns, eval_end_margin_ns -0.441 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner sf_1p62v_m40c -j 1 --out build/crossings/sf_1p62v_m40c/access_slow``
   * - ``ss_1p62v_m40c_rc_low`` (res, cap low)
     - hold_snm
     - snm_mv 617.7 mV, mean minus 3 sigma of 50 samples (samples 614.0 to 738.5 mV, sigma 25.5 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner ss_1p62v_m40c_rc_low -j 3 --out build/crossings/ss_1p62v_m40c_rc_low/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.205 ns, wpulse_ns 1.750 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner ss_1p62v_m40c_rc_low --samples 0 -j 3 --out build/crossings/ss_1p62v_m40c_rc_low/write``
   * -
     - contention
     - lbl_ns 0.583 ns, worst of 50 samples (from 0.435 ns); at 85 C 0.656 ns (from 0.483 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner ss_1p62v_m40c_rc_low -j 3 --out build/crossings/ss_1p62v_m40c_rc_low/contention``
   * -
     - droop
     - droop_mv 17.2 mV (edge dip 17.2 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner ss_1p62v_m40c_rc_low -j 3 --out build/crossings/ss_1p62v_m40c_rc_low/droop``
   * -
     - slice_droop
     - droop_mv 34.2 mV (edge dip 6.6 mV, tail 33.7 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner ss_1p62v_m40c_rc_low -j 3 --out build/crossings/ss_1p62v_m40c_rc_low/slice_droop``
   * -
     - access_fast
     - access_ns 1.609 ns, errors 0, write_margin_ns 3.771 ns, stage_row_gate_ns 0.431 ns, stage_wordline_ns 0.213 ns, eval_end_margin_ns 2.421 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner ss_1p62v_m40c_rc_low -j 1 --out build/crossings/ss_1p62v_m40c_rc_low/access_fast``
   * -
     - access_slow
     - access_ns 1.696 ns, errors 0, write_margin_ns 0.857 ns, stage_row_gate_ns 0.409 ns, stage_wordline_ns 0.212 ns, eval_end_margin_ns -0.491 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner ss_1p62v_m40c_rc_low -j 1 --out build/crossings/ss_1p62v_m40c_rc_low/access_slow``
   * - ``ff_1p98v_85c_rc_high`` (res, cap high)
     - hold_snm
     - snm_mv 579.3 mV, mean minus 3 sigma of 50 samples (samples 587.1 to 715.7 mV, sigma 28.6 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner ff_1p98v_85c_rc_high -j 3 --out build/crossings/ff_1p98v_85c_rc_high/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.086 ns, wpulse_ns 0.981 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner ff_1p98v_85c_rc_high --samples 0 -j 3 --out build/crossings/ff_1p98v_85c_rc_high/write``
   * -
     - contention
     - lbl_ns 0.285 ns, worst of 50 samples (from 0.233 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner ff_1p98v_85c_rc_high -j 3 --out build/crossings/ff_1p98v_85c_rc_high/contention``
   * -
     - droop
     - droop_mv 22.5 mV (edge dip 22.5 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner ff_1p98v_85c_rc_high -j 3 --out build/crossings/ff_1p98v_85c_rc_high/droop``
   * -
     - slice_droop
     - droop_mv 45.6 mV (edge dip 2.5 mV, tail 46.0 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner ff_1p98v_85c_rc_high -j 3 --out build/crossings/ff_1p98v_85c_rc_high/slice_droop``
   * -
     - access_fast
     - access_ns 0.833 ns, errors 0, write_margin_ns 4.232 ns, stage_row_gate_ns 0.261 ns, stage_wordline_ns 0.114 ns, eval_end_margin_ns 3.557 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner ff_1p98v_85c_rc_high -j 1 --out build/crossings/ff_1p98v_85c_rc_high/access_fast``
   * -
     - access_slow
     - access_ns 0.889 ns, errors 0, write_margin_ns 0.407 ns, stage_row_gate_ns 0.241 ns, stage_wordline_ns 0.113 ns, eval_end_margin_ns -0.274 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner ff_1p98v_85c_rc_high -j 1 --out build/crossings/ff_1p98v_85c_rc_high/access_slow``
   * - ``fs_1p62v_m40c_rc_low`` (res, cap low)
     - hold_snm
     - snm_mv 618.0 mV, mean minus 3 sigma of 50 samples (samples 632.4 to 698.5 mV, sigma 18.1 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner fs_1p62v_m40c_rc_low -j 3 --out build/crossings/fs_1p62v_m40c_rc_low/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.176 ns, wpulse_ns 1.417 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner fs_1p62v_m40c_rc_low --samples 0 -j 3 --out build/crossings/fs_1p62v_m40c_rc_low/write``
   * -
     - contention
     - lbl_ns 0.605 ns, worst of 50 samples (from 0.410 ns); at 85 C 0.682 ns (from 0.449 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner fs_1p62v_m40c_rc_low -j 3 --out build/crossings/fs_1p62v_m40c_rc_low/contention``
   * -
     - droop
     - droop_mv 14.4 mV (edge dip 14.4 mV, tail 0.0 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner fs_1p62v_m40c_rc_low -j 3 --out build/crossings/fs_1p62v_m40c_rc_low/droop``
   * -
     - slice_droop
     - droop_mv 35.8 mV (edge dip 4.6 mV, tail 35.6 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner fs_1p62v_m40c_rc_low -j 3 --out build/crossings/fs_1p62v_m40c_rc_low/slice_droop``
   * -
     - access_fast
     - access_ns 1.332 ns, errors 0, write_margin_ns 3.922 ns, stage_row_gate_ns 0.364 ns, stage_wordline_ns 0.164 ns, eval_end_margin_ns 2.870 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner fs_1p62v_m40c_rc_low -j 1 --out build/crossings/fs_1p62v_m40c_rc_low/access_fast``
   * -
     - access_slow
     - access_ns 1.478 ns, errors 0, write_margin_ns 0.664 ns, stage_row_gate_ns 0.342 ns, stage_wordline_ns 0.163 ns, eval_end_margin_ns -0.397 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner fs_1p62v_m40c_rc_low -j 1 --out build/crossings/fs_1p62v_m40c_rc_low/access_slow``
   * - ``sf_1p98v_85c_rc_high`` (res, cap high)
     - hold_snm
     - snm_mv 559.7 mV, mean minus 3 sigma of 50 samples (samples 563.7 to 717.0 mV, sigma 32.7 mV)
     - hold_snm met
     - schematic
     - ``signoff sim benches/crossings/crossings.toml hold_snm --corner sf_1p98v_85c_rc_high -j 3 --out build/crossings/sf_1p98v_85c_rc_high/hold_snm``
   * -
     - write
     - flipped 1, flip_ns 0.091 ns, wpulse_ns 1.133 ns (nominal)
     - write_flip not judged, its 50 samples were not run
     - schematic
     - ``signoff sim benches/crossings/crossings.toml write --corner sf_1p98v_85c_rc_high --samples 0 -j 3 --out build/crossings/sf_1p98v_85c_rc_high/write``
   * -
     - contention
     - lbl_ns 0.293 ns, worst of 50 samples (from 0.248 ns)
     - keeper_contention met, keeper_contention_hot met (at 85 C)
     - extracted slice, schematic global bitlines
     - ``signoff sim benches/crossings/crossings.toml contention --corner sf_1p98v_85c_rc_high -j 3 --out build/crossings/sf_1p98v_85c_rc_high/contention``
   * -
     - droop
     - droop_mv 21.8 mV (edge dip 21.8 mV, tail 0.1 mV)
     - droop_slow met
     - extracted slice in the schematic column
     - ``signoff sim benches/crossings/crossings.toml droop --corner sf_1p98v_85c_rc_high -j 3 --out build/crossings/sf_1p98v_85c_rc_high/droop``
   * -
     - slice_droop
     - droop_mv 46.4 mV (edge dip 1.5 mV, tail 46.3 mV)
     - slice_droop met
     - extracted slice alone
     - ``signoff sim benches/crossings/crossings_slice.toml slice_droop --corner sf_1p98v_85c_rc_high -j 3 --out build/crossings/sf_1p98v_85c_rc_high/slice_droop``
   * -
     - access_fast
     - access_ns 0.938 ns, errors 0, write_margin_ns 4.122 ns, stage_row_gate_ns 0.291 ns, stage_wordline_ns 0.129 ns, eval_end_margin_ns 3.339 ns
     - access_fast met, access_fast_slow_corner met (stretch), read_before_write_fast met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_fast --corner sf_1p98v_85c_rc_high -j 1 --out build/crossings/sf_1p98v_85c_rc_high/access_fast``
   * -
     - access_slow
     - access_ns 0.978 ns, errors 0, write_margin_ns 0.482 ns, stage_row_gate_ns 0.269 ns, stage_wordline_ns 0.129 ns, eval_end_margin_ns -0.308 ns
     - access_slow met, read_before_write_slow met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml access_slow --corner sf_1p98v_85c_rc_high -j 1 --out build/crossings/sf_1p98v_85c_rc_high/access_slow``
   * - ``ss`` (locked, 1.62 V, -40 C, res, cap high)
     - pattern_slow_50mhz
     - errors 0, flag_errors 0, access_ns 1.756 ns, perr_ns 2.478 ns
     - function_slow_50mhz met, parity_flag_slow_50mhz met, access_slow_50mhz met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml pattern_slow_50mhz --corner ss -j 1 --out build/crossings/ss/pattern_slow_50mhz``
   * - ``ff`` (locked, 1.98 V, 85 C, res, cap low)
     - pattern_slow_50mhz
     - errors 0, flag_errors 0, access_ns 0.941 ns, perr_ns 1.311 ns
     - function_slow_50mhz met, parity_flag_slow_50mhz met, access_slow_50mhz met
     - extracted slice in the schematic array
     - ``signoff sim benches/crossings/crossings.toml pattern_slow_50mhz --corner ff -j 1 --out build/crossings/ff/pattern_slow_50mhz``

Every figure above comes from one ``signoff sim`` run at the crossing named. The whole-macro decks ran with their integration settings as committed after their time-step convergence check. Device bypass (``bypass=1``) was added to access_fast after these runs, so its figures here come from the deck without it, which its comment says gives the same figures. Figures of hold_snm and contention are over 50 fixed-seed mismatch samples, and every other figure is nominal. The netlist column says which blocks are extracted. The extracted slice is Magic's capacitance extraction of the drawn read slice, and every other block is its schematic with estimated wire loads.

Failures
--------

access_slow stopped at fs_1p98v_85c on its first run. ngspice gave up 0.5 ps into the transient ("Timestep too small", at the body node of a pfet_01v8 in the extracted slice of column 11), so that run gave no figure. Two 5 ns runs of the same deck in a scratch copy pointed at the start of the transient. With trtol=1 and the deck's 50 ps first step the run stopped at the same time and node, and with the default trtol it passed the start. The deck's first step (the step argument of ``.tran``) was then cut to 5 ps, with trtol=1 and the 50 ns maximum step kept, and the whole run at fs_1p98v_85c met access_slow (1.091 ns) and read_before_write_slow (0.420 ns). The same deck gave 1.137 ns at tt. The other crossings of access_slow ran with the 50 ps first step and were not run again.

Every other row that was judged was met at every crossing that was run.

Notes on the figures
--------------------

- The write ran nominal only, so its row write_flip, which needs 50 samples, was not judged. The nominal cell flipped at every crossing, and the shortest write pulse was 0.825 ns (ff_1p98v_m40c) against a flip of 0.081 ns.
- keeper_contention_hot sets the temperature to 85 C, so at the cold crossings its 50 samples ran at 85 C with the crossing's process, supply, res and cap.
- res and cap reach only the PDK's resistor and capacitor models, and the macro holds none of those devices (the extracted slice carries plain capacitances). The four rc crossings therefore repeat the locked corners. A nominal write at ss and at ss_1p62v_m40c_rc_low, and droop at ff and at ff_1p98v_85c_rc_high, printed the same figures to the last digit (``signoff sim benches/crossings/crossings.toml write --corner ss --samples 0 -j 1 --out build/crossings_check/ss_write`` and ``signoff sim benches/crossings/crossings.toml droop --corner ff -j 1 --out build/crossings_check/ff_droop``).
- In slow mode eval follows the clock, so its fall lags the falling clock and eval_end_margin_ns is negative. No row judges it.
- access_ns and perr_ns of pattern_slow_50mhz come from a function deck with a 200 ns maximum step and the default trtol, which is not converged for timing. access_slow is the converged slow-mode access.

CPU time
--------

CPU seconds count signoff and ngspice together. The 45 runs of the small benches took 65.7 CPU-minutes (hold_snm 109 to 144 CPU-s a crossing, contention 249 to 291, write, droop and slice_droop 9 to 19). The 20 whole-macro runs took 98.1 CPU-minutes (access_fast 230 to 317 CPU-s, access_slow 283 to 349 where it finished, pattern_slow_50mhz 509 at ss and 411 at ff, and 100 for the access_slow run that stopped).

Not run
-------

- The 50 mismatch samples of write at the crossings.
- pattern_fast, pattern_slow at 1 MHz and leakage at the crossings, and pattern_slow_50mhz at any corner but ss and ff.
- access_fast with ``bypass=1`` at any crossing.
- access_slow with the 5 ps first step at any crossing but fs_1p98v_85c.
