Design notes
============

Each entry is a failure met while designing: what failed, its cause and its fix. Figures are from the schematic with estimated wire loads, from the block testbench or deck named in the entry, run once at the corner given.

Receiver slice
--------------

Floating tail returned its charge late
   With the StrongARM tail left floating in reset, the pad rose 93 mV after the falling edge and kept creeping up by 13 mV over the next 25 ns while it floated (``trip`` at tt). The tail charges through the input devices towards a threshold below the inputs, in weak inversion, and hands their channel charge back to the gates long after the pad is released. Because the charge depends on each gate's own overdrive, the trip points moved out to 147 and -17 mV. The tail now has its own reset pMOS, so the input devices turn off within 0.5 ns of the falling edge.

``pre`` fell before the returned charge had gone
   With ``pre`` falling as soon as both amplifiers reset, the returned channel charge still landed on floating nodes: the pad rose 128 mV, the replicas 142 and 120 mV, and both trip points sat near 60 mV at tt. The two NORs of the self-setting gate now pull up through long-channel pMOS (0.42/3 um in series) into a small gate capacitor, so ``pre`` falls about 8 ns after the falling edge at tt and about 15 ns at ss_cold, before the sensor edge at 25 ns. With 0.42/8 um devices ``pre`` fell 24 ns after the edge at tt, which is too close to the sensor edge.

Slow inputs on the OAI21
   The slow rise of the NOR outputs would draw crowbar current through a normally sized OAI21 for several nanoseconds each cycle. The OAI21 uses minimum devices, which still drive the four precharge gates in well under a nanosecond.

Precharge gate at VDD/2 and ss_cold
   At ss_cold and 1.62 V the 8/0.35 um nMOS gate, with its body at vssa, barely conducted near 0.85 V. The upper replica was still 37 mV off its tap when ``pre`` fell, and ``slice_step`` missed both UP steps at ss_cold. The cause is body effect on a source near VDD/2. Both bodies of the gate are now tied to ``ref``, so the nMOS works at its zero-bias threshold. The gate then settles pad and replicas to 0.1 mV within 10 ns at ss_cold, and it was made four times narrower (2/0.35 um nMOS, 2/0.15 um pMOS), which cut the charge injected at turn-off from about 21 to 9 mV. The nMOS needs an isolated p-well in the layout.

Replica sized by estimate
   With 87 fF replica capacitors the replica kicked 5 mV more than the pad at the rising edge (``trip`` at tt). ``rx_slice_cap`` now measures the node capacitance of the built slice by a 5 fC charge step: the pad node is 215.5 fF with the 100 mV coupling capacitor and each replica node 106.9 fF with a 92 fF capacitor, a ratio of 0.99. The capacitors are 93 fF.

Replica tracking
   No CI corner moves interconnect capacitance, so the trip shift per percent of replica error was taken from two runs of ``signoff sim signoff/mikpad_rx.toml trip --corner tt --samples 0 --at vdd=1.62`` on a copy of the project, one with both replica capacitors at 97.65 fF (+5%) and one with both at 88.35 fF (-5%). The UP trip point moved from 43.2 to 50.7 mV and the DN trip point from 47.3 to 40.3 mV, so each percent of replica error shifts the UP trip by +0.75 mV and the DN trip by -0.70 mV. A replica that comes out 5% large in extraction costs about 4 mV of the DN margin.

Faster input pairs were slower
   At ss_cold the DN decision of a 100 mV step takes 5.7 ns from the slice's clock, because pad and lower replica sit near 0.7 V after the kick. Input pairs of 16/0.25, 6/0.75 and 8/1 um took 10.8, 7.3 and 8.9 ns in the same run of ``slice_step``, so the 8/0.5 um pair stays.

Drawn core
----------

Figures in this section are from the extracted core, through ``signoff sim`` without mismatch at the corner given, unless the entry says otherwise.

Replica routes across the amplifier
   The first assembly ran each replica's met3 route from its amplifier input across the amplifier, over the tail. The trip points at tt came out at 42.0 and 60.7 mV against 53.5 and 49.7 mV on the schematic (``trip``). The tail swings by about the supply at evaluation, and the replicas, at half the pad's capacitance, took the larger share of its coupling. The routes now drop past the amplifier's lower edge first.

