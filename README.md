# komdelay-sizer

komdelay-sizer is meant to size, draw and sign off current-controlled CMOS thyristor delay elements and their bias reference on SKY130 at 1.8 V. Today it sizes, draws and signs off one element, and it sizes its bias reference, which is simulated at schematic level because its layout is a later release. The elements serve a duty-cycled sensor interface that needs non-overlapping clocks and self-timed strobes which hold over supply and temperature, draw no static current and are valid within 1 µs of wake-up.

The first block is `komdelay_8n`, an 8 ns element of the charge-sharing-cancelled form described in "A Low Power Thyristor-Based CMOS Programmable Delay Element" (Section II, Fig. 4), with its current mirror. The sizing engine `bin/komdelay-sizer` writes its device sizes into `sizes/komdelay_8n.tcl`, its schematic `xschem/komdelay_8n.sch` from a template, and its netlist, and the Magic script `layout/komdelay_8n.tcl` draws its layout from the same sizes. The engine also sizes the bias reference `komdelay_bias` for the element's current and draws its schematic `xschem/komdelay_bias.sch` (see `doc/bias.rst`). The 16 ns variant `komdelay_16n` is sized and characterised at schematic level with its own copy of the reference and is not drawn, and the 4 ns variant stops in the engine (see "The 4 ns and 16 ns variants" in `doc/sizing.rst`). `signoff/pending` lists every part that is still open.

## Install

You need the tools listed under "Tools" below on the path and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` checks them, installs the Debian packages and the Python plotting package that are missing, and runs the whole flow, so running it once on a new machine tells you what is still missing. Clone the project next to the shared folder that holds the locked specification and run `make lock` once to copy it.

## Quick start

On a fresh machine with the tools listed below, two commands do all the work:

```
make          # sizes the 8 ns element and its reference at tt and writes their schematics and netlists
make test     # runs the project's own tests
```

`make` runs `bin/komdelay-sizer extract --corner tt` and `bin/komdelay-sizer size --delay 8n`, which takes about four minutes on two cores, most of it in the 1200 operating points of the reference's corner rule. On unchanged inputs it leaves the committed files as they were. The engine, its rules and the record of the 8 ns element's sizing are described in `doc/sizing.rst`.

To size for another target, edit the budgets in `sizes/komdelay_8n.inputs.tcl` if you need to and run `bin/komdelay-sizer size --delay 7.5n`. After the layout has been drawn and signed off with new sizes, run `bin/komdelay-sizer size --delay 8n --extracted build/signoff/komdelay/netlists/komdelay_8n.spice` once more, so that the engine co-sizes M1 and the node capacitor on the extracted element (about 20 minutes on eight cores), takes the delay that the layout adds from the new extraction and sizes the reference on the extracted element. Add `--keep-node` to keep the committed M1 and node capacitor, or `--only reference` to size the reference alone and keep the element's committed sizes. `bin/komdelay-sizer size --delay 16n` sizes the 16 ns variant, and `make char` runs its delay, S_V and S_T at every corner. `bin/komdelay-sizer predict --ictrl 21u` prints the model's delay at another current, and `bin/komdelay-sizer check margins --extracted build/signoff/komdelay/netlists/komdelay_8n.spice` predicts the delays, S_V and S_T of the element with its reference at every corner in about two minutes, without the sign-off (add `--silicon` for the figures with the kit's resistor coefficients applied). The tools need tcllib's cmdline package.

If a tool or the PDK is missing, `make` stops at once with one line that names it, such as `Makefile:15: *** xschem is not on the path.  Stop.`

`make netlist` writes the schematic and netlist from the committed sizes under `build/sizer/schematic/`, where signoff's rebuilt check compares them with the committed ones. `make layout` draws the element into `build/gds/komdelay_8n.gds`, and `make signoff` draws it and runs the sign-off. `make lock` copies the locked specification from the shared folder, and `make clean` removes `build/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the kit's DRC and LVS, extracts the layout, runs the benches in `benches/` on the extracted netlist at every corner of the locked specification and holds each figure against its limit. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items that stand in `signoff/pending`, and it is not signed off.

The configuration is `signoff/komdelay.toml`. It includes `signoff/komdelay.limits.toml`, the locked specification, which you must never edit.

The benches `delay`, `idle`, `supply`, `temperature`, `standby` and `wakeup` feed the element from its reference. The reference has no layout yet. As signoff's help documents for a cell without layout, each row that instantiates it fails until the layout exists, and its item ROW/schematic holds the extracted element with the reference's schematic netlist to the limit. Those rows stand in `signoff/pending` as not met yet, each with its ROW/schematic figure, and the ROW/schematic items are not listed, so a miss there fails CI. The element-only benches in `benches/element/` feed the element from an ideal current that the sizing engine writes, and the engine and the tests use them.

## The element

The element delays both edges of CLK by the time that one shared current source takes to discharge a node by one PMOS threshold, plus the regeneration of a CMOS thyristor. The rising edge is delayed by the left thyristor, which discharges QB, and the falling edge by the right one, which discharges Q.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock to be delayed |
| OUT | output | Delayed clock, buffered |
| OUTB | output | Inverse of OUT, buffered, crossing OUT within a few ps on both edges |
| IREF | input | Mirror input current from the reference |
| PD | input | Power-down, asserted high, holds the mirror gate at VSS |
| VDD, VSS | supply | 1.62 to 1.98 V |

