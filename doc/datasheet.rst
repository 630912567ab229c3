mikpad-rx datasheet
===================

mikpad-rx is a four-pad capacitive-link receiver hard macro for SKY130 at 1.8 V. A sensor node lying face-to-face on the pad array couples its data edges onto the pad plates. Each pad is precharged to VDD/2 while idle, floats while the sensor edge arrives, and is compared at the rising edge of the 10 MHz sense clock with ladder taps 50 mV above and below VDD/2 by two StrongARM amplifiers. A dynamic wired-AND tree merges the four pads into UP and DN, and the receive controller rx_ctrl turns them into data with a one-bit saturating counter.

The precharge is self-setting. A slice returns its pad to VDD/2 as soon as both of its amplifiers have decided, and releases it after the falling clock edge, so no delayed clock is needed. The amplifiers compare the pad with replica nodes that sample the ladder taps through the same kind of gate on the same precharge pulse, so kickback and charge injection appear on both inputs of each amplifier alike.

The macro consists of rx_macro, the transistor-level part (four slices, the AND tree and the four pad plates), and rx_ctrl, a SystemVerilog controller built from sky130_fd_sc_hd cells. rx_macro is drawn whole and extracted in every run, with its slices (106.5 by 161.4 um, 17,177 um2 each), its tree (75.2 by 35.6 um), the plates and every route between them. It is delivered as a GDS, a LEF abstract and an extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``vdda``, ``vssa``
     - supply
     - analog supply, 1.62 to 1.98 V
   * - ``pad[3:0]``
     - analog
     - pad plates
   * - ``clk``
     - in
     - 10 MHz sense clock, 50% duty cycle
   * - ``sleep``
     - in
     - power-down request, from the sense-clock domain
   * - ``rst_n``
     - in
     - controller reset, active low
   * - ``data``
     - out
     - received bit, updated on the falling clock edge
   * - ``valid``
     - out
     - ``data`` holds a received bit
   * - ``ready``
     - out
     - wake-up count finished, pads are being evaluated
   * - ``err``
     - out
     - UP and DN in the same cycle, ``data`` held
   * - ``up``, ``dn``
     - out
     - AND-tree outputs, valid from about 2 ns after a rising ``clk`` edge and held by the output latches until the next rising edge
   * - ``hit_up[3:0]``, ``hit_dn[3:0]``
     - out
     - each slice's latched decision, for alignment and test

``pd``, ``fast`` and ``preset`` run from rx_ctrl to the slices inside the macro and are not brought out.

Outline and pins
----------------