Input bars on opposite sides of the pair
   With the routes moved, the trip points were 41.1 and 67.9 mV. In the amplifier the in_a gate bar left the pair towards the drains and the in_b bar towards the tail, so in_b coupled 0.80 fF to the tail and in_a 0.37 fF. Each input now leaves one island at the top and the other at the bottom, and both couple 0.68 to 0.70 fF to the tail, within 0.03 fF to every other net (48.6 and 60.9 mV).

``pre`` beside the replica routes
   The ``pre`` channel ran 0.4 um from both replica routes, so ``pre`` coupled 1.17 and 0.73 fF to the replicas and 0.37 fF to the pad. It falls while pad and replicas float, and kicked the replicas about ten times more per farad. ``pre`` now takes the lowest channel, and the trip points at tt are 53.0 and 50.3 mV.

Replica plates sized by estimate
   The first plates (26 by 42 um) gave replica nodes of 116.4 and 117.0 fF against a pad node of 226.9 fF (``make replica``), 2.6 and 3.1% large. Each plate's height is trimmed on its own. After the later changes the ratios are 1.001 and 1.003 with a pad node of 229.4 fF.

Trip judged within 8 ns
   The trip bench judged each decision within 8 ns of its clock edge. On the extracted core the DN amplifier at ss_cold decides more slowly than that near its trip point, so the search left its window at 80 mV. A decision made anywhere in the high phase reaches the tree latch and the controller, so decisions are now judged up to 10 ns before the falling edge, and the trip points at ss_cold and 1.62 V are 44.5 and 43.5 mV (schematic 45.9 and 44.9 mV). Speed is the delay row's concern.

Slow DN decision at ss_cold
   On the extracted core the DN decision of a 100 mV step at ss_cold takes 9.3 ns (``slice_step``, schematic 5.7 ns) and the macro's delay is 10.36 ns against 8 ns (``step``). The kick leaves the DN pair near its threshold, so every femtofarad on its inputs and inner nodes counts. Dropping the input-to-tail couplings from the extracted netlist gives 8.0 ns, dropping all amplifier-to-input couplings 7.3 ns, and dropping every parasitic but the inputs' also 7.3 ns. The first attempt, the balanced input bars, left the slice at 11.8 ns. The second, moving ``pre`` off the replicas, brought it to 9.3 ns. The third cut the amplifier's wiring: the input islands 0.68 um further apart, the tail device split under each island's tail strip, the gate stacks at the input legs and the latch columns spread. Input-to-tail coupling fell from 0.68 to 0.57 fF and lp-ln from 2.05 to 1.57 fF, and the slice decides in 8.95 ns and the macro in 9.99 ns (``.ci/run`` on commit ce47795). About half of each input's coupling to its tail and drain is the gate finger beside its contact strip, and all lp and ln wiring is worth about 1 ns, so wiring alone cannot bring the slice near the schematic's 5.7 ns. A faster DN decision needed a change to the circuit.

Kick at evaluation
   The fourth attempt changes the circuit. When ``clk`` rises, the tail falls and the input pair's channels form, pulling charge from both inputs: 84 mV on the pad at ss_cold and 144 mV at ff_hot and 1.98 V (``trip``, extracted). Each amplifier input now carries a dummy nMOS, 4/0.5 um, with its gate on the input and drain and source on ``clk``. Its channel, on while ``clk`` is low, vanishes as ``clk`` rises and hands charge back, and it follows the pair's channel charge over the corners because it is the same kind of device at the same length. Added by hand to the extracted netlist at ss_cold, with the old coupling capacitor and so a step somewhat under 100 mV, dummies 2, 4 and 8 um wide gave slice decisions of 6.3, 4.5 and 2.8 ns against 9.2 ns (``slice_step``), and 3 and 4 um wide gave macro delays of 6.4 and 5.7 ns against 10.1 ns (``step``). The 4 um dummy is drawn beside the precharge gates (``layout/cancel.py``). The pad node grows from 229.7 to 269.4 fF, so the 100 mV coupling capacitor grows from 13.47 to 16.84 fF (``make coupling``) and the replica plates from 40.5 and 40.25 to 40.8 and 40.65 um (``make replica``: ratios 0.9995 and 0.9996). The kick at ss_cold falls to 37 mV on the pad, the slice decides in 4.57 ns (``slice_step``) and the macro in 5.74 ns (``step``), both on the extracted core at ss_cold. The UP trip point at ff_hot and 1.98 V moves from 71.3 to 72.5 mV (3 sigma of 30 samples, ``signoff sim`` of ``trip``), and the kick difference between pad and replica at tt grows from -7.3 to -12.1 mV; the upper limit keeps 2.5 mV of room there. The clock now also moves the dummies' channel charge, and the link at tt draws 128.2 uW against 122.3 uW, with 0 bit errors (``signoff sim`` of ``link``).

