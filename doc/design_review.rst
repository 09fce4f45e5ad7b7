Design review
=============

The plan was reviewed before any design work by reviewers who read only the requirements and the plan, and a second set of cases was filed later from a reading of the plan. Each entry below gives the case that fails, its severity, the fix taken (or why none was taken) and the test or run that covers it. Where the covering part is not built yet, the entry names the part of the project that will add it, and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The delay spread comes from ICTRL, not from the capacitors, because the kit's models move gate capacitance by only about 0.2 %. At ff_high_rc ICTRL is about 18 % low, and an element at 8.4 ns at tt reaches 9.7 to 10.3 ns, outside 6 to 10 ns.
     - serious
     - The sizing engine will aim at the largest smallest margin over the B1 rows at every locked corner rather than at 8.0 ns at tt, and the reference will use nfet_01v8. Until the reference exists the element is fed by an ideal current, so this spread is not seen yet.
     - ``make check-prediction`` prints the predicted and simulated delay at all ten corners, with an ideal current. Signoff's B1 items at all ten corners on the extracted element with the reference's schematic (6.943 to 9.559 ns at commit 72afc2c); ``check margins`` prints each corner's predicted margin.
   * - R2
     - The shared source node CS sits at VSS between edges and takes 6 to 11 fC from the armed node when a clock switch closes. If it is refilled from VDD on one edge only, the mean rise-minus-fall skew exceeds 0.5 ns.
     - serious
     - Both clock switches come from one matched pair behind an input inverter (a pass gate and an inverter for CLK_I, two inverters for CLKB_I). Each restore NAND is fed by the opposite phase through two identical inverters, so each precharge device releases the same delay after its own switch closes, and CS is refilled through it on both edges. The schematic gives a skew of -0.05 ns at tt, and the first extracted layouts showed that the wiring of Q and QB must match as well (1.2 fF between them gave +0.48 ns). The layout now mirrors every device on Q and its twin on QB about one line.
     - ``tests/element.test``, skew-tt (below 0.1 ns at tt); signoff's B4 row.
   * - R3
     - Removing the Q_CHARGE device may move the falling delay by only 0.25 to 0.31 ns, inside the ±0.4 ns window, so the fault may go uncaught.
     - serious
     - With R2's timing the restore device supplies CS's charge on the falling edge. ``studies/qcharge_window.tcl`` on the extracted co-sized element at tt, with the stand-in current, removes the device at the chosen t'd and at both ends of the t'd window: the falling delay moves from 8.002 ns by -4.038 ns at the chosen t'd (5.512 ns), by -4.075 ns at the window's upper end (6.998 ns, 47.4 fF added on ENABLE_2), and by -4.221 ns at 4.359 ns, the shortest t'd that the enable chain gives with every inverter at L 0.15 µm, above the window's lower end of 3.854 ns. On the guarded layout before the co-sizing the shifts were -3.195, -3.173 and -4.126 ns. The fault leaves the B1 window at every t'd tried.
     - The fault entry qcharge_removed, caught by signoff's faults check on B1_fall_tt/schematic; ``tests/qcharge.test``.
   * - R4
     - With NMOS gate capacitors alone, the charging node's window at 1.62 V lies below the NMOS threshold, and S_V reaches 0.38 to 0.48.
     - serious
     - The first drawing carried a pfet_01v8 gate to VDD and an nfet_01v8 gate to VSS on each node, and gave S_V of 0.07 to 0.16 in the schematic. Extraction then added about 12 fF of wiring to each node and doubled the logic delay in the edge path, and S_V on the extracted netlist rose to 0.29 to 0.40, set by the logic, whose delay falls with VDD. Each node now carries only nfet_01v8 gates to VSS (W 8, four fingers, L 1), whose capacitance in the discharging window grows with VDD and offsets the logic. At 19 µA the extracted element gives S_V of 0.11 at ff_cold to 0.31 at ss_low_rc and 0.32 at ss_cold and ss_hot, with an ideal reference current. B2 would not be met at those three slow corners yet.
     - The schematic supply study in the closing note of this issue; signoff's B2 row, 0.039 to 0.389 with the reference at commit 72afc2c (unmet at ss_low_rc).
   * - R5
     - The sizing flow is open loop. δt fitted on trial sizes misses the sized element, and 3 fF of wiring a node moves the delay by 0.5 ns.
     - serious
     - The engine repeats size, schematic and fit, at most four rounds, until the tt delay is within 0.1 ns of the target. Each round adds the last extraction's wiring to Q and QB, takes it off the node capacitor, and adds the delay that the rest of the layout gives (1.2 ns, measured as the extracted element against the schematic with Q and QB's wiring). The R5 round on the extraction of the re-sized element (layout seed 4) kept every size; that layout gave 7.894 and 7.953 ns at tt, and the seed 18 layout kept for the twin check gives 8.086 and 8.129 ns (see ``doc/sizing.rst``).
     - ``tests/engine.test``, engine-rounds-count; signoff's B1 rows on the extracted netlist.
   * - R6
     - A NAND latch wired straight to Q and QB switches on the linear discharge, 3.7 ns before regeneration.
     - minor
     - Q and QB reach the latch through inverters, so only the node that charges at regeneration sets or resets it.
     - ``tests/element.test``, latch-order-ss_cold.
   * - R7
     - A temperature null at tt leaves about +650 ppm/°C at sf and -640 ppm/°C at fs.
     - minor
     - The engine's corner rule chooses MS's width, and with it the inversion level, together with IREF's share of the element's current, for the largest smallest margin at all ten corners over B1 and B2 both ways and B3 with the kit's coefficient (``doc/bias.rst``). It also chooses the subtracting branch's share. With the coefficient applied, st now spans 259 ppm/°C (ff_hot) to 833 ppm/°C (fs).
     - The corner rule's table that ``size`` prints; ``make check-silicon`` at every corner; signoff's temperature bench at every corner (B3, flat, a 'tool:' row).
   * - R8
     - The reference gate's time constant grows as L², so L of 3.5 µm or more misses the 1 µs wake-up.
     - minor
     - The engine stops when Cgg/gm of MS at tt exceeds 60 ns. The chosen MS (W 6 µm, L 0.5 µm) gives 1.1 ns.
     - Signoff's B6 row at every corner (226.8 to 529.4 ns on the extracted element with the reference's schematic).
   * - R9
     - A short t'd leaves the discharged node floating at 0.15 to 0.32 V when its thyristor is disarmed.
     - minor
     - The discharged node is now held at VSS by an NMOS device, driven by the inverse of the other node's restore signal, while the other node is precharged, so it never floats between edges. t'd still follows regeneration, which pulls the node to VSS first. It is set by the four inverters from LATCH_Q to NENABLE, of which the second and third (MEN2 and MEN3, L = 1 µm) are long-channel, and a fifth inverter gives PENABLE. The engine checks, but does not size, t'd on both edges at tt, ss_cold and ff_hot_lowv: the discharged node must be below 50 mV before the enable edge, and the delay with t'd must end inside 15 ns. On the re-sized element t'd is 4.03 to 5.66 ns, inside windows of 3.04 to 8.73 ns.
     - ``tests/element.test``, functional at ss_cold and ff_hot_lowv, with the clock stopped for 1 µs high and low; the window table that ``komdelay-sizer size`` prints; ``tests/rules.test``, the enable window cases.
   * - R10
     - The supply budget missed the nfet capacitor at the end of the first window and the shared source node, which follows VDD and moves the mirror current by about 11 %/V. S_V was 0.35 at ss_cold.
     - serious
     - The node capacitor of R4 was chosen from S_V at 1.62, 1.80 and 1.98 V on the extracted netlist with the real mirror in place. The hand-sized mirror (W 6, L 2 at 19 µA) kept the source node in saturation at ss_cold and 1.62 V. The engine's mirror (W 4.98, L 1.5 at 21 µA) has not been through the supply study yet. A capacitor on the mirror gate, tried against the kick, moved S_V by less than 0.02 and was not kept.
     - The schematic supply study; signoff's supply bench on the extracted element with the reference (B2).
   * - R11
     - The mirror cannot stay saturated down to the lowest node voltage, so a rule that asks for it never closes.
     - serious
     - The engine measures mirror candidates at L of 0.5 to 4 µm at ss_cold, with QB held at the end of the first window and where the delay bench found it when Q reached Vtn, and takes the shortest that meets the ratio, copies ICTRL within 3 % and keeps its drain charge under 1 ns. With none it exits non-zero and names the shortfall. At the second instant the source node sits in the mirror's triode region for every size, so the ratio depends more on M1 and the wiring than on the mirror. The bound was lowered from 0.6 to 0.45 after M1 shrank. On the guarded layout the source node sits at 0.050 V and the ratio is 0.388 to 0.424 for every length, so 0.45 stopped the engine without choosing a length, and the bound is now 0.40. S_V, which the ratio stood for, is predicted at every corner by the reference's corner rule and held by B2, and the length is set by the copy accuracy (L = 1.5 µm).
     - ``tests/rules.test``, the mirror cases, among them a ratio that no candidate meets.
   * - R12
     - The Q_CHARGE fault is caught only for a short t'd.
     - serious
     - As for R3: the shifts at the chosen t'd and at both reachable ends of its window are -4.038, -4.075 and -4.221 ns, each well outside the ±0.4 ns window.
     - The fault entry qcharge_removed; ``studies/qcharge_window.tcl``.
   * - R13
     - Printing skew as a magnitude hides a B4 failure. A zero-mean skew with σ = 0.17 ns passes as a magnitude and fails signed.
     - serious
     - The delay bench prints skew_ns signed, as td_rise_ns minus td_fall_ns.
     - ``tests/element.test``, skew-sign-negative and skew-sign-positive.

