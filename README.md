# mikpad-rx

mikpad-rx is a four-pad capacitive-link receiver hard macro for SKY130 at 1.8 V. It sits in a data-retrieval chip that reads a sensor node dropped face-to-face on its pads. The sensor couples each data edge onto the pad plates through a few femtofarads. Each pad is precharged to VDD/2, floats while the edge arrives, and is compared at the rising edge of the 10 MHz sense clock with ladder taps 50 mV above and below VDD/2 by two StrongARM amplifiers. A dynamic wired-AND tree merges the four pads into UP and DN, and the receive controller turns them into data with a one-bit saturating counter. The technique follows the self-setting edge sensing of "Sensor Data Retrieval Using Alignment Independent Capacitive Signaling" (section Proposed Approach).

Two details set the circuit apart. The precharge is self-setting (`pre = preset | (done_up & done_dn)`): a slice returns its pad to VDD/2 as soon as both amplifiers have decided, with no delayed clock. The amplifiers never see a ladder tap directly. Each tap is sampled onto a replica node by the same kind of gate on the same `pre` pulse, and the replica holds half the pad node's capacitance, so kickback and charge injection land on both inputs of each amplifier alike.

```
 sensor ──┤├── pad[i] (48 um met5 plate and its route, 181.6 fF extracted)
 5 kOhm   18.1 fF  │
                   ▼
   ┌──────────────── rx_slice[i], i = 0..3 ─────────────────┐
   │ ladder (vhi, vmid, vlo) ─ precharge ─ ref_hi, pad, ref_lo │
   │ strongarm UP: pad > ref_hi      strongarm DN: pad < ref_lo │
   │ sr_latch x2, self-setting gate, pd header                 │
   └──────────────┬──────────────────────────┬─────────────────┘
                  │ up_b[i]                  │ dn_b[i]
          ┌───────▼──────────────────────────▼───────┐
          │ and_tree: clock driver, footed domino,    │
          │ output latches, pd clamps                 │
          └───────┬──────────────────────────┬───────┘
                  │ up                       │ dn
          ┌───────▼──────────────────────────▼───────┐
 sleep ──►│ rx_ctrl (SystemVerilog)                   ├──► data, valid, ready, err
 clk   ──►│ pd, fast, preset back to the slices       │
          └───────────────────────────────────────────┘
```

## Results

Every figure below comes from the whole `.ci/run` on a clean clone of commit 4247251 on 2026-12-23. The transistor figures were simulated in ngspice 45 by `signoff`, with 30 seeded mismatch samples for the trip rows, 10 for the step rows, 5 for the tree's row and 2 for the false-edge row. The whole macro (its four slices, the AND tree, the four pad plates and every route between them) is extracted flat from its layout (Magic, capacitance only) in every macro run, and the one-slice rows run on the extracted slice with the macro's extracted plate and route on the pad. signoff's own table calls the macro and model rows "met on the schematic", because a configuration of kind models holds no row to a drawn layout. The macro's delay is held to the drawn macro by `signoff/rx_macro.toml`, the slice row to the drawn slice and the tree's row to the drawn tree by their analog configurations. All four configurations ended SIGNOFF PASS.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| `link_tt`: 60 LFSR bits recovered, tt | 0 bits | 0 bits | tt | extracted macro | met |
| `link`: 60 LFSR bits recovered, every corner | 0 bits | 0 bits | tt, ss_cold, ff_hot | extracted macro | met |
| `step_100mv`: +-100 mV pad step detected with its direction | 0 errors | 0 errors | every corner, 10 samples each | extracted macro | met |
| `trip_up`: UP trip point above VDD/2, mean +-3 sigma | 25 to 75 mV | 34.5 to 67.8 mV | 67.8 mV at tt, 1.98 V | extracted slice | met |
| `trip_dn`: DN trip point below VDD/2, mean +-3 sigma | 25 to 75 mV | 33.6 to 64.9 mV | 33.6 mV at ss_cold, 1.62 V | extracted slice | met |
| `false_edges`: false UP or DN over 60 idle cycles | 0 edges | 0 edges | every corner, 1.62 and 1.98 V, 2 samples each | extracted macro | met |
| `delay`: sense clock edge to valid UP/DN | at most 8 ns | 6.06 ns | ss_cold | extracted macro | met |
| `macro_delay`: the same delay, judged on the drawn macro | at most 8 ns | 6.06 ns | ss_cold | extracted macro | met |
| `wake`: power-down release to the first correct bit | at most 500 ns | 440.8 ns | ss_cold, worst of four release cases | extracted macro | met |
| `pd_current`: analog supply current in power-down | at most 100 nA | 4.09 nA | ff_hot | extracted macro | met |
| `active_power`: analog active power at 10 MHz | at most 140 uW | 130.4 uW | tt | extracted macro | met |
| `slice_step`: +-100 mV step on one slice | 0 errors | 0 errors | every corner, 10 samples each | extracted slice | met |
| `tree_merge`: wrong UP or DN over every input pattern of the tree | 0 errors | 0 errors | every corner, 5 samples each | extracted tree | met |
| `ber`: log10 of the bit error rate at a 100 mV step | at most -9 | -3266 | ff_hot | model, from runs of the extracted slice | met |
| `model_agreement`: 50% detection step, model against transistors | at most 10 mV | 1.89 mV | tt | model against the extracted macro | met |
| `ctrl_bench`: controller's self-checking bench | 0 failures | 0 failures | Icarus, 3,233 cycles | RTL | met |
| `ctrl_reset`: unknown outputs after reset | 0 outputs | 0 outputs | Icarus, 300 power-up cases | RTL | met |
| `flow_violations`: routing and antenna violations | 0 | 0 | routed rx_ctrl | routed layout | met |
| `flow_setup_slack`: worst setup slack, 5% derate | at least 0 ns | 7.53 ns | ss_n40C_1v60 | routed layout, extracted RC | met |
| `flow_hold_slack`: worst hold slack, 5% derate | at least 0 ns | 0.25 ns | ff_n40C_1v95 | routed layout, extracted RC | met |
| `step_75mv` (stretch): +-75 mV step, no mismatch | 0 errors | 0 errors | every corner | extracted macro | met |
| `wake_250ns` (stretch) | at most 250 ns | 440.8 ns | ss_cold | extracted macro | missed |
| `ctrl_leakage` (stretch): controller leakage | reported | 750.5 nW | ff_100C_1v95 | routed layout | reported |