rx_macro is a 311.9 by 437.7 um block (136,520 um2 by signoff's LVS figure) with its origin at the centre of the plate cluster, so it spans -155.96 to 155.96 um in x and -218.85 to 218.85 um in y. A ring along its edges carries vssa on met4 and vdda on met5. The LEF abstract (``build/layout/rx_macro.lef``, written by Magic with ``lef write -hide``) gives each pin on its own metal and the rest of the macro as one obstruction, so only the plates and the edge pins can be reached. The pin positions below are read from that LEF.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Layer
     - Position (um, origin at the cluster's centre)
   * - ``pad0`` to ``pad3``
     - met5
     - 48 um squares centred at (-26.5, -26.5), (-26.5, 26.5), (26.5, 26.5) and (26.5, -26.5)
   * - ``clk``, ``pd``, ``preset``, ``fast``
     - met2
     - bottom edge at x = 0, -10.8, -20.0 and 20.0
   * - ``up``, ``dn``
     - met2
     - bottom edge at x = -33.4 and 33.4
   * - ``hit_dn0``, ``hit_dn3``
     - met2
     - bottom edge at x = -40.0 and 40.0
   * - ``hit_dn1``, ``hit_dn2``
     - met2
     - top edge at x = -40.0 and 40.0
   * - ``hit_up0``, ``hit_up1``
     - met3
     - left edge at y = -118.4 and 118.4
   * - ``hit_up3``, ``hit_up2``
     - met3
     - right edge at y = -118.4 and 118.4
   * - ``vssa``
     - met4
     - the ring's left side, x = -155.96 to -151.96
   * - ``vdda``
     - met5
     - the ring's right side, x = 151.96 to 155.96

Each met2 and met3 pin is 0.3 um wide and ends on the outline.

Every other layer inside the outline is obstruction. The four plates are the macro's top metal, 48 um squares at a 53 um pitch, and the sensor's electrodes face them directly. A 2 by 2 array at that pitch spans 106 by 106 um, about one twelfth of the macro's area.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - analog supply ``vdda``
     - 1.62 to 1.98 V, 1.8 V nominal
   * - temperature
     - -40 to 85 C
   * - sense clock
     - 10 MHz, 50% duty cycle
   * - logic inputs
     - driven by sky130_fd_sc_hd cells (buf_2 or larger) from a digital supply at the level of ``vdda``
   * - pad step
     - at least 100 mV at the pad node, with its sensor edge starting 25 ns ahead of the rising edge that judges it
   * - pad plate
     - 181.6 fF to ``vssa`` with its route (48 um square on met5 over a grounded met4 shield, extracted from the drawn macro)

The specification's corners are tt (1.8 V, 27 C, typical passives), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low resistance and capacitance). The trip-point and false-edge rows also run each corner at 1.62 V and 1.98 V.

With the plate and its route, the slice's extracted gates and wiring, the neutraliser and the 100 mV bench's coupling capacitor of 18.09 fF, the pad node is 289.5 fF at tt (``make replica`` on commit 50ec7f3). The replica nodes hold half of it within 0.04%.

The ladder is ratiometric, so the tap spacing follows the supply: 45 mV at 1.62 V and 55 mV at 1.98 V. The trip points lie near 45 mV at 1.62 V and near 57 mV at 1.98 V.

Timing
------

Times are given from the rising edge of ``clk``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - 0 ns
     - ``clk`` rises, the amplifiers start to integrate, pads and replicas float
   * - at most 8 ns
     - ``up`` or ``dn`` valid at the AND-tree output (6.06 ns at ss_cold, extracted macro)
   * - after both decisions
     - each slice precharges its pad and replicas
   * - 50 ns
     - ``clk`` falls, the amplifiers reset, the tree precharges and its output latches hold, rx_ctrl samples ``up`` and ``dn`` and updates ``data``, ``valid`` and ``err``
   * - 75 ns
     - the sensor edge starts here in every macro testbench, and every row of the specification is met with it (see Sensing window)
   * - 100 ns
     - the next rising edge evaluates the floating pad

An UP sets ``data``, a DN clears it, and a cycle with both sets ``err`` and holds ``data``. ``valid`` is asserted in every cycle once the first UP or DN after ``ready`` has been received.

``sleep`` high stops the receiver at once, without a clock edge. rx_ctrl then asserts ``pd`` and ``preset``, clears ``ready``, ``valid`` and ``data``, the ladders carry no current, each slice's header opens and the tree's outputs are clamped low. The clock may stop at any time during power-down. When ``sleep`` falls, the ladder's fast path runs until the second rising edge (FAST_CYCLES = 2), and ``preset`` is released and ``ready`` rises on the falling edge after two rising edges (WAKE_CYCLES = 2). Because the receiver decodes edges, it cannot know the line's level after a sleep: ``data`` restarts at 0 and ``valid`` stays low until the first UP or DN after ``ready``. With the release 10 ns after a rising edge and the line low, the first valid bit follows about 340 ns after the release. The worst of the four wake-up cases, a sleep taken with the line high, takes 440.7 ns at ss_cold, because the first valid bit then needs a falling and then a rising sensor edge.

Sensing window
--------------

A pad sees a sensor edge only after its precharge pulse has ended, some nanoseconds after the falling clock edge. The lead below is counted from the start of the sensor's 2 ns ramp to the rising edge that judges it. ``make window`` swept it from 48 to 1 ns in 1 ns steps on one slice without mismatch (CI run of commit 4247251, extracted slice).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Leads with every decision right
     - Worst decision delay in the window
   * - tt
     - 41 to 1 ns
     - 1.22 ns
   * - ss_cold
     - 36 to 1 ns
     - 4.63 ns
   * - ff_hot
     - 43 to 1 ns
     - 0.73 ns

These leads hold on one slice without mismatch at these three corners only, so they are no guaranteed window. On the whole macro an edge at the start of each lead is lost at tt and in some mismatch samples at ss_cold, and at ss, 1.62 V, 85 C an edge with a 36 ns lead is lost. On the one slice, an edge with a longer lead than the table's loses the down step that follows an up step.

Specification
-------------

Every figure comes from the whole CI run on a clean clone of commit 4247251. The transistor figures were simulated in ngspice 45 by signoff, with 30 seeded mismatch samples for the trip rows, 10 for the step rows, 5 for the tree's row and 2 for the false-edge row. The whole macro, with its slices, tree, plates and routes, is extracted flat from its layout (Magic, capacitance only) in every macro run, and the one-slice rows run on the extracted slice with the macro's extracted plate and route on the pad. signoff's own table calls the macro rows "met on the schematic", because a configuration of kind models holds no row to a drawn layout. The macro's delay is held to the drawn macro, the slice row to the drawn slice and the tree's row to the drawn tree by their analog configurations. All four configurations ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 22 12 16

   * - Row
     - Limit
     - Worst figure
     - Where
     - Run
     - Netlist and status
   * - ``link_tt``: 60 LFSR bits recovered, tt
     - 0 bits
     - 0 bits
     - tt
     - CI, 4247251
     - extracted macro, met
   * - ``link``: 60 LFSR bits recovered, every corner
     - 0 bits
     - 0 bits
     - tt, ss_cold, ff_hot
     - CI, 4247251
     - extracted macro, met
   * - ``step_100mv``: +-100 mV pad step detected with its direction
     - 0 errors
     - 0 errors
     - every corner, 10 samples each
     - CI, 4247251
     - extracted macro, met
   * - ``trip_up``: UP trip point above VDD/2, mean +-3 sigma
     - 25 to 75 mV
     - 34.5 to 67.8 mV
     - 67.8 mV at tt, 1.98 V
     - CI, 4247251
     - extracted slice, met
   * - ``trip_dn``: DN trip point below VDD/2, mean +-3 sigma
     - 25 to 75 mV
     - 33.6 to 64.9 mV
     - 33.6 mV at ss_cold, 1.62 V
     - CI, 4247251
     - extracted slice, met
   * - ``false_edges``: false UP or DN over 60 idle cycles
     - 0 edges
     - 0 edges
     - every corner, 1.62 and 1.98 V, 2 samples each
     - CI, 4247251
     - extracted macro, met
   * - ``delay``: sense clock edge to valid UP/DN
     - at most 8 ns
     - 6.06 ns
     - ss_cold
     - CI, 4247251
     - extracted macro, met
   * - ``macro_delay``: the same delay, judged on the drawn macro
     - at most 8 ns
     - 6.06 ns
     - ss_cold
     - CI, 4247251
     - extracted macro, met
   * - ``wake``: power-down release to the first correct bit
     - at most 500 ns
     - 440.8 ns
     - ss_cold, worst of four release cases
     - CI, 4247251
     - extracted macro, met
   * - ``pd_current``: analog supply current in power-down
     - at most 100 nA
     - 4.09 nA
     - ff_hot
     - CI, 4247251
     - extracted macro, met
   * - ``active_power``: analog active power at 10 MHz
     - at most 140 uW
     - 130.4 uW
     - tt
     - CI, 4247251
     - extracted macro, met
   * - ``slice_step``: +-100 mV step on one slice
     - 0 errors
     - 0 errors
     - every corner, 10 samples each
     - CI, 4247251
     - extracted slice, met
   * - ``tree_merge``: wrong UP or DN over every input pattern of the tree
     - 0 errors
     - 0 errors
     - every corner, 5 samples each
     - CI, 4247251
     - extracted tree, met
   * - ``ber``: log10 of the bit error rate at a 100 mV step
     - at most -9
     - -3266
     - ff_hot
     - CI, 4247251
     - model from runs of the extracted slice, met
   * - ``model_agreement``: 50% detection step, model against transistors
     - at most 10 mV
     - 1.89 mV
     - tt
     - CI, 4247251
     - model against the extracted macro, met
   * - ``ctrl_bench``: controller's self-checking bench
     - 0 failures
     - 0 failures
     - Icarus, 3,233 cycles
     - CI, 4247251
     - RTL, met
   * - ``ctrl_reset``: unknown outputs after reset
     - 0 outputs
     - 0 outputs
     - Icarus, 300 power-up cases
     - CI, 4247251
     - RTL, met
   * - ``flow_violations``: routing and antenna violations
     - 0
     - 0
     - routed rx_ctrl
     - CI, 4247251
     - routed layout, met
   * - ``flow_setup_slack``: worst setup slack, 5% derate
     - at least 0 ns
     - 7.53 ns
     - ss_n40C_1v60
     - CI, 4247251
     - routed layout, met
   * - ``flow_hold_slack``: worst hold slack, 5% derate
     - at least 0 ns
     - 0.25 ns
     - ff_n40C_1v95
     - CI, 4247251
     - routed layout, met
   * - ``step_75mv`` (stretch): +-75 mV step, no mismatch
     - 0 errors
     - 0 errors
     - every corner
     - CI, 4247251
     - extracted macro, met
   * - ``wake_250ns`` (stretch)
     - at most 250 ns
     - 440.8 ns
     - ss_cold
     - CI, 4247251
     - extracted macro, missed
   * - ``ctrl_leakage`` (stretch): controller leakage from the cell library
     - reported
     - 750.5 nW
     - ff_100C_1v95
     - CI, 4247251
     - routed layout, reported

Bit error rate
--------------

The bit error rate comes from the model of errors and noise, whose inputs are block runs at each corner: the tap spacing read on the extracted slice's taps, each amplifier's offset mean and sigma from ten mismatch samples of one slice (the trip bench's search, seeds 1 to 10), and the noise of the pad, the replicas and the StrongARM's input pair from .noise. A cycle with a 100 mV step on every pad is lost when every pad's facing amplifier misses the step at its 3-sigma highest threshold, or when one pad's opposite amplifier fires at its 3-sigma lowest threshold. ngspice's devices are silent in transient and .noise is a small-signal analysis, so the noise is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, CI on 4247251)
     - tt
     - ss_cold
     - ff_hot
   * - tap spacing
     - 49.69 mV
     - 44.71 mV
     - 54.66 mV
   * - worst threshold, UP and DN
     - 63.0, 62.2 mV
     - 56.6, 55.4 mV
     - 70.8, 68.1 mV
   * - noise estimate per amplifier
     - 0.454 mV
     - 0.452 mV
     - 0.477 mV
   * - log10 of the bit error rate
     - -5773
     - -8007
     - -3266

At tt the model's 50% detection step of the four-pad OR is 51.63 mV for UP and 49.77 mV for DN, against 53.52 and 49.76 mV for the nominal drawn macro.

Receive controller
------------------

rx_ctrl is placed and routed by the stock OpenROAD flow for sky130_fd_sc_hd in a 50 by 50 um die, 69 cells and 552 um2 of a 1,489 um2 core, at a 100 ns clock. It is timed one library at a time with the extracted parasitics and a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (routed layout, CI on 4247251)
     - ss_n40C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - setup slack
     - 7.53 ns
     - 9.06 ns
     -
   * - hold slack
     - 0.81 ns
     - 0.25 ns
     -
   * - leakage
     -
     -
     - 750.5 nW

The flow's constraints assume that ``up`` and ``dn`` are valid 8 ns after a rising edge, that ``sleep`` and ``rst_n`` change within 40 ns after a rising edge, that ``pd``, ``fast`` and ``preset`` settle 30 ns before the next one, and that the host samples ``data``, ``valid``, ``ready`` and ``err`` on the rising edge with 20 ns of the cycle for itself. The wake-up counters leave reset when ``sleep`` falls, so a release within about a nanosecond before a rising edge can miss that edge's count in either counter, which delays the end of ``fast`` or the rise of ``ready`` by one cycle. ``sleep`` is therefore meant to come from a register on the rising edge of the sense clock, as the constraints assume. The controller runs from the digital supply, so its leakage is not part of ``pd_current``.

Crossings
---------

``make crossings`` runs each block's shortest testbench once, without mismatch, at the crossings of the specification's ranges: ss at 1.62 V and 85 C, ff at 1.98 V and -40 C, ff at 1.62 V and 85 C, and the passives against the transistors (ss at 1.62 V and -40 C with resistance and capacitance low, ff at 1.98 V and 85 C with both high). The run on commit 50ec7f3 simulated the whole extracted macro and the extracted slice, and the ladder's and the tree's testbenches their extracted cells. Each macro run prints the step on pad 0, which shows that the pads carry their load.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Block (testbench)
     - ss hot
     - ff cold
     - ff 1.62 V hot
     - ss, passives low
     - ff, passives high
   * - ladder (``ladder_tb``), extracted
     - 3 failures
     - 2 failures
     - 2 failures
     - 2 failures
     - 3 failures
   * - strongarm (``strongarm_tb``)
     - pass
     - pass
     - pass
     - pass
     - pass
   * - and_tree (``and_tree_tb``), extracted
     - 1 failure
     - pass
     - pass
     - 1 failure
     - pass
   * - slice (``slice_step``), extracted
     - 0 errors
     - 0 errors
     - 0 errors
     - 0 errors
     - 0 errors
   * - macro (``step``), extracted, delay
     - 0 errors, 3.66 ns
     - 0 errors, 1.39 ns
     - 0 errors, 2.33 ns
     - 0 errors, 5.90 ns
     - 0 errors, 1.48 ns
   * - macro, step on pad 0
     - 101.1 mV
     - 100.7 mV
     - 101.2 mV
     - 100.9 mV
     - 100.9 mV

The ladder's failures are its two open budgets, and the tree's are its clock rail check, all given under Known limits. The trip bench with 30 mismatch samples at the ff-cold and ss-hot crossings, both supplies, gave every trip point within 33.8 to 67.4 mV on the slice of commit f4b3882, before the macro was drawn and the replicas re-trimmed, and was not run again.

Extraction variants
-------------------

No corner moves interconnect capacitance, while the kickback cancellation holds only as well as the replica plates track the pad plate. ``make extract-variants`` extracts the slice in Magic's ``ngspice(hrhc)`` and ``ngspice(lrlc)`` styles, scales the plate estimate by the same tables (173 fF becomes 285.4 and 125.5 fF), and runs the trip bench at tt without mismatch at both supplies (commit 59ca6dd, extracted slice with the neutraliser).

.. list-table::
   :header-rows: 1
   :widths: 20 15 25 20 20

   * - Extraction
     - Supply
     - Replica ratio, hi and lo
     - ``trip_up``
     - ``trip_dn``
   * - typical
     - 1.62 V
     - 1.001, 1.000
     - 46.6 mV
     - 43.8 mV
   * - typical
     - 1.98 V
     - 1.000, 1.001
     - 57.8 mV
     - 56.9 mV
   * - high
     - 1.62 V
     - 0.989, 0.986
     - 44.0 mV
     - 44.5 mV
   * - high
     - 1.98 V
     - 0.988, 0.987
     - 51.5 mV
     - 59.1 mV
   * - low
     - 1.62 V
     - 0.992, 0.990
     - 48.5 mV
     - 44.0 mV
   * - low
     - 1.98 V
     - 0.991, 0.992
     - 61.2 mV
     - 55.5 mV

Every trip point stays within 25 to 75 mV. The neutraliser is metal, so the UP trip point at 1.98 V moves by -6.3 mV in the high variant and +3.4 mV in the low one, where the slice without it moved by at most 1.8 mV.

Known limits
------------

The ladder misses two of its own budgets, and both stand on the pending list:

- Fast path. 100 ns after the release of ``sleep`` the drawn ladder's taps are 1.54 mV from their final value at ss_cold against a budget of 1 mV, and 2.30 and 2.95 mV at ss 1.62 V 85 C and at ff 1.98 V 85 C with high passives. The fast path's turn-off kick leaves the taps 9.6 to 27.6 mV from final 150 ns after the release at the crossings.
- vmid residual. The charge that a stepped pad returns leaves vmid 4.3 to 5.1 mV off at the next evaluation against a budget of 2 mV, at ss_cold and at every crossing.

Neither moves a row: the wake, trip and link rows are met with both budgets missed.

The drawn tree's testbench misses its own clock check at ss_cold and at two crossings (ss at 85 C, and ss with low passives): 1.25 ns after the clock's edge ``clk_s`` has reached 0.892 to 0.898 of the supply against 0.95, because the drawn clock edge is slower. The ``tree_merge`` row and the macro's step are met there, and the miss stands on the pending list.

The neutraliser that centres the trip window is metal, so its effect follows the interconnect corner. In Magic's low capacitance variant the nominal UP trip point at tt and 1.98 V is 61.2 mV, which with 3 sigma of mismatch would come near 72 mV, inside the specification's 75 mV.

The stretch row ``wake_250ns`` is missed at 440.8 ns against 250 ns. The worst case is a sleep taken with the line high, where the first valid bit needs a falling and then a rising sensor edge after the two wake-up cycles.

Figures
-------

The figures below were drawn by that CI run. ``make datasheet`` draws them from the last whole ``signoff run signoff/mikpad_rx.toml`` (whose run folders lie in ``build/signoff/mikpad_rx/spec/BENCH/POINT/``), from the table that ``make window`` writes and from the layout script's own plot. It fails on any missing, empty or garbled input, and on any input older than the sources it depends on. Each figure names its input, the commit of the tree it was drawn from (marked when the tree had changes), and whether it comes from the extracted slice or the schematic.

.. figure:: figures/trip_points.png

   Trip points of the UP and DN amplifiers at each corner and supply: each of the 30 mismatch samples, their mean, and mean +-3 sigma, against the limits of 25 and 75 mV. From the trip bench's logs, extracted slice.

.. figure:: figures/window.png

   Detection against the lead of the sensor edge ahead of the judging clock edge at tt, ss_cold and ff_hot, with the leads at which every decision is right shaded, and the slice's decision delay at those leads. From the window table, extracted slice.

.. figure:: figures/wake.png

   The first wake-up of the wake bench at tt: ``sleep`` released 10 ns after a rising edge, the first sensor edge after ``ready``, and ``data`` and ``valid`` on the falling edge that carries the first valid bit. From the wake deck's waveforms, extracted slice.

.. figure:: figures/link.png

   Two cycles of the link bench at tt: an UP decision sets ``data`` on the next falling edge, and a DN decision clears it. From the link deck's waveforms, extracted slice.

.. figure:: figures/rx_slice.png

   The drawn slice, 106.5 by 161.4 um, plotted by the layout script from the same drawing as the GDS that every sign-off run extracts.

.. figure:: rx_macro.png

   The drawn macro, plotted by ``make layout-plot`` from ``layout/rx_macro.py``: the plate cluster on the centre over its shield, slices 0 and 1 on the left and their mirror images 3 and 2 on the right, the tree below the cluster, the pad routes along the cluster's outer sides, and the supply ring.

.. figure:: and_tree.png

   The drawn AND tree, 75.2 by 35.6 um, UP half on the left and DN half on the right of the clock driver, plotted by ``make layout-plot`` from ``layout/and_tree.py`` on commit 59ca6dd.
