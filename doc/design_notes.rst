Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that was made.

Whole-macro operating point
---------------------------

The DC operating point of the whole macro had not converged after more than two minutes at tt, with the 512 storage nodes preloaded by ``.ic``. Every whole-macro bench now starts its transient from the preloads with ``uic``. Under ``uic`` every other node starts at 0 V, so the inverters of the write-pulse chain in barreg_timing would race and could fire a write pulse before the first clock edge. The shared testbench harness therefore presets that chain to its rest state with clk low (``xtiming.w0`` to ``xtiming.w9``), for every whole-macro bench including leakage.

Solver time
-----------

With ngspice's default sparse solver, matrix factoring and solving took 40% of an access run at tt (65 s of 157 s for 8 ns). The configuration sets ``klu``, which brought factor and solve time below 10% of the run. The remaining cost is device evaluation, about 30 ms a Newton iteration for the whole macro, twice the plan's estimate of 15 ms.

Memory of a whole-macro run
---------------------------

A whole-macro run takes 4.3 GB. The PDK's continuous models define each transistor as a subcircuit that carries its own model card, so every device instance holds a full BSIM4 parameter set (about 0.7 MB). A short run of the same deck without the logic took 3.7 GB, which confirms that the cost scales with the device count. CI sizes the number of parallel sign-off runs by installed memory, one run per 5 GB.

Measures evaluated twice
------------------------

A ``.meas ... param=`` line was evaluated a second time after the ``.control`` block ran, and the second evaluation printed ``failed``, which would have voided the power figure. Derived figures (power_mw and the read-path stage times) are now computed in the ``.control`` block with ``meas``, ``let`` and ``print``, with deck parameters passed in through ``.csparam``.

Clock edge at start-up
----------------------