CLK must obey these rules:

| Rule | Value | Reason |
|---|---|---|
| CLK rise and fall time, 10 to 90 % | at most 0.8 ns | The input inverter's threshold turns slower edges into rise-minus-fall skew |
| CLK high time and low time | at least 14 ns | The next edge must find the other thyristor armed, which takes the delay plus t'd |
| CLK still before PD is asserted | from 20 ns before PD rises until PD falls | An edge still in progress when the mirror turns off leaves both nodes floating, and OUT would change at an undefined time |

With the reference at ss_hot, where the delay and t'd are longest, the next delay after a 14 ns phase is within 0.1 % of the running delay, and after a 12 ns phase it is 46 % short (high phase) and 28 % short (low phase). At ss_cold on the extracted element with a fixed current, 12 ns phases leave it 7.9 % and 3.4 % short. The 12 ns cases are listed in `tests/misses.txt`. A shorter phase still gives one output pulse (8.5 ns phases at ss_cold in `tests/element.test`), but the edge after it comes early, by 4.4 ns after a 12 ns high phase at ss_hot. If PD is asserted while an edge is in progress, OUT keeps its old level through the power-down and takes the new one once the mirror has current again. With a fixed current into IREF that is about one delay after PD falls (9.1 ns at tt in the schematic test pd-during-edge-tt). With `komdelay_bias` on the same PD it is only after the reference has restarted, several delays later (79 ns at tt, 148 ns at ss_hot and 43 ns at ff_cold in the cut cases of `tests/view_element.test`, on the extracted element with the kit's resistor coefficients). Either way the edge comes out long after the clock edge that caused it.

The benches load OUT and OUTB with 50 fF each. The delays in the specification hold at that load.

The element contains:

- Two thyristors. Each enable switch is placed between its thyristor device and the node, so that the disarmed thyristor's channels are held at a rail and do not couple one node's ramp into the other. Each enable switch is a transmission gate, so the armed thyristor's inner nodes sit on Q or QB at full levels and do not drift during a long phase. The first delay after an idle of any length therefore equals the running delay (see `doc/idle_length.rst`).
- Two discharge paths, each an enable switch next to the node and a clock switch next to the shared current source.
- A restore NAND and PMOS precharge device on each node, and an NMOS hold that keeps the discharged node at VSS while the other node is precharged, so that no node floats while the clock is stopped.
- An input inverter, then a matched clock pair (a pass gate and an inverter for CLK_I, two inverters for CLKB_I). Each precharge device releases two inverter delays after its own clock switch has closed, on both edges, so the shared source node is refilled from VDD and not from the node.
- Restore NANDs with a third input from the sense latch, so that a clock phase shorter than the delay plus t'd cannot precharge a node that has just regenerated. The hold on each node is driven by the inverse of the other node's restore signal.
- Keepers that tie the inner nodes of the disarmed thyristor to their rails, so that they do not float above VDD or below VSS.
- A node capacitor of nfet_01v8 gates to VSS on each node (W 2.6 µm in two fingers, L 1 µm), and M1 of W 5.5 µm, both chosen by the engine's co-sizing (see `doc/sizing.rst`). A wide M1 shortens regeneration, whose delay falls with VDD, and the capacitor's capacitance in the discharging window grows a little with VDD, which offsets the logic in the delay path.
- A NAND sense latch driven through inverters, so it switches only after regeneration, followed by an enable delay and an output pair. Both outputs come from one latch node through a matched pair (a pass gate and an inverter to OUT, two inverters to OUTB), because the two latch nodes switch one NAND delay apart and OUTB taken from the other node would overlap OUT by about 0.2 ns.
- A 1:1 mirror, W = 4 µm and L = 1.5 µm, with an NMOS pull-down on its gate for power-down and a dummy device of the same size whose gate is on IREF and whose drain and source are on VSS. The element is sized for 16.9 µA into IREF for 8 ns at tt, and its reference gives it 1.04 of that (see `doc/bias.rst`).

The layout places the mirror as a common-centroid block on the cell's mirror line: the dummy, the input and the output are each drawn as two units, in the order dummy, input, output, pull-down, output, input, dummy, so that both devices share one centroid and the end units see the same neighbours. The dummy's gate is on IREF, because a dummy with its gate on VSS needs a VSS track across one half of the routing channel, which loaded Q 0.2 fF more than QB. A guard ring surrounds the two rows that hold the thyristor pair: a closed ring of substrate tap around the NMOS row and a closed ring of n-well tap around the PMOS row, contacted and covered with local interconnect along their whole length and joined to the rails' taps. `make check-guard` proves both rings closed around the thyristor devices and contacted (see the test suite's `tests/guard_ring.test`).

