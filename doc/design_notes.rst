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

Attempt 2 costs fast-mode access at ss: 1.595 ns against 1.408 ns on the schematic, because the clock path of barreg_timing is slower (0.52 ns to the row-gate enable against 0.43 ns). Attempt 3 met the stretch row on the schematic, but the old drawn cell did not take a 0.18 um pull-up, because the cell row then broke the n-well spacing rule (nwell.2a).

The fix that is built is attempt 3 on the redrawn cell, whose well is painted from its devices: every pfet that is off with the clock stopped low is 0.18 um long at 1.25 times its width, and the cell pull-ups are 0.42/0.18 um. The leakage bench at tt and 85 C then gave 156.8 nA on the schematic and 163.2 nA with every leaf of the column extracted and the routed logic. The pfets of the read path's rising edges were widened to win back access: the second clock inverter (6.5 um), the first and last stage of each row-gate enable driver (2.1 and 20 um), the sense inverter (2.0 um) and the output buffer (3.2 um), with the output latch's storage nfet at 1.0 um for the falling edge that turns the output buffer on. access_fast at ss went from 1.596 ns after the resize to 1.528 ns on the schematic. With the leaves extracted it is 1.81 ns, and the split of one read at ss puts the extra time in the wiring of the drawn leaves: 0.32 ns from wordline to local bitline, 0.22 ns from there through the NAND2, 0.07 ns on the global bitline, 0.11 ns in the sense inverter and 0.44 ns in the latch and output buffer before the storage nfet was widened.

Compact cell
------------

The cell is three hand-drawn strips of shared diffusion: the pull-up pair in an n-well at the column edge, port b's read stack with the q pull-down and its pass gate, and the mirror of that strip for port a. Gates sit at a 0.43 um pitch with pads alternating top and bottom, and both q gates of port a's strip share one pad. It is 6.555 x 1.950 um (12.78 um2) against 10.6 x 1.950 um before. These failures were met drawing it, each in Magic's full rules (euclidean) or in the kit's KLayout deck:

* The pull-up strip started 0.135 um from the column edge, so the n-well enclosed its pdiff by 0.135 um (diff/tap.8). The strip now starts 0.18 um in, and mirrored neighbours then have 0.36 um between their pdiffs.
* Magic's via1 layer is the 0.26 um landing contact, not the 0.15 um cut, and painting the cut size gave 142 via.1a errors. Every via is painted at Magic's contact size.
* A 0.29 um metal1 landing on the q and qb contacts came 0.13 um from the other storage track (met1.2), and a 0.23 um one lacked its end enclosure (met1.5). A 0.23 um metal1 now runs from the contact straight to its own track, with the mcon moved 0.03 um toward that track.
* Where a 0.52 um read device and a 0.42 um pull-down share a contact, a 0.28 um terminal failed poly.7 and poly.4. Those terminals are 0.325 um wide, with the width step 0.25 um from the wider gate.
* The top tap row's vss contact fell inside the nand2's n-well and landed on the n-tap, shorting vdd to vss. Tap rows place vss contacts only outside the well.
* With the heads above the cells, the upper cells were more than 15 um from a tap (LU.2, LU.3). A tap row now sits between the cells and the heads.
* In the nand2 rows lbl_a coupled 1.34 fF to lbl_a_far, which gave 71 mV of droop when the far input fell. Each far input now has a vss line between it and its local bitline: 0.255 fF and 13.6 mV in the same deck.
* Terminal centres on 2.5 nm half-steps left metal2 slivers once a size changed (met2.1). Centres are kept on the 5 nm grid.
* The coupling to the mirrored neighbour's facing lbl_a was 0.41 fF. A narrower landing and a metal1 vss shield at the edge bring it to 0.29 fF in the slice and 0.22 fF in the half-column.

Mirrored columns
----------------

Two and four slices, and two and four half-columns, were placed at the 6.555 um pitch with every other one mirrored, in a scratch cell read from the built GDS, and checked with Magic (``drc euclidean on; drc style drc(full); drc check``) and with the kit's KLayout deck (sky130A_mr.drc, one thread, feol, beol and offgrid). Every placement gave 0 errors in both. Two slices in the same orientation gave 43 diff/tap.9 error boxes in Magic and none in KLayout, whose deck does not check that rule, so only mirroring makes the columns abut. The column periphery was checked the same way at pitches of 6.4, 6.6, 7.0 and 10.6 um (two and four columns of each block, and a mirrored stack of two output latches and two global bitlines): 0 errors in Magic and in KLayout.