Dummy spurs against the lowest channel
   The first placement of the kick-cancelling dummies put the top spur 0.6 um under the ``pre`` channel, and Magic and KLayout both found met3 closer than 0.3 um at the channel's via and at the ref_hi route's via (``signoff run signoff/rx_slice.toml --only drc``). Lowering the row then put the bottom spur against ``pre``'s via stack at the precharge gates. The three spur levels now sit 0.67 um apart between the two, and DRC and LVS pass.

Ladder and precharge
--------------------

Fast path with switches at VDD/2
   A fast path made of a scaled string joined to the main taps would need switches at VDD/2, where the nMOS conducts at 190 to 400 kOhm um at ss_cold and the pMOS not at all. The fast path is a copy of the string scaled by 1/36 with its switches at the rails, and it drives vmid only. vhi and vlo follow through their own bars, so the spacing is always the main string's.

Rail switches that do not track
   Switches at the rails leave a DC error of VDD/2 x (Rn - Rp) / R, and the pMOS and nMOS resistances do not track across corners. Scaling both switches by the same factor as the resistors removes the error at every corner.

Fast path too slow at 1/18
   A copy scaled by 1/18 settled with a 21 ns time constant at ss_cold, 7.7 mV from final 100 ns after the release. The 1/36 copy gives 1.36 mV there, still over the 1 mV budget (``ladder`` testbench). This stays open.

Fast path turn-off
   When ``fast`` falls the fast path kicks vmid. With a small inverter on the pMOS gate the nMOS opened first and vmid jumped 52 mV at tt. Driving the nMOS from the inverted ``fast`` through a stronger inverter halved it, but 150 ns after the release the taps are still 13.5 to 34 mV from final, common to all three taps, because the main string's common-mode time constant is near 200 ns. A common error moves pad and replicas alike and not the spacing, which stays within 0.15 mV. This stays open.

vmid residual from the sensor edges
   The 21 fC that a stepped pad returns to vmid spreads over the three joined taps and recovers with the same 200 ns time constant, 4.7 to 6.9 mV at the end of the next precharge pulse against a 2 mV budget. The spacing residual is 0.10 to 0.15 mV.

Leaky short pMOS
   pfet_01v8 at l=0.15 leaks 57 nA/um at ff_hot with the full supply across it. Every pMOS that sits off across the full supply in power-down uses l=0.25 or longer.

Drawn slice
-----------

Figures in this section are from the drawn and extracted slice or ladder, through ``signoff sim`` or ``make block BLOCK=ladder DRAWN=1`` without mismatch at the corner given.

Pad node without its route estimate
   The slice's schematic carried 5 fF for the pad's route to the plate. The drawn slice joins the plate at a met5 landing on the pad's axis, which adds well under 1 fF, so the pad node fell from 269.41 to 265.14 fF and the replicas stood at 1.016 and 1.017 of half the pad node (``make replica`` at tt), which moves the trip points by about 1.2 mV. The replica plates were trimmed from 40.8 and 40.65 um to 39.7 and 39.5 um high, and the coupling capacitors sized again (16.56 and 12.21 fF), which gives 0.9994 and 0.9995.

Fast path slower on the drawn ladder
   100 ns after the release the drawn ladder leaves the taps 1.54 mV from final at ss_cold, where its schematic gives 1.17 mV. Each tap carries 62 to 72 fF of wiring to vssa, most of it to the MIMs' met3 bottom sheet under the channels, and with that wiring taken out of the extracted netlist the fast path gives 1.07 mV. A met4 grid in place of the full top plates cut the wiring to 54 to 63 fF and gave 1.49 mV, so the full plates stay. The budget stays open.

