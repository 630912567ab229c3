Design review
=============

The plan was read before design work by reviewers who had no part in it, and again after each change to the architecture. Each finding below is a failing case worked by hand, or simulated where the row says so, with the fix that the plan took and the test or run that covers it. A row whose cover is not built yet says so, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input gates of both amplifiers draw their channel charge from the floating pad when the tail turns on. With stiff taps the pad drops about 45 mV at tt and the trip points land near 90 and 10 mV. Charge returning at the falling edge is trapped or not depending on whether ``pre`` or the amplifier reset comes first.
     - high
     - Each amplifier compares the pad with a replica node sampled from its tap by the same kind of gate on the same ``pre``, at the same charge per farad. ``pre`` falls only after both amplifiers are back in reset and their returned charge has gone back to the taps (about 10 ns after the falling edge).
     - ``trip`` rows at every corner and both supplies, with the pad and replica excursion at the rising edge printed; ``false_edges``; ``step_100mv``
   * - R2
     - The amplifier output that drives the tree wire carries 10 to 25 fF more than its twin, which is an offset of 30 mV or more and does not show on a bench of the amplifier alone.
     - high
     - Both outputs of each amplifier drive an identical buffer, and the unused buffer drives a twin of the tree wire. The latch, the self-setting gate and the tree hang on the buffered side only.
     - ``trip`` bench, which carries the tree input device and wire
   * - R3
     - About 20 small gates with their outputs low leak 60 to 99 nA at ff, 85 C, so the macro lands at 103 to 144 nA against 100 nA.
     - high
     - A long-channel pMOS header for each slice and for the tree, opened by ``pd``, with the tree outputs clamped low.
     - ``pd_current`` row at ff_hot (``sleep`` bench)
   * - R4
     - Bench logic on a fixed 1.8 V supply gives every pMOS that ``pd`` holds off 0.18 V of gate drive at 1.98 V, about 2.4 uA over the macro.
     - high
     - Every kit cell of every bench runs from its own digital supply at the corner's ``{vdd}``.
     - every deck; ``sleep`` bench at ff_hot
   * - R5
     - With ``pd`` cleared on a clock edge and a two-flop synchroniser, the first bit came 540 to 590 ns after the release, and the reset value of ``data`` could pass as a received bit.
     - high
     - ``pd`` and ``fast`` follow ``sleep`` without a clock, ``preset`` is released on a falling edge, and the wake figure counts only a ``data`` of 1 after a detected UP.
     - ``wake`` row; ``ctrl_cosim`` block testbench
   * - R6
     - With a 6 mV shift and 4 mV sigma the trip window keeps 2 mV of margin, while a 3-sigma figure from 30 samples scatters by about 1.6 mV.
     - medium
     - Input pair 8/0.5 um, latch devices of 1 um2, and a systematic budget of 4 mV after replica cancellation.
     - ``trip_up`` and ``trip_dn`` rows, 30 samples, 3 sigma
   * - R7
     - A model fed with the offset of the amplifier alone misses the slice's own shift and disagrees with the transistors by far more than 10 mV.
     - medium
     - The model takes its offsets from seeded samples of the slice-level trip search, and its 50% step is held against the transistor macro.
     - ``ber`` and ``model_agreement`` rows, once the model is built (pending)
   * - R8
     - 180 trip searches, 18 runs of a 60-cycle macro and the model could take 25 to 31 minutes on 8 cores.
     - medium
     - The trip search changes the source by ``alter`` in seven steps, and every bench is timed at ss_cold.
     - CPU table in the README and the recorded time of each CI run
   * - R9
     - A search that resets between steps draws a new mismatch sample at each step, and a trip outside the search window comes back clamped to its end.
     - medium
     - The trip search alters the sensor sources without ``reset``, and a trip outside 20 to 80 mV fails the run.
     - ``tests/test_trip_window.py``, which runs the deck with a window that the trip lies outside
   * - R10
     - The host raises ``sleep`` and stops the clock before another rising edge. A synchronous controller keeps ``ready``, the discharged pads cannot be decided after the wake, and the receiver never sets itself again.
     - high
     - ``sleep`` clears the wake counters, ``ready``, ``valid`` and ``data`` at once.
     - ``ctrl_cosim`` case 3; ``wake`` row case 3
   * - R11
     - With ``fast`` ending at the first rising edge, a release 2 ns before an edge leaves the ladder on its own 170 ns time constant and the slow-corner amplifiers cannot decide.
     - high
     - ``fast`` ends at the second rising edge after the release (at least 100 ns), and the fast path settles the taps in 100 ns at ss_cold.
     - ``ctrl_cosim`` case 2; ``wake`` row case 2; ``ladder`` block testbench
   * - R12
     - The step and delay rows are bound to the extracted slice, but a configuration of kind models judges a schematic as it stands.
     - high
     - A configuration of kind analog, ``rx_slice``, judges DRC, LVS and extraction, and its row fails until the slice is drawn.
     - ``signoff/rx_slice.toml``
   * - R13
     - A replica made of a kit MIM capacitor moves 11% with the cap corner while the plate does not, which moved the UP trip to 55.8 mV at ss_cold and 39.7 mV at ff_hot in the ``trip`` bench on the schematic with MIM replicas.
     - high
     - Each replica is interconnect under the pad's shield, carried as an estimated load in the schematic until the slice is drawn. MIM serves the ladder only.
     - ``trip`` rows at ss_cold and ff_hot at both supplies
   * - R14
     - A replica plate on met5 beside the pad faces the sensor and steps with the data edge.
     - high
     - The replicas lie where no sensor electrode reaches them: first planned under the pad's met4 shield, then (R25) as met4 plates under their own grounded met5 lid.
     - the drawn core, whose replica plates are met4 under a met5 lid tied to vssa, read from ``layout/replica.py``
   * - R15
     - A replica sized without the coupling capacitor is 5% small, which costs about 5 mV of margin, and no CI corner shows how a met3 replica tracks the met5 plate.
     - medium
     - Each replica is sized from a measurement of the built slice with the 100 mV bench's coupling capacitor on the pad, and a make target outside CI extracts the slice in Magic's low and high variants.
     - ``make replica`` (``benches/sizing/rx_slice_cap.sp`` through ``signoff sim``) and ``make extract-variants``
   * - R16
     - A wake with the line high reports ``valid`` bits of 0 until the line falls and rises again.
     - medium
     - After a wake ``valid`` stays low until the first lone UP or DN after ``ready``.
     - ``ctrl_cosim`` case 4; ``wake`` row case 4
   * - R17
     - With the slice undrawn and every row met on the schematic, a release could pass.
     - high
     - The analog configuration exists from the start with no layout, so its row stands open as ``rx_slice:spec:slice_step``.
     - ``signoff run signoff/rx_slice.toml``
   * - R18
     - Each precharge nMOS has its body at its own tap. Drawn in the common substrate its body would be vssa, LVS would fail, and the extracted gate left the upper replica 37 mV off its tap at ss_cold.
     - high
     - The nMOS sit in isolated p-wells, one for each of vhi, vmid and vlo, inside a deep n-well whose ring is tied to vdda. Each pMOS sits in its own n-well tied to its tap.
     - LVS of the drawn core in ``signoff/rx_slice.toml``, which compares the bodies; ``slice_step`` on the extracted core at ss_cold
   * - R19
     - Every bench puts the sensor edge 25 ns ahead of the rising edge, so no figure says how early or late an edge may come.
     - medium
     - ``make window`` moves the edge of the one-slice step bench from 48 ns to 1 ns ahead at tt, ss_cold and ff_hot.
     - the window recorded in the README
   * - R20
     - The delay row had about 1 ns of room on the schematic, and extraction adds wire to the latch and buffer nodes.
     - high
     - The StrongARM's inner nodes and buffer outputs are kept short in the layout, and the extracted delay at ss_cold is held against 7.2 ns before other layout work. Wiring alone left it at 9.99 ns (extracted core, CI on commit ce47795), so each amplifier input carries a dummy nMOS on the clock that hands back the pair's channel charge at evaluation (design notes, Kick at evaluation).
     - ``delay`` row on the extracted core
   * - R21
     - The first cut's CI took 187 CPU-minutes, and the extracted core and the model make every run slower, which a 2-core machine cannot finish in time.
     - high
     - The trip search starts from a 30 mV bracket around the nominal trip and simulates the window ends only when it reaches them, which halves its cost. Every transient runs with trtol 2 and steps of at most 1 ns, which keeps the figures within 0.02 ns and 0.03 mV of finer steps and cuts each run to about a third. The whole CI is budgeted at 200 CPU-minutes.
     - the CI time recorded in the README
   * - R22
     - The drawn core's schematic holds no replica or wire capacitors, so any run that includes it directly simulates replicas of about 10 fF.
     - high
     - Every run of a slice or of the macro goes through ``signoff sim``, which supplies the extracted core: the replica and coupling sizing, the trip-window test, the crossings, the window and the extraction variants. The children's block testbenches carry their own loads.
     - ``benches/sizing/``, ``benches/crossings/``, ``benches/variants/`` and ``tests/test_trip_window.py``
   * - R23
     - A staircase of 0.5 mV steps costs 240 cycles a sample against about 27 for a bisection, and judges each step after the last one's residual on vmid. A model bench whose cell is ``rx_slice`` does not run, because neither configuration lists it.
     - high
     - The model runs the trip bench's own search after a self-set cycle on ten seeded samples a corner, with a window that reaches 150 mV. Its cell list is ``ladder``, ``slice_core`` and ``and_tree``, and each of its decks includes signoff's netlist before any file under ``circuits/``.
     - ``model`` bench, whose time is in the README; R21's budget
   * - R24
     - Tap bars half as long again would not fail the bit error rate row, and a replica a third smaller would not fail ``slice_step``.
     - medium
     - The layout fault routes the pad to the UP amplifier's input only, which LVS refuses. The model fault draws the two bars around vmid twice as long.
     - ``pad_one_gate`` fault in ``signoff/rx_slice.toml``; ``tap_bars_long`` fault in ``signoff/mikpad_rx.toml``, which fails ``ber``
   * - R25
     - A met3 replica between grounded met2 and met4 grows 11% more than the met5 plate in Magic's high variant, which moves the UP trip by 6 to 9 mV.
     - medium
     - Each replica is a met4 plate over clear field under a grounded met5 lid, which shares the plate's dielectric, trimmed from the extraction to within 1% of half the pad node.
     - ``make replica`` and ``make extract-variants``, recorded in the README
   * - R26
     - The window curve would come from a run outside CI and the layout plot from a GDS in ``build/``, so a plotting script that reads whatever lies in ``build/`` can draw a stale file.
     - medium
     - Each curve names its input and its run and whether it is from the model, the schematic or the extracted core, and ``make datasheet`` fails on a missing or stale input.
     - ``make datasheet`` in ``.ci/run`` after both sign-off runs
   * - R27
     - On a machine whose own Python is marked externally managed, ``pip install -r requirements.txt`` stops with "externally-managed-environment", so neither set-up command of the README runs. Dropping the pip line alone would leave signoff's post-processing, command benches and fault builds on a ``python3`` without scipy.
     - medium
     - ``make venv`` installs the packages into ``build/venv``, and the Makefile and ``.ci/run`` put its absolute ``bin/`` first on PATH for every command, signoff's included.
     - ``make test`` and ``make link`` on a clean clone with the system's Python first on PATH and an empty HOME, recorded in the README
   * - R28
     - Once ``rx_slice`` is listed with its layout, the extracted slice replaces the ladder's schematic, so a fault that patches ``circuits/ladder.spice`` alone reaches no simulation. The short power-down switch would read about 1.2 nA in ``sleep`` and the long tap bars would leave ``ber`` met.
     - high
     - Both circuit faults patch ``circuits/ladder.spice`` and ``layout/ladder.py`` together and redraw ``rx_slice.gds``, so LVS still matches and the slip reaches the extracted slice. vhi, vmid and vlo carry plain labels in the slice's top cell, so they can be probed under every fault.
     - ``ladder_switch_short`` (``pd_current``) and ``tap_bars_long`` (``ber``) in ``signoff/mikpad_rx.toml``
   * - R29
     - The layout fault redrew ``slice_core.gds``, which nothing reads once the configuration lists ``rx_slice.gds``, so LVS would compare the clean slice and match.
     - high
     - The fault builds ``rx_slice.gds`` with ``layout/rx_slice.py``, which draws the core in the same run.
     - ``pad_one_gate`` in ``signoff/rx_slice.toml``
   * - R30
     - The ladder's schematic carried seven wire estimates, which LVS refuses in a drawn cell, and the benches that probe inner nets take their names from the match.
     - medium
     - The ladder's schematic holds kit devices only, and its block testbench carries the estimates on the ladder's ports.
     - LVS of ``rx_slice`` in ``signoff/rx_slice.toml``; ``make block BLOCK=ladder``
   * - R31
     - A command bench's decks define the listed cells again through their own includes of ``circuits/``, which signoff does not drop. Had ngspice taken the later copy, the model would simulate the core's schematic with replicas of about 37 fF.
     - low
     - ngspice 45 keeps the first definition of a subcircuit, so every deck of the model includes signoff's header and netlist before any file under ``circuits/``. The model's cell list is ``rx_slice`` and ``and_tree``, and the ladder's spacing is read on the extracted slice's tap nodes.
     - ``model`` bench; the run folder read for the copy of ``rx_slice`` that ran, named in the README
   * - R32
     - The two ladder faults redraw only ``rx_slice.gds``. signoff plants a fault in a copy of the project with its build, so once ``rx_macro`` is listed with its layout the copy keeps the clean ``rx_macro.gds``, ``sleep`` reads about 4.09 nA instead of about 1,057 nA, and the faults check fails.
     - high
     - Every fault whose patch touches the ladder or the slice redraws both ``rx_slice.gds`` and ``rx_macro.gds``, and the macro's script draws its children in the same run and reads no prebuilt GDS.
     - Built. Both faults' builds redraw ``rx_slice.gds`` and then ``rx_macro.gds``, and ``layout/rx_macro.py`` draws the slices and the tree in its own run. Covered by the ``ladder_switch_short`` and ``tap_bars_long`` faults of ``signoff/mikpad_rx.toml``, both caught in the CI run of commit 4247251 (``ladder_switch_short``'s ``sleep`` run on the drawn macro read 1,057 nA against 100 nA, and ``tap_bars_long`` took ``ber`` to 0).
   * - R33
     - The tree's one row has five mismatch samples, and a bench that printed only ``merge_errors = 0`` would be refused, because signoff refuses a sampled row whose samples all print the same values.
     - high
     - ``benches/tree_merge.sp`` prints the worst clock-to-output delay of ``up`` and ``dn`` and the lowest level of either dynamic node while its keeper holds it, beside the count.
     - ``tree_merge`` row in ``signoff/and_tree.toml``
   * - R34
     - A crossings configuration that kept the schematic tree or macro would simulate other circuits than the rows do. Once the plates leave ``rx_macro.spice``, a schematic macro's pad node falls to about 92 fF and the 100 mV coupling capacitor gives about 290 mV.
     - medium
     - The crossings' configurations list the same drawn cells as the models configuration, ``make crossings`` runs the tree's testbench on the extracted tree, and every macro crossing run prints its pad step (``pad_step_mv`` of the ``step`` deck).
     - ``make crossings`` on commit 50ec7f3, recorded in the README: the macro's passive crossings ran on the drawn macro and every macro run printed a pad step of 100.7 to 101.2 mV. A test holds the macro crossings' cell list to the models configuration's.
   * - R35
     - With the spacing at 45 and 55 mV and 3 sigma of 11 to 13.5 mV, every trip point within 30 to 70 mV needs each amplifier's mean offset within +-(15 - 3 sigma) at every corner, about +-3.5 mV. The UP amplifier's mean spanned about 9 mV over the corners, so no fixed shift of the taps could reach the aim.
     - medium
     - The corner-dependent part of the offset is removed at its cause and not shifted, and the input pair grows only if sigma still stands in the way. The aim is stated per corner, and the specification's limits stay 25 to 75 mV.
     - ``trip_up`` and ``trip_dn`` rows in CI; the trip runs with mismatch at the ff-cold and ss-hot crossings, recorded in the README
   * - R36
     - Mirroring the slices about both axes puts the plate cluster on the macro's centre, where the tree would have been. The tree's wake MIMs are contacted on met4, so a plate above them either shorts them through the shield or faces them across about 1.1 fF. Two 48 um plates 5 um apart over met4 extract at about 1.35 fF, over a 1 fF pad-to-pad budget.
     - medium
     - The tree sits beside the plate cluster on the vertical axis, never under it, with no met4 or met5 of a slice or of the tree inside the shield's square. The pad-to-pad budget is 1.5 fF for each adjacent pair.
     - Built. Covered by LVS of ``rx_macro`` in ``signoff run signoff/rx_macro.toml`` and by ``scripts/budget.py`` on the macro's extraction (commit 50ec7f3, README, Whole macro): 1.353 fF for each adjacent pad pair and 0.006 fF from any pad to a clocked net the macro adds.
   * - R37
     - Simulated on the extracted macro: edges at the start of the one-slice, mismatch-free window are lost at tt, ss_cold with mismatch and ss hot.
     - medium
     - Documents state only the macro testbenches' 25 ns lead.
     - Macro rows use that lead.

A second reading of the plan against the specification raised three more cases. The first is R10 and the second is R11 above. The third, rows bound to the extracted slice held in a table that accepts schematics, is R12 and R17.