Every trip point, mean +-3 sigma, lies between 33.6 and 67.8 mV, inside the 30 to 70 mV that leaves 5 mV to each of the specification's limits, with the pad node grown to 289.5 fF by the macro's plate and route and the replicas re-trimmed to it. Before, the UP trip point reached 73.2 mV at ff_hot and 1.98 V (CI on commit a908e53), because its offset moved from -1.2 to +7.6 mV over the corners. Probes on the extracted slice showed that the other amplifier's decision explains at most 1.8 mV of that, and a neutraliser of about 1 fF of metal from the pad to each amplifier's reference-side drain kept the nominal offsets within -3.1 to +2.8 mV at every corner and supply on the slice of commit f4b3882 (design notes, Trip window). The ladder is ratiometric, so the trip points sit near 45 mV at 1.62 V and near 57 mV at 1.98 V. The neutraliser is metal, so it follows Magic's extraction variants more than the replicas do (Layout).

The delay is 6.06 ns on the whole drawn macro, against 6.37 ns with the tree drawn and the routes as estimates (CI on commit f4b3882) and 5.78 ns with the schematic tree (CI on commit a908e53), and the active power 130.4 uW. The tree's own row gives a worst clock-to-output delay of 5.37 ns at tt, 5.83 ns at ss_cold and 5.17 ns at ff_hot with its inputs arriving 4.65 ns after the clock edge. The wake figure comes from the wake after a sleep taken with the line high, where the first valid bit needs a falling and then a rising sensor edge. The power-down current is 4.09 nA, most of it from the drawn ladder's narrow driver fingers (design notes). The planted fault `ladder_switch_short` draws the ladder's power-down switch at the minimum length in both the schematic and `layout/ladder.py` and redraws `rx_slice.gds` and `rx_macro.gds`, and its `sleep` run on the drawn macro fails `pd_current` at 1,057 nA. `tap_bars_long` redraws both too and fails `ber`. The tree's planted fault `tree_input_on_dn` is refused by LVS.

The delay row was missed on the extracted core at 9.99 ns (CI on commit ce47795): at ss_cold the kick at evaluation left the DN pair near its threshold. Each amplifier input now carries a dummy nMOS on the clock that hands the pair's channel charge back as the clock rises, which brought it to 5.70 ns at the cost of 6 uW. The four attempts are in the design notes.

The pending list (`signoff/pending`) holds what is not yet met, each with its reason, and a release refuses it: the ladder's two open budgets (fast path and vmid residual, under Sensing window and crossings), the drawn tree's clock check in its block testbench at ss_cold and two crossings, and the missed stretch row `wake_250ns`. `signoff run` prints the same table with every corner in `build/signoff/NAME/spec/table.md`.

## Ports

The receiver is rx_macro, the transistor-level part, with rx_ctrl beside it.

| Port | Direction | Function |
|---|---|---|
| `vdda`, `vssa` | supply | analog supply, 1.62 to 1.98 V |
| `pad[3:0]` | analog | pad plates |
| `clk` | in | 10 MHz sense clock, 50% duty cycle |
| `sleep` | in | power-down request, from the sense-clock domain |
| `rst_n` | in | controller reset, active low |
| `data` | out | received bit, updated on the falling clock edge |
| `valid` | out | `data` holds a received bit |
| `ready` | out | wake-up count finished, pads are being evaluated |
| `err` | out | UP and DN in the same cycle, `data` held |
| `up`, `dn` | out | AND-tree outputs, valid from about 2 ns after a rising `clk` edge and held by the output latches until the next rising edge |
| `hit_up[3:0]`, `hit_dn[3:0]` | out | each slice's latched decision, for alignment and test |

`pd`, `fast` and `preset` run from rx_ctrl to the slices inside the macro. `sleep` high powers the macro down at once without a clock: the ladders carry no current, each slice's header opens, the tree outputs are clamped low, and the clock may stop. After `sleep` falls, the ladder's fast path runs until the second rising edge (FAST_CYCLES = 2), `preset` is released and `ready` rises on the falling edge after WAKE_CYCLES = 2 rising edges, and `valid` rises with the first UP or DN after `ready`.

## Getting started

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic and netgen, OpenROAD-flow-scripts in `$FLOW_HOME` (with OpenROAD, Yosys and KLayout), the SKY130 PDK under `$PDK_ROOT` (sky130_fd_pr and sky130_fd_sc_hd), Python 3 with its `venv` module, and `signoff`, the sign-off tool that judges every figure against the specification's table. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`. The Python packages in `requirements.txt` (NumPy, SciPy, pytest, KLayout's Python module, Matplotlib and Pillow) are installed by `make venv` into a virtual environment in `build/venv`, because a system Python may refuse `pip install`. The Makefile and `.ci/run` put its `bin/` first on PATH, so signoff's post-processing, command benches and fault builds run in it too.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make link` | makes the virtual environment, draws the slice, the tree and the whole macro, builds the controller for d_cosim and runs the main job: the whole macro, extracted from its layout, and rx_ctrl recovering 60 LFSR bits at tt, judged as the row `link_tt` |
| `make test` | makes the virtual environment, draws the cells and runs the tests that CI runs (`pytest`) |