Power-down current of the drawn fingers
   The macro's power-down current rose from 1.20 to 4.09 nA at ff_hot with the drawn ladder, and the ladder's testbench gives 0.91 nA for the extracted ladder against 0.11 nA for its schematic. The schematic with each device split into the drawn fingers gives 0.91 nA too, so the rise comes from the kit's models of the narrower fingers (2 to 4 um nMOS at l=0.15 in the drivers and the fast nMOS), which leak more per um than one wide device. The row's limit is 100 nA, so the fingers stay.

First checks of the drawn ladder
   The ladder's first DRC run failed on contacts off the 5 nm grid in one substrate tap and on met3 too close to the MIMs. Both were moved, and DRC, LVS and extraction then passed.

Trip window
-----------

Figures in this section are from the drawn and extracted slice through ``signoff sim`` of the ``trip`` bench at tt, ss_cold and ff_hot and at 1.62 and 1.98 V, without mismatch unless the entry says otherwise. The spacing is taken as the supply over 36 (45 and 55 mV), and an offset is the trip point less that spacing. Runs on a copy of the extracted netlist were made by editing ``cells.spice`` in a copy of each run folder and running ngspice on it.

UP trip point at its ceiling
   In the CI run of commit a908e53 the UP trip point reached 73.2 mV (mean + 3 sigma, ff_hot, 1.98 V) against 75 mV. The nominal runs on commit bd6da07 put the UP offset at -1.2 mV (ss_cold, 1.62 V) to +7.6 mV (ff_hot, 1.98 V) and the DN offset at +0.1 to +5.5 mV, so UP's spread over the corners, not its sigma alone, used up the margin.

DN amplifier held in reset
   To test whether DN's decision kicks the shared pad while UP integrates, DN's tail, reset devices and kick-cancelling dummies were moved to a clock held low in a copy of the netlist, and ``pre`` was made to wait for UP alone. At ff_hot and 1.98 V the UP trip point fell from 62.6 to 44.8 mV. Holding UP instead left DN untripped at 80 mV. The run does not isolate the cross-kick, because a held amplifier also takes its own input charge off the pad, which then carries one gate on twice the replica's capacitance. The mirror test was therefore made instead: in a copy of the netlist the ref_lo node, its gate and its plate were joined to ref_hi, so that both amplifiers compare the same two nodes with the same charge per farad, and DN never decides hard while UP sits at its threshold. UP then gave 45.6 to 61.6 mV against 43.8 to 62.6 mV with DN deciding as built. The cross-decision moves UP by -1.8 to +1.0 mV only, and most of UP's spread is its own.

Capacitors from the replicas to the other amplifier's drain
   A 1.5 fF capacitor from each replica to the other amplifier's pad-side drain (ref_hi to DN's dn, ref_lo to UP's dp), added to a copy of the netlist, gives each replica the cross-kick that the pad takes. It made UP worse at ff_hot and 1.98 V (69.1 mV against 62.6 mV), so it was dropped.

Capacitor from the pad to each reference-side drain
   A capacitor from the pad to each amplifier's reference-side drain (UP's dn, DN's dp), added to a copy of the netlist at 0.75, 1.0, 1.5 and 2.0 fF, flattened the UP offsets over the corners. 1.0 fF gave UP offsets of -0.6 to +1.5 mV and DN offsets of -1.5 to +3.2 mV. A 30-sample run of that netlist with CI's seeds (``signoff sim benches/variants/variants.toml trip -D extracted=...``) gave UP 33.6 to 67.1 mV and DN 34.7 to 66.0 mV, all within 30 to 70 mV. The sizing is empirical: the added coupling raises the pad's common kick from the drains well above the replicas' per farad, and the run shows the net effect, not each term. The kit has no capacitor near 1 fF, so it is drawn as interconnect in ``layout/amplifier.py``, a met2 plate on the reference-side drain between pad plates on met1 and met3. A first drawing over the tail riser gave only +0.52 fF to the pad and +0.45 fF to the tail, so the plates were moved clear of the riser and of the b input. The drawn neutraliser adds 1.008 fF to each amplifier, equal on both, and 0.11 fF from each drain to its tail. The pad node grew from 265.1 to 267.6 fF, the replica plates were trimmed from 39.7 and 39.5 um to 40.4 and 40.2 um (ratios 1.0002 and 1.0003, ``make replica``) and the coupling capacitors resized to 16.74 and 12.35 fF (``make coupling``). On the drawn slice of commit 1aae09b the UP offsets are +0.6 to +2.8 mV and the DN offsets -3.1 to +1.9 mV, and ``slice_step`` at ss_cold gives no error with the slowest decision at 4.74 ns.

