Sizing the element
==================

``bin/komdelay-sizer`` sizes the 8 ns element from its hand-written inputs, ``sizes/komdelay_8n.inputs.tcl``, and writes ``sizes/komdelay_8n.tcl``, the one file of device sizes that the schematic writer and the layout generator both read. The engine measures the kit's devices in ngspice at the drawn sizes, solves equation (8) of "A Low Power Thyristor-Based CMOS Programmable Delay Element" for ICTRL, sizes the devices that set the delay, and repeats with a transient of the sized element until the delay lands on the target.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``extract --corner NAME``
     - Measures Vtn of M2, \|Vtp\| and κ of M1, C1 and C2 as the charge over each window divided by its swing (at 1.62 V, 1.98 V and the corner's supply), the node capacitor's own share of C1, the source node's charge and step, and the mirror current at the source node's voltage. It writes ``build/sizer/figures_NAME.tcl``.
   * - ``fit``
     - Runs the delay bench at tt, ss_cold and ff_hot_lowv and the idle bench at tt on the committed netlist, with the last extraction's wiring on Q and QB, and prints δt, the middle of the four tt delays less the two model terms.
   * - ``size --delay 8n [--extracted FILE] [--only reference]``
     - Sizes in rounds, then writes the sizes, the ideal current that the element-only benches include (``benches/element/komdelay_8n_iref.sp``), the schematic and the netlist. ``--extracted`` takes signoff's extracted netlist of the committed sizes, and first co-sizes M1 and the node capacitor on it (see "Co-sizing M1 and the node capacitor"), writing ``sizes/komdelay_8n_node.tcl``. ``--keep-node`` keeps the committed node sizes instead. It then sizes the bias reference for the element's current and writes ``sizes/komdelay_bias.tcl``, its schematic and its netlist (see ``doc/bias.rst``). With ``--extracted`` it also writes the element's corner table ``sizes/komdelay_8n_corners.tcl``, from which the reference's corner rule works. ``--only reference`` keeps the element's committed sizes and sizes the reference alone.
   * - ``schematic [--build]``
     - Fills ``xschem/komdelay_8n_template.sch`` with the committed sizes, draws the reference's schematic from its inputs and sizes, and netlists both with xschem. ``--build`` writes under ``build/sizer/schematic/`` only, which is what ``make netlist`` and signoff's rebuilt check use.
   * - ``predict --ictrl 21u``
     - Prints the model's delay, with the committed figures and δt.
   * - ``check margins [--extracted FILE]``
     - Predicts B1 to B3 at every locked corner for the committed sizes and prints each row's margin (see below). ``size`` prints the same table before it puts its files in place.
   * - ``check prediction [--corners LIST] [--points 5]``
     - Compares the model with ngspice over a decade of ICTRL at every locked corner (see below). ``make check-prediction`` runs it.
   * - ``check silicon [--corners LIST] [--element FILE] [--bias FILE] [--flat CSV|none]``
     - Runs the temperature bench on signoff's extracted element with the reference's res_xhigh_po bodies scaled by the kit's coefficients, at every locked corner (see "Temperature in silicon"). ``make check-silicon`` runs it after the sign-off.

``make`` runs ``extract --corner tt`` and ``size --delay 8n``, which sizes the element and then the reference. Every command prints its progress on stderr and its table on stdout, and a failure is one line on stderr with exit status 1. A failed ``size`` leaves the committed files as they were, because every round works under ``build/sizer/``.

How a round sizes the element
-----------------------------

.. list-table::
   :header-rows: 1

   * - Size
     - Rule
   * - ICTRL
     - Equation (8) with the tt figures, C1 and C2 including the wiring on QB and Q, and the last δt, solved between 1 µA and 60 µA. A target outside that range fails and names the current that stops it.
   * - M1
     - The largest of three widths at L = 0.5 µm. The mismatch rule keeps 3σ of one edge under 0.08 ns from the gate area, with A_Vt of 5.9 mV·µm. The regeneration rule keeps the second term under 30 % of the target, with κ scaled by the width. The co-sizing sets the third.
   * - Node capacitor
     - Set by the co-sizing. An inputs file without node sizes (the 4 ns and 16 ns variants) gives a node capacitance instead, and the capacitor takes the width that brings C1 with QB's wiring to it, from its own windowed capacitance.
   * - Mirror
     - Candidates at L of 0.5 to 4 µm at 6.33 µA a square are measured at ss_cold. The shortest wins whose current ratio (QB at the end of the first window against QB when Q reaches Vtn, the instants of finding R11) is at least 0.40, whose output copies ICTRL within 3 %, and whose drain charge is worth less than 1 ns at ICTRL. Where none is left, the run stops and names the rule and the shortfall.
   * - t'd
     - Checked, not sized. On both edges at tt, ss_cold and ff_hot_lowv the enable edge must come after the discharged node has settled below 50 mV and before 75 % of the 20 ns half period. A t'd outside the window stops the run.

The rounds stop when the delay is within 0.1 ns of the target, with no more than four. A design that has landed keeps its sizes unless the rules move one of them by more than 2 %, so ``make`` on unchanged inputs leaves the files as they were. The target is the middle of the running and idle delays at tt. The element is fitted at tt on an ideal current, and the engine aims at 8.0 ns and says so. The reference is then sized for that current at tt, so the spread of its current over the corners is not yet in the element's target.

The schematic-level delay runs about 1.2 ns short of the extracted one, because the layout adds wiring to the release, logic and output nets as well as to Q and QB. ``size --extracted`` therefore measures the extracted element and the schematic with Q and QB's wiring at the committed sizes, and keeps the difference as an offset that every later round adds. Run it again after each layout change that moves the sizes.

The model term of the source node's step is measured and printed but not taken from \|Vtp\|. The step is measured with the restore device released, while in the element the restore device refills the source node before it releases, so subtracting it would bend the model's 1/ICTRL slope. The prediction check below bears this out.

Co-sizing M1 and the node capacitor
-----------------------------------

The node capacitor and M1 set how much of the delay is the first term of equation (8), which scales with 1/ICTRL and follows the reference, and how much is regeneration and logic, which falls with VDD. They therefore move S_V at every corner, and the reference's corner rule alone cannot mend a node that gives it too much of the second kind. ``size --extracted`` co-sizes them before it sizes the element's rounds.

Every pair of an M1 width and a count of capacitor fingers from ``node_candidates`` in the inputs is a candidate, tried from the smallest gate area up. For each, M1 and the capacitor's fingers are rewritten in a copy of signoff's extracted element, so the layout's wiring stays as it is. The copy is run at tt at 0.5, 1.0 and 1.6 times the committed current, and the current that puts the middle of its rising and falling delays on the target is found by bisection. Its corner table is then taken at 0.5, 1.0 and 1.6 times that current, and the reference's corner rule sizes MS, the subtracted share and IREF's share for it. The candidate's margin is its smallest over B1 and B2 (both ways) and B3 (with the kit's coefficients) at every corner. The smallest candidate whose margin lies within the reference's margin tie (2 %) of the best wins, because area and supply current fall with the node, and ``sizes/komdelay_8n_node.tcl`` keeps M1's least width, the capacitor and every candidate's row. The element's rounds then keep M1 at least that wide and the capacitor as chosen, and the reference is sized on the chosen candidate's copy of the extraction.

On the extraction of the layout before the co-sizing (M1 2.76 µm, four fingers), ``size --delay 8n --extracted`` tried twelve candidates in 18 min 46 s, eight runs at a time on a machine of eight cores:

.. code-block:: text

   M1 W   capacitor    ICTRL uA  MS W   sub.   share  smallest margin  where
   2.76   W 1.3 nf 1   14.451    21     0.325  0.98   +5 %             B1 at ss_hot, flat
   4      W 1.3 nf 1   14.108    33     0.3    1.04   +14 %            B2 at ss_low_rc, silicon
   2.76   W 2.6 nf 2   16.872    18     0.3    0.96   +3 %             B1 at ss_hot, flat
   5.5    W 1.3 nf 1   14.045    39     0.3    1.04   +17 %            B3 at fs, silicon
   4      W 2.6 nf 2   16.410    33     0.275  1.02   +16 %            B1 at ss_hot, flat
   7      W 1.3 nf 1   14.157    42     0.3    1.04   +17 %            B3 at sf, silicon
   5.5    W 2.6 nf 2   16.268    42     0.275  1.04   +20 %            B1 at ss_hot, flat
   7      W 2.6 nf 2   16.331    42     0.275  1.04   +17 %            B3 at fs, silicon
   2.76   W 5.2 nf 4   21.887    18     0.275  0.98   -18 %            B2 at ss_low_rc, silicon
   4      W 5.2 nf 4   21.152    30     0.2    0.98   +7 %             B1 at ss_hot, flat
   5.5    W 5.2 nf 4   20.830    57     0.2    1.04   +18 %            B2 at ss_low_rc, silicon
   7      W 5.2 nf 4   20.784    57     0.2    1.04   +20 %            B1 at ss_hot, flat

It kept M1 5.5 µm with two fingers, the smallest candidate within 2 % of the best (M1 7 µm with four fingers), and the element's rounds set ICTRL to 16.472 µA and the mirror to 3.9/1.5. Two ``size --extracted --keep-node`` runs on the layouts drawn from those sizes moved ICTRL to 16.925 µA and the mirror to 4/1.5, and the next kept every size. The sign-off of that layout gave S_V of 0.228 at worst (ss_low_rc), against 0.349 before, and ``make check-silicon`` gave 825 ppm/°C at worst (fs).

The candidate table above came from signoff's extraction of the attempt 6 layout (commit 16c5d16), copied to ``/tmp/extracted_base.spice`` for the run, which is the path that ``sizes/komdelay_8n_node.tcl`` names. The two ``--keep-node`` runs took ``/tmp/extracted_it.spice``, a copy of signoff's extraction of each new layout, which ``sizes/komdelay_8n.tcl`` names. A second co-sizing on the extraction of the co-sized layout itself (commit ab5cbf8) put M1 5.5 µm with two fingers and M1 7 µm with two fingers at +20 %, and M1 5.5 µm with one finger at +18 %, inside the 2 % tie, so it chose one finger. The choice therefore moves by one finger between the two layouts and is not yet a fixed point. The committed design keeps the first choice, two fingers, whose sign-off is recorded above, and the second run's sizes were not written.

The capacitor's fingers are nfet_01v8, as wide as the committed ones. ``studies/node_capacitor.tcl makeup`` compares nfet_01v8_lvt, pfet_01v8 and MIM, each as half and as all of the capacitor, on the extracted element with its reference (``doc/attempts.md``, attempt 7). Each of them lowers S_V at ff_high_rc and raises it at ss_low_rc, where it was already worst, so they are not candidates.

Sizing the 8 ns element
-----------------------

The hand-sized element (ICTRL 19 µA, M1 W 4, node capacitor W 5.2, mirror W 6 L 2) was re-sized by ``bin/komdelay-sizer size --delay 8n --extracted build/signoff/komdelay/netlists/komdelay_8n.spice``, with the extraction of commit e30d35b, and landed in four rounds:

.. code-block:: text

   round  ICTRL uA  M1 W   cap W  mirror W/L  C1 fF   C2 fF   dt ns  pred. ns  sim. ns
   0       19.000      4    5.2      6/2      88.26   70.42   1.197         -     8.082
   1       19.257   3.66    5.2   4.56/1.5    87.53   68.98   1.562     8.000     8.361
   2       20.484   3.14   5.28   4.86/1.5    87.42   67.11   1.568     8.000     8.084
   3       20.789      3   5.36   4.92/1.5    87.86   66.83   1.571     8.000     8.059
   4       21.009   2.96   5.36   4.98/1.5    87.81   66.66   1.571     8.000     8.005

The simulated column is the schematic with Q and QB's wiring plus the layout's offset. M1 shrank because the regeneration rule binds (2.96 µm against 1.71 µm by mismatch), and the mirror moved to L = 1.5 µm, the shortest length that copies ICTRL within 3 % at ss_cold. The first mirror bound, a ratio of 0.6, was taken from the hand element, where QB sat at 0.126 V when Q reached Vtn. The smaller M1 regenerates more slowly, QB then sits at 0.080 V, and every candidate gives 0.44 to 0.48, so the bound was lowered to 0.45. At that instant the source node is in the mirror's triode region for any size on the grid.

The layout drawn from these sizes and signed off at 9ee0d05 gave 7.894 ns rising and 7.953 ns falling at tt, and a second run with ``--extracted`` on that extraction kept every size (the R5 round):

.. code-block:: text

   round  ICTRL uA  M1 W   cap W  mirror W/L  C1 fF   C2 fF   dt ns  pred. ns  sim. ns
   0       21.009   2.96   5.36   4.98/1.5    87.53   66.38   1.512         -     7.924

Seed 4 of the layout then missed the twin check, and seed 18 is kept (case N4 of the design review). The same sizes drawn with seed 18 and signed off at the commit that made that change give 8.086 ns rising and 8.129 ns falling at tt (8.087 and 8.130 ns after an idle), 7.454 to 8.916 ns over the ten corners and B4 from -0.182 to +0.071 ns, with an area of 1818 µm². The layout seed alone moves the tt delay by about 0.19 ns. The middle of the four tt delays, 8.108 ns, is 0.108 ns above the target, just outside the engine's 0.1 ns, while the sizes file still holds the offset of the seed 4 layout. ``size --extracted`` on the seed 18 extraction has not been run, because it would re-size the mirror and start another seed search.

Sizing the guarded layout
-------------------------

The guard ring and the common-centroid mirror (``README.md``, "The element") made the routing channel between the lower rows 0.59 µm taller and the dummy added gate capacitance to IREF. On the first guarded layout, drawn from the sizes above, the element with its stand-in current gave 8.33 and 8.40 ns at tt, Q and QB carried 18.9 fF of wiring against 17.2 fF, and the delay that the rest of the layout adds rose from 1.195 ns to about 1.42 ns (1.411 ns on the committed layout). ``size --delay 8n --extracted`` on that extraction re-sized the element in four rounds to ICTRL 21.565 µA, M1 2.86 µm, node capacitor 5.12 µm and mirror 5.1/1.5, and a second run on the layout drawn from those sizes moved it once more, to the committed sizes:

.. code-block:: text

   round  ICTRL uA  M1 W   cap W  mirror W/L  C1 fF   C2 fF   dt ns  pred. ns  sim. ns
   0       21.565   2.86   5.12    5.1/1.5    87.42   66.95   1.732         -     8.024
   1       21.658   2.76    5.2   5.12/1.5    87.92   66.84   1.733     8.000     8.057

A third run on the layout drawn from these sizes kept every size (8.062 ns in round 0), so the sizes and the layout agree.

On the guarded layout the mirror ratio of finding R11 fell below 0.45 for every length on the grid, from 0.388 at L = 0.5 µm to 0.424 at L = 4 µm in the schematic flow of ``make``, because the source node now sits at 0.050 V at the second instant. The ratio had already ruled out no length before (case N2 of the design review), and S_V, which it stood for, is now predicted at every corner by the reference's corner rule and held by B2, so the bound was lowered to 0.40. The mirror length is still set by the copy accuracy, at L = 1.5 µm, and the bound still stops a run where a change drops every candidate further.

The first run took 88 ngspice runs in 85 s, and the R5 round 21 runs in 21 s, three runs at a time on a machine of eight cores.

The 4 ns and 16 ns variants
---------------------------

A variant is not drawn. ``size --delay 16n`` reads ``sizes/komdelay_16n.inputs.tcl``, which takes the 8 ns element's inputs and changes only the budgets that differ. The variant shares the 8 ns element's co-sized node (``sizes/komdelay_8n_node.tcl``), takes the wiring and layout delay of the 8 ns element's last extraction, and sizes ICTRL, M1 and the mirror in rounds. Its reference is the 8 ns element's, with MPO's fingers and MDO's width scaled by the ratio of the two currents, so that the core keeps its operating point. IREF does not keep its share of ICTRL exactly, because MDO at 0.43 µm carries 0.42 to 0.54 of MD's current instead of 0.43 (case V1 of the design review). MDO takes a role of its own for this, because MD shares its role. The size step writes ``sizes/komdelay_16n.tcl`` and ``sizes/komdelay_bias_16n.tcl`` with their schematics and netlists.

16 ns plus t'd does not fit in the 20 ns half period of a 25 MHz clock, so the 16 ns variant is sized and characterised at 12.5 MHz. The engine's fit and the characterisation slow the benches' clock to the variant's ``half_period`` budget and move every measurement time with it. It landed at ICTRL 7.168 µA, M1 11.72 µm (the mismatch rule binds, because the first term doubles) and mirror 1.7/1.5.

``make char`` runs the delay, supply and temperature benches of the 16 ns variant at every locked corner, at schematic level with its reference. The element carries the 8 ns element's wiring on Q and QB, but not the rest of its layout, which added 1.63 ns to the 8 ns element at tt. S_T is given with the resistor flat and with the kit's coefficients. The variant is not laid out and has no specification of its own. The run of the working tree of the commit that added ``make char``, four runs at a time, gave:

.. code-block:: text

   corner        rise ns  fall ns      sv    st flat     st kit
   tt             14.062   14.102   0.401       2502        612
   ss_cold        13.838   13.892   0.373       2339        712
   ss_hot         16.541   16.581   0.370       2339        712
   ff_hot         15.512   15.527   0.475       2787        452
   ff_cold        12.639   12.662   0.462       2787        452
   ff_hot_lowv    14.146   14.177   0.475       2602        398
   ss_low_rc      11.157   11.204   0.320       2166        542
   ff_high_rc     17.864   17.868   0.488       2921        687
   sf             14.070   14.111   0.431       3508        455
   fs             14.114   14.144   0.370       1702       1258

The variant's supply sensitivity is larger than the 8 ns element's (0.320 to 0.488 against 0.110 to 0.228). It comes from the reference, whose subtracted share was chosen for the 8 ns element: on an ideal current the element alone gives 0.093 at ff_high_rc (case V2 of the design review). ``komdelay-sizer check prediction --delay 16n`` ran the prediction check on the variant in a copy of its netlist named as the benches expect. Its 100 rows were within 15 %, with the largest error +5.3 % (ff_hot, 2.27 µA).

The 4 ns variant is not sized. ``size --delay 4n`` reads ``sizes/komdelay_4n.inputs.tcl``. With ICTRL up to 60 µA its shortest delay is 4.5 ns, so its inputs allow 150 µA, and the engine then stops at the mirror. At 6.33 µA a square no length meets R11's ratio of 0.40 at ss_cold (the best is 0.355 at L = 4 µm). At 3 µA a square only L = 4 µm meets it, and its drain holds 298 fC, 3.8 ns at ICTRL against the 1 ns budget.

Prediction check
----------------

``bin/komdelay-sizer check prediction`` holds equation (8) against ngspice over a decade of ICTRL. At every locked corner it measures the device figures at the corner's own supply, adds the wiring of the sizes file to C1 and C2, and runs the element at five stand-in currents spaced evenly on a log scale from the operating current divided by √10 to the operating current times √10 (6.64 to 66.4 µA around 21.0 µA). The element is the committed netlist with Q and QB's wiring, as in ``fit``. The clock's half period is 20 ns, or 2.5 times the model's delay on a 5 ns grid where that is longer, and the second cycle is measured with a maximum step of 40 ps per 20 ns of half period.

The model is given the current that flows in the mirror output, not the stand-in current. For each edge the mirror output's drain current is averaged from the clock edge to the instant at which the charging node reaches Vtn, where both terms of equation (8) end. δt is fitted once a corner, at the operating current, as the mean over both edges of the delay less the two terms. It is never fitted again for another point. Each edge of each point is then compared, and a point whose prediction differs from the simulated delay by more than 15 % is a miss.

The requirements ask for tt, ss and ff. The locked corners with ss and ff devices at 1.80 V and 27 °C are ss_low_rc and ff_high_rc, and the other seven corners are extra rows. Every row counts the same. A miss fails the check unless ``signoff/pending`` lists it under a row such as ``check:prediction:ss_cold:6.64uA``, and a listed row under which nothing misses fails the check too, so that the list stays true. ``make check-prediction`` runs the whole check (30 extraction runs and 50 transients).

The check on the sizes of commit e22df0d found no miss. It took 2 min 21 s with ``KOMDELAY_JOBS=2`` on two cores, and the CI run of that commit printed the same table. The largest error at each corner was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest error
     - Point
   * - tt
     - +2.4 %
     - 6.64 µA, rise
   * - ss_cold
     - +3.4 %
     - 6.64 µA, rise
   * - ss_hot
     - +3.5 %
     - 6.64 µA, rise
   * - ff_hot
     - +2.8 %
     - 6.64 µA, fall
   * - ff_cold
     - +2.2 %
     - 6.64 µA, fall
   * - ff_hot_lowv
     - +3.1 %
     - 6.64 µA, rise
   * - ss_low_rc
     - +2.5 %
     - 6.64 µA, rise
   * - ff_high_rc
     - +2.3 %
     - 6.64 µA, rise
   * - sf
     - +2.3 %
     - 6.64 µA, fall
   * - fs
     - +2.5 %
     - 6.64 µA, fall

The model runs a little long at the bottom of the decade and a little short at the top (-1.8 % at 66.4 µA at tt). At 66.4 µA the mirror output carries only 56.6 µA at tt and 43.5 µA at ss_cold, because the source node leaves it too little headroom (case N5 of the design review), which is why the check measures the current. The source node's step, printed in the step column, is not taken off \|Vtp\|. Taking it off would give -4.1 % at the bottom of the decade at tt and +15.6 % at the top at ff_hot (case N3).

One row worked by hand from the printed figures of tt (Vtn 0.6598 V, \|Vtp\| 0.9666 V, κ 3.362e-4 A/V², C1 87.526 fF, C2 66.381 fF, δt 0.349 ns) at the measured 6.881 µA gives a first term of 12.295 ns, a second term of 5.019 ns and a delay of 17.663 ns, as the table prints, against 17.248 ns simulated. ``tests/check.test`` repeats this sum. With 20 ps instead of 40 ps as the maximum step at 20 ns of half period, the delays at tt moved by at most 0.35 % at 66.4 µA and 0.3 % at 6.64 µA.

The planted fault ``tests/faults/vt_swap.patch`` swaps Vtn and \|Vtp\| in equation (8). Because δt is fitted at the operating current, it takes up most of the swap there, and the swap shows at the ends of the decade: -7 to -14 % at 6.64 µA and +12 to +26 % at 66.4 µA. It is outside 15 % at eight corners and inside at ss_hot and fs (case N6), and signoff's faults check runs ``make check-prediction`` with the patch, which must print an unlisted miss.

Predicted margins
-----------------

``bin/komdelay-sizer check margins`` predicts the delays, S_V and S_T of the element with its reference at every locked corner without running the benches. At each point that the benches need (the corner itself, 1.62, 1.80 and 1.98 V at its temperature, and 0, 27 and 85 °C at its supply, 40 points in all) it takes the reference's current from an operating point, feeds the element alone with that current as an ideal source, and measures its delays. The delays, sv and st then follow the benches' own arithmetic, and each row's margin is printed as a share of its limit (B1 at tt against its 0.4 ns window, at the other corners against its 2 ns half window). ``size`` prints the same table for the sizes it has just made, before it puts them in place, but it does not yet choose the sizes by it.

With ``--extracted`` on the extracted element of the seed 18 layout and the sizes of commit 72afc2c, the prediction (KOMDELAY_JOBS=4, 2 min) agreed with the benches run on the same netlists for that commit's attempt 3 (``doc/attempts.md``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Benches
   * - sv at tt, ss_cold, ss_low_rc, sf
     - 0.074, 0.221, 0.390, 0.203
     - 0.074, 0.220, 0.389, 0.202
   * - st_ppm at tt, ss_cold, sf, fs
     - 1158, 995, 1577, 789
     - 1164, 999.5, 1582, 793
   * - falling delay at tt, ss_hot, ff_high_rc, ns
     - 8.131, 9.554, 9.523
     - 8.134, 9.559, 9.528

On the schematic with Q and QB's wiring and the fixed layout offset, the same prediction gave sv of 0.172 at tt and 0.175 at ss_low_rc, against 0.074 and 0.390 on the extracted element, because the delay that the layout adds depends on the supply itself (case N13 of the design review). ``size`` says so when it runs without ``--extracted``.

``--silicon`` scales the bodies of the reference's res_xhigh_po at each point's temperature by the kit's tc1 and tc2 for the corner's sheet resistance, which ngspice leaves out. On the same netlists, with the reference of commit 72afc2c (MS of W 6 µm, chosen by the earlier rule at tt), it predicted st_ppm of 994 (tt), 1191 (ss_cold and ss_hot), 985 (ff_hot and ff_cold), 967 (ff_hot_lowv), 811 (ss_low_rc), 1254 (ff_high_rc), 612 (sf) and 1457 (fs), against 1158, 995, 1095, 1076, 1068, 1169, 1577 and 789 with the resistor flat. B3 is met neither way: the flat figure fails at seven corners and the silicon figure at four, and both fail at ff_high_rc. The delay falls with temperature in silicon and rises in ngspice, as the temperature rule predicted at tt.

Temperature in silicon
----------------------

ngspice holds res_xhigh_po flat over temperature, because the kit's body is an expression of its own voltage and ngspice applies a model's tc1 and tc2 only to a fixed value. Signoff's temperature bench therefore runs the reference with a resistor that does not move, while in silicon it falls by about 2470 ppm/°C. The reference is sized for silicon (see "The corner rule" in ``doc/bias.rst``), so signoff's st_ppm is not the figure that the design aims at.

``bin/komdelay-sizer check silicon`` takes that figure by simulation. At every locked corner it runs the delay bench (``benches/delay.sp``) on signoff's extracted element and the reference at 0, 27 and 85 °C, each run with a copy of the reference's netlist whose res_xhigh_po bodies are lengthened or shortened by 1 + tc1·(T − 25) + tc2·(T − 25)², with tc1 and tc2 read from the kit at the corner's sheet resistance. The heads of the kit's resistor already follow temperature in ngspice and are left as they are. st_ppm follows the temperature bench's arithmetic, and the check prints it beside signoff's own figure from ``build/signoff/komdelay/spec/values.csv``. A corner above B3's limit fails the check unless ``signoff/pending`` lists it under ``check:silicon_temperature:CORNER``, and a listed corner that meets the limit fails it too. ``make check-silicon`` runs it in CI after the sign-off, 30 transients in 44 s with ``KOMDELAY_JOBS=2`` on two cores.

``tests/silicon.test`` holds two second calculations. A lone res_xhigh_po of 100 µm at tt measures 315.45 kΩ flat at 0, 27 and 85 °C, and the scaled body gives ratios of 1.0634, 0.9951 and 0.8616 against 1.0634, 0.9951 and 0.8615 from the kit's coefficients by hand. At tt, the check's st_ppm and delays must agree with ``check margins --silicon`` within 30 ppm/°C and 0.02 ns. On the committed design the test gave 438 against 442 ppm/°C and 8.121 / 8.189 ns against 8.110 / 8.177 ns.

The check on the guarded layout (seed 18) and the reference of the corner rule (MS of W 18 µm, 27.5 % subtracted, IREF at 0.98 of the element's current), run in the working tree of the commit that drew the guard ring and the common-centroid mirror, gave the figures below, with signoff's flat figure from the sign-off run of the same tree. Delays are rising and falling at 27 °C, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delays at 27 °C
     - Segments, rise, ppm/°C
     - Segments, fall, ppm/°C
     - st_ppm, kit's coefficients
     - st_ppm, flat (signoff)
   * - tt
     - 8.121 / 8.189
     - -418, -365
     - -438, -374
     - 438
     - 2032
   * - ss_cold, ss_hot
     - 8.850 / 8.958
     - -728, -647
     - -753, -670
     - 753
     - 1634
   * - ff_hot, ff_cold
     - 7.556 / 7.601
     - -345, -226
     - -342, -241
     - 345
     - 2109
   * - ff_hot_lowv
     - 7.204 / 7.295
     - -457, -310
     - -483, -326
     - 483
     - 1831
   * - ss_low_rc
     - 6.880 / 6.958
     - -361, -292
     - -378, -311
     - 378
     - 1709
   * - ff_high_rc
     - 9.728 / 9.785
     - -556, -477
     - -560, -481
     - 560
     - 2271
   * - sf
     - 7.904 / 7.982
     - +47, +126
     - +35, +103
     - 126
     - 2562
   * - fs
     - 8.380 / 8.435
     - -910, -816
     - -921, -812
     - 921
     - 1553

With the kit's coefficients B3 is met at every corner, with fs the closest at 921 ppm/°C, and with the resistor flat it is missed at every corner. B3's item on signoff's run therefore stands in ``signoff/pending`` with a reason that starts with 'tool:' and gives both figures, and the check stands in for it. The corner rule predicted 873 ppm/°C at fs, 48 ppm/°C less than the bench. The element's delay falls with temperature in silicon wherever the process is not sf, because \|Vtp\| falls faster than ICTRL.