Found while drawing the element
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With each enable switch on the rail side of its thyristor device, the disarmed thyristor's M1 and M2 channels float, and the discharging node's ramp couples into the other node through their full gate capacitance. In a schematic run at tt Q was pulled to -0.48 V.
     - serious
     - Each enable switch is placed between its device and the node, so the disarmed devices' channels stay at a rail.
     - ``tests/element.test``, functional at three corners.
   * - D2
     - Without a hold on the discharged node, a stopped clock leaves it floating, and leakage can raise it to the armed thyristor's Vtn, which turns M2 on against the precharge device.
     - serious
     - The NMOS holds described under R9.
     - ``tests/element.test``, functional with the clock stopped for 1 µs high and low, including the delay of the first edge after the stop.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - CLK stops low and PD rises on the same edge. The mirror turns off before the discharging node has fallen by one threshold, both nodes float and OUT keeps the old level. A schematic run at tt (``tests/cases/pd_during_edge.sp``) held OUT at 1.8 V and Q at 1.65 V through 240 ns of power-down, and OUT fell 12.5 ns after PD was released.
     - serious
     - CLK must be still from 20 ns before PD rises until PD falls. The rule is in the port table of the README, and will go into the Verilog model and the datasheet. The standby bench, when it is built, must complete an edge to each level before PD is asserted.
     - ``tests/element.test``, pd-after-edge-tt for the rule, and pd-during-edge-tt for the case itself, which must keep OUT high through the power-down and let it fall 4 to 20 ns after PD is released (9.1 ns at the current sizes); the standby bench (reference issue), which stands in ``signoff/pending`` under B5.
   * - S2
     - The latch drives the outputs directly and the benches have no load, so a user's 50 fF shifts the edges by 0.3 to 0.5 ns and the skew by 0.2 ns while every row still passes.
     - serious
     - OUT and OUTB each have a two-inverter buffer after the latch, outside the enable path, and every bench loads both with 50 fF. At tt the delays moved by 0.15 ns (rise) and 0.11 ns (fall) and the skew by 0.04 ns between 1 fF and 50 fF.
     - ``benches/delay.sp`` and every test deck carry the 50 fF load.