Trip window with mismatch
   The 30-sample trip runs with CI's seeds on the drawn slice of commit 1aae09b (``signoff sim signoff/mikpad_rx.toml trip``) put every trip point, mean +- 3 sigma, between 33.4 and 67.6 mV: UP 34.4 to 67.6 mV and DN 33.4 to 64.8 mV, the highest at ff_hot and 1.98 V and the lowest at ss_cold and 1.62 V. The same runs at the ff-cold crossing (ff_hot at -40 C) gave UP 35.0 to 67.4 mV and DN 33.8 to 64.7 mV, and at the ss-hot crossing (ss_cold at 85 C) UP 36.1 to 67.4 mV and DN 35.8 to 64.7 mV. Every figure is within 30 to 70 mV, so the input pair was left at 8/0.5 um.

Neutraliser and the extraction variants
   ``make extract-variants`` on commit 59ca6dd (tt, no mismatch) moves the UP trip point at 1.98 V from 57.8 mV to 51.5 mV in Magic's high variant and to 61.2 mV in the low one, where the slice without the neutraliser moved by at most 1.8 mV. The neutraliser's coupling is metal and moves with the tables, while the pad node's gates and the bench's coupling capacitor do not, so the cancellation it gives depends on the interconnect corner. Every variant stays within 25 to 75 mV. A neutraliser that tracks the pad node, for example one built from the same kind of device as the pad-side input, was not tried.

AND tree
--------

Output high before the first clock
   The output latches power up with no defined state. The block testbench now starts in power-down, as the controller does in reset.

Output dip at the falling edge
   ``up`` and ``dn`` dipped to 0.93 of the supply at the falling edge and after wake-up. The latch supply rail sagged through its small header with nothing to decouple it. The precharge and keeper devices now run from vdda, and each switched rail has 1 pF of decoupling.

Latch waking up high
   After stronger rail clamps, a latch sometimes left power-down holding a high output at tt and ss_cold. A MIM capacitor of about 34 fF from each storage node to the rail sets the wake-up state low, at the cost of about 0.3 ns.

clk_s high entering power-down
   With the clock high at ss_cold, clk_s was still at 0.94 of the supply 5 ns after ``pd`` rose. Stronger rail clamps and a clock header of half the size fixed it.

clk_s load estimate
   The first testbench loaded clk_s with 350 fF. Eight amplifiers take 88 to 100 fF (four 1/0.15 um reset pMOS, the tail reset and a 4/0.15 um tail each), so the testbench now loads clk_s with eight StrongARM instances.

Clock rail sag with the kick-cancelling dummies
   With a dummy on each amplifier input, the eight amplifiers draw 430 fC from clk_s on a rising edge (``and_tree_tb`` at tt), and the clock rail's 1 pF of decoupling sagged to 0.89 of the supply at tt and 0.88 at three crossings (``make crossings``), under the 0.9 that the testbench allows. The clock rail now has 2 pF, and its lowest point is 0.917, 0.927 and 0.912 of the supply at tt, ss_cold and ff_hot, and the block passes at every crossing.

Slower clock edge on the drawn tree
   The tree's testbench on the extracted tree fails its own clock check at ss_cold (``clk_s`` at least 0.95 of the supply from 1.25 ns after the clock's edge), with 0.898, and ``make crossings`` gives 0.892 at the ss-hot crossing and 0.898 at ss_cold with low passives. The rails are not the cause: a probe of the same deck at ss_cold shows ``clk_s`` still rising at the window's start, 0.963 of the supply 1.75 ns after the edge and 0.995 after 2.75 ns, with ``vclk`` at 0.937 and never below 0.929. The drawn clock tracks (``clk_n`` and ``clk_p`` run the width of the tree, about 16 fF each) and the drawn ``clk_s`` wiring slow the driver's last stages, and the schematic gives 0.949 there. ``tree_merge`` gives no error at any corner with five mismatch samples, and the macro's step at those crossings has no error and at most 6.22 ns. The miss is on the pending list and is not mended yet.

Drawn macro
-----------