Column periphery layout
-----------------------

The global bitline, output latch and write driver are drawn by layout/barreg_column.tcl at the column pitch, which it reads from barreg/floorplan.py. Failures met on the way:

* Devices generated after the block cell was opened switched the edit cell. Every device of a block is now generated before the block cell is created.
* The first row's metal1 tracks sat on the vss rail and lvs reported vdd shorted to vss. Rows now start 0.8 um above the bottom edge, and the top rail sits 0.7 um above the last track.
* An n-tap centred in a 0.48 um edge rail left the well 0.035 um past the tap (19 diff/tap.10 errors). The taps sit 0.4 um inside the edge under 0.6 um rails.
* Via1 and via2 landings close together on one metal2 lane left notches (met2.2). Vias less than 0.65 um apart are joined by a 0.28 um wide piece.
* Control lines at a 0.47 um pitch with 0.34 um via2 landings broke met3.2. The pitch is 0.64 um.
* The first pfet's contact strip ran 0.155 um from the well edge, which gave met1.2, li.3 and mcon.2 errors between mirrored neighbours. The first diffusion now starts 0.27 um in where its left contact goes up, and 0.2 um in otherwise.
* One well edge for the whole output latch pushed its first row past a 6.4 um column. Each row paints its well to the edge that its own pfets give.
* The output latch first took 10.06 um because its pass gates were split over two rows. With both pass gates in one row and d taken down from their shared contact it takes 9.26 um at the 10.6 um pitch.

Routed logic in the benches
---------------------------

The flow's default port buffer is clkdlybuf4s15_1, a delay cell of about 0.44 ns at the slow corner, and with a zero minimum input delay its hold repair put 29 dlygate4sd3_1 ahead of the read-address latches. The flow now buffers its ports with buf_2, takes every delay from the macro's clk pin with clk_l's delay (0.099 ns at ff and 0.171 ns at ss in access_fast) as source latency, and constrains the inputs with a declared hold of 0.75 ns. With 0.5 ns of hold and clkdlybuf port buffers it still inserted 10 dlygate4sd3_1 at the slow corner on the write registers. The routed block has no delay cell, and its ports come out in another order than the mapped netlist's, so scripts/logic_spice.py takes the port order of the mapped netlist (``--port-order``). The setup and hold decks then failed to judge their first runs, because the extracted half-column names its cells ``xhalf0.xcell0_q``, which the script mapped for the slice only.

A whole-macro run with the routed logic peaks at 4.86 GB (access_fast at ss), against 4.3 GB with the mapped logic.

Model bench on the redrawn leaves
---------------------------------

On the new slice the model's global bitline stage came out at 2.16 ns against 0.044 ns simulated. The uic start of the nand2-to-pin deck swings the nand2 output through vdd/2 within the first picoseconds, and the model started the global stage at that crossing. The bench now hands the model the nand2 waveform from 0.5 ns before the local bitline reaches the nand2 threshold. The same bench had started its edge-charge shares at the first arrival of the charge at some corners and at the last at others, because the line takes part of the charge back; each share is now timed where the charge last rises through it, which agrees best with the droop bench. A keeper fault that stops the model's slow read used to end the bench with an error instead of failing a row; the slow figures are now left out with a printed line, and the keeper headroom stays finite.

Power of the drawn column
-------------------------

With the compact cell, every leaf of the column extracted and the routed logic in the benches, pattern_fast at tt drew 1.919 mW, against the specification's 1.5 mW and 1.268 mW in the CI run of commit 3214438. A copy of the deck with each kind of block on its own supply source split it as follows (mW): timing 0.471, logic 0.393, global bitlines 0.286, write drivers 0.213, output latches 0.209 (the pin loads included), slices 0.156, half-columns 0.099, decoders 0.092. Three causes were found and mended, each measured with the same split deck at tt:

* The local precharge now turns on only after the wordlines fall, so the NAND2 outputs stayed high into the global precharge, which was still timed from the end of eval. Every pull-down that had read a 1 fought its global precharge pfet. The global precharge chain now starts from pr2, the late copy that the local precharge follows. Global bitlines 0.286 to 0.141 mW.
* The flow's 92 port buffers and its clkbuf_16 clock tree toggled with the data and the clock. The strip's ports meet the array's straps directly, so the flow buffers no port and builds its clock tree from clkbuf_4. Without the input buffers the inputs reach the registers sooner, so the declared hold is 0.9 ns, at which the flow still adds no delay cell. Logic 0.393 to 0.230 mW.
* The standby resize had also taken to 0.18 um the pfets that are on with the clock stopped low (the clock input, the merge gate's clock pfet, the second stage of each enable driver, the latch enable driver, the global precharge's middle stage and the decoders' enable pfets), which leak nothing there. They are back at their first sizes. Timing 0.472 to 0.458 mW.

Runs of pattern_fast at tt with the leaves on their schematics put the rest in the drawn leaves' wiring: 1.329 mW with every leaf on its schematic (no wire inside the slice at all), 1.569 mW with the slice extracted, 1.703 mW with the slice and half-column, 1.760 mW with the slice and the column periphery, all with the routed logic. A run with the mapped logic and every leaf extracted drew 1.747 mW.

Leakage deck integration
------------------------

With trapezoidal integration the supply current of the leakage deck rang by about 25 uA from one step to the next after the ``uic`` start, which buried a figure of a few microamperes. The leakage deck uses Gear integration and averages the current from 50 to 60 ns. A 300 ns run settled 2% lower, at 2.35 uA.

CI time
-------

The first whole CI run took 66 minutes of wall time and 256 CPU-minutes, against 240 CPU-minutes planned. The five pattern_fast runs took 101 CPU-minutes, the five pattern_slow runs 70 and the ten access runs 48. Most of the remaining 37 CPU-minutes went to the 50 write samples, about 50 s each and mostly parsing. The Newton iteration counts stayed under the plan's 3,000 a cycle (about 1,100 a 10 ns cycle in pattern_fast), so the excess comes from the cost of each iteration. Only four runs share the 8 cores at a time, because a whole-macro run needs 4.3 GB. With the integration settings from the convergence check, device bypass in the fast decks, a write sample of one 100 MHz cycle and the faults on short benches, the CI runs of commits 5483657 and 75dc49c took 182.8 and 173.4 CPU-minutes and 48 and 45 minutes of wall time, with the extracted slice, its own configuration, the keeper contention rows and three faults added. With the read model (about 8.6 CPU-minutes over five corners), the logic bench, the OpenROAD flow (about 1.2) and the parity fault added, the CI runs of commits 19f7f97, 0899340 and 3214438 took 152.5, 129.1 and 141.3 CPU-minutes and 42, 36 and 39 minutes of wall time. Their whole-macro runs had the same Newton iteration counts as the earlier runs and took less time, so the cost of an iteration varies from run to run on this machine.

The CI run of commit 27b5983, with every leaf of the column extracted, the routed logic in every whole-macro bench, a fifth access_fast cycle, the column periphery's own configuration, the half-column's droop row, the model's stage and keeper rows and the model fault, took 186.4 CPU-minutes and 51 minutes of wall time, against 141.3 and 39 for commit 3214438. The cost of each whole-macro run, before (3214438) and after (27b5983), in ngspice minutes a run: pattern_fast 8.2 to 9.3 against 9.2 to 10.4, pattern_slow 5.2 to 6.8 against 6.4 to 7.9, access_fast about 3.2 against 4.0 to 4.2 (with a fifth cycle), access_slow about 4.1 against 4.3 to 4.9. The Newton iteration counts stayed about the same (pattern_fast 15,645 to 17,745), so each iteration costs more: the routed logic adds its clock tree and 74 cells, and the extracted leaves add their wiring nodes. A whole-macro run with the routed logic peaks at 4.86 GB (access_fast at ss), so four still run at a time on 24 GB.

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

On commit 27b5983, in the CI run, the faults check applied strong_keeper_size to the model's own row at fs and 85 C. The model's keeper headroom, the multiple of the drawn strong keeper's current at which its slow-mode local bitline stage reaches the 4.0 ns budget, was 0.846 under the fault against 1.616 clean, so model_keeper_headroom failed as planned. Under the fault the model's slow read stops at 1.136 V, short of the NAND2 threshold of 0.924 V, and the reference's slow read returns 0, so no slow-mode access is printed (1.643 ns model and 1.811 ns reference clean). The fast-mode figures moved little: model access 1.521 against 1.479 ns clean, reference 1.562 against 1.513 ns.