Review of the drawn element
---------------------------

The element as first drawn (input pass gate without an input inverter, two-input restore NANDs, two-device hold stacks, no keepers) was reviewed by a reviewer who had no part in it, with simulations at schematic level and an ideal 7 µA reference current. The cases below are that review's, with the fixes that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - CLKB_I came from CLK through a pass gate and one inverter, so its edge followed the CLK slope. With 1 ns edges the skew was +0.22 ns at tt, and 24 mismatch samples gave a mean plus three sigma of +0.62 ns. With 10 ns edges at ss_cold Q's precharge released 185 ps before its clock switch closed.
     - serious
     - One input inverter now drives both branches, and its PMOS is three times the NMOS width so that its threshold sits near half supply. With 1 ns edges the skew moved by at most 0.03 ns at tt, ss_cold and ff_cold. The port rules limit CLK edges to 0.8 ns (10 to 90 %).
     - ``tests/element.test``, skew-slow-edges-tt.
   * - E2
     - A short clock phase let the other phase turn the precharge and the hold back on before PENABLE had fallen, which flipped the thyristor back. At ss_cold a high time of 8.22 ns or less swallowed the pulse, and at 25 % duty the falling delay was 2.5 ns.
     - serious
     - Each restore NAND has a third input from the sense latch (LATCH_QB for QB_CHARGE, LATCH_Q for Q_CHARGE), and each hold is driven by the inverse of the other node's restore signal. A high or low phase of 8.5 ns at ss_cold now gives one output pulse. The port rules ask for phases of at least 12 ns, where the next delay is within 2 % of the usual one.
     - ``tests/element.test``, short-high-12ns, short-high-8ns, short-low-12ns and short-low-8ns.
   * - E3
     - The precharge device does not refill CS completely. About 2.6 fC a edge still comes from the armed node, worth 0.36 ns on both edges alike.
     - minor
     - None, because it is equal on both edges and does not move the skew (-0.02 to -0.07 ns). It is part of δt, and it will be counted in the expected shift of the Q_CHARGE fault.
     - The Q_CHARGE fault entry (matched layout and faults issue).
   * - E4
     - The first edge after a long stop is 1.0 to 1.4 % slower than at 25 MHz, high or low, at five corners.
     - minor
     - None in the circuit. The wakeup bench must start from a long stop rather than from a running clock, and the 2 % budget of B6 must hold this.
     - The wakeup bench (reference issue), noted under B6 in ``signoff/pending``.
   * - E5
     - The inner nodes of the disarmed thyristor floated. LEFT_P and RIGHT_P reached VDD + 0.4 V (2.30 V at ff_cold), which forward-biases the drain junction and puts 2.3 V across M3. LEFT_N and RIGHT_N reached -0.19 V.
     - minor
     - A PMOS keeper from each P node to VDD and an NMOS keeper from each N node to VSS, gated by the enable that disarms the thyristor. In the schematic the P nodes now stay within 0.07 V of VDD and the N nodes within 0.03 V of VSS. The nodes between enable and clock switch (LEFT_D, RIGHT_D) still reach -0.30 V at ff_cold for a short time. They have no keeper, because that junction stays below its turn-on voltage.
     - ``tests/element.test``, inner-nodes-ss_cold and inner-nodes-ff_cold.

Second review of the plan
-------------------------