Slice ports out of reach
   The first macro placement could reach none of the slice's ports, because they were labelled where their nets meet the core, between the replica tabs and the pad column. The slice now brings every port to a side edge on met3 (the supplies on met4) and the pad's landing to its top edge, on its met4 column extended up the axis between the amplifiers and the replicas (``signoff run signoff/rx_slice.toml`` passes). The extended column took the slice's own extracted pad wiring from 22.0 to 33.0 fF (commit 0b43cc9), most of it under the replica lid, and the replicas were re-trimmed.

Clock crossings of the extended pad column
   The column must cross the slice's clock wire. The clock's escape to the edge also crosses the ref_lo tab, so a dummy spur of the clock crosses the ref_hi tab once as well. The extracted clock couplings per farad of node are 4.95e-3 on the pad and 5.02e-3 and 4.67e-3 on the two replicas, a closer match than before the change (4.49e-3, 4.31e-3 and 3.60e-3), from ``signoff extract signoff/rx_slice.toml rx_slice`` on commit 0b43cc9 and before it. The trip bench at tt without mismatch (``signoff sim``, extracted slice, before the replicas were re-trimmed) moved the trip points by -2.2 to +1.7 mV.

Turn vias too close on met3
   The first DRC of ``rx_macro`` failed met3 spacing at the turns of the bottom slices' decisions and clock under the shield. The turns are 0.8 um apart and their via2 landings were drawn long across the turn, 0.29 um from the next turn's wire. The landings now lie along the turning wire.

Pad route over its own met4
   With a met4 run of the pad's own net under each met5 route, plate and route extracted at 185.7 fF, over the 181.7 fF that the budget allows (173 fF + 5%), and the route alone at 12.4 fF against 10 fF (``scripts/budget.py``). Beneath the met5 route the met4 added its own area and fringe to the substrate. The routes now run over bare field with no metal of any net beneath them, and the slices' inner edges moved 1 um closer to the axis. Plate and route then extract at 181.6 fF, with the route at 8.2 fF.

Edge pins half a width outside the ring
   The first LEF gave a macro 0.07 um (met2) and 0.15 um (met3) larger than its supply ring, because each edge pin's wire was drawn through its end point by half its width. The pin wires now end on the edge.

Empty LEF from a missing kit
   With ``PDK_ROOT`` pointing at no kit, Magic still wrote a LEF, a 1 by 1 um macro with no pin, and ``make layout`` passed. The LEF rule now deletes the old file first and fails when the new one holds no pin.

Receive controller
------------------

Two edges for one
   With adc_bridge thresholds at 0.3 and 0.7 of the supply, ``fast`` ended one rising edge early. Between the thresholds the bridge passes an unknown, and Verilog counts both 0 to x and x to 1 as rising edges. Both thresholds are at VDD/2.

Slow ``pd``
   ``pd`` rose 3.5 ns after ``sleep`` with a buf_4 driving about 2 pF. The controller's ``pd`` now leaves through a buf_8.

Derate in one command
   The flow bench's timing script stopped on ``set_timing_derate -early 0.95 -late 1.05`` with STA-0110 (only one of -early and -late can be specified, OpenROAD 26Q2, tried again here on the fast library alone). The script gives the early and the late derate in two commands.

Leakage at the cold fast library
   The flow bench first took the controller's leakage from ff_n40C_1v95, the library that its hold timing uses, and printed 0.49 nW. The same routed design leaks 750.5 nW in ff_100C_1v95, so the cold view understates it by about a thousand times at the top of the 85 C range. The leakage now comes from ff_100C_1v95 (``signoff sim`` of the flow bench, before and after the change).

Testbenches
-----------

ngspice control language
   ``>`` and ``<`` in a ``let`` are output and input redirections, so comparisons are written ``gt`` and ``lt``. A vector made by ``let`` after a ``tran`` belongs to that run's plot and is gone after the next ``tran``, so results that outlive a run are made before the first one. A measure preset to -1 misread a settled voltage of -0.1 uV as missing, so presets are -999.