Under ``uic`` the clock pin (the output of the bench's clkbuf_4) shows one short pulse at time zero, so a measure that counts clock edges from the start picks the wrong cycle. The read-path stage measures start looking 1 ns before the edge of the cycle that they measure (``td``).

Standby leakage
---------------

The macro draws 2.40 uA from its supply at tt and 85 C with the clock stopped low, twelve times the 200 nA stretch row of the specification. Block runs at the same corner put 0.76 uA in the three decoders, 0.26 uA in barreg_timing, about 0.7 uA in the column periphery (output latches, write drivers, global bitlines and the slices' nand2s), 0.13 uA in the 256 cells and 2 nA in the logic. Nearly all of it flows through pfet_01v8 devices that are off in standby at the minimum length of 0.15 um. A 3 um device leaks 12.5 nA there at 0.15 um and 0.12 nA at 0.18 um, for 20% less drive.

Three attempts were simulated on the schematic with the leakage bench at tt and 85 C, in a copy of the project:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Standby current
   * - 1
     - Every 0.15 um pfet of the decoders, timing, global bitlines, output latches, write drivers and the slice's nand2s at 0.18 um and 1.25 times the width
     - 267 nA
   * - 2
     - Attempt 1, and the keeper inverter pfet and strong-keeper enable of every local bitline head
     - 251 nA
   * - 3
     - Attempt 2, and the cell pull-ups at 0.18 um
     - 156 nA

Attempt 2 costs fast-mode access at ss: 1.595 ns against 1.408 ns on the schematic, because the clock path of barreg_timing is slower (0.52 ns to the row-gate enable against 0.43 ns). Attempt 3 meets the stretch row on the schematic, but the drawn cell does not take a 0.18 um pull-up: the cell row then breaks the n-well spacing rule (nwell.2a, 8 errors in KLayout and 9 in Magic). None of the three is built. The change needs the cell redrawn with a merged n-well and the timing block's clock path resized, and every row judged again.

Leakage deck integration
------------------------

With trapezoidal integration the supply current of the leakage deck rang by about 25 uA from one step to the next after the ``uic`` start, which buried a figure of a few microamperes. The leakage deck uses Gear integration and averages the current from 50 to 60 ns. A 300 ns run settled 2% lower, at 2.35 uA.

CI time
-------

The first whole CI run took 66 minutes of wall time and 256 CPU-minutes, against 240 CPU-minutes planned. The five pattern_fast runs took 101 CPU-minutes, the five pattern_slow runs 70 and the ten access runs 48. Most of the remaining 37 CPU-minutes went to the 50 write samples, about 50 s each and mostly parsing. The Newton iteration counts stayed under the plan's 3,000 a cycle (about 1,100 a 10 ns cycle in pattern_fast), so the excess comes from the cost of each iteration. Only four runs share the 8 cores at a time, because a whole-macro run needs 4.3 GB. With the integration settings from the convergence check, device bypass in the fast decks, a write sample of one 100 MHz cycle and the faults on short benches, the CI runs of commits 5483657 and 75dc49c took 182.8 and 173.4 CPU-minutes and 48 and 45 minutes of wall time, with the extracted slice, its own configuration, the keeper contention rows and three faults added. With the read model (about 8.6 CPU-minutes over five corners), the logic bench, the OpenROAD flow (about 1.2) and the parity fault added, the CI runs of commits 19f7f97, 0899340 and 3214438 took 152.5, 129.1 and 141.3 CPU-minutes and 42, 36 and 39 minutes of wall time. Their whole-macro runs had the same Newton iteration counts as the earlier runs and took less time, so the cost of an iteration varies from run to run on this machine.

Strong keeper that did nothing
------------------------------

In the first cut the strong keeper (0.42/0.5 um) sat in series with a minimum enable switch (0.42/0.15 um), and the pair was weaker than the weak keeper's feedback path suggests. Enabling it in a fast-mode read moved access by about 0.01 ns, so no row could see it. The keeper is now sized from the noise on a held line. A slice-level study (one schematic slice, its two local bitline heads, two global bitline loads) put the dip of a held lbl_a at sf and 85 C at 23 mV from charge sharing alone and 143 mV with 2 fF of coupling to the other port's falling bitline, with a 0.64/0.15 um keeper and an enable of the same size (198 mV with 0.42 um). 0.64 um is the smallest width that holds that dip under 150 mV, a third of the PMOS threshold of the NAND2. The read stops at 1.12 um at fs and 85 C, 1.23 um at ss and 85 C, about 1.6 um at fs and -40 C and about 2.0 um at ss and -40 C (nominal, schematic), so the chosen width is 0.57 of the tightest cliff. The drawn slice keeps the two local bitlines 0.23 fF apart, well under the 2 fF of the study.

keeper_contention (ss and fs, 50 samples each) and keeper_contention_hot (fs at 85 C, 50 samples) hold that margin under mismatch on the extracted slice: every sample must trip its NAND2 within the 4.0 ns that the plan budgets for the slow-mode local bitline stage. ``signoff sim signoff/barreg.toml contention --corner fs`` gave 0.41 to 0.60 ns at fs and 0.45 to 0.68 ns at fs and 85 C.

Keeper enabled in fast mode
---------------------------

A strong keeper enabled in fast mode (slow_n driven from the latched mode instead of its complement) was run once as a candidate fault, in a copy of the schematic macro: access_fast at ss rose from 1.318 ns to 1.387 ns, which meets both access rows. It is not kept as a fault. The planted keeper fault draws the strong keeper and its enable at the NAND2's 1.26/0.15 um in the layout script, and the slice then never reads a 1 at fs and 85 C (lbl_ns is given the whole 5 ns window), against 1.10 ns at fs and 0.80 ns at ss. It fails keeper_contention_hot.

Write wordline before the latches close
---------------------------------------

In slow mode eval ends at the falling clock edge, and the first cut started the write pulse at that same edge. A block-level timing bench (barreg_timing, the three decoders, 32 output latches and lumped array loads) put the write wordline 0.08 to 0.15 ns ahead of the later of the read wordline fall and the latch close, at every corner and crossing that was run. The write enable now starts from tap w2 of the write pulse chain, three stages after the falling clock, and ends at w9 as before. The same bench then gave a margin of 0.37 ns (ff at 1.98 V and -40 C) to 0.89 ns (sf at 1.62 V and -40 C), a write pulse of 0.82 to 1.82 ns, and a write wordline that falls at most 3.34 ns after the falling clock edge. access_fast and access_slow print the margin as write_margin_ns, and the rows read_before_write_fast and read_before_write_slow hold it to 0.1 ns.

Time-step convergence of the whole-macro decks
----------------------------------------------

The first cut's access figures were not converged in the time step: access_fast at tt read 0.9427 ns with a 50 ps maximum step and 0.9046 ns with 12.5 ps. The truncation-error tolerance, not the maximum step, sets the accuracy of these decks, so each deck now sets trtol and a maximum step from a convergence check. The runs below were made on the first-cut circuit with ``signoff sim signoff/barreg.toml BENCH --corner C`` and one setting changed at a time. The reference of each timing deck is trtol=1 with the tighter maximum step, and CPU-s counts signoff and ngspice together.

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Settings
     - Figure
     - Against the reference
     - CPU-s
   * - access_fast, tt
     - trtol=1, 200 ps (reference)
     - access_ns 0.9047
     -
     - 320
   * - access_fast, tt
     - trtol=2, 500 ps (chosen)
     - access_ns 0.9070
     - +0.25%, stages within 0.56%
     - 246
   * - access_fast, tt
     - trtol=3, 500 ps
     - access_ns 0.9157
     - +1.22%
     - 202
   * - access_fast, ss
     - trtol=1, 200 ps (reference)
     - access_ns 1.3303
     -
     - 321
   * - access_fast, ss
     - trtol=2, 500 ps (chosen)
     - access_ns 1.3304
     - +0.01%, stages within 0.33%
     - 261
   * - access_slow, tt
     - trtol=1, 5 ns (reference)
     - access_ns 0.8931
     -
     - 388
   * - access_slow, tt and ss
     - trtol=1, 50 ns (chosen)
     - access_ns 0.8931 and 1.3186
     - 0.00% at both
     - 257 and 273
   * - access_slow, ss
     - trtol=2, 50 ns
     - eval_end_margin_ns
     - +1.22%
     - 236
   * - pattern_fast, tt
     - default trtol, 50 ps (reference)
     - power_mw 1.1163, errors 0
     -
     - 1091
   * - pattern_fast, tt
     - default trtol, 500 ps (chosen)
     - power_mw 1.1218, errors 0
     - +0.49%
     - 690
   * - pattern_slow, tt
     - default trtol, 5 ns (first cut)
     - errors 0, flag_errors 0
     -
     - 753
   * - pattern_slow, tt
     - default trtol, 200 ns (chosen)
     - errors 0, flag_errors 0
     - unchanged
     - 389

A tighter pattern_fast run (trtol=1, 200 ps) moved power by only 0.02% from the reference, so the reference stands for power. The pattern decks still print access_ns and perr_ns, which are not converged at their settings (pattern_fast's access_ns is 0.9027 ns at trtol=1 and 0.9375 ns as chosen). No row judges them, and the access decks are the source of every timing figure. pattern_slow spends nearly all of its time at the 24 clock edges and the input changes after them (about 330 Newton iterations an edge), which no maximum step removes. About 40 CPU-s of every whole-macro run is netlist expansion and parsing before the transient starts, whatever the settings.

Device bypass
-------------

ngspice's bypass option skips the evaluation of a device whose terminal voltages have not moved since the last iteration. On the circuit with the extracted slice, one run each at tt: access_fast gave 1.0705 ns with and without it (4,524 and 4,543 Newton iterations, 242 and 276 s), and pattern_fast gave 0 errors, 0 flag errors and 1.2682 against 1.2680 mW (15,506 and 15,540 iterations, 670 and 765 s, the matrix load time falling from 553 to 420 s). Both decks set it. access_slow and pattern_slow do not, because no run has checked it there, and the slow decks hold nodes that move slowly over long evaluate phases.

Stalled start of access_slow
----------------------------

access_slow stopped 0.5 ps into its transient at fs with 1.98 V and 85 C, a crossing outside the locked corners, with "Timestep too small" at the body node of a pfet_01v8 in an extracted slice. Under ``uic`` every node but the preloads starts at 0 V, and with trtol=1 the first steps from the 50 ps guess were cut below ngspice's minimum. The deck now starts from a 5 ps step (the step argument of ``.tran``), which changes nothing once the step is set by the truncation error, and the same crossing then met its rows (1.091 ns access, 0.420 ns write margin).

Read model against its transistor reference
-------------------------------------------

The first model took the read stack current with the wordline already at the supply, from the wordline's 50% point on. It read 1.373 ns at ss against 1.609 ns for the one-column transistor reference (14.7%, close to the 15% limit), and the local bitline stage alone was 0.197 ns against 0.357 ns. The read wordline rises slowly under the load of 16 columns, so the stack current grows with it. The model now tabulates the stack current against both the line and the wordline voltage (nested DC sweeps) and integrates the fall along the wordline waveform of its periphery simulation. The global bitline is handled the same way, against the nand2 output that the stage simulation gives. The error is now 0.04 to 1.8% over the five corners (the CI run of commit 19f7f97).

Droop of the read model
-----------------------

An edge dip estimated from the slice's extracted coupling capacitors and the inner node of the selected read stack, all charge arriving at once, gave 152 mV at ss, ten times the transistor figure, because the keepers restore the line while the charge arrives. The model now takes the charge that a held line gives up at the start of eval from a transient block simulation (the line forced at the supply while its own wordline rises on a stored 0, port b reads a 1 beside it and the write bitlines swap) and feeds it in over the time in which 80% of it arrives, against the keeper and leakage currents of the DC sweeps. At ff this gives 17.6 mV against the 22.5 mV of the droop bench, both in the CI run of commit 19f7f97.

DC sweeps that flipped a cell
-----------------------------

With the stored values set by ``.nodeset``, the held-line sweep at tt and ff found the selected cell storing a 1, so the line discharged and the model's droop read the full supply. Sources on the storage nodes now hold every cell's value in the DC sweeps.

Slow DC sweeps under signoff
----------------------------

Run by signoff, the model's nested DC sweeps took about ten times as long as by hand (more than six minutes against 30 s for the sweeps at tt). The cause is the ``ngbehavior=hsa`` line of signoff's ngspice init file. The model bench runs ngspice with an init file of its own that sets only ``num_threads=1`` and ``ng_nomodcheck``, and its decks select the sparse solver. The figures do not depend on it, since the kit's combined models need no compatibility mode.

Model under a planted fault
---------------------------

With strong_keeper_size applied to a clone of commit c1a8b36 (the slice's strong keeper and its enable drawn at the nand2 pfet size) and the slice redrawn by ``make all``, ``signoff sim signoff/barreg.toml model --corner fs`` gave a slow-mode model access of 1.707 ns against 1.380 ns on the clean design, and a fast-mode access of 1.330 ns against 1.311 ns (the clean figures from the CI run of commit 19f7f97). Its transistor reference gave 2.149 ns and 1.469 ns in slow mode. The model's slow-mode error grows to 20.6% under the fault, where the stronger keeper holds the line near the nand2 threshold for longer than the quasi-static currents predict.