The plan's reference section, the idle bench and the sizing target were changed after measurements on the first extracted element, and one fresh reviewer read the changed plan. T6 and T7 are the measurements that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - ngspice holds res_xhigh_po flat over temperature, because it applies a model's tc1 and tc2 only to a fixed-value resistor. A reference nulled in simulation at moderate inversion (-240 ppm/°C) is about -1560 to -2020 ppm/°C in silicon, outside B3.
     - serious
     - Temperature figures of the element with its reference are taken with the kit as ngspice runs it (signoff) and again with the coefficient applied by scaling the resistor's body length (``check silicon``). Both cannot meet B3, so the reference is sized for the figure with the coefficient applied, which silicon gives, and B1 and B2 are held both ways. Signoff's B3 miss is a 'tool:' row that quotes both figures.
     - ``make check-silicon`` in CI (259 to 833 ppm/°C with the coefficient, 1672 to 2774 ppm/°C flat); ``tests/silicon.test``, silicon-resistor-hand (a lone resistor against the kit's coefficients by hand) and silicon-against-margins-tt.
   * - T2
     - The first delay after an idle was 0.28 to 0.30 ns longer than the running delay, so a sizing that aims the running delay at 8.0 ns leaves the idle rows at their limit.
     - serious
     - The cause was removed in the circuit (T7), so the running and the idle delays agree within 2 ps and one target serves both. The sizes were re-centred by hand on the node capacitors (W 5.2 µm in four fingers). On the signed-off layout the delays at tt are 8.055 ns rising and 8.108 ns falling, and the idle bench gives the same to 1 ps.
     - Signoff's B1 rows and the four B1 idle rows at every corner.
   * - T3
     - 10 µs is not the long-idle worst case. The delay grew by about 0.08 ns a decade of phase length on the first element.
     - serious
     - The idle-length study ran 10 µs, 100 µs and 1 ms idles and the operating-point start at ss_cold and ff_hot on the extracted element. All lie within 2 ps of the running delay (Delay after an idle, Results), so the idle bench starts from the operating point.
     - ``studies/idle_length.tcl``; ``tests/extracted.test``, idle-against-transient-extracted-tt; ``tests/element.test``, idle-against-transient-tt.
   * - T4
     - Release after power-down is set by charging the reference's compensation capacitor, not by the sensing gate's time constant, so a smaller core current with the same capacitor releases more slowly.
     - serious
     - The wakeup bench will run at ss_cold and ff_high_rc in every sizing round, and the compensation capacitor will scale with the core current.
     - The wakeup bench (reference issue), pending under B6.
   * - T5
     - With a subtracting resistor left on VDD in power-down, about 7.4 µA flows into its mirror's pull-down, 150 times B5.
     - minor
     - Every resistor branch will be opened by a series switch at its VDD end.
     - The standby bench (reference issue), pending under B5.
   * - T6
     - The extracted element alone gave S_V of 0.320 at ss_cold, 0.317 at ss_hot and 0.307 at ss_low_rc with an ideal current.
     - serious
     - The latch and its sense inverters were made stronger (latch devices W 2 µm, sense inverters W 1.26 and 2.52 µm), which takes about 0.26 ns of supply-dependent logic out of the edge path. The supply study then gave 0.120 to 0.300 over the ten corners with an ideal 19 µA (commit 0f4ecdf). The layout that meets the twin check (L1) carries more wiring in the edge path and gives 0.134 to 0.322, 0.322 at ss_cold (commit 93515f6), so B2 is not met there with an ideal current. The reference must make ICTRL fall slightly with VDD.
     - ``studies/supply.tcl`` on the extracted element; the supply bench (supply and temperature issue), pending under B2.
   * - T7
     - Measured: the first delay after a 10 µs idle was 0.28 to 0.30 ns longer than at 25 MHz (8.45 ns at tt), a 2 MHz clock added 0.15 ns and 12.5 ns phases took 0.07 ns off. The armed thyristor's LEFT_P, LEFT_N and LEFT_D floated behind single-device enable switches and drifted with the phase length.
     - serious
     - Each enable switch of each thyristor is a transmission gate (M7, M8 and M9 added on each side), so the armed thyristor's inner nodes sit on Q or QB at full levels in every phase. The idle bench and four locked B1 idle rows measure the first edge after an idle.
     - Signoff's B1 idle rows; ``tests/element.test``, idle-second-measurement-tt and short-after-idle at ss_cold.

Review of the idle and output changes
-------------------------------------

The transmission-gate enables and the output pair below were each reviewed before they were built by a reviewer who had no part in them, with simulations on the extracted element and an ideal reference current. The cases are theirs, with what followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - I1
     - Once the delay is re-centred to 8.0 ns, the transmission-gate enables make S_V worse: 0.39 at ss_cold against 0.33 for the old element at the same delay, because LEFT_N and LEFT_D now load QB over the whole first window.
     - serious
     - The latch and sense inverters were strengthened (T6), which recovered most of it: 0.300 at ss_cold on the built and extracted element of commit 0f4ecdf, and 0.322 on the layout that meets the twin check (commit 93515f6).
     - ``studies/supply.tcl`` on the extracted element; B2 pending.
   * - I2
     - Short phases get worse. After a rising edge the newly armed thyristor charges RIGHT_N and RIGHT_D from Q, so at the end of a 12 ns high phase Q has not been restored and the next falling delay at ss_cold is 6 % short on the extracted element, against the 2 % of the port rule. The schematic tests did not see it.
     - serious
     - The precharge devices were widened to W 2 µm, and the element tests now run the short phases on the extracted element too. The first built element gave -2.3 % (high phase) and -1.1 % (low phase) at ss_cold, and the signed-off layout (commit 93515f6) gives -4.3 % and -1.0 %, so the high phase misses the rule, while a 13 ns high phase gives +0.2 %. A wider precharge (W 3 µm) did not help. The remedy lies in t'd, which the sizing engine chooses.
     - ``tests/extracted.test``, short-high-12ns-extracted-ss_cold (a listed miss) and short-low-12ns-extracted-ss_cold.
   * - I3
     - At ngspice's default tolerance a 1 ms idle moved the next delay by about 0.1 ns at ff_hot although every node was within 1 mV of its operating point, and a transient with a coarse maximum step got the delay wrong by 0.7 to 1.0 ns.
     - minor
     - The idle study places PWL corners every 20 ps around each edge and runs at reltol 1e-5. The idle bench starts from the operating point and needs neither.
     - ``studies/idle_length.tcl``.
   * - O1
     - The output pair adds one stage to each output path, which raises S_V by about 0.01 at every corner (0.311 at ss_cold before the latch was strengthened).
     - serious
     - Accepted for the matched crossing, and measured again after all changes (I1).
     - ``studies/supply.tcl``; B2 pending.
   * - O2
     - With MOUTB1 fed from OUT_PRE, the layout's twin list made LATCH_Q the twin of both LATCH_QB and OUT_PRE, and the layout build would stop.
     - serious
     - The output devices were taken out of the twin list and are drawn on the centre line.
     - ``make layout``; signoff's lvs.

The output pair replaces OUT and OUTB buffered from the two latch nodes. On the first extracted element OUTB fell 0.13 to 0.28 ns after OUT rose and rose 0.14 to 0.29 ns before OUT fell, because the latch node that is set switches one NAND delay before the other, so rise minus fall on OUTB was +0.28 to +0.42 ns while on OUT it was -0.14 to +0.01 ns. Both outputs are now taken from OUT_PRE through a matched pair, a pass gate and an inverter to OUT and two inverters to OUTB, as at the clock input. The delay bench prints OUTB's delays as td_outb_rise_ns and td_outb_fall_ns, which agree with OUT's within 2 ps at tt.

Found while building the mirrored layout
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The skew was set mostly by how the shared source node CS coupled to one net of a crossing twin pair, not by the totals on Q and QB. One placement seed had CS to Q_CHARGE 1.84 fF against CS to QB_CHARGE 0.22 fF and a skew of -0.365 ns with Q and QB matched to 0.01 fF. Today's -0.047 ns was an accident of asymmetry, and the circuit's own skew with symmetric wiring is about -0.13 to -0.15 ns.
     - serious
     - Crossing twin pairs are placed either side of the CS track and CS runs across all of them, and the tracks between CS and those pairs hold no other net. The twin check holds each pair's coupling to CS as well as its total. On the element after the idle change it then found CLK_PASS and CLK_N 3.5 fF apart and Q_CHARGE coupled 0.54 fF more to CS than QB_CHARGE, worth about -90 and -50 ps, so the pass gate and the inverter that drive CLK_PASS and CLK_N are now placed as mirror images. The kept placement (seed 4) meets the check, and the skew at tt fell from -0.125 to -0.053 ns. B4 gives -0.233 to +0.105 ns over 40 samples. The check is met by the kept seed, not by construction on every seed (Twin net wiring).
     - Signoff's B4 row; ``make check-twins`` in CI.
   * - L2
     - Two layout builds differed in 80 bytes, Magic's date stamps, so a byte comparison of builds could not show that the layout is built the same way each time.
     - minor
     - The build overwrites every BGNLIB and BGNSTR date with one fixed stamp, and CI builds the layout a second time and compares the two files byte for byte.
     - ``make check-repeat`` in CI; ``tests/gds.test``.

Found while building the sizing engine
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The schematic with the wiring of Q and QB added ran 1.25 ns shorter than the extracted element at the same sizes (6.83 against 8.08 ns at tt), so an engine that closed its rounds on it would have put the extracted delay near 9.3 ns, outside B1.
     - serious
     - ``size --extracted`` keeps the difference between the extracted element and the schematic with Q and QB's wiring as an offset that every round adds. The offset must be taken again after a layout change.
     - The R5 round in ``doc/sizing.rst``; signoff's B1 rows.
   * - N2
     - The mirror's R11 ratio depends on M1 more than on the mirror. With the second instant taken afresh in every round, the choice swung from L = 0.5 µm to L = 3 µm between rounds, and the shortest length, which passed the ratio, copied ICTRL 5 % low and moved the delay by 0.5 ns.
     - serious
     - The instants are taken once, from the starting sizes, and the mirror must copy ICTRL within 3 % at the first instant. The ratio bound (0.45) rules out no length on today's element; the length is set by the copy accuracy.
     - ``tests/rules.test``, the mirror cases; the candidate table that ``size`` prints.
   * - N3
     - The source node's step, measured with the restore device released, is 0.13 V (13 % of \|Vtp\|). The plan takes it off \|Vtp\| in the first term, but the restore device refills the source node before it releases, so the subtraction would bend the model's 1/ICTRL slope.
     - minor
     - The step is printed and kept in the sizes file but not subtracted. δt takes up the rest at the sized current. Over a decade of ICTRL the model without the subtraction stays within 4 % at every locked corner, and at tt it is +2.4 % at the bottom of the decade. Taking the step off \|Vtp\|, with δt fitted again, would give -4.1 % there and +15.6 % at the top of the decade at ff_hot.
     - ``make check-prediction``; the step column of its table.
   * - N4
     - The engine's sizes changed the layout, and seed 4 then missed the twin check on CLK_PASS/CLK_N by 0.15 fF. Of seeds 1 to 19, only seed 18 meets it; eleven of the eighteen misses are CLK_PASS/CLK_N, always with CLK_PASS the larger by 0.19 to 0.26 fF.
     - minor
     - Seed 18 is kept. The steady CLK_PASS excess points at the placement of the pass gate against its image, which is not mended yet; every resize needs a new seed search until it is.
     - ``make check-twins`` in CI.
   * - N5
     - At the top of the prediction check's decade the mirror does not copy the stand-in current. With 66.4 µA into IREF its output carries 56.6 µA at tt and 43.5 µA at ss_cold while QB discharges, because the source node leaves it too little headroom. Fed the nominal 66.4 µA, the model would have missed by about 31 % at ss_cold and 12 % at tt.
     - minor
     - The check measures ICTRL as the mirror output's drain current averaged over both model terms of each edge. The 4 ns variant, which needs about twice the current, must be sized with its own mirror.
     - ``make check-prediction``, the ICTRL column; the variants issue.
   * - N6
     - The swapped-threshold fault moves the first term of equation (8) by 32 %, but the check fits δt at the operating current of each corner, and δt takes up most of the swap there. The swap then shows only towards the ends of the decade, as -7 to -14 % at the bottom and +12 to +26 % at the top, so it is outside 15 % at eight corners and inside at ss_hot (+11.6 %) and fs (+14.2 %).
     - minor
     - None needed. The fault is caught because any one unlisted miss fails the check, and δt is fitted once a corner, never a point.
     - Signoff's faults check (vt_swap) with ``make check-prediction``.

Found while building the reference
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N7
     - Signoff fails every row whose bench instantiates a cell without a layout, so with the reference at schematic level the B1 and B4 rows, met before on an ideal current, fail although their ROW/schematic items pass.
     - minor
     - The rows stand in ``signoff/pending`` as plain pending rows that give the schematic figures. Signoff's help documents this handling of a cell without layout, so the rows are not 'tool:' rows, and they stay until the reference is laid out. The ROW/schematic items are not listed, so a miss on them still fails CI.
     - Signoff's ROW/schematic items in CI.
   * - N8
     - With the reference, IREF spreads from 16.5 µA (ff_high_rc) to 27.3 µA (ss_low_rc), and the longest corner delay is 9.61 ns at ss_hot, 0.39 ns inside B1 (finding R1).
     - serious
     - None yet. The engine sizes the reference at tt only, and the co-sizing for the smallest margin over all corners is the next issue.
     - Signoff's B1 corner items on the schematic of the reference.
   * - N9
     - The resistor is flat in ngspice and falls about 2470 ppm/°C in silicon, so no width of MS brings the predicted delay coefficient under 1000 ppm/°C both ways at tt. The best, W 6 µm, gives +946 ppm/°C flat and -1063 ppm/°C with the kit's coefficient.
     - serious
     - The reference is sized for the figure with the kit's coefficient by the corner rule (R7, T1). MS of W 27 µm meets B3 that way at every corner, and signoff's flat figure misses at every corner, which stands as a 'tool:' row.
     - ``make check-silicon``; signoff's B3 row (pending, 'tool:').
   * - N10
     - After PD falls, IREF overshoots three to six times for about 50 ns, and the element makes no output edge for the first one to three clock edges, then short ones.
     - minor
     - None. The wake-up bench counts those edges as unsettled, and B6 is met at every corner with at least 470 ns to spare.
     - Signoff's B6 items; ``tests/benches.test``.
   * - N11
     - The standby current is 6.16 nA at tt but about 1.28 µA at ff_hot on the schematic netlists, mostly the element's leakage, which the users' "no static current" would not expect.
     - minor
     - None. B5 holds tt only, and the leakage is that of the element's devices.
     - Signoff's B5 item at tt; ff_hot is not gated.
   * - N12
     - The reference's subtracting branch lowers S_V at the slow corners but raises S_T where the resistor is flat, because its current rises with temperature. At 10 % of IREF the worst S_V fell from 0.470 to 0.389 (ss_low_rc) and the worst S_T rose from 1374 to 1582 ppm/°C (sf); at 20 % S_V reached 0.311 and S_T 1772 ppm/°C.
     - serious
     - The branch takes 10 % of IREF at tt. Neither row is met, and the three attempts are recorded in ``doc/attempts.md``. The co-sizing over all corners and a split of ICTRL between the resistor and the rest are not built.
     - Signoff's B2 and B3 rows (pending); ``doc/attempts.md``.
   * - N13
     - The layout's added delay depends on the supply. A prediction on the schematic with Q and QB's wiring and a fixed 1.195 ns offset gave sv of 0.172 at tt and 0.175 at ss_low_rc, while the extracted element gives 0.074 and 0.390, so sizing for B2 at schematic level would aim at the wrong corner.
     - serious
     - ``check margins --extracted`` and ``size --extracted`` predict on the extracted element, and agree with the benches within 0.002 in sv and 6 ppm/°C in st. ``size`` without ``--extracted`` prints a note that its sv does not follow signoff.
     - ``doc/sizing.rst``, predicted margins; ``tests/margins.test``.
   * - N14
     - The reference's operating point from zero overflows the kit's resistor expression during dynamic gmin stepping at some sizes (ss at 1.98 V and 0 °C, MS of W 21 and 24 µm), and ngspice prints an error although true gmin stepping then lands on the running point. The corner rule stopped on it.
     - minor
     - The operating-point deck sets the reference's nodes near their running values with ``.nodeset``. The start-up from zero is still tested by a transient without it.
     - ``make`` on the committed inputs (1200 operating points); ``tests/bias.test``, bias-startup at every corner.
   * - N15
     - B1 at its longest corner with the resistor flat, B2 and B3 at fs with the kit's coefficient pull the reference three ways. A wider MS lowers B3 at fs and lengthens the flat delay at ss_hot, more subtracted current lowers sv at the slow, low-resistance corners and raises it at the fast and high-resistance ones, and a larger share of the current shortens the delays and raises sv. On the layout without the guard ring the best candidate kept +1 %, and signoff gave sv of 0.3004 at ss_low_rc. On the guarded layout no candidate meets B2 (best -11 %).
     - serious
     - The corner rule chooses the width, the subtracting branch's share and IREF's share together, takes each row's margin over its corners and ways, and leaves out a row that no candidate meets. It then keeps B1 and B3 at least 5 % inside their limits and takes the candidate whose B2 misses least, counting misses within 2 % of the limit as equal. That left B2 at 0.349. The co-sizing of M1 and the node capacitor (H1 to H6) then brought B2 to 0.228 with B3 at 825 ppm/°C in silicon. A split of ICTRL between the resistor and another reference is not built.
     - Signoff's B1, B2 and B3 rows; ``make check-silicon``; the table that ``size`` prints; ``doc/attempts.md``, attempts 4 to 6; ``tests/bias.test``, the choose cases.

Found while drawing the matched layout
--------------------------------------

The guard ring and the common-centroid mirror were built from the plan's section "Layout". One reviewer who had no part in them read the change after it was built, with the project's own logs and hand calculation, and found G5 to G7. The other cases were found while building.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Magic saves a device cell in lambda, without a ``magscale`` line, when its shapes need no finer grid, and the layout library read every cell as if in half lambda. The first mirror units (W 2.49 µm) came out at half their size, overlapped their neighbours and broke 100 of Magic's rules.
     - serious
     - The reader takes the scale from the file, and a scale off the internal grid fails.
     - ``tests/layout.test``, layout-mag-scale and layout-mag-odd-scale; Magic's full DRC in every build.
   * - G2
     - Dummies with their gates on VSS need their gate pins routed to a VSS track, which runs out to the VSS spine across one half of the routing channel. On every one of the 60 placement seeds tried, Q/QB and LEFT_D/RIGHT_D were outside the twin check. On the seeds read in full, Q carried 0.17 to 0.22 fF more than QB and RIGHT_D 0.31 to 0.37 fF more than LEFT_D.
     - serious
     - The dummy XMMIRD is a schematic device of the mirror's size with its gate on IREF and its drain, source and body on VSS, drawn as two units at the ends of the block. Its gate shares the mirror's IREF track, and seed 18 meets the twin check again. It adds about 64 fF to IREF, about 2.4 ns of the wake-up at 21 µA.
     - ``make check-twins``; signoff's lvs (98 devices) and B6 rows.
   * - G3
     - The block's right half placed after its left half lands on the slot grid off the mirror line by up to 66 internal units, so its units are not mirror images.
     - minor
     - The block's two halves are twins, placed as mirror images innermost beside the centre, with the pull-down XMPD alone in the centre.
     - ``tests/layout.test``, layout-block cases; the placement log's mirror line.
   * - G4
     - The ring's strips in the channel add 0.59 µm of height between the lower rows and lengthen every column that crosses them. Q and QB gained 1.7 fF and the rest of the layout 0.22 ns of delay that falls with VDD, and after the element was re-sized on the new extraction B2 rose from 0.3004 to 0.349.
     - serious
     - The strips' gap to the rows was cut from 0.3 to 0.17 µm, the local-interconnect spacing. The rest stands, because the ring must separate the NMOS row from the n-well along the channel. B2 stays unmet (N15, ``doc/attempts.md``).
     - Signoff's B2 row.
   * - G5
     - The corner rule's floor and left-out test worked per row, corner and way. A candidate whose B2 was 0.354 at its worst, with B1 and B3 better too, lost to one whose B2 was 0.371, because B2 at ff_high_rc and ff_hot, corners of a row that already failed, fell just under the floor.
     - serious
     - Each row's margin is its smallest over its corners and ways, a row that no candidate meets is left out whole, and left-out misses within 2 % of the limit count as equal.
     - ``tests/bias.test``, bias-weighed-rows, bias-unreachable, bias-choose-left-out and bias-choose-tie.
   * - G6
     - The mirror ratio of R11 fell to 0.388 to 0.424 on the guarded layout, and the bound was lowered without a record of why.
     - minor
     - Recorded under R11, with the source node's voltage and the ratios.
     - R11.
   * - G7
     - Each channel strip of the ring is 60.8 µm of local interconnect about 0.33 µm wide, joined to its supply only at its two ends through the side strips, so its middle is about 0.7 kΩ from the rail. 1 mA of substrate current there would lift the tap by about 0.7 V. The guard-ring check proves the contacts to local interconnect, not the path to the supply.
     - minor
     - None yet. Metal1 columns and metal2 tracks cross the strips, so a strap needs a route of its own. The element's substrate currents are of the order of its switching currents, tens of µA, which lift the middle of a strip by tens of mV.
     - Not covered by a test or check.


Co-sizing M1 and the node capacitor
-----------------------------------

The co-sizing of M1 and the node capacitor changes how the engine sizes the thyristor nodes. One reviewer who had no part in it read the change and the node study's candidate before the sizes were committed, and ran the candidate through the benches in decks of its own. H1, H3 and H4 are its findings. H2 it found in the study, and the others were found while building.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The node study's best S_V candidate (M1 W 5.5 µm, one capacitor finger of 1.3 µm, IREF at 0.667 of the current, RS 49 µm) gives a worst S_V of 0.226 but fails B3 with the kit's coefficients, 1381 ppm/°C at fs against 921 for the committed design. On an ideal current the element alone gives 992 to 1013 ppm/°C at tt, fs and ss_cold, against 621 to 755 for the committed element. With MS at 12 to 27 µm fs stays at 1218 to 1556 ppm/°C, and only MS at 45 to 60 µm brings it under 1000.
     - serious
     - The co-sizing runs the reference's corner rule for every candidate, with B3 counted only with the kit's coefficients, so a candidate that gains S_V by losing B3 does not win. The chosen design is checked with ``make check-silicon``.
     - The candidate table of ``size --extracted`` in ``sizes/komdelay_8n_node.tcl``; ``make check-silicon`` in CI.
   * - H2
     - The node study wrote RS's length as ``l=``, and the reference's temperature scaling reads only ``L=``, so the study's reference could not be scaled for temperature.
     - minor
     - The study keeps each key's case.
     - ``tests/node_capacitor.test``, capacitor-bias-silicon.
   * - H3
     - The README gave 12 ns as the least clock phase. With the reference at ss_hot the delay after a 12 ns high phase was 6.384 ns against 9.819 ns (-35 %), and after a 12 ns low phase 7.457 ns against 9.729 ns (-23 %), because the delay plus t'd at ss_hot is longer than 12 ns. On the co-sized element it is -46 % and -28 %. At 14 ns both are within 0.1 %.
     - serious
     - The README gives 14 ns. The 12 ns cases stay as listed misses.
     - ``tests/extracted.test``, short-high and short-low at 12 and 14 ns at ss_hot; ``tests/misses.txt``.
   * - H4
     - At a crossing that the locked corners leave out, ff with high passives at 1.98 V, B1 passed 10 ns on the design before the co-sizing: 10.23 and 10.26 ns at 0 °C with the kit's coefficients, and 11.50 ns at 85 °C with the resistor flat. On the co-sized design the crossing study gives 9.48 and 9.50 ns at 0 °C with the coefficients, and 10.99 ns at 85 °C flat, with more flat misses at high passives and 85 °C and one silicon miss of B3 (``doc/crossings.md``).
     - serious
     - None yet. The misses are listed under ``study:crossings`` and are neither mended nor added as corners.
     - ``studies/crossings.tcl``; ``signoff/pending``, study:crossings.
   * - H5
     - With every candidate's corner table taken at the committed current (21.7 µA times 0.5, 1.0 and 1.6), the candidates with one capacitor finger need about 14 µA, and the reference's currents at the slow corners fell below the table, so the corner rule dropped every one of them.
     - serious
     - Each candidate's current at tt is found first from three runs, and its corner table is then taken at 0.5, 1.0 and 1.6 times that current.
     - The candidate table of ``size --extracted``.
   * - H6
     - With a smaller capacitor and a lower current, the engine's M1 rule shrank M1 to its regeneration bound (1.46 µm), and the corner rule's best worst S_V became 0.385 instead of the study's 0.274.
     - serious
     - The co-sizing sets M1's least width, and the engine keeps M1 at least that wide.
     - ``tests/node.test``; the engine's round table.
   * - H7
     - ngspice prints notes such as "Starting dynamic gmin stepping" on stderr, and with stderr and stdout in one file a note landed in the middle of a printed figure, which then did not read.
     - minor
     - Every ngspice run keeps stderr in ``run.err`` beside ``run.log``, and both are searched for errors.
     - ``tests/ngspice.test``, run-stderr-apart and run-stderr-error.
   * - H8
     - Found by the charge-sharing study (``doc/charge_sharing.md``). PENABLE is NENABLE through one inverter, 0.41 ns later at tt. When the right thyristor is armed, its enable switch XM4R and the keeper XMKNR are both on for that time, so Q is drained to VSS (up to 84 µA and 29.6 fC in a probe without the restore path), and with the restore path in place MPREQ supplies that current on every falling-edge arming. On the rising side XM3R lets XM1R charge QB for the same time (12.6 fC). The Q_CHARGE fault is caught mostly through this drain rather than through charge sharing.
     - minor
     - None yet. The skew it could cause is held by B4 (-0.166 to +0.035 ns), and the charge costs supply current. Gating the keepers from the later of the two enable edges would remove it, and is not built.
     - Signoff's B4 row; the fault entry qcharge_removed; ``doc/charge_sharing.md``.
   * - H9
     - The engine adds only the wiring of Q and QB to C1 and C2. LEFT_N and LEFT_D (12.9 fF and 4.9 fF of wiring), and their twins, are joined to the node whenever it is armed, so C1 with wiring is 69.9 fF against 85.7 fF measured on the extracted element at tt, about 18 % low.
     - minor
     - None. The fitted δt and the layout offset take up the difference, and the prediction check holds the model within 15 % (largest error +3.4 %).
     - ``make check-prediction``.

The 16 ns variant
-----------------

One reviewer who had no part in it read the 16 ns variant after it was built, with decks of its own, and found V1 and V2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The variant's reference scales MDO to W 0.43 µm against MD's 1 µm, and the narrow device carries 0.418 to 0.539 of MD's share instead of 0.4286 (0.476 at tt, 0.506 at ff_high_rc, 0.531 at sf). IREF is then 7.334 µA at tt against the 7.547 µA of its sizes file, 5.1 % low at ff_high_rc, where the delay is 0.79 ns longer than with exact scaling, and its temperature drift adds about 150 ppm/°C.
     - minor
     - None yet. MDO and MD built of equal unit fingers would hold the ratio, and RS would then be solved again. The variant has no specification rows.
     - ``make char``; not covered by a test.
   * - V2
     - The variant's S_V of 0.320 to 0.488 comes from the reference. At ff_high_rc with the clock slowed, the element alone gives 0.093 on an ideal 7.168 µA and 0.411 on exactly scaled 8 ns reference currents, and 0.488 with its own reference. The 8 ns element's subtracted share, kept by the scaling, is about five times what the variant needs.
     - minor
     - None yet. The subtracted share would be solved for the variant by the reference's corner rule, which is not run for variants.
     - ``make char``; not covered by a test.


Hand-over views
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The view made edges after PD fell that the element loses while its reference restarts, and took delays with the resistor flat.
     - minor
     - OUT is x for each corner's wake-up time, and the delays come from ``make check-silicon``.
     - ``tests/view_element.test``