Both commands were run on a clean clone of commit 2686463 with an empty HOME and PATH set to `/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin`, so that the first `python3` was the system's own Python 3.13.5, which is marked externally managed and refuses `pip install`. `make test` made the virtual environment and passed 266 tests in 29.8 s, and `make link` then gave 0 bit errors and 128.2 uW at tt for the row `link_tt` in 259 s.

`make link CORNER=ss_cold` runs another corner, `make wake` the wake-up bench, `make block BLOCK=ladder CORNER=tt` one block testbench on its schematic (`DRAWN=1` runs the ladder's testbench on the drawn and extracted ladder instead), and `make signoff` the four sign-off runs. `make layout` writes the GDS of the slice, the ladder, the AND tree and the whole macro, and the macro's LEF abstract, to `build/layout/`, and `make layout-plot` redraws `doc/rx_slice.png`, `doc/and_tree.png` and `doc/rx_macro.png` from them. `python3 scripts/budget.py` reads the pad budget from the macro's and one slice's extractions. `make replica` measures the pad and replica node capacitances of one slice at tt, `make coupling` sizes the bench coupling capacitors at tt (recorded in `benches/coupling.inc`), and `make window`, `make crossings` and `make extract-variants` make the records below. All of these simulate through `signoff sim`, which supplies the extracted slice and macro, because their schematics hold no replica, plate or wire capacitance. `make datasheet` draws the datasheet's curves into `doc/figures/` from the last whole `signoff run signoff/mikpad_rx.toml`, the table of `make window` and the layout script's plot, and fails on a missing or stale input. `.ci/run` makes the virtual environment, draws the slice, the tree and the macro, builds the controller, runs the tests and `signoff run` whole on each configuration in `signoff/` with `make window` beside them, runs `make datasheet`, and prints the pending list.

## Layout

`rx_slice`, one pad's receiver, is one drawn cell. `layout/rx_slice.py` draws `slice_core` with `layout/slice_core.py` and the ladder with `layout/ladder.py` in the same run, places the ladder below the core and wires them, all with klayout.db from the kit's layers. The core holds four precharge gates, both StrongARMs with their buffer chains, SR latches and kick-cancelling dummies, the self-setting gate, the header with its decap, and the two replica plates. The ladder holds the string, the fast path, the power-down switch and foot, and the three MIMs on the taps. The slice is 106.5 by 161.4 um (17,177 um2 by signoff's LVS figure), the core 64.0 by 109.7 um and the ladder 106.5 by 47.8 um. Every port of `rx_slice` is labelled on metal in the top cell at the slice's edge: the pad's met5 landing on the top edge at the pad's axis, `hit_up` and both supplies on the left edge, and the other ports and both supplies again on the right edge. The pad reaches its landing on its met4 column, extended up the axis between the amplifiers and between the replica plates. vhi, vmid and vlo carry plain labels on their routes, so that the benches and the model probe them by name. The one-slice benches carry the plate and its route as one capacitor of 181.6 fF on the pad, the figure of the macro's extraction. `make layout-plot` draws `doc/rx_slice.png`.

| Part | How it is drawn |
|---|---|
| input pairs | ABBA as two mirrored islands with dummy poly at both ends and between them; each input leaves one island at the top and the other at the bottom, so both inputs couple alike to tail and drains |
| cross-coupled pairs | four single-finger islands in B A A B order |
| UP and DN amplifiers | mirror images about the pad's axis; the pad rises on the axis to both a inputs, each replica drops from its plate to its b input |
| neutraliser | in each amplifier a met2 plate on the reference-side drain between pad plates on met1 and met3, about 1 fF from the pad to that drain, which keeps the trip offsets flat over the corners (design notes, Trip window) |
| kick-cancelling dummies | one 4/0.5 um nMOS for each amplifier input in a row beside the precharge gates, drain and source on the clock, each input's gate reached by a spur from its route |
| precharge nMOS | isolated p-wells in one deep n-well tied to vdda, one p-well for each of vhi, vmid and vlo; each pMOS in an n-well tied to its tap |
| replicas | met4 plates over clear field under a met5 lid tied to vssa, so they share the pad plate's dielectric and no sensor electrode reaches them |
| ladder string | one row of 42 res_high_po bars 0.69 by 12.15 um at a 2.5 um pitch: a vssa dummy at each end, the fast path's four bars inside them, the two tap bars side by side at the centre and the upper and lower halves interleaved about them, so that a linear gradient along the row leaves vmid and the mean spacing in place |
| ladder switches | the fast path's 288/0.25 um pMOS (36 fingers) and 39.6/0.15 um nMOS (12 fingers) with their drivers in rows under the string; the power-down pMOS and the foot beside the string's ends |
| tap decoupling | three 24 by 24 um MIMs over the row, their bottom plates one met3 sheet on vssa that also shields the string, their top plates on met4 |
| taps to the core | straight met4 runs from the ladder's top edge into the precharge gates' tap ports, below the core's clock, `pre` and replica routes; vssa, vdda and `pd` cross the gap on met3 tracks |

The replica plates are trimmed from the extraction to half the pad node with the 100 mV bench's coupling capacitor. The extended pad column and the macro's plate and route took the pad node from 267.76 to 289.45 fF, so the plates were trimmed from 40.4 and 40.2 um to 45.3 and 45.1 um high (design notes, Drawn macro). `make replica` on the slice of commit 50ec7f3 (extracted, tt) gives replica nodes whose ratios to half the pad node are 1.0000 and 1.0004. `make coupling` on the same slice sizes the 100 mV coupling capacitor at 18.09 fF and the 75 mV one at 13.35 fF (in `benches/coupling.inc`). Magic DRC, the kit's KLayout DRC, netgen LVS (134 devices by netgen's count after parallel fingers are merged, 11 ports) and extraction pass in `signoff run signoff/rx_slice.toml`, whose planted fault `pad_one_gate` wires the pad to the UP amplifier alone and is refused by LVS.

The AND tree is a drawn cell of its own. `layout/and_tree.py` draws it with klayout.db and the helpers of `layout/devices.py`, 75.2 by 35.6 um (2,678 um2 by signoff's LVS figure), with nothing on met5 and only the two wake MIMs' top plates and their straps on met4, so that the macro's plates and shield can stay clear of it. `make layout-plot` draws `doc/and_tree.png`.

| Part | How it is drawn |
|---|---|
| UP and DN halves | mirror images about the tree's vertical axis, UP on the left, each with its domino (precharge, four identical input devices, foot, keeper, evaluation inverter), output latch, clamp and 4 by 4 um wake MIM, so `up` and `dn` see the same wiring (8.00 fF each, extracted by `signoff extract` on commit 59ca6dd) |
| clock driver | on the axis, the four `clk_s` output rows two on each side, so `clk_s` leaves on met3 at the axis; the first two stages and the merge clock beside the third stage |
| decoupling | the 3 pF of MOS decap (four 10/4 um devices on `vtree`, eight on `vclk`) in a band under the rails, with the pd headers and the clamps at the rails' ends |
| input ports | on the top edge at 1.2 um steps about the axis: `up_b0`, `dn_b0`, `up_b1`, `dn_b1` on the left and slices 3 and 2 in the mirror positions on the right; each input runs on one track to its gate, and the UP tracks are of one length (the DN tracks that cross the axis are 2.4 um longer) |
| other ports | `clk_s` at the axis on the top edge; `clk`, `pd`, `up` and `dn` on the bottom edge; `vdda` and `vssa` at both side edges |

The tree's schematic holds no wire estimate, because LVS refuses ideal elements, and neither does `rx_macro.spice` now that the macro's extraction carries every route. The tree's own testbenches and the one-slice benches keep the estimates of 40 fF on each input and 150 fF on `clk_s`, above the macro's extracted routes. Devices drawn as fingers are split in the schematic into the same total width, and every MOSFET carries its drawn junction areas. Magic DRC, the kit's KLayout DRC, netgen LVS (97 devices, 76 after parallel devices are merged) and extraction pass in `signoff run signoff/and_tree.toml`, whose planted fault `tree_input_on_dn` draws the gate of slice 1's UP input device on slice 1's DN wire and is refused by LVS. The receiver's configuration lists the whole macro with its layout, so every macro row and the model's macro search simulate the tree as drawn in the macro.

### Whole macro

`rx_macro` is drawn whole by `layout/rx_macro.py`, which draws the four slices and the tree in the same run (it reads no prebuilt GDS), and places and wires them with the four pad plates, all with klayout.db and no router. `make layout` writes `build/layout/rx_macro.gds` and its LEF abstract `build/layout/rx_macro.lef`, which Magic writes from the GDS with `lef write -hide` (`layout/lef.tcl`), so the pins lie on their own metal and the rest of the macro is one obstruction. `signoff extract signoff/rx_macro.toml rx_macro` writes the flat extracted netlist to `build/extracted/rx_macro.spice`, and that netlist is what every macro row simulates. The macro is 311.9 by 437.7 um (136,520 um2 by signoff's LVS figure). A 2 by 2 array at the reference's 53 um pitch spans 106 by 106 um, so the macro is about twelve times the area under its pads, most of it the four slices and the channels between them. `make layout-plot` draws `doc/rx_macro.png`.

| Part | How it is drawn |
|---|---|
| plates | four 48 um met5 squares at a 53 um pitch (5 um apart), a 2 by 2 cluster on the macro's centre, `pad[3:0]` labelled on them; pad 0 lower left, 1 upper left, 2 upper right, 3 lower right |
| shield | met4 on vssa under the cluster and 2 um beyond it, with nothing else on met4 or met5 inside that square; routes on met2 and met3 pass under it |
| slices | slice 0 below the cluster on the left, 1 above it on the left, 3 and 2 their mirror images on the right, each slice's top edge (its landing) facing the cluster |
| pad routes | met5, 1.6 um wide and 53.3 um long, from the slice's landing along the cluster's outer side into the plate's outer edge, over bare field with no metal of any net beneath and crossing no lid, MIM or clocked route; every route is the mirror image of the others |
| tree | on the vertical axis below the cluster, between slices 0 and 3, its inputs facing the cluster and `clk`, `pd`, `up` and `dn` facing the bottom edge |
| decisions and clock | on met2 tracks in the channel between each lower slice and the tree, then on met3 under the shield to the tree's inputs; the upper slices' routes run on met3 across the channel above the cluster and down under the shield on met2 |
| controls | `pd`, `preset` and `fast` from the bottom edge on met3 buses under the tree, to the lower slices and on met2 tracks under the shield to the upper ones |
| supplies | vssa on met4 and vdda on met5 over it, as a ring along the macro's edges and as straps in the channels, with each slice's supplies tied to the ring on its outer edge and to a channel strap on its inner edge, and the tree's rails tied to both channel straps; the vssa straps join the shield |
| ports | `pad[3:0]` on the plates; `clk`, `pd`, `preset`, `fast`, `up`, `dn`, `hit_dn0` and `hit_dn3` on met2 at the bottom edge; `hit_dn1` and `hit_dn2` on met2 at the top edge; `hit_up[3:0]` on met3 at the side edges; vssa on the left ring and vdda on the right ring |

`python3 scripts/budget.py` reads the pad budget from the macro's extraction and one slice's (Magic's default style, capacitance only). On commit 50ec7f3 it gave:

| Quantity | Budget | Extracted |
|---|---|---|
| plate and route, each pad (macro's pad wiring less one slice's own 33.9 fF) | 164.4 to 181.7 fF (173 fF +-5%) | 181.55 to 181.57 fF |
| route alone (plate and route less the plate's own 173.3 fF from the kit's met5-over-met4 table) | at most 10 fF | 8.22 to 8.24 fF |
| the four pad nodes' wiring | equal within 0.5% | within 0.010% |
| replica to half the pad node, tt (`make replica`) | within 1% | 1.0000 and 1.0004 |
| pad to pad, each adjacent pair | at most 1.5 fF | 1.353 fF |
| pad to a clocked net the macro adds (`clk`, `clk_s` beyond the slice's own 1.38 fF to its clock, any node of the tree) | at most 0.5 fF | 0.006 fF |
| delay at ss_cold, whole macro (`signoff run signoff/rx_macro.toml`) | 6.5 ns | 6.06 ns |

The decision and clock routes are matched within each row of slices, not between the rows, because the tree sits below the cluster. A lower slice's `up_b` and `dn_b` run about 58 um and its `clk_s` about 60 um, an upper slice's about 159 and 161 um. The extracted wiring of the whole net (the slice's own part, the route and the tree's input) is 30.5 to 30.8 fF on a lower slice's `up_b` and 35.4 to 35.8 fF on an upper one's, 24.5 to 25.0 and 32.0 to 32.8 fF on `dn_b`, and 184.7 fF on `clk_s` with the four slices' own clock wiring. Magic DRC, the kit's KLayout DRC, netgen LVS, extraction and signoff's LEF check (size, pins on their own nets, every shape covered) pass in `signoff run signoff/rx_macro.toml`, whose one row, `macro_delay`, is the `step` deck's delay at ss_cold on the whole drawn macro.

In the `signoff sim` run folders of commit 9fda622 for `link` at tt (`signoff/mikpad_rx.toml`) and `slice_step` at tt (`signoff/rx_slice.toml`), `cells.spice` holds rx_slice as extracted by Magic and `run.sp` holds no schematic copy of rx_slice. `run.sp` still holds the schematic subcircuits `ladder` and `slice_core`, which the decks' own includes bring and which nothing instantiates, because the extracted slice is flat.

The replica tracks the plate only as well as their capacitances move together, and no CI corner moves interconnect. `make extract-variants` extracts the slice in Magic's `ngspice(hrhc)` (high) and `ngspice(lrlc)` (low) styles, scales the plate estimate by the same met5-over-met4 tables (173 fF becomes 285.4 and 125.5 fF), and runs the trip bench at tt, without mismatch, at both supplies. The run of 2026-12-23 on the drawn slice of commit 59ca6dd, with the neutraliser (extracted, 12 runs, 2.6 CPU-min), gave:

| Extraction | Supply | Replica ratio, hi and lo | trip_up | trip_dn |
|---|---|---|---|---|
| typical | 1.62 V | 1.001, 1.000 | 46.6 mV | 43.8 mV |
| typical | 1.98 V | 1.000, 1.001 | 57.8 mV | 56.9 mV |
| high | 1.62 V | 0.989, 0.986 | 44.0 mV | 44.5 mV |
| high | 1.98 V | 0.988, 0.987 | 51.5 mV | 59.1 mV |
| low | 1.62 V | 0.992, 0.990 | 48.5 mV | 44.0 mV |
| low | 1.98 V | 0.991, 0.992 | 61.2 mV | 55.5 mV |

Every trip point stays within 25 to 75 mV, but the neutraliser makes the UP trip point follow the interconnect: at 1.98 V it moves by -6.3 mV in the high variant and +3.4 mV in the low one, where the slice without it (commit 9fda622) moved by at most 1.8 mV. The neutraliser is metal, so its coupling moves with the tables while the gates and the bench's coupling capacitor on the pad node do not. With CI's 3 sigma of about 11 mV on top, the low variant at 1.98 V would put the UP trip point near 72 mV, inside the specification's 75 mV but outside the 30 to 70 mV aim of the centred window. The ratio falls in both variants because part of the pad node does not move with the tables.

## Sensing window and crossings

A pad sees a sensor edge only after its `pre` pulse has ended, some nanoseconds after the falling clock edge. `make window` moves the sensor edges of `slice_step` from 48 ns to 1 ns ahead of the rising edge that judges them, in 1 ns steps, and writes `build/window/window.csv`. The lead is counted to the start of the sensor's 2 ns ramp. The run in the CI run of commit f4b3882 simulated the extracted slice with the neutraliser, without mismatch (144 runs).

| Corner | Leads with every decision right | Worst decision delay in the window |
|---|---|---|
| tt | 41 to 1 ns | 1.21 ns |
| ss_cold | 36 to 1 ns | 4.75 ns |
| ff_hot | 43 to 1 ns | 0.71 ns |

These leads hold on one slice without mismatch at these three corners only, so they are no guaranteed window. On the whole macro an edge at the start of each lead is lost at tt and in some mismatch samples at ss_cold, and at ss, 1.62 V, 85 C an edge with a 36 ns lead is lost. On the one slice, an edge with a longer lead than the table's loses the down step that follows an up step. The slice without the neutraliser (commit 9fda622) gave the same leads and 1.22, 4.65 and 0.69 ns. The drawn core with the schematic ladder gave the same leads and delays within 0.04 ns (commit e29f925). Before the kick-cancelling dummies the extracted core gave 41 to 1, 36 to 1 and 43 to 2 ns (commit f91dba8), and an earlier run on the schematic 42 to 1, 39 to 1 and 44 to 2 ns.

`make crossings` runs each block's shortest testbench once, without mismatch, at the crossings of the specification's ranges: ss at 1.62 V and 85 C, ff at 1.98 V and -40 C, ff at 1.62 V and 85 C, and the passives against the transistors (ss at 1.62 V and -40 C with res and cap low, ff at 1.98 V and 85 C with res and cap high). The slice and macro runs go through `signoff sim`, the two passive crossings through the configurations in `benches/crossings/`, and the ladder's and the tree's testbenches run on the cells as `signoff extract` writes them from their layouts (`benches/blocks/drawn.toml`, `signoff/and_tree.toml`). The passive crossings' configuration of the macro lists the same drawn cells as `signoff/mikpad_rx.toml` (the slice and the whole macro, held together by a test), and each macro run prints the step on pad 0 (`pad_step_mv`), which shows that the pads carry their load. The run of 2026-12-23 on commit 50ec7f3, with the whole macro drawn (25 runs, 149 s wall, 6.6 CPU-min), wrote `build/crossings/crossings.csv`.

| Block (testbench) | ss hot | ff cold | ff 1.62 V hot | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| ladder (`ladder_tb`), extracted | 3 failures | 2 failures | 2 failures | 2 failures | 3 failures |
| strongarm (`strongarm_tb`) | pass | pass | pass | pass | pass |
| and_tree (`and_tree_tb`), extracted | 1 failure | pass | pass | 1 failure | pass |
| slice (`slice_step`), extracted | 0 errors | 0 errors | 0 errors | 0 errors | 0 errors |
| macro (`step`), extracted, delay | 0 errors, 3.76 ns | 0 errors, 1.43 ns | 0 errors, 2.40 ns | 0 errors, 6.22 ns | 0 errors, 1.51 ns |
| macro, step on pad 0 | 100.3 mV | 99.8 mV | 100.3 mV | 100.0 mV | 100.0 mV |

The drawn ladder misses its two open budgets at every crossing: the vmid residual is 4.3 to 5.1 mV against 2 mV, and the taps are 9.6 to 27.6 mV from final 150 ns after the release. At ss hot and at ff with high passives the taps are also 2.30 and 2.95 mV from final 100 ns after the release, against 1 mV. `make block BLOCK=ladder DRAWN=1` at ss_cold gives 1.54 mV at 100 ns and a residual of 4.33 mV, where the schematic gives 1.17 and 4.59 mV. Both budgets stay on the pending list with these figures. The drawn tree's testbench misses its own clock check at ss hot and at ss with low passives: 1.25 ns after the clock's edge `clk_s` has reached only 0.892 and 0.898 of the supply against 0.95, because the drawn clock edge is slower, while the rails stay above 0.9. The schematic tree passed everywhere once its decoupling was doubled for the kick-cancelling dummies. The miss is on the pending list (design notes, Slower clock edge on the drawn tree), and the tree's `tree_merge` row and the macro's step pass at those crossings. The trip bench with 30 mismatch samples at the ff-cold and ss-hot crossings, both supplies, gave every trip point within 33.8 to 67.4 mV on the slice of commit f4b3882, before the macro was drawn, and was not run again (design notes, Trip window with mismatch). On the whole drawn macro the macro's delays at the crossings are 1.39 to 5.90 ns, and each macro run's pad step is 100.7 to 101.2 mV. On the drawn slice of commit 9fda622, with the tree and plates as estimates, they were 1.18 to 5.63 ns. With the schematic ladder and the drawn core (commit 1105041) the macro's delays were 1.18 to 5.54 ns and the ladder's figures 1.83 and 1.85 mV at 100 ns.

## Model of errors and noise

The bit error rate cannot be simulated, so it comes from a model whose parameters are block runs at the same corner. `mikpad/model.py` holds its equations, and the `model` bench (`scripts/model.py`) is a command bench that signoff runs at tt, ss_cold and ff_hot on its cells rx_slice and and_tree, both extracted. Each of its decks includes signoff's header and netlist before any file under `circuits/`, and ngspice keeps the first definition of a subcircuit, so the schematic copies that the decks' own includes bring are ignored (the log of every slice and macro deck in the model's tt run folder of commit 9fda622 says "redefinition of .subckt rx_slice, ignored", and its `cells.spice` holds rx_slice as extracted by Magic). At each corner it runs, in its own folder:

- the tap spacing, read on the extracted slice's vhi, vmid and vlo after 2 us with `preset` high (`benches/model/ladder_op.sp`);
- ten mismatch samples of one slice, each the trip bench's own search after a self-set cycle, with the window widened to 150 mV so that a trip beyond the step is a figure and not a failed run. Mismatch is off in signoff's header for a row without samples, so each sample runs under a copy of the header with the kit's mismatch switch on and its seed set to 1 to 10;
- .noise of the pad and both replica nodes held on their taps by the precharge gates (the noise sampled when `pre` falls), and of the StrongARM's input pair and tail at their evaluation bias up to 2 GHz (`benches/model/pad_noise.sp`, `front_noise.sp`);
- at tt only, a bisection of the nominal macro's step with all four pads stepped together (`benches/model/macro_step.sp`).

Each amplifier's threshold is the spacing plus its offset, and the 3-sigma worst thresholds are the offset mean plus and minus three sigma of the ten samples. A cycle with a 100 mV step on every pad is lost when every pad's facing amplifier misses the step at its highest threshold, or when one pad's opposite amplifier fires at its lowest. The bit error rate is the worse of an up and a down step, computed in the log domain because the rates lie far below what a double can hold. ngspice's devices are silent in transient and .noise is a small-signal analysis, so the noise is an estimate, printed as one. The run of CI named under Results gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap spacing | 49.69 mV | 44.71 mV | 54.66 mV |
| UP offset, mean and sigma | 2.69, 4.32 mV | 0.37, 3.90 mV | 2.88, 4.22 mV |
| DN offset, mean and sigma | 0.27, 4.18 mV | -2.88, 4.22 mV | 1.20, 3.92 mV |
| worst threshold, UP and DN | 65.4, 62.5 mV | 56.8, 54.5 mV | 70.2, 67.6 mV |
| noise estimate per amplifier | 0.458 mV | 0.455 mV | 0.481 mV |
| of which pad, replica, front end | 126, 170, 406 uV | 110, 146, 417 uV | 138, 186, 422 uV |
| `ber_log10` | -4980 | -7858 | -3342 |

At tt the model's 50% step of the four-pad OR is 51.93 mV for UP and 49.50 mV for DN, and the nominal macro's bisection gives 52.67 and 50.80 mV, so `step50_error_mv` is 1.30 mV. With the neutraliser the UP offset mean at ff_hot fell from 8.03 mV (CI on commit a908e53) to 2.88 mV, and `ber_log10` at ff_hot moved from -2121 to -3342. The planted fault `tap_bars_long` draws the two tap bars around vmid twice as long, which takes the spacing to 99.7 mV at ff_hot. Its worst threshold then lies beyond the 100 mV step and `ber` rounds to 0 at tt and ff_hot (-20.8 at ss_cold, where the spacing is 81.5 mV), so the fault is caught in CI.

## Receive controller

rx_ctrl has two Icarus benches, run by the `ctrl` command bench (`scripts/ctrl.py`), and goes through the stock OpenROAD flow by the `flow` command bench (`scripts/flow.py`). Neither depends on a process corner.

The self-checking bench (`rtl/tb/rx_ctrl_tb.sv`) drives rx_ctrl from a behavioural model of the macro (`rtl/tb/rx_macro_model.sv`), in which each pad's step against its own threshold gives UP and DN at the rising edge. It runs the 60 LFSR bits, 127 PRBS7 bits, UP and DN together, steps at and under the thresholds, sleeps with the clock running and stopped, releases at every phase of the clock, and resets at every phase, and its scoreboard compares every output with its own reference after each edge. The reset test (`rtl/tb/rx_ctrl_reset_tb.sv`) powers up in 300 orders of `rst_n`, `sleep` and the clock, and counts any output that is unknown or floating after reset. In the CI run the bench checked 3,233 cycles with 0 failures, the shortest `fast` window was 100.2 ns, and the reset test gave 0 unknowns. The planted fault `valid_on_ready` raises `valid` with `ready` alone and gives 515 failures. A copy of rx_ctrl with a synchronous clear gives unknown outputs in the reset test's own pytest case.

The flow (`flow/config.mk`, `flow/constraint.sdc`) places and routes rx_ctrl on sky130_fd_sc_hd in a 50 by 50 um die at a 100 ns clock and repairs at the slow and fast libraries. The bench then times the routed design in OpenROAD one library at a time, with the flow's extracted parasitics and a 5% derate early and late. The library has no 1.62 V or 1.98 V view, so the slow corner is ss_n40C_1v60 and the fast one ff_n40C_1v95. The leakage comes from ff_100C_1v95, the hottest view. In the CI run the design held 69 cells (35 after synthesis), 552 um2 of a 1,489 um2 core:

| Figure | ss_n40C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|
| setup slack | 7.53 ns | 9.06 ns | |
| hold slack | 0.81 ns | 0.25 ns | |
| routing and antenna violations | 0 | 0 | |
| leakage | | | 750.5 nW |

The worst setup path is `rst_n`'s recovery at the falling-edge flop of `valid`, which its 40 ns input budget sets, and the worst hold path is `data`'s own feedback at the fast library. The controller runs from the digital supply, so its leakage is outside `pd_current`. The flow's own `make lvs` fails as installed and is not used.

## Benches and CPU time

Each bench is a plain ngspice deck in `benches/` that prints the figure names of the specification's table. Block testbenches in `benches/blocks/` run with `make block`. The CPU time of one run at ss_cold without mismatch was taken with `/usr/bin/time` around `signoff sim` on the schematic of the first cut, and the trip search's after its shortening. Every transient runs with ngspice's trtol at 2 and steps of at most 1 ns, which keeps the figures within 0.02 ns and 0.03 mV of finer steps (design notes). The times below are the wall time of one run at ss_cold in the CI run named under Results, on the extracted slice and tree, with eight runs sharing the cores, read from the run folders' file times.

| Bench | Circuit | Runs in CI | Wall time of one run at ss_cold in CI |
|---|---|---|---|
| `trip` | one rx_slice, self-set cycle and a search by `alter` from a 30 mV bracket | 180 | 8 s |
| `idle` | rx_macro, 60 idle cycles | 12 | about 298 s |
| `step` | rx_macro, +-100 mV steps on all and on one pad | 30 (+3 at 75 mV) | 60 to 72 s |
| `link` | rx_macro and rx_ctrl, 60 LFSR bits after a wake-up | 3 | 464 s |
| `wake` | rx_macro and rx_ctrl, four wake-up cases | 3 | 251 s |
| `sleep` | rx_macro, clock stopped in power-down | 1 (+1 for the planted fault) | 11 s, at ff_hot, its only corner |
| `slice_step` | one rx_slice, +-100 mV and quiet cycles | 30 | 4 s |
| `tree_merge` | the extracted and_tree, 36 cycles of input patterns through the slices' drivers | 15 | 32 s |
| `model` | the slice's tap spacing, ten slice searches, three .noise runs, and at tt the macro's search | 3 (+3 for the planted fault) | 72 s (135 s at tt with the macro's search) |
| `ctrl` | rx_ctrl in Icarus, the self-checking bench and the reset test | 1 (+1 for the planted fault) | 3 s, no corner |
| `flow` | the stock OpenROAD flow of rx_ctrl and three timing runs | 1 | 52 s, no corner (57 CPU-s on two cores) |

The whole `.ci/run` on a clean clone of commit 4247251 with an empty HOME took 31.1 min wall and 197.2 CPU-min (user and sys) on 8 cores, with the whole macro extracted in every macro run, the model, the controller's benches and flow, three planted faults on `mikpad_rx` and one each on `rx_slice` and `and_tree`, `make window` and `make datasheet`. It passed 278 tests, ended SIGNOFF PASS on all four configurations and drew the figures in `doc/figures/`. That was over the 30-minute aim, so `.ci/run` now runs the three short configurations beside `mikpad_rx`. The whole `.ci/run` on a clean clone of commit b7bfbcc, which differs from 4247251 in that and in documents only, then took 29.3 min wall and 190.4 CPU-min with the same table and SIGNOFF PASS on all four configurations, within the 30-minute aim and the 200 CPU-minute budget. The models configuration's rows took 21.4 and 22.8 min of those two runs. The whole `.ci/run` on clean clones of commits 9cf6479 and 528988c, with an empty HOME, ran the same tests, configurations and benches as the run of b7bfbcc and gave the same table, 278 passed tests and SIGNOFF PASS on all four configurations, but took 38.2 and 33.6 min wall and 255.5 and 220.9 CPU-min (user and sys) on 8 cores, over the 30-minute aim and the 200 CPU-minute budget. The models configuration's rows took 30.6 and 26.4 min of them. Between those two runs nothing changed but one row of the design review, so the spread is the machine's. The CI run of commit 6762df2, with the same work, took 28.9 min wall and 188.7 CPU-min. The CI run of commit f4b3882, with the tree drawn and the plates and routes as estimates, took 32.9 min wall and 192.1 CPU-min (user and sys) on 8 cores, with the extracted slice and tree in every run, the model, the controller's benches and flow, three planted faults on `mikpad_rx` and one each on `rx_slice` and `and_tree`, `make window` and `make datasheet`. It passed 271 tests, ended SIGNOFF PASS on all three configurations and drew the figures in `doc/figures/`. That was over the 30-minute aim, so `.ci/run` now runs `make window` beside the tests and sign-off runs. The whole `.ci/run` on a clean clone of commit 4b0c0e8, which differs from f4b3882 in that and in documents only, then took 27.4 min wall and 174.7 CPU-min with the same table, within the 30-minute aim and the 200 CPU-minute budget that a 2-core machine needs. The extracted tree makes each macro run 30 to 75% longer than with the schematic tree (the `link` run at ss_cold 464 s against 263 s), which is most of the rise from the CI run of commit a908e53, 23.6 min wall and 125.9 CPU-min. The extracted ladder adds 10 to 27% to the time of each macro run. The CI run of commit 826b7a6, with the schematic ladder, took 19.3 min wall and 104.3 CPU-min. The run of commit 5aadc78 gave the same table but stopped in `make datasheet`, whose reading of the slow and fast corners' decks was wrong (design notes, Datasheet inputs at the slow and fast corners). The CI run of commit 673eca0, before the model and the controller's benches, took 13.2 min wall and 100.5 CPU-min, and that of commit ce47795, before the shorter time steps, 47.6 min wall and 274 CPU-min.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: ladder, precharge, strongarm, sr_latch, slice_core, rx_slice, and_tree, rx_macro |
| `layout/` | the klayout.db scripts that draw rx_slice, its ladder and slice_core, the AND tree and the whole rx_macro, with their sub-cells and drawing helpers, and the Magic script that writes the macro's LEF |
| `rtl/` | rx_ctrl.sv, the receive controller, and in `rtl/tb/` its self-checking bench, the behavioural macro and the reset test |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for rx_ctrl, and the timing script |
| `benches/` | specification benches, the model's decks in `benches/model/`, block testbenches, the generated stimulus and coupling files, and the configurations of the sizing, crossings and variants runs and of the drawn ladder's extraction |
| `mikpad/` | Python measurements (LFSR, bit and wake figures, waveform reader, extracted wiring), the model's equations and the stimulus generator |
| `scripts/` | command-line entries for the stimulus, the coupling sizing, block corners, the window, the crossings, the extraction variants, the pad budget, the model, controller and flow benches, and the datasheet's curves |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, design review, design notes, the layout plots of the slice, the tree and the macro, and the datasheet's curves in `doc/figures/` |