CI time with the extracted core
   With the trip search halved (12.8 s instead of 27 s for one run at ss_cold on the schematic) the first CI with the extracted core still took 274 CPU-min against a budget of 200 (``.ci/run`` on commit ce47795). The extracted core carries about 450 coupling capacitors a slice, and the macro runs took about twice as long as on the schematic. The cause was the time step: every transient ran with steps of at most 0.1 ns through 50 ns of quiet half cycles. The benches now run with ngspice's trtol at 2 and steps of at most 1 ns, so the truncation error sets the step at the edges. Checked with ``signoff sim`` on the extracted core at ss_cold: the step bench's delay is 9.990 ns against 9.971 ns with steps of at most 0.05 ns and 9.989 ns with the old setting (35 s against about 118 s and 201 s of CPU), and the shortest delay 2.968 ns against 2.974 ns; the trip bench's trip points move 0.03 mV or less (8 s against 18 s); the link at tt keeps 0 bit errors and 122.3 uW against 122.0 uW (298 s against 1,337 s under CI's load); the wake bench at ss_cold keeps 440.71 ns. Steps of at most 1 ns with the default trtol were faster but moved the shortest delay by 0.23 ns, so trtol stays at 2. The whole CI on a clean clone of commit 673eca0 then took 100.5 CPU-min and 13.2 min wall.

Power-down current with the controls out of place
   The ``sleep`` deck checked that ``pd`` and ``preset`` were high and the clock and ``fast`` low, but only printed the result, so a bench whose controls had not reached power-down would still have reported its supply current as ``idd_pd_na``. The deck now fails the run when a control is out of place.

Datasheet inputs at the slow and fast corners
   ``make datasheet`` stopped in the CI run of commit 5aadc78 at the first trip run of ff_hot, after both sign-off runs had passed. It took the corner from the first line of each run folder's deck and expected the corner's name there, while signoff writes the process, supply, temperature and passives (``* run at ff, 1.62 V, 85 C, res low, cap low``). Its test cases had been written in the expected form, not in signoff's, so every test passed. The reader now finds the specification's corner whose process, temperature and passives these are, and the test cases carry signoff's own lines.

Controller bench under Icarus 12
   With only the system's paths on PATH, ``make test`` took /usr/bin's Icarus 12, which refused the controller bench's whole-array assignments ("Assignment to an entire array or to an array slice is not yet supported"), and the bench's pytest case failed. The arrays are now assigned element by element, which Icarus 12 and 13 both build, with the same 0 failures.

Model
-----

Front-end noise of the latched amplifier
   A .noise of the whole StrongARM with ``clk`` high and both inputs on vmid gave 65 mV of input-referred noise at ss_cold. The operating point is the latch's balanced state, in which the input pair's drains sit 0.8 mV above ground and the pair is in triode, so its gain is nearly gone. The model's front-end deck now holds the pair and tail alone, with the amplifier's sizes, at the bias they have while integrating (drains near vdda through noiseless loads, tail on), which gives 0.42 mV at ss_cold up to 2 GHz (``signoff sim`` of the model bench on commit aa14866's tree).

The opposite output read the held decision
   The model's nominal macro search checked that ``dn`` stayed low during the up step and ``up`` during the down step from 5 ns before each rising edge, and failed its second run at tt. ``up`` and ``dn`` are held by the tree's output latches until the next rising edge, so the window saw the previous cycle's decision. Both windows now start 5 ns after the edge.

Long tap bars closer than planned
   The model's planted fault draws the two tap bars around vmid twice as long, which was expected to make the spacing 2/38 of the supply (104 mV at 1.98 V). The ladder's operating point gives 99.7 mV at ff_hot (``signoff sim`` of the model bench on a copy of commit aa14866's tree with the fault applied), because each bar's heads keep their length and only the body doubles. The worst threshold is then 119 mV at ff_hot and the bit error rate rounds to 1, so ``ber`` still fails on the fault, as it did at tt and ff_hot in the CI run of commit 826b7a6.

Fault run past the bench's time-out
   The CI run of commit d10234f failed because the ``tap_bars_long`` fault's model run at tt had not finished after 10 minutes. The fault moves both thresholds to about 93 mV, and the macro search started its bracket at 52 mV, so it took 13 macro runs instead of 5 (308 s here, longer on a loaded machine). Each search now brackets the model's own prediction first, and the fault's run takes 5 macro runs (225 s here).

CI time with the whole macro drawn
   The first CI run with the whole macro drawn (commit 4247251) took 31.1 min wall and 197.2 CPU-min, over the 30-minute aim, with the models configuration's rows at 21.4 min and its faults at 6.1 min before the three short configurations ran one after another. Those three now run beside the models configuration, and the next run (commit b7bfbcc) took 29.3 min wall and 190.4 CPU-min with the same table.