The schematic draws the core in the arrangement of the paper's Fig. 4. The left thyristor and the discharge path of QB are on the left, the right half is their mirror image, and Q and QB cross at the centre above the shared current source. The clock pair, release delays, restore NANDs, hold inverters, sense latch, enable delay and output pair are titled groups around it and meet the core through net labels. The picture below is drawn from the schematic by `make schematic-picture`, which you run again whenever you change the schematic.

![Schematic of komdelay_8n](doc/komdelay_8n_schematic.svg)

## Tests

`make test` runs `tests/all.tcl`, which runs every `tests/*.test` file, prints the reason of each failure, and ends with a line such as `229 passed, 0 failed`. Test cases that fail and stay in the suite are listed in `tests/misses.txt` with their reason, are printed as listed misses, and do not fail the run. The element tests simulate the schematic netlist in ngspice, one thread a run, each in its own folder under `build/tests/`. The tests in `tests/extracted.test` build the layout, extract it with `signoff extract` and simulate the extracted element.

After the sign-off, CI runs five checks of the project's own. `make check-guard` reads the built GDS with KLayout and fails unless a closed, contacted substrate-tap ring encloses every NMOS device of the thyristor pair and a closed, contacted n-well-tap ring every PMOS device of it. `make check-twins` holds the wiring of every twin pair of nets in the extracted netlist against a tolerance derived from the skew (see `doc/twin_nets.rst`), and `make check-repeat` builds the layout a second time and compares the two GDS files byte for byte. `make check-prediction` compares the sizing engine's model with ngspice over a decade of ICTRL at every locked corner and fails on a point outside 15 % that `signoff/pending` does not list (see `doc/sizing.rst`). It takes about two and a half minutes on two cores. `make check-silicon` runs the temperature bench on signoff's extracted element with the reference at every locked corner, with every res_xhigh_po body scaled by the kit's temperature coefficients, which ngspice does not apply to it, and fails on an st_ppm above B3's limit that `signoff/pending` does not list (see "Temperature in silicon" in `doc/sizing.rst`). It also runs the wake-up bench at each corner's own supply and temperature, and writes every delay and wake-up time to `build/check/silicon/values.csv`.

## Hand-over views

These are the files that you drop into your own design:

| View | File | Made by |
|---|---|---|
| xschem symbol | `xschem/komdelay_8n.sym` | drawn once; `tests/symbol.test` netlists it with the kit's xschemrc and the project's `xschem/` folder on the library path |
| Netlist | `netlist/komdelay_8n.spice` | `make netlist`, from the sizes |
| LEF abstract | `views/komdelay_8n.lef` | `make layout` writes `build/lef/komdelay_8n.lef` with Magic, and `make lef-view` copies it into `views/`; signoff's lef and rebuilt checks hold it |
| Behavioural Verilog | `views/komdelay_8n.v` | `tclsh views/verilog.tcl` after a full sign-off and `make check-silicon`, from the silicon check's `values.csv` and signoff's `report.json`; a `CORNER` parameter picks the delays and the wake-up time |
| Datasheet | `doc/datasheet.md` | written from the recorded runs; `make plots` draws its plots from `tests/fixtures/datasheet/` |

The Verilog view delays each CLK edge by the element's delay at the chosen corner's own supply and temperature, with the kit's resistor coefficients applied as in silicon. After PD falls, and from time 0, OUT and OUTB are x for that corner's wake-up time (247 ns at ff_cold to 548 ns at ss_hot), because until the reference has restarted the element loses edges, shortens them or makes a short pulse. OUT then takes the level of the newest edge, or waits for an edge still in flight. An edge cut by PD therefore comes out at the end of that time and not one delay after PD falls.

The datasheet gives every specification row at every corner with its margin, the mismatch result and the studies, and it names the run that made each figure. Read its "Sign-off status" first: a figure there is met on the extracted element with the reference's schematic, and no row is signed off until the reference has its layout.

## Studies

The studies run outside CI, each with its own report:

| Study | Report |
|---|---|
| `studies/node_capacitor.tcl` | the node capacitor's make-up and amount (`doc/attempts.md`, attempt 7) |
| `studies/inverter_chain.tcl` | an inverter chain matched to 8 ns beside the element (`doc/comparison.md`) |
| `studies/charge_sharing.tcl` | the element without its restore path against equation (9) of the thyristor paper (`doc/charge_sharing.md`) |
| `studies/crossings.tcl` | the crossings of supply, temperature, process and passives that the locked corners leave out (`doc/crossings.md`) |
| `studies/qcharge_window.tcl` | the Q_CHARGE fault across the enable window (`doc/design_review.rst`, R3) |
| `studies/idle_length.tcl` | idles of 10 µs to 1 ms and the infinite idle (`doc/idle_length.rst`) |

## Tools

| Tool | Used for |
|---|---|
| xschem 3.4 | schematic and netlist |
| ngspice 45 | benches and tests, with the kit's combined models |
| Magic 8.3 | layout generation and extraction |
| netgen, KLayout | LVS and DRC inside `signoff`; KLayout's Python module, under `$PYTHON_EXE`, for the guard-ring check |
| tclsh 8.6 with tcltest | tests, layout library and the sizer package |
| signoff | the sign-off command |

The kit is sky130A in `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs what CI needs and runs the whole flow.
